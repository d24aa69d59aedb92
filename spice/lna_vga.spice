* lna_vga: differential cascode; gain steps by shunting signal current off the cascode node x
.subckt lna_vga ip in dp dn vb vcas sh2 sh1 sh0 vdd gnd

* transconductors, 30 units of 4u/0.13u per side
* gm/ID 10, 20 uA/um at 2.4 mA (nmos_l0.13)
xm3p xp ip gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=30 rfmode=1
xm3n xn in gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=30 rfmode=1

* cascodes, 48 um: 50 uA/um, gm/ID 7 (nmos_l0.13); gm_cas ~16 mS, little capacitance at x
xm4p dp vcas xp gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=12 rfmode=1
xm4n dn vcas xn gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=12 rfmode=1

* gate bias, 1.6 kOhm into Cc + Cgs
xrbp vb ip gnd rppd w=1u l=6u
xrbn vb in gnd rppd w=1u l=6u

* shunt legs, thermometer: each on with its sh low
* leg conductances ~0.6, 0.9, 1.4 x gm_cas for 4 dB steps, with the Cs and off-leg loading
xlp0 xp vdd sh0 vdd gnd shunt_leg_0
xln0 xn vdd sh0 vdd gnd shunt_leg_0
xlp1 xp vdd sh1 vdd gnd shunt_leg_1
xln1 xn vdd sh1 vdd gnd shunt_leg_1
xlp2 xp vdd sh2 vdd gnd shunt_leg_2
xln2 xn vdd sh2 vdd gnd shunt_leg_2

* cascode gate decoupling, 4 pF
xcc vcas gnd cap_cmim w=51u l=51u
.ends lna_vga

* Each leg: x - Cs - Rleg - PMOS - vdd. It carries no DC, so the cascode's current is the
* same at every level. Cs is 4 pF (9 ohm at 4.5 GHz). The PMOS Ron at |Vgs| = 1.2 V is
* about 2 kOhm um at L = 0.13 um (pmos_l0.13); a switch small enough to keep the off
* legs' drain capacitance off x takes 25..50% of each leg, more than the 20% planned.

.subckt shunt_leg_0 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 20 ohm: 0.063 square of rppd plus contacts; leg 0 made ~20% stronger than first sized,
* since the drawn x trunks cut the top step to 2.4 dB at ss_hot (levels bench, docs/failures.md)
xr mid inner gnd rppd w=9.5u l=0.6u
* Ron ~14 ohm, 40% of the leg
xsw inner gate top vdd sg13_lv_pmos w=145u l=0.13u ng=29
* keeps the off leg's inner nodes at vdd
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_0

.subckt shunt_leg_1 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 0.0375 square of rppd plus contacts; l 0.5u, the kit's least, w scaled from 8u/0.3u
xr mid inner gnd rppd w=13.33u l=0.5u
* Ron ~13 ohm, 47% of the leg
xsw inner gate top vdd sg13_lv_pmos w=160u l=0.13u ng=32
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_1

.subckt shunt_leg_2 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 0.0375 square, as in leg 1
xr mid inner gnd rppd w=13.33u l=0.5u
* Ron ~5 ohm, 26% of the leg
xsw inner gate top vdd sg13_lv_pmos w=400u l=0.13u ng=80
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_2
