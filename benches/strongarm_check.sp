strongarm_check: known answer for the offset ramp of benches/strongarm.sp
* Same ramp (10 ns strobes, 5 ns high) and flip-point arithmetic, with 1.5 mV in series with inp between the measured
* pin and the comparator: the figure must read the comparator's own offset less 1.5 mV
* (-1.49 mV at samples 0, where the own offset is +0.01 mV). A swapped sign reads +1.5.

vsup vdds 0 {vdd}
vck ck_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rck ck_s ck 100

vcm cm 0 dc 0.3
vdr dr 0 pwl(0 -4.0m 802.05n 4.0m 1602.05n -4.0m)
bsp sp 0 v = v(cm) + v(dr) / 2
bsn sn 0 v = v(cm) - v(dr) / 2
rrp sp inp 1.3k
rrn sn inn 1.3k
crp inp 0 2.7p
crn inn 0 2.7p
* known offset: the comparator sees inp + 1.5 mV
vkn inp inpk dc -1.5m

xsa inpk inn ck q vdds 0 strongarm
cq q 0 10f

.control
save v(vdds) v(q) v(inp) v(inn)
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
let off_up = (du1 + du0) / 2
let off_dn = (dd1 + dd0) / 2
let sa_check_offset_mv = (off_up + off_dn) / 2 * 1e3
let sa_check_hyst_mv = (off_up - off_dn) * 1e3
print sa_check_offset_mv sa_check_hyst_mv
.endc
.end
