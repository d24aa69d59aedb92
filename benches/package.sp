dryad-step package bench: supply and ground bondwires, mixed-mode stability and a supply step

* The package: one bondwire each from the board's vdda, vddd and ground to the chip's pins.
* Wire assumed: 25 um gold, about 1 mm long, 1 nH. Its resistance is the skin-effect-free
* DC value, 2.44e-8 ohm m x 1 mm / (pi x (12.5 um)^2) = 0.05 ohm; at 4.5 GHz the skin depth
* (1.2 um) would give about 0.27 ohm. The DC value damps the least, so the stability and the
* ringing are read at their worst. The board's supplies are ideal at the board's pins.
* ngspice takes a node named gnd as node 0 in every subcircuit, so the chip's ground (the
* top's and every block's gnd) is node 0 here, and the board's ground gnd_b is the node at
* the far end of the ground bondwire: every board-side source, port and load is referred to
* gnd_b. The chip's supply pins are vdda_c and vddd_c.
.param lbond=1n rbond=0.05

* the board's supplies; vdda steps up 50 mV in 100 ps at 5 ns (transient only)
vdda vdda_b gnd_b pwl(0 {vdd} 5n {vdd} 5.1n {vdd+0.05})
vddd vddd_b gnd_b {vddd}

* the bondwires
lbwa vdda_b bwa {lbond}
rbwa bwa vdda_c {rbond}
lbwd vddd_b bwd {lbond}
rbwd bwd vddd_c {rbond}
lbwg 0 bwg {lbond}
rbwg bwg gnd_b {rbond}

* references from the board
iref vdda_b iref 50u
vvref vref_s gnd_b 0.650
rvref vref_s vref 1k

* logic inputs through 100 ohm: clock stopped, logic held in reset; the trim code and the
* level are set on the override pins (trim_ovr, t3..t0) and g1, g0 in the control section
vclk clk_s gnd_b dc 0
rclk clk_s clk 100
vrst rst_s gnd_b dc 0
rrst rst_s rst_n 100
vg1 g1_s gnd_b dc 0
rg1 g1_s g1 100
vg0 g0_s gnd_b dc 0
rg0 g0_s g0 100
vovr ovr_s gnd_b dc 0
rovr ovr_s trim_ovr 100
vt3 t3_s gnd_b dc 0
rt3 t3_s t3 100
vt2 t2_s gnd_b dc 0
rt2 t2_s t2 100
vt1 t1_s gnd_b dc 0
rt1 t1_s t1 100
vt0 t0_s gnd_b dc 0
rt0 t0_s t0 100

* 1 A test currents between the chip's supply pins and its ground pin (AC only): the supply
* impedance that the chip sees through its decoupling and the package
izda vdda_c 0 dc 0 ac 0
izdd vddd_c 0 dc 0 ac 0

* ports 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n: 50 ohm each, on the board's ground; the
* files hold the port voltages against the board's ground
vp1 e1 gnd_b dc 0 ac 0
vp2 e2 gnd_b dc 0 ac 0
rp1 e1 rfin_p 50
rp2 e2 rfin_n 50
rp3 rfout_p e3 50
rp4 rfout_n e4 50
vp3 e3 gnd_b dc 0 ac 0
vp4 e4 gnd_b dc 0 ac 0

.include $ROOT/spice/dryad_step.spice

xdut rfin_p rfin_n rfout_p rfout_n vdda_c vddd_c 0 iref vref clk rst_n g1 g0 trim_ovr t3 t2 t1 t0
+ done sat q3 q2 q1 q0 dryad_step

* loads on the digital outputs
cdone done gnd_b 10f
csat sat gnd_b 10f
cq3 q3 gnd_b 10f
cq2 q2 gnd_b 10f
cq1 q1 gnd_b 10f
cq0 q0 gnd_b 10f

.control
* KLU, as in the rf bench
option klu
set xtrtol=7
save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vdda_c) v(vddd_c) v(gnd_b) v(vdda_b)

let supply = @vddd[dc]
set supply = "$&supply"
alter vovr dc = $supply

* S-parameters at codes 15 (most current, the largest gm) and 0, levels 3 (top) to 0
foreach code 15 0
  let b3v = floor($code / 8) * $supply
  let b2v = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  let b1v = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  let b0v = ($code - 2 * floor($code / 2)) * $supply
  alter vt3 dc = $&b3v
  alter vt2 dc = $&b2v
  alter vt1 dc = $&b1v
  alter vt0 dc = $&b0v
  foreach level 3 2 1 0
    let g1v = floor($level / 2) * $supply
    let g0v = ($level - 2 * floor($level / 2)) * $supply
    alter vg1 dc = $&g1v
    alter vg0 dc = $&g0v
    alter @vp1[acmag] = 1
    ac lin 391 0.5e9 20e9
    wrdata sp_c{$code}_l{$level}_e1.txt v(rfin_p)-v(gnd_b) v(rfin_n)-v(gnd_b) v(rfout_p)-v(gnd_b) v(rfout_n)-v(gnd_b)
    alter @vp1[acmag] = 0
    alter @vp2[acmag] = 1
    ac lin 391 0.5e9 20e9
    wrdata sp_c{$code}_l{$level}_e2.txt v(rfin_p)-v(gnd_b) v(rfin_n)-v(gnd_b) v(rfout_p)-v(gnd_b) v(rfout_n)-v(gnd_b)
    alter @vp2[acmag] = 0
    alter @vp3[acmag] = 1
    ac lin 391 0.5e9 20e9
    wrdata sp_c{$code}_l{$level}_e3.txt v(rfin_p)-v(gnd_b) v(rfin_n)-v(gnd_b) v(rfout_p)-v(gnd_b) v(rfout_n)-v(gnd_b)
    alter @vp3[acmag] = 0
    alter @vp4[acmag] = 1
    ac lin 391 0.5e9 20e9
    wrdata sp_c{$code}_l{$level}_e4.txt v(rfin_p)-v(gnd_b) v(rfin_n)-v(gnd_b) v(rfout_p)-v(gnd_b) v(rfout_n)-v(gnd_b)
    alter @vp4[acmag] = 0
  end
end

* supply impedance at the chip's pins, code 15, top level
alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
alter vg1 dc = $supply
alter vg0 dc = $supply
alter @izda[acmag] = 1
ac dec 50 10e6 20e9
let za = mag(v(vdda_c))
meas ac pkg_za_200m_ohm find za at=200e6
meas ac pkg_za_4g5_ohm find za at=4.5e9
meas ac pkg_za_max_ohm max za from=10e6 to=20e9
alter @izda[acmag] = 0
alter @izdd[acmag] = 1
ac dec 50 10e6 20e9
let zd = mag(v(vddd_c))
meas ac pkg_zd_200m_ohm find zd at=200e6
meas ac pkg_zd_max_ohm max zd from=10e6 to=20e9
alter @izdd[acmag] = 0

* the supply step: code 15, top level, logic idle; the chip's vdda - gnd and the board's vdda.
* Trapezoidal integration, which adds no damping of its own, 10 ps at most (50 points a period
* at 2 GHz)
option method=trap
tran 10p 110n 0 10p
wrdata pkg_step.txt v(vdda_c) v(vdda_b)-v(gnd_b)
.endc
.end
