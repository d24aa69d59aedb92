strongarm bench: offset by slow ramps, decision time at 1 mV beyond it, idle current
* 1: the difference ramps -4 -> +4 -> -4 mV at 0.1 mV a strobe through the detector's
*    output (1.3 kOhm = Ut / 20 uA, 2.7 pF); the two flip points give the offset.
* 2: the same instance, driven directly, +-1 mV about its own offset, sign flipped every
*    strobe, at vcm = 0.3 V; 3: the same at 0.45 V.
* xidle strobes six times, then holds clk low for its idle current.
* Strobes: clk rises at 2 ns + k 10 ns, 100 ps edges, 5 ns high (as the top's cmp_clk, one
* 200 MHz period), through 100 ohm: the sampling caps track for 5 ns between strobes.

vsup vdds 0 {vdd}
vsi vddi 0 {vdd}

vck ck_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rck ck_s ck 100
vcki cki_s 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 9.5n {vdd} 9.6n 0
+ 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0 17n 0 17.1n {vdd} 19.5n {vdd} 19.6n 0
+ 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0 27n 0 27.1n {vdd} 29.5n {vdd} 29.6n 0)
rcki cki_s cki 100

* difference = ramp + alternating part + offset; strobe k sees -4 mV + 0.1 mV k on the way up
vcm cm 0 dc 0.3
vdr dr 0 pwl(0 -4.0m 802.05n 4.0m 1602.05n -4.0m)
vdf df 0 pwl(0 0 1n 0)
vos os 0 dc 0
bsp sp 0 v = v(cm) + (v(dr) + v(df) + v(os)) / 2
bsn sn 0 v = v(cm) - (v(dr) + v(df) + v(os)) / 2
rrp sp inp 1.3k
rrn sn inn 1.3k
crp inp 0 2.7p
crn inn 0 2.7p

xsa inp inn ck q vdds 0 strongarm
xidle inpi inni cki qi vddi 0 strongarm
vinpi inpi 0 0.3005
vinni inni 0 0.2995
* one logic input plus wire
cq q 0 10f
cqi qi 0 10f

.control
save v(vdds) v(ck) v(q) v(inp) v(inn) i(vsi)
let half = 0

* --- 1: offset and hysteresis; idle current of xidle 0.67 to 0.77 us after its last
* strobe (its tail node leaks down for ~0.3 us, so earlier windows read that decay)
tran 2p 1605n 0 10p
let half = mean(v(vdds)) / 2
meas tran tu when v(q)=$&half rise=1 from=4n
meas tran td when v(q)=$&half fall=1 from=804n
let ku = floor((tu - 2.05n) / 10n)
let kd = floor((td - 2.05n) / 10n)
let tu1 = 2.05n + 10n * ku
let tu0 = tu1 - 10n
let td1 = 2.05n + 10n * kd
let td0 = td1 - 10n
let dif = v(inp) - v(inn)
meas tran du1 find dif at=$&tu1
meas tran du0 find dif at=$&tu0
meas tran dd1 find dif at=$&td1
meas tran dd0 find dif at=$&td0
* each flip point: mean of the differences at the deciding strobe and the one before
let off_up = (du1 + du0) / 2
let off_dn = (dd1 + dd0) / 2
let sa_offset_mv = (off_up + off_dn) / 2 * 1e3
let sa_hyst_mv = (off_up - off_dn) * 1e3
meas tran i_idle avg i(vsi) from=700n to=800n
let sa_idle_ua = -i_idle * 1e6
print sa_offset_mv sa_hyst_mv sa_idle_ua
let off_v = sa_offset_mv * 1e-3
set offv = "$&off_v"
set halfv = "$&half"

* --- 2, 3: decision time, +1 mV at strobes 1, 3, 5 and -1 mV at 2, 4, 6 about the offset;
* each new sign is applied 0.4 ns after the strobe before it ends, so the caps track it 4.5 ns
alter rrp r = 1m
alter rrn r = 1m
alter @vdr[pwl] = [ 0 0 1n 0 ]
alter @vdf[pwl] = [ 0 1m 7.5n 1m 7.6n -1m 17.5n -1m 17.6n 1m 27.5n 1m 27.6n -1m 37.5n -1m 37.6n 1m 47.5n 1m 47.6n -1m ]
alter vos dc = $offv
tran 2p 60n 0 10p
meas tran c3 when v(ck)=$halfv rise=3
meas tran c4 when v(ck)=$halfv rise=4
meas tran q3 when v(q)=$halfv rise=1 from=c3
meas tran q4 when v(q)=$halfv fall=1 from=c4
let t_rise = q3 - c3
let t_fall = q4 - c4
let sa_tdec_ps = t_rise * 1e12
if t_fall > t_rise
  let sa_tdec_ps = t_fall * 1e12
end
print sa_tdec_ps

alter vcm dc = 0.45
tran 2p 60n 0 10p
meas tran h3 when v(ck)=$halfv rise=3
meas tran h4 when v(ck)=$halfv rise=4
meas tran g3 when v(q)=$halfv rise=1 from=h3
meas tran g4 when v(q)=$halfv fall=1 from=h4
let th_rise = g3 - h3
let th_fall = g4 - h4
let sa_tdec_cm045_ps = th_rise * 1e12
if th_fall > th_rise
  let sa_tdec_cm045_ps = th_fall * 1e12
end
print sa_tdec_cm045_ps
.endc
.end
