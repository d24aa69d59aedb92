dryad-step det_load bench: Sdd21 at 4.5 GHz with the detector on (searching) and off (after)
* The RF path of spice/dryad_step.spice without its logic, so that det_en can be set:
* trim code 0110, sh = 111 (top level), comparator clock low. .ac at the operating point
* with det_en = 1 (detector biased, no tone) and with det_en = 0 (powered down).
* Ports 1, 2 in and 3, 4 out, 50 ohm; e1 = +1, e2 = -1, so Sdd21 = v(out_p) - v(out_n).

vdda vdda 0 {vdd}
iref vdda iref 50u
vvref vref_s 0 0.650
rvref vref_s vref 1k
vt3 q3 0 0
vt2 q2 0 {vdd}
vt1 q1 0 {vdd}
vt0 q0 0 0
vsh2 sh2 0 {vdd}
vsh1 sh1 0 {vdd}
vsh0 sh0 0 {vdd}
vclk cmp_clk 0 0
ven det_en 0 {vdd}
venb det_en_b 0 0

vp1 e1 0 dc 0 ac 1
vp2 e2 0 dc 0 ac -1
rp1 e1 rfin_p 50
rp2 e2 rfin_n 50
rp3 rfout_p 0 50
rp4 rfout_n 0 50

* as in spice/dryad_step.spice
xlgp rfin_p gap ind_q10 l=2n
xlgn rfin_n gan ind_q10 l=2n
xcbp gap gp cap_cmim w=48u l=48u
xcbn gan gn cap_cmim w=48u l=48u
xin gp gn sp sn d1p d1n vb1 vcas vdda 0 lna_in
xlsp sp 0 ind_q10 l=0.3n
xlsn sn 0 ind_q10 l=0.3n
xld1p vdda d1p ind_q10 l=3.5n
xld1n vdda d1n ind_q10 l=3.5n
xrq1p vdda d1p 0 rppd w=2u l=3.4u
xrq1n vdda d1n 0 rppd w=2u l=3.4u
xccp d1p g2p cap_cmim w=26u l=26u
xccn d1n g2n cap_cmim w=26u l=26u
xvga g2p g2n d2p d2n vb2 vcas sh2 sh1 sh0 vdda 0 lna_vga
xld2p vdda d2p ind_q10 l=2n
xld2n vdda d2n ind_q10 l=2n
xcop d2p rfout_p cap_cmim w=20u l=20u
xcon d2n rfout_n cap_cmim w=20u l=20u
xrop rfout_p 0 0 rppd w=1u l=5.6u
xron rfout_n 0 0 rppd w=1u l=5.6u
xbias iref q3 q2 q1 q0 det_en vb1 vb2 vcas idet vdda 0 bias_dac
xdet rfout_p rfout_n vref idet det_en det_en_b det rep vdda 0 peak_det
xcmp det rep cmp_clk cmp vdda 0 strongarm
cwdet det 0 10f
cwrep rep 0 10f
cwcmp cmp 0 10f

.control
* detector on, as while searching
op
let det_on = v(det)
set det_onv = "$&det_on"
ac lin 1 4.5e9 4.5e9
let s21 = v(rfout_p) - v(rfout_n)
let on_db = db(s21)
set on_dbv = "$&on_db"

* detector off, as after the search
let supply = @vdda[dc]
alter ven dc = 0
alter venb dc = $&supply
op
ac lin 1 4.5e9 4.5e9
let s21 = v(rfout_p) - v(rfout_n)
let det_load_on_db = $on_dbv
let det_load_off_db = db(s21)
let det_load_diff_db = det_load_off_db - det_load_on_db
let det_load_det_on_v = $det_onv
print det_load_det_on_v det_load_on_db det_load_off_db det_load_diff_db
.endc
.end
