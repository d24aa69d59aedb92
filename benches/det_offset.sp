det_offset bench: the comparator's input-referred offset with the detector as its source
* One peak_det drives one strongarm as the top joins them (10 fF of wire on det and rep), as
* benches/peak_det.sp and benches/kick.sp drive it: an antiphase 4.5 GHz tone a side through
* 25 ohm, det_en at 10 ns, idet 20 uA, vref 0.650 V through 1 kOhm.
* The tone's level walks a staircase of 0.05 dB steps (about 0.24 mV of det - rep) from
* -0.65 dB to +0.6 dB about emf 77.4 mV (det - rep near 0 at tt with vref 0.650 V) and back: 26 steps up,
* 26 down, one strobe a step. Each step lands on a zero crossing 7 ns after a strobe's
* falling edge, 13 ns before the next strobe rises: strobes every 20 ns from 100 ns, 5 ns
* high (as the top's cmp_clk), 100 ps edges through 100 ohm.
* Each strobe's decision is q 0.2 ns before its falling edge; each strobe's input is det - rep
* at the comparator's pins 0.1 ns before its rising edge. A flip point is the mean of the
* inputs at the first strobe that decides the other way and at the strobe before it.
*   do_offset_mv  mean of the upward (0 -> 1) and downward (1 -> 0) flip points
*   do_hyst_mv    upward less downward flip point
*   do_step_mv    mean step of det - rep between strobes (the resolution; a flip point is good
*                 to about a quarter of it)
* Known answer (kos): with .param kos = 1.5m the comparator sees inp + 1.5 mV, so
* do_offset_mv must read 1.5 mV lower (run by hand with the parameter, not a figure).
* The walk must start below the flip point and reach above it: if the first strobe does not
* decide 0, the peak does not decide 1, or no flip is found, no figure is printed (a fail).
.include $ROOT/benches/tone_tran.inc

.param emf=77.4m vrefv=0.650 idetv=20u ten=10n kos=0
.param l0=-0.65 dl=0.05 t0=100n tper=20n tsh=5n

vsup vdd 0 {vdd}
vvref vref_s 0 {vrefv}
rvref vref_s vref 1k

ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
ren en_s en 100
renb enb_s enb 100
iidet vdd idet pwl(0 0 {ten} 0 {ten+100p} {idetv})

* level index k: strobe k (rising at t0 + k tper) sees level tri(k) = 25.5 - |k - 25.5|
* steps, set 13 ns before it (t0 - 13 ns = 87 ns is 391.5 periods of 4.5 GHz: a zero crossing)
bk kx 0 v = max(floor((time - {t0 - 13n}) / {tper}) + 1, 0)
blv lv 0 v = {l0} + {dl} * (25.5 - abs(min(v(kx), 51) - 25.5))
btp tp 0 v = {emf} * exp(v(lv) * ln(10) / 20) * sin(2 * pi * 4.5g * time)
btn tn 0 v = -v(tp)
rsp tp inp 25
rsn tn inn 25

xpd inp inn vref idet en enb det rep vdd 0 peak_det
cwd det 0 10f
cwr rep 0 10f

* strobes: 52, rising at t0 + k tper
vck ck_s 0 pulse(0 {vdd} {t0 - 50p} 100p 100p {tsh - 100p} {tper})
rck ck_s ck 100

* known-answer source: the comparator's inp is det + kos
vkos detk det dc {kos}
xsa detk rep ck q vdd 0 strongarm
cq q 0 10f

.control
save v(vdd) v(det) v(rep) v(ck) v(q) v(lv)
let tstop = 100n + 52 * 20n
tran 4p $&tstop 0 $&tone_tmax
let half = mean(v(vdd)) / 2
let dr = v(det) - v(rep)
let din = vector(52)
let dq = vector(52)
let k = 0
while k < 52
  let kk = k + 1
  meas tran tr when v(ck)=$&half rise=$&kk
  meas tran tf when v(ck)=$&half fall=$&kk
  let tb = tr - 0.1n
  let tq = tf - 0.2n
  meas tran m_d find dr at=$&tb
  meas tran m_q find v(q) at=$&tq
  let din[k] = m_d
  let dq[k] = m_q gt half
  let k = k + 1
end
* flip points
let kup = -1
let kdn = -1
let k = 1
while k < 26
  if kup lt 0
    if dq[k] gt 0.5
      let kup = k
    end
  end
  let k = k + 1
end
let k = 27
while k < 52
  if kdn lt 0
    if dq[k] lt 0.5
      let kdn = k
    end
  end
  let k = k + 1
end
let steps = abs(din[25] - din[0]) / 25
let do_step_mv = steps * 1e3
echo "do_step_mv = $&do_step_mv"
let ok = 1
if dq[0] gt 0.5
  echo "det_offset: the first strobe decided 1: the walk starts above the flip point"
  let ok = 0
end
if dq[25] lt 0.5
  echo "det_offset: the peak strobe decided 0: the walk ends below the flip point"
  let ok = 0
end
if kup lt 0
  echo "det_offset: no upward flip found"
  let ok = 0
end
if kdn lt 0
  echo "det_offset: no downward flip found"
  let ok = 0
end
if ok gt 0.5
  let kup0 = kup - 1
  let kdn0 = kdn - 1
  let off_up = (din[kup] + din[kup0]) / 2
  let off_dn = (din[kdn] + din[kdn0]) / 2
  let do_offset_mv = (off_up + off_dn) / 2 * 1e3
  let do_hyst_mv = (off_up - off_dn) * 1e3
  let do_kup = kup
  let do_kdn = kdn
  echo "do_offset_mv = $&do_offset_mv"
  echo "do_hyst_mv = $&do_hyst_mv"
  echo "do_kup = $&do_kup"
  echo "do_kdn = $&do_kdn"
end
.endc
.end
