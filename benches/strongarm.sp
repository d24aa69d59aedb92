strongarm bench: decision time at 1 mV, offset by slow ramps, idle current with clk low
* xfast: ideal inputs +-1 mV about vcm, sign flipped every strobe, six strobes then clk low.
* xramp: inputs through the detector's output (1.3 kOhm = Ut / 20 uA, 2.7 pF), the
* difference ramped -4 -> +4 -> -4 mV at 0.1 mV a strobe; the flip points give the offset.
* Strobes: clk rises at 2 ns + k 5 ns, 100 ps edges, 2.4 ns high, through 100 ohm.

.param vcm=0.3 vcmh=0.45 vd=1m

vsf vddf 0 {vdd}
vsr vddr 0 {vdd}
vsh vddh 0 {vdd}

* six strobes, then clk low from 32.5 ns
vckf ckf_s 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0
+ 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0 17n 0 17.1n {vdd} 19.5n {vdd} 19.6n 0
+ 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0 27n 0 27.1n {vdd} 29.5n {vdd} 29.6n 0)
rckf ckf_s ckf 100
rckh ckf_s ckh 100
vckr ckr_s 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rckr ckr_s ckr 100

* +vd at strobes 1, 3, 5; -vd at 2, 4, 6 (changed while clk is low)
vdf df 0 pwl(0 {vd} 6n {vd} 6.1n {-vd} 11n {-vd} 11.1n {vd} 16n {vd} 16.1n {-vd}
+ 21n {-vd} 21.1n {vd} 26n {vd} 26.1n {-vd})
bfp inpf 0 v = vcm + v(df) / 2
bfn innf 0 v = vcm - v(df) / 2
bhp inph 0 v = vcmh + v(df) / 2
bhn innh 0 v = vcmh - v(df) / 2

* ramp: strobe k at 2.05 ns + 5 ns k sees -4 mV + 0.1 mV k (k = 0..80), then back down
vdr dr 0 pwl(0 -4.0m 402.05n 4.0m 802.05n -4.0m)
brp srp 0 v = vcm + v(dr) / 2
brn srn 0 v = vcm - v(dr) / 2
rrp srp inpr 1.3k
rrn srn innr 1.3k
crp inpr 0 2.7p
crn innr 0 2.7p

xfast inpf innf ckf qf vddf 0 strongarm
xhigh inph innh ckh qh vddh 0 strongarm
xramp inpr innr ckr qr vddr 0 strongarm
* one logic input plus wire
cqf qf 0 10f
cqh qh 0 10f
cqr qr 0 10f

.control
save v(vddf) v(ckf) v(qf) v(qh) v(ckr) v(qr) v(inpr) v(innr) i(vsf)
tran 2p 805n 0 10p
* decision time: strobes 3 (q rises) and 4 (q falls), clk and q at vdd / 2
let half = mean(v(vddf)) / 2
meas tran c3 when v(ckf)=$&half rise=3
meas tran c4 when v(ckf)=$&half rise=4
meas tran q3 when v(qf)=$&half rise=1 from=c3
meas tran q4 when v(qf)=$&half fall=1 from=c4
meas tran h3 when v(qh)=$&half rise=1 from=c3
meas tran h4 when v(qh)=$&half fall=1 from=c4
let t_rise = q3 - c3
let t_fall = q4 - c4
let sa_tdec_ps = t_rise * 1e12
if t_fall > t_rise
  let sa_tdec_ps = t_fall * 1e12
end
let th_rise = h3 - c3
let th_fall = h4 - c4
let sa_tdec_cm045_ps = th_rise * 1e12
if th_fall > th_rise
  let sa_tdec_cm045_ps = th_fall * 1e12
end
* idle: supply current with clk low, 0.67 to 0.77 us after the last strobe (the tail node
* leaks down for ~0.3 us after a strobe, so earlier windows read its decay)
meas tran i_idle avg i(vsf) from=700n to=800n
let sa_idle_ua = -i_idle * 1e6
print sa_tdec_ps sa_tdec_cm045_ps sa_idle_ua

* offset: first q rise on the way up, first q fall on the way down, each taken as the
* mean of the differences at the deciding strobe and the one before it
meas tran tu when v(qr)=$&half rise=1 from=4n
meas tran td when v(qr)=$&half fall=1 from=404n
let ku = floor((tu - 2.05n) / 5n)
let kd = floor((td - 2.05n) / 5n)
let tu1 = 2.05n + 5n * ku
let tu0 = tu1 - 5n
let td1 = 2.05n + 5n * kd
let td0 = td1 - 5n
let dif = v(inpr) - v(innr)
meas tran du1 find dif at=$&tu1
meas tran du0 find dif at=$&tu0
meas tran dd1 find dif at=$&td1
meas tran dd0 find dif at=$&td0
let off_up = (du1 + du0) / 2
let off_dn = (dd1 + dd0) / 2
let sa_offset_mv = (off_up + off_dn) / 2 * 1e3
let sa_hyst_mv = (off_up - off_dn) * 1e3
print sa_offset_mv sa_hyst_mv
.endc
.end
