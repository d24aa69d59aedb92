dryad-step drift bench: power-up search at the corner's temperature, then Sdd21 at the found code over -20 to 85 C
* The rf bench's search, then the found code through the override (rst_n held low, trim_ovr = 1)
* at the top level with both inputs driven at once, +1 and -1, so that v(rfout_p) - v(rfout_n)
* is Sdd21 with 50 ohm everywhere (as in benches/range.sp). Only the temperature moves after the
* search (option temp): process, supply and the 50 uA reference stay the corner's.
* Figures: done, code; s21_search_db at the search temperature; s21_other_db at the other end
* of -20 / 85 C (85 C for a search below 32.5 C), drift_db (other - search) and slope_db_per_c;
* s21_tN_db on a 5 C grid (tm20 is -20 C); hold_warm_c / hold_cool_c, the degrees of warming /
* cooling from the search temperature over which the gain stays inside 18.5 to 21.5 dB (linear
* between grid points), with left_warm / left_cool 1 where it leaves the window inside -20 to
* 85 C and 0 where it holds to the end of the range.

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
* the calibration tone is -30 dBm available, differential, at 4.5 GHz; AC drive +1 / -1 later
vp1 e1 0 dc 0 ac 0 sin(0 {ain} 4.5e9)
vp2 e2 0 dc 0 ac 0 180 sin(0 {-ain} 4.5e9)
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
* KLU, and trtol 7 with the logic as XSPICE gates, as in benches/rf.sp
option klu
set xtrtol=7
save v(done) v(q3) v(q2) v(q1) v(q0) v(rfout_p) v(rfout_n)

* power-up search at the corner's temperature (.temp), g = 00
* An unset variable reads as an empty string here, so a missing one stops the run.
if $?temp eq 0
  echo "Error: no search temperature"
  quit 1
end
set tsearch = $temp
tran 5p 195n 0 $&tone_tmax

* found code, as logic levels of vddd
let supply = @vddd[dc]
let last = length(v(done)) - 1
let d = v(done)[last] gt supply / 2
let c3 = v(q3)[last] gt supply / 2
let c2 = v(q2)[last] gt supply / 2
let c1 = v(q1)[last] gt supply / 2
let c0 = v(q0)[last] gt supply / 2
let code = 8 * c3 + 4 * c2 + 2 * c1 + c0
echo "done = $&d"
echo "code = $&code"
let b3 = c3 * supply
let b2 = c2 * supply
let b1 = c1 * supply
let b0 = c0 * supply
set supply = "$&supply"
set b3 = "$&b3"
set b2 = "$&b2"
set b1 = "$&b1"
set b0 = "$&b0"

* found code through the override, top level, logic in reset, differential AC drive
alter vovr dc = $supply
alter vt3 dc = $b3
alter vt2 dc = $b2
alter vt1 dc = $b1
alter vt0 dc = $b0
alter vg1 dc = $supply
alter vg0 dc = $supply
alter @vp1[acmag] = 1
alter @vp2[acmag] = 1

* at the search temperature
ac lin 3 4.4e9 4.6e9
let s21 = db(v(rfout_p)[1] - v(rfout_n)[1])
set gsearch = "$&s21"
echo "s21_search_db = $gsearch"

* Each ac run makes a new plot, so the grid's figures travel in shell variables. The grid is
* walked down from the search temperature, then up from it, so that the first point outside
* the window on each side is the exit nearest to the search temperature.
let tsv = $tsearch
let toth = 85 - 105 * (tsv ge 32.5)
set tother = "$&toth"
set left_cool = 0
set hold_cool = 0
set left_warm = 0
set hold_warm = 0
let gs = $gsearch
let outsearch = (gs lt 18.5) + (gs gt 21.5)
if outsearch
  set left_cool = 1
  set left_warm = 1
end

* cooling: grid points at or below the search temperature, downwards
set tprev = $tsearch
set gprev = $gsearch
foreach t 85 80 75 70 65 60 55 50 45 40 35 30 25 20 15 10 5 0 -5 -10 -15 -20
  let below = $t le $tsearch
  if below
    option temp = $t
    ac lin 3 4.4e9 4.6e9
    let s21 = db(v(rfout_p)[1] - v(rfout_n)[1])
    let tabs = abs($t)
    set tname = "$&tabs"
    if $t lt 0
      echo "s21_tm{$tname}_db = $&s21"
    else
      echo "s21_t{$tname}_db = $&s21"
    end
    if $t eq $tother
      set gother = "$&s21"
    end
    if $left_cool eq 0
      let gp = $gprev
      let outnow = (s21 lt 18.5) + (s21 gt 21.5)
      let edge = 18.5 + 3 * (s21 gt 21.5)
      let tx = $tprev + ($t - $tprev) * (edge - gp) / (s21 - gp)
      let hold = $tsearch - tx
      if outnow
        set hold_cool = "$&hold"
        set left_cool = 1
      else
        let hold = $tsearch - $t
        set hold_cool = "$&hold"
      end
    end
    set tprev = $t
    set gprev = "$&s21"
  end
end

* warming: grid points above the search temperature, upwards
set tprev = $tsearch
set gprev = $gsearch
foreach t -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  let above = $t gt $tsearch
  if above
    option temp = $t
    ac lin 3 4.4e9 4.6e9
    let s21 = db(v(rfout_p)[1] - v(rfout_n)[1])
    let tabs = abs($t)
    set tname = "$&tabs"
    if $t lt 0
      echo "s21_tm{$tname}_db = $&s21"
    else
      echo "s21_t{$tname}_db = $&s21"
    end
    if $t eq $tother
      set gother = "$&s21"
    end
    if $left_warm eq 0
      let gp = $gprev
      let outnow = (s21 lt 18.5) + (s21 gt 21.5)
      let edge = 18.5 + 3 * (s21 gt 21.5)
      let tx = $tprev + ($t - $tprev) * (edge - gp) / (s21 - gp)
      let hold = tx - $tsearch
      if outnow
        set hold_warm = "$&hold"
        set left_warm = 1
      else
        let hold = $t - $tsearch
        set hold_warm = "$&hold"
      end
    end
    set tprev = $t
    set gprev = "$&s21"
  end
end

* the other end of the range
if $?gother eq 0
  echo "Error: no gain at $tother C"
  quit 1
end
let drift = $gother - $gsearch
let slope = drift / ($tother - $tsearch)
echo "s21_other_db = $gother"
echo "drift_db = $&drift"
echo "slope_db_per_c = $&slope"
echo "hold_warm_c = $hold_warm"
echo "left_warm = $left_warm"
echo "hold_cool_c = $hold_cool"
echo "left_cool = $left_cool"
.endc
.end
