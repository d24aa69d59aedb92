dryad-step range bench: Sdd21 at 4.5 GHz at every trim code, top level, trim through the override
* The whole top with its logic held in reset (rst_n = 0), trim_ovr = 1 and the code on t3..t0,
* as in the sp part of benches/rf.sp. Both inputs are driven at once, +1 and -1, so that
* v(rfout_p) - v(rfout_n) is Sdd21 = (S31 - S32 - S41 + S42) / 2 with 50 ohm everywhere.
* Prints s21_codeN_db for N = 0..15, and the LSB in gain at both ends of the range; then
* Sdd11 over 4.2 to 4.8 GHz at codes 0 and 15 (Re Zin = wT Ls moves with the trim), at all four
* levels: with the ports driven +1 and -1 through 50 ohm, a_d = 1 and
* Sdd11 = v(rfin_p) - v(rfin_n) - 1 (a matched input reads 0, i.e. minus infinity in dB).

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
save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n)
let supply = @vddd[dc]
set supply = "$&supply"
set s21_0 = 0
set s21_1 = 0
set s21_14 = 0
set s21_15 = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  ac lin 3 4.4e9 4.6e9
  let sdd21 = v(rfout_p)[1] - v(rfout_n)[1]
  let s21 = db(sdd21)
  echo "s21_code{$code}_db = $&s21"
  if $code eq 0
    set s21_0 = "$&s21"
  end
  if $code eq 1
    set s21_1 = "$&s21"
  end
  if $code eq 14
    set s21_14 = "$&s21"
  end
  if $code eq 15
    set s21_15 = "$&s21"
  end
end
let lsb_lo = $s21_1 - $s21_0
let lsb_hi = $s21_15 - $s21_14
echo "lsb_code0_db = $&lsb_lo"
echo "lsb_code14_db = $&lsb_hi"

* Sdd11 at codes 0 and 15, levels g = 11, 10, 01, 00; the greatest over the band and levels
foreach code 0 15
  let vt = floor($code / 8) * $supply
  alter vt3 dc = $&vt
  alter vt2 dc = $&vt
  alter vt1 dc = $&vt
  alter vt0 dc = $&vt
  set s11_worst = -1000
  foreach level 3 2 1 0
    let l1 = floor($level / 2) * $supply
    let l0 = ($level - 2 * floor($level / 2)) * $supply
    alter vg1 dc = $&l1
    alter vg0 dc = $&l0
    ac lin 7 4.2e9 4.8e9
    let s11 = db(v(rfin_p) - v(rfin_n) - 1)
    let s11_max = vecmax(s11)
    echo "s11_code{$code}_g{$level}_max_db = $&s11_max"
    if s11_max > $s11_worst
      set s11_worst = "$&s11_max"
    end
  end
  echo "s11_code{$code}_max_db = $s11_worst"
end
.endc
.end
