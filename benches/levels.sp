dryad-step levels bench: Sdd21 at the four gain levels over 4.2 to 4.8 GHz at trim codes 2, 5, 9, 13
* The whole top with its logic held in reset (rst_n = 0), trim_ovr = 1 and the code on t3..t0,
* the level on g1 g0, as in the sp part of benches/rf.sp. Both inputs are driven at once, +1 and
* -1, so that v(rfout_p) - v(rfout_n) is Sdd21 = (S31 - S32 - S41 + S42) / 2 with 50 ohm
* everywhere. Run with vddd apart from vdda (--at vddd=...) it shows that the switch gates,
* driven from vdda through sh_buf, hold the levels whatever the logic's supply.
* Prints s21_cC_lL_db at 4.5 GHz and step_min_db, step_max_db over the band, codes and levels.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 50u
vvref vref_s 0 0.650
rvref vref_s vref 1k

* logic inputs through 100 ohm: clock low, reset held, top level, override on
vclk clk_s 0 dc 0
rclk clk_s clk 100
vrst rst_s 0 dc 0
rrst rst_s rst_n 100
vg1 g1_s 0 dc {vddd}
rg1 g1_s g1 100
vg0 g0_s 0 dc {vddd}
rg0 g0_s g0 100
vovr ovr_s 0 dc {vddd}
rovr ovr_s trim_ovr 100
vt3 t3_s 0 dc 0
rt3 t3_s t3 100
vt2 t2_s 0 dc 0
rt2 t2_s t2 100
vt1 t1_s 0 dc 0
rt1 t1_s t1 100
vt0 t0_s 0 dc 0
rt0 t0_s t0 100

* ports 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n: 50 ohm each; differential drive
vp1 e1 0 dc 0 ac 1
vp2 e2 0 dc 0 ac 1 180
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
save v(rfout_p) v(rfout_n)
let supply = @vddd[dc]
set supply = "$&supply"
let smin = 100
let smax = -100
foreach code 2 5 9 13
  let b3 = floor($code / 8)
  let b2 = floor($code / 4) - 2 * b3
  let b1 = floor($code / 2) - 4 * b3 - 2 * b2
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $supply
  let v2 = b2 * $supply
  let v1 = b1 * $supply
  let v0 = b0 * $supply
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  foreach level 3 2 1 0
    let g1v = floor($level / 2) * $supply
    let g0v = ($level - 2 * floor($level / 2)) * $supply
    alter vg1 dc = $&g1v
    alter vg0 dc = $&g0v
    ac lin 13 4.2e9 4.8e9
    let s21 = db(v(rfout_p) - v(rfout_n))
    set pl{$level} = $curplot
    let mid = s21[6]
    echo "s21_c{$code}_l{$level}_db = $&mid"
  end
  let d32 = {$pl3}.s21 - {$pl2}.s21
  let d21 = {$pl2}.s21 - {$pl1}.s21
  let d10 = {$pl1}.s21 - {$pl0}.s21
  let lo = min(min(vecmin(d32), vecmin(d21)), vecmin(d10))
  let hi = max(max(vecmax(d32), vecmax(d21)), vecmax(d10))
  echo "step_min_c{$code}_db = $&lo"
  echo "step_max_c{$code}_db = $&hi"
  let smin = min(smin, lo)
  let smax = max(smax, hi)
end
echo "step_min_db = $&smin"
echo "step_max_db = $&smax"
.endc
.end
