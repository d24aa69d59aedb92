dryad-step rf bench: power-up trim on transistors, then S-parameters at four levels and noise

.include $ROOT/benches/tone_tran.inc
.param tcyc=5n trel=12.5n
.param ain=14.142m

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
* the calibration tone is -30 dBm available, differential, at 4.5 GHz
* noiseless port resistors: the post adds the source noise at 290 K
vp1 e1 0 dc 0 ac 0 sin(0 {ain} 4.5e9)
vp2 e2 0 dc 0 ac 0 sin(0 {-ain} 4.5e9)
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
* KLU solves the transient and the S-parameter runs (their figures agree with Sparse's to
* 1e-9 in the AC runs and 0.4 uV at the transient's end; five runs side by side without
* the noise part took 11 to 17 minutes against 19 to 28 on Sparse, with the logic then all
* on transistors; with its logic as XSPICE gates one tt run took 3.9 minutes alone).
* ngspice-45 has no noise analysis under KLU: the noise run below resets to Sparse.
option klu
* dryad_ctrl's logic runs as XSPICE gates (build/logic/dryad_ctrl_mixed.spice), for which
* ngspice cuts the transient's trtol from 7 to 1; xtrtol keeps 7, the value that the bench had
* with the logic on transistors
set xtrtol=7
save v(clk) v(rst_n) v(done) v(sat) v(q3) v(q2) v(q1) v(q0) v(xdut.cmp_clk) v(xdut.det) v(xdut.rep)
+ v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) i(vdda) i(vddd)

* power-up search, g = 00
tran 5p 195n 0 $&tone_tmax
wrdata tran.txt v(clk) v(rst_n) v(done) v(sat) v(q3) v(q2) v(q1) v(q0) v(xdut.cmp_clk) v(xdut.det) v(xdut.rep) i(vdda) i(vddd)

* found code, as logic levels of vddd
let supply = @vddd[dc]
let last = length(v(done)) - 1
let b3 = (v(q3)[last] gt supply / 2) * supply
let b2 = (v(q2)[last] gt supply / 2) * supply
let b1 = (v(q1)[last] gt supply / 2) * supply
let b0 = (v(q0)[last] gt supply / 2) * supply
set supply = "$&supply"
set b3 = "$&b3"
set b2 = "$&b2"
set b1 = "$&b1"
set b0 = "$&b0"

* reset code 1000, top level, logic held in reset
alter vg1 dc = $supply
alter vg0 dc = $supply
alter @vp1[acmag] = 1
ac lin 391 0.5e9 20e9
wrdata sp_pre_e1.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 391 0.5e9 20e9
wrdata sp_pre_e2.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
alter @vp2[acmag] = 0
alter @vp3[acmag] = 1
ac lin 391 0.5e9 20e9
wrdata sp_pre_e3.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
alter @vp3[acmag] = 0
alter @vp4[acmag] = 1
ac lin 391 0.5e9 20e9
wrdata sp_pre_e4.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
alter @vp4[acmag] = 0

* found code through the override, levels 3 (top) to 0
alter vovr dc = $supply
alter vt3 dc = $b3
alter vt2 dc = $b2
alter vt1 dc = $b1
alter vt0 dc = $b0
foreach level 3 2 1 0
  let g1v = floor($level / 2) * $supply
  let g0v = ($level - 2 * floor($level / 2)) * $supply
  alter vg1 dc = $&g1v
  alter vg0 dc = $&g0v
  alter @vp1[acmag] = 1
  ac lin 391 0.5e9 20e9
  wrdata sp_l{$level}_e1.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 1
  ac lin 391 0.5e9 20e9
  wrdata sp_l{$level}_e2.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
  alter @vp2[acmag] = 0
  alter @vp3[acmag] = 1
  ac lin 391 0.5e9 20e9
  wrdata sp_l{$level}_e3.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
  alter @vp3[acmag] = 0
  alter @vp4[acmag] = 1
  ac lin 391 0.5e9 20e9
  wrdata sp_l{$level}_e4.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
  alter @vp4[acmag] = 0
end

* noise at top level, differential output, on Sparse: the reset reloads the circuit, so the
* found code goes back on the override sources
option sparse
reset
alter vovr dc = $supply
alter vt3 dc = $b3
alter vt2 dc = $b2
alter vt1 dc = $b1
alter vt0 dc = $b0
alter vg1 dc = $supply
alter vg0 dc = $supply
delete all
noise v(rfout_p, rfout_n) vp1 lin 13 4.2e9 4.8e9
setplot previous
wrdata noise_l3.txt onoise_spectrum
.endc
.end
