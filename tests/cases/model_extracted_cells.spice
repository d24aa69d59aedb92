* test input for tests/test_model.py: peak_det and strongarm written as an extraction writes
* them (drain and source either way round, series metal as rwire_NET NET NET_w); made up, few
* devices, not the drawn blocks
.subckt peak_det inp inn vref idet det_en det_en_b det rep vdd gnd
Xm5 det gn_w vdf gnd sg13_lv_nmos w=5u l=0.5u m=30
Xm9 vdf gp_w det gnd sg13_lv_nmos w=5u l=0.5u m=30
Xm2 rep grp_w vdf gnd sg13_lv_nmos w=5u l=0.5u m=19
Xm12 gnd idet det gnd sg13_lv_nmos w=3.1u l=5.6u m=4
Xm0 gnd idet idet gnd sg13_lv_nmos w=3.1u l=5.6u m=4
rwire_det det det_w 8.3
rwire_gp gp gp_w 8.1
rwire_gn gn gn_w 8.0
rwire_grp grp grp_w 8.4
.ends peak_det
.subckt strongarm inp inn clk q vdd gnd
Xs1 sp_w trk inp gnd sg13_lv_nmos w=4u l=0.13u
Xs2 inn trk sn_w gnd sg13_lv_nmos w=4u l=0.13u
Xm1 dp sn_w tail vdd sg13_lv_pmos w=5u l=0.5u m=16
Xm5 tail sp_w dn vdd sg13_lv_pmos w=5u l=0.5u m=16
Xl1 x1 dp_w s2 gnd sg13_lv_nmos w=4u l=0.5u m=4
Xl2 s2 dn_w x2 gnd sg13_lv_nmos w=4u l=0.5u m=4
rwire_sp sp sp_w 30.4
rwire_sn sn sn_w 30.8
rwire_dp dp dp_w 34.1
rwire_dn dn dn_w 34.0
.ends strongarm
