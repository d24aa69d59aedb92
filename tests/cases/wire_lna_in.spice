* lna_in, the nets of an extraction, few devices
.subckt lna_in gp gn sp sn dp dn vb vcas vdd gnd
X1 gn vb gnd rppd l=3u w=1u b=0
X2 gp vb gnd rppd l=3u w=1u b=0
Xm0 dn vcas xn gnd sg13_lv_nmos l=0.13u w=2u m=80
Xm1 sp gp xp gnd sg13_lv_nmos l=0.13u w=2u m=160
Xm2 sn gn xn gnd sg13_lv_nmos l=0.13u w=2u m=160
Xm3 gnd gnd gnd gnd sg13_lv_nmos l=0.13u w=2u m=6
C0 gp gnd 40f
.ends lna_in
