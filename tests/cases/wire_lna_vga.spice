* lna_vga, the nets of an extraction, few devices
.subckt lna_vga ip in dp dn vb vcas sh2 sh1 sh0 vdd gnd
X1 xlp0_mid xlp0_inner gnd rppd l=0.6u w=9.5u b=0
X2 xln0_inner xln0_mid gnd rppd l=0.6u w=9.5u b=0
X3 xlp1_mid xlp1_inner gnd rppd l=0.5u w=13.33u b=0
X4 xln1_mid xln1_inner gnd rppd l=0.5u w=13.33u b=0
X5 xlp2_mid xlp2_inner gnd rppd l=0.5u w=13.33u b=0
X6 xln2_mid xln2_inner gnd rppd l=0.5u w=13.33u b=0
X7 vb ip gnd rppd l=6u w=1u b=0
X10 xp xlp0_mid cap_cmim l=52u w=52u
X11 xn xln0_mid cap_cmim l=52u w=52u
X12 xp xlp1_mid cap_cmim l=52u w=52u
X13 xn xln1_mid cap_cmim l=52u w=52u
X14 xp xlp2_mid cap_cmim l=52u w=52u
X15 xn xln2_mid cap_cmim l=52u w=52u
X16 vcas gnd cap_cmim l=51u w=51u
Xm0 vdd sh0 xlp0_inner vdd sg13_lv_pmos l=0.13u w=5u m=29
Xm1 gnd ip xp gnd sg13_lv_nmos l=0.13u w=2u m=60
C0 xp gnd 60f
C1 xlp0_inner vdd 22f
.ends lna_vga
