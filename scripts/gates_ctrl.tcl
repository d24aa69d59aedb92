# yosys -c scripts/gates_ctrl.tcl  (from the project root, after scripts/synth_ctrl.tcl)
# The synthesised cell netlist mapped to simple gates and flip-flops from the cells' Liberty
# functions, for scripts/ctrl_mixed.py. LOGIC_OUT overrides build/logic.
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(LOGIC_OUT)]} {
    set out $::env(LOGIC_OUT)
} else {
    set out build/logic
}

yosys read_liberty -ignore_miss_func $lib
yosys read_verilog $out/dryad_ctrl.v
yosys hierarchy -check -top dryad_ctrl
yosys flatten
yosys proc
yosys opt_clean
yosys techmap
yosys opt -fast
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/dryad_ctrl_gates.stat stat
yosys write_json $out/dryad_ctrl_gates.json
