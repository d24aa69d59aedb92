kick bench: the comparator's strobe against det - rep, with the detector driving it
* Two identical copies of peak_det feeding strongarm, as the top joins them (10 fF of wire
* on det and rep): xcs is strobed, xcq never is. Each detector as benches/peak_det.sp drives
* it: an antiphase 4.5 GHz tone a side through 25 ohm, det_en at 10 ns, idet 20 uA, vref
* 0.650 V through 1 kOhm. Every source is the copies' own, so they differ only in the strobes.
* Strobes as the top makes cmp_clk (a flip-flop of the 200 MHz clock: high one period, tsh =
* 5 ns), 100 ps edges through 100 ohm, rising at 60, 90 and 120 ns: 30 ns apart, as in the
* search. As in the search, the level moves between strobes (on zero crossings, 2 ns after a
* strobe's falling edge): emf 77.4 mV (det - rep near 0 at tt with vref 0.650 V: kick bench, -2.6 mV at 73.1 mV) at the first,
* 0.6 dB lower at the second (det - rep about -3 mV), 0.6 dB higher at the third (+3 mV).
* d = (det - rep) strobed - (det - rep) quiet, at the comparator's pins:
*   kick_mv       largest |d| within 1 ns after a rising edge (clk at vdd/2)
*   kick_fall_mv  largest |d| within 1 ns after a falling edge
*   kick_det_mv   largest move of det itself (strobed copy less quiet) within 1 ns after a rising edge
*   kick_left_mv  largest |d| at the next strobe's edge (29.9 ns after a rising edge)
*   kick_dr1/2/3_mv  det - rep of the quiet copy just before each strobe
*   kick_q1/2/3      the strobed copy's q at the end of each strobe (1: det > rep)
.include $ROOT/benches/tone_tran.inc

.param emf=77.4m vrefv=0.650 idetv=20u ten=10n tsh=5n

vsup vdd 0 {vdd}
vvref vref_s 0 {vrefv}
rvrefs vref_s vrefs 1k
rvrefq vref_s vrefq 1k

* det_en and det_en_b as from logic cells: 100 ps edges through 100 ohm, each copy its own
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
rens en_s ens 100
renbs enb_s enbs 100
renq en_s enq 100
renbq enb_s enbq 100
iidets vdd idets pwl(0 0 {ten} 0 {ten+100p} {idetv})
iidetq vdd idetq pwl(0 0 {ten} 0 {ten+100p} {idetv})

* antiphase tone, DC 0, through 25 ohm into each copy; -0.6 dB from 67 ns, +0.6 dB from 97 ns
btp tp 0 v = emf * (1 + (0.93325 - 1) * u(time - 67n) * u(97n - time) + (1.07152 - 1) * u(time - 97n))
+ * sin(2 * pi * 4.5g * time)
btn tn 0 v = -v(tp)
rsps tp inps 25
rsns tn inns 25
rspq tp inpq 25
rsnq tn innq 25

xpds inps inns vrefs idets ens enbs dets reps vdd 0 peak_det
xpdq inpq innq vrefq idetq enq enbq detq repq vdd 0 peak_det
cwds dets 0 10f
cwrs reps 0 10f
cwdq detq 0 10f
cwrq repq 0 10f

* strobes: rising at 60, 90, 120 ns, high tsh
vck ck_s 0 pwl(0 0 59.95n 0 60.05n {vdd} {59.95n+tsh} {vdd} {60.05n+tsh} 0
+ 89.95n 0 90.05n {vdd} {89.95n+tsh} {vdd} {90.05n+tsh} 0
+ 119.95n 0 120.05n {vdd} {119.95n+tsh} {vdd} {120.05n+tsh} 0)
rck ck_s cks 100
vckq ckq_s 0 dc 0
rckq ckq_s ckq 100

xcs dets reps cks qs vdd 0 strongarm
xcq detq repq ckq qq vdd 0 strongarm
cqs qs 0 10f
cqq qq 0 10f

.control
save v(vdd) v(dets) v(reps) v(detq) v(repq) v(cks) v(qs)
tran 4p 150n 0 $&tone_tmax
let half = mean(v(vdd)) / 2
let ad = abs((v(dets) - v(reps)) - (v(detq) - v(repq)))
let drq = v(detq) - v(repq)
let adc = abs(v(dets) - v(detq))
let kr = vector(3)
let kc = vector(3)
let kf = vector(3)
let kl = vector(3)
let dr = vector(3)
let qq = vector(3)
let k = 0
while k < 3
  let kk = k + 1
  meas tran tr when v(cks)=$&half rise=$&kk
  meas tran tf when v(cks)=$&half fall=$&kk
  let tr1 = tr + 1n
  let tf1 = tf + 1n
  let tnext = tr + 29.9n
  let tbefore = tr - 0.1n
  let tq = tf - 0.2n
  meas tran m_kr max ad from=$&tr to=$&tr1
  meas tran m_kf max ad from=$&tf to=$&tf1
  meas tran m_kc max adc from=$&tr to=$&tr1
  meas tran m_kl find ad at=$&tnext
  meas tran m_dr find drq at=$&tbefore
  meas tran m_q find v(qs) at=$&tq
  let kr[k] = m_kr
  let kf[k] = m_kf
  let kc[k] = m_kc
  let kl[k] = m_kl
  let dr[k] = m_dr
  let qq[k] = m_q gt half
  let k = k + 1
end
let kick_mv = vecmax(kr) * 1e3
let kick_fall_mv = vecmax(kf) * 1e3
let kick_det_mv = vecmax(kc) * 1e3
let kick_left_mv = vecmax(kl) * 1e3
let kick_rise1_mv = kr[0] * 1e3
let kick_rise2_mv = kr[1] * 1e3
let kick_rise3_mv = kr[2] * 1e3
let kick_dr1_mv = dr[0] * 1e3
let kick_dr2_mv = dr[1] * 1e3
let kick_dr3_mv = dr[2] * 1e3
let kick_q1 = qq[0]
let kick_q2 = qq[1]
let kick_q3 = qq[2]
echo "kick_mv = $&kick_mv"
echo "kick_fall_mv = $&kick_fall_mv"
echo "kick_det_mv = $&kick_det_mv"
echo "kick_left_mv = $&kick_left_mv"
echo "kick_rise1_mv = $&kick_rise1_mv"
echo "kick_rise2_mv = $&kick_rise2_mv"
echo "kick_rise3_mv = $&kick_rise3_mv"
echo "kick_dr1_mv = $&kick_dr1_mv"
echo "kick_dr2_mv = $&kick_dr2_mv"
echo "kick_dr3_mv = $&kick_dr3_mv"
echo "kick_q1 = $&kick_q1"
echo "kick_q2 = $&kick_q2"
echo "kick_q3 = $&kick_q3"
.endc
.end
