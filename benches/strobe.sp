dryad-step strobe bench: the search's first two decisions, tone 6 dB above its level, then 6 dB below

* strobes at 60 and 95 ns; q3 from 65 ns, q2 from 100 ns; the tone drops at the zero crossing at 62.22 ns
.include $ROOT/benches/tone_tran.inc
.param tcyc=5n trel=2.5n
.param ain=28.21m

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
vvref vref_s 0 0.650
rvref vref_s vref 1k

* clock and logic inputs through 100 ohm, 100 ps edges
vclk clk_s 0 pulse(0 {vddd} 0 100p 100p {tcyc/2-100p} {tcyc})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {vddd})
rrst rst_s rst_n 100
vg1 g1_s 0 dc 0
rg1 g1_s g1 100
vg0 g0_s 0 dc 0
rg0 g0_s g0 100
vovr ovr_s 0 dc 0
rovr ovr_s trim_ovr 100
vt3 t3_s 0 dc 0
rt3 t3_s t3 100
vt2 t2_s 0 dc 0
rt2 t2_s t2 100
vt1 t1_s 0 dc 0
rt1 t1_s t1 100
vt0 t0_s 0 dc 0
rt0 t0_s t0 100

* ports 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n: 50 ohm each
* -24 dBm available (6 dB above the calibration tone), then -36 dBm
bp1 e1 0 v = {ain} * (1 - 0.75 * u(time - 62.2222n)) * sin(2 * pi * 4.5e9 * time)
bp2 e2 0 v = -v(e1)
rp1 e1 rfin_p 50 noisy=0
rp2 e2 rfin_n 50 noisy=0
rp3 rfout_p e3 50 noisy=0
rp4 rfout_n e4 50 noisy=0
vp3 e3 0 dc 0 ac 0
vp4 e4 0 dc 0 ac 0

.include $ROOT/spice/dryad_step.spice

xdut rfin_p rfin_n rfout_p rfout_n vdda vddd 0 iref vref clk rst_n g1 g0 trim_ovr t3 t2 t1 t0
+ done sat q3 q2 q1 q0 dryad_step

* loads on the digital outputs
cdone done 0 10f
csat sat 0 10f
cq3 q3 0 10f
cq2 q2 0 10f
cq1 q1 0 10f
cq0 q0 0 10f

.control
save v(q3) v(q2) v(xdut.det) v(xdut.rep)
let supply = @vddd[dc]

* KLU: the same strobe voltages as Sparse to 0.01 uV; 538 s against 642 s at tt with the
* logic all on transistors, 130 s with its logic as XSPICE gates (strobe voltages within 0.02 mV)
option klu
* dryad_ctrl's logic runs as XSPICE gates (build/logic/dryad_ctrl_mixed.spice), for which
* ngspice cuts the transient's trtol from 7 to 1; xtrtol keeps 7, the value that the bench had
* with the logic on transistors
set xtrtol=7
tran 5p 102n 0 $&tone_tmax
let dr = v(xdut.det) - v(xdut.rep)
meas tran dr_high find dr at=60n
meas tran dr_low find dr at=95n
meas tran q3_end find v(q3) at=102n
meas tran q2_end find v(q2) at=102n

* tone high clears bit 3, tone low keeps bit 2
* sense 1: right; -1: comparator inputs swapped; 0: stuck
let sense = (q2_end gt supply / 2) - (q3_end gt supply / 2)
let dr_high_mv = dr_high * 1e3
let dr_low_mv = dr_low * 1e3
print dr_high_mv dr_low_mv sense
.endc
.end
