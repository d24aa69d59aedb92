peak_det bench: wake-up, detection law at -20/27/85 C, 1 dB steps (det and det - rep), ripple, slope, idle current
* Tone per side through 25 ohm (the 50 ohm load in parallel with the output network);
* emf is set so the node amplitude at inp is 71 mV at tt, 27 C (the detector loads it).
* det_en rises at 10 ns; 1 dB up at 110 ns, 1 dB down at 190 ns, both on zero crossings.

.param emf=73.1m vrefv=0.650 idetv=20u ten=10n up=1.12202

vsup vdd 0 {vdd}
* vref source 0.650 V through 1 kOhm: 0.648 V at the pin (2 uA into the divider)
vvref vref_s 0 {vrefv}
rvref vref_s vref 1k

* det_en and det_en_b as from logic cells: 100 ps edges through 100 ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
ren en_s en 100
renb enb_s enb 100
* idet: ideal source from vdd while det_en = 1
iidet vdd idet pwl(0 0 {ten} 0 {ten+100p} {idetv})

* antiphase tone, DC 0
btp tp 0 v = emf * (1 + (up - 1) * u(time - 110n) * u(190n - time)) * sin(2 * pi * 4.5g * time)
btn tn 0 v = -v(tp)
rsp tp inp 25
rsn tn inn 25

xdut inp inn vref idet en enb det rep vdd 0 peak_det
* comparator input at rest (0.23 pF) and wire
cld det 0 0.25p
clr rep 0 0.25p

.control
save v(det) v(rep) v(inp) i(vsup)

* --- at the corner's temperature: idle, wake-up, steps, ripple, slope
tran 5p 270n 0 5p
let dr = v(det) - v(rep)
meas tran i_idle avg i(vsup) from=4n to=9n
meas tran dr_45 avg dr from=54.889n to=55.111n
meas tran dr_set avg dr from=90n to=110n
meas tran dr_upset avg dr from=170n to=190n
meas tran det_0 avg v(det) from=90n to=110n
meas tran det_up30 avg v(det) from=139.889n to=140.111n
meas tran det_up avg v(det) from=170n to=190n
meas tran det_dn30 avg v(det) from=219.889n to=220.111n
meas tran det_dn avg v(det) from=250n to=270n
meas tran dr_up30 avg dr from=139.889n to=140.111n
meas tran dr_dn30 avg dr from=219.889n to=220.111n
meas tran dr_dnset avg dr from=250n to=270n
meas tran det_pp pp v(det) from=100n to=110n
meas tran inp_rms rms v(inp) from=90n to=110n
let pd_idle_ua = -i_idle * 1e6
let pd_wake_err_mv = (dr_45 - dr_set) * 1e3
let pd_amp_mv = sqrt(2) * inp_rms * 1e3
let pd_slope_mv_per_db = (dr_upset - dr_set) * 1e3
let err_up = 100 * (det_up - det_up30) / (det_up - det_0)
let err_dn = 100 * (det_dn - det_dn30) / (det_dn - det_up)
let pd_step_up_pct = abs(err_up)
let pd_step_down_pct = abs(err_dn)
let pd_step_err_pct = pd_step_up_pct
if pd_step_down_pct > pd_step_up_pct
  let pd_step_err_pct = pd_step_down_pct
end
* the same on det - rep, which the comparator reads
let pd_step_dr_up_pct = abs(100 * (dr_upset - dr_up30) / (dr_upset - dr_set))
let pd_step_dr_down_pct = abs(100 * (dr_dnset - dr_dn30) / (dr_dnset - dr_upset))
let pd_ripple_mv = det_pp * 1e3
let pd_law_corner_mv = (dr_set + (dr_upset - dr_set) * 20 * log10(71m / (sqrt(2) * inp_rms))) * 1e3
print pd_idle_ua pd_wake_err_mv pd_amp_mv pd_slope_mv_per_db
print pd_step_up_pct pd_step_down_pct pd_step_err_pct pd_ripple_mv pd_law_corner_mv
print pd_step_dr_up_pct pd_step_dr_down_pct
set pd_slopev = "$&pd_slope_mv_per_db"

* --- threshold against the vref pin's source: 0 and 2 kOhm, at the corner's temperature
alter rvref = 1m
tran 5p 110n 0 5p
let dr = v(det) - v(rep)
meas tran r0_dr avg dr from=90n to=110n
set r0_drv = "$&r0_dr"
alter rvref = 2k
tran 5p 110n 0 5p
let dr = v(det) - v(rep)
meas tran r2k_dr avg dr from=90n to=110n
let pd_vref_r0_mv = $r0_drv * 1e3
let pd_vref_r2k_mv = r2k_dr * 1e3
let pd_vref_diff_mv = pd_vref_r2k_mv - pd_vref_r0_mv
let pd_vref_diff_db = -pd_vref_diff_mv / $pd_slopev
print pd_vref_r0_mv pd_vref_r2k_mv pd_vref_diff_mv pd_vref_diff_db
alter rvref = 1k

* --- detection law: det - rep referred to a 71 mV node amplitude, at -20, 27, 85 C
option temp=-20
tran 5p 190n 0 5p
let dr = v(det) - v(rep)
meas tran m20_dr0 avg dr from=90n to=110n
meas tran m20_dr1 avg dr from=170n to=190n
meas tran m20_rms rms v(inp) from=90n to=110n
let m20_slope = m20_dr1 - m20_dr0
let m20_law = m20_dr0 + m20_slope * 20 * log10(71m / (sqrt(2) * m20_rms))
set m20_lawv = "$&m20_law"
set m20_slopev = "$&m20_slope"

option temp=27
tran 5p 190n 0 5p
let dr = v(det) - v(rep)
meas tran p27_dr0 avg dr from=90n to=110n
meas tran p27_dr1 avg dr from=170n to=190n
meas tran p27_rms rms v(inp) from=90n to=110n
let p27_slope = p27_dr1 - p27_dr0
let p27_law = p27_dr0 + p27_slope * 20 * log10(71m / (sqrt(2) * p27_rms))
set p27_lawv = "$&p27_law"
set p27_slopev = "$&p27_slope"

option temp=85
tran 5p 190n 0 5p
let dr = v(det) - v(rep)
meas tran p85_dr0 avg dr from=90n to=110n
meas tran p85_dr1 avg dr from=170n to=190n
meas tran p85_rms rms v(inp) from=90n to=110n
let p85_slope = p85_dr1 - p85_dr0
let p85_law = p85_dr0 + p85_slope * 20 * log10(71m / (sqrt(2) * p85_rms))
set p85_lawv = "$&p85_law"
set p85_slopev = "$&p85_slope"

* a higher det - rep trims the gain lower: the error in dB is -(change) / slope
* each tran makes a new plot: the three results travel as variables
let pd_law_27_mv = $p27_lawv * 1e3
let pd_law_m20_db = -($m20_lawv - $p27_lawv) / $m20_slopev
let pd_law_85_db = -($p85_lawv - $p27_lawv) / $p85_slopev
let pd_slope_m20_mv_per_db = $m20_slopev * 1e3
let pd_slope_85_mv_per_db = $p85_slopev * 1e3
print pd_law_27_mv pd_law_m20_db pd_law_85_db pd_slope_m20_mv_per_db pd_slope_85_mv_per_db

.endc
.end
