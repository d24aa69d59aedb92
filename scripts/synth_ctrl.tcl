# yosys -c scripts/synth_ctrl.tcl  (from the project root; LOGIC_OUT overrides build/logic,
# LOGIC_RTL rtl/dryad_ctrl.sv)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(LOGIC_OUT)]} {
    set out $::env(LOGIC_OUT)
} else {
    set out build/logic
}
if {[info exists ::env(LOGIC_RTL)]} {
    set rtl $::env(LOGIC_RTL)
} else {
    set rtl rtl/dryad_ctrl.sv
}
file mkdir $out

# no scan, clock gating, delay or hold cells
set avoid {sg13g2_sdf* sg13g2_lgcp* sg13g2_slgcp* sg13g2_dlygate* sg13g2_sighold sg13g2_antennanp sg13g2_dlh* sg13g2_dll* sg13g2_ebufn* sg13g2_einvn*}
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

yosys read_liberty -lib $lib
yosys read_slang $rtl --top dryad_ctrl
yosys rename dryad_ctrl dryad_ctrl_core
yosys read_verilog rtl/dryad_ctrl_drive.v
yosys hierarchy -check -top dryad_ctrl_drive

yosys synth -top dryad_ctrl_drive -flatten
yosys dfflibmap -liberty $lib {*}$dont_use
yosys abc -liberty $lib -D 5000 {*}$dont_use
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename dryad_ctrl_drive dryad_ctrl
yosys rename -enumerate -pattern cell% {t:sg13g2_*}

yosys check -assert -noinit
yosys select -assert-none {t:$*}
yosys tee -o $out/dryad_ctrl.stat stat -liberty $lib
yosys write_verilog -noattr $out/dryad_ctrl.v
yosys write_json $out/dryad_ctrl.json
