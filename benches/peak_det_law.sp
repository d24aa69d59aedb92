peak_det_law bench: the block alone, det - rep at the 71 mV node amplitude and its slope per dB
* A short cut of benches/peak_det.sp (same sources, load and timing): det_en rises at 10 ns,
* the tone (node amplitude 71 mV at tt) steps 1 dB up at 110 ns; det - rep is averaged over
* 90..110 ns and 170..190 ns. pd_slope_mv_per_db: the step in det - rep; pd_law_corner_mv:
* det - rep referred to a 71.0 mV node amplitude by that slope, at the corner's temperature.

.param emf=73.1m vrefv=0.650 idetv=20u ten=10n up=1.12202

vsup vdd 0 {vdd}
* vref source 0.650 V through 1 kOhm
vvref vref_s 0 {vrefv}
rvref vref_s vref 1k

* det_en and det_en_b as from logic cells: 100 ps edges through 100 ohm
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
ren en_s en 100
renb enb_s enb 100
iidet vdd idet pwl(0 0 {ten} 0 {ten+100p} {idetv})

* antiphase tone through 25 ohm a side, 1 dB up at 110 ns (a zero crossing)
btp tp 0 v = emf * (1 + (up - 1) * u(time - 110n)) * sin(2 * pi * 4.5g * time)
btn tn 0 v = -v(tp)
rsp tp inp 25
rsn tn inn 25

xdut inp inn vref idet en enb det rep vdd 0 peak_det
* comparator input at rest (0.23 pF) and wire
cld det 0 0.25p
clr rep 0 0.25p

.control
save v(det) v(rep) v(inp)
tran 5p 190n 0 5p
let dr = v(det) - v(rep)
meas tran dr_set avg dr from=90n to=110n
meas tran dr_upset avg dr from=170n to=190n
meas tran inp_rms rms v(inp) from=90n to=110n
let pd_amp_mv = sqrt(2) * inp_rms * 1e3
let pd_slope_mv_per_db = (dr_upset - dr_set) * 1e3
let pd_law_corner_mv = (dr_set + (dr_upset - dr_set) * 20 * log10(71m / (sqrt(2) * inp_rms))) * 1e3
print pd_amp_mv pd_slope_mv_per_db pd_law_corner_mv
.endc
.end
