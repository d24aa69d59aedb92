dryad-step tone bench: output fundamental of a -40 dBm tone against AC Sdd21 at 4.5 GHz
* The whole top with its logic held in reset (trim code 1000, top level), a differential tone
* of -40 dBm available at 4.5 GHz, the transient at the search's integration setting
* (benches/tone_tran.inc). The post fits the output fundamental over the last 10 ns and sets
* it against the AC analysis at the same operating point.

.include $ROOT/benches/tone_tran.inc
.param ain=4.4721m

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
vvref vref_s 0 0.650
rvref vref_s vref 1k

* logic inputs through 100 ohm: clock low, reset held, top level, no override
vclk clk_s 0 dc 0
rclk clk_s clk 100
vrst rst_s 0 dc 0
rrst rst_s rst_n 100
vg1 g1_s 0 dc {vddd}
rg1 g1_s g1 100
vg0 g0_s 0 dc {vddd}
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

* ports 50 ohm each; the tone and the AC drive differential (+1 / -1)
vp1 e1 0 dc 0 ac 1 sin(0 {ain} 4.5e9)
vp2 e2 0 dc 0 ac 1 180 sin(0 {-ain} 4.5e9)
rp1 e1 rfin_p 50
rp2 e2 rfin_n 50
rp3 rfout_p 0 50
rp4 rfout_n 0 50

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
option klu
set xtrtol=7
save v(rfout_p) v(rfout_n) v(e1)
ac lin 1 4.5e9 4.5e9
wrdata ac.txt v(rfout_p) v(rfout_n) v(e1)
tran 1p 25n 0 $&tone_tmax
wrdata tone.txt v(rfout_p) v(rfout_n) v(e1)
.endc
.end
