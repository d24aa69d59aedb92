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

* neutralisation, ~55 fF cross-coupled gate to opposite cascode node, about the pair's Cgd.
* Meant to hold stage 2's Miller load on stage 1's tank at every level; on the drawn block it
* raises the top step (2.54 to 2.91 dB at 4.8 GHz, ss_hot, code 2, against near-zero MIMs)
* but leaves its 0.6 dB tilt across the band (levels bench, extracted; docs/failures.md)
xcnp ip xn cap_cmim w=6u l=6u
xcnn in xp cap_cmim w=6u l=6u

* shunt legs, thermometer: each on with its sh low
* legs of about 32, 22 and 13 ohm at tt (1 : 1.45 : 2.5 in conductance), 4 dB steps with the
* cascode and the off legs' loading; switches 20 to 37% of each leg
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
* about 2 kOhm um at L = 0.13 um (pmos_l0.13). A larger switch spreads less over corners
* but puts more off-state drain capacitance on x; leg 0, whose step is set against the
* cascode alone, has the largest share of rppd.

.subckt shunt_leg_0 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 0.067 square of rppd, about 21 ohm with contacts; l 0.64u rather than 0.72u, since the
* drawn block's top step fell to 2.91 dB at 4.8 GHz at ss_hot (levels bench, extracted)
xr mid inner gnd rppd w=9.5u l=0.64u
* Ron ~7 ohm, 20% of the leg: the switch's spread over corners is what moves the top step
xsw inner gate top vdd sg13_lv_pmos w=290u l=0.13u ng=58
* keeps the off leg's inner nodes at vdd
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_0

.subckt shunt_leg_1 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 0.041 square of rppd, 13 ohm with contacts
xr mid inner gnd rppd w=13.33u l=0.54u
* Ron ~6 ohm, 28% of the leg
xsw inner gate top vdd sg13_lv_pmos w=320u l=0.13u ng=64
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_1

.subckt shunt_leg_2 x top gate vdd gnd
xcs x mid cap_cmim w=52u l=52u
* 0.021 square of rppd (the kit's least l), 7 ohm with contacts
xr mid inner gnd rppd w=24u l=0.5u
* Ron ~5 ohm, 37% of the leg; its step is set against legs 0 and 1, which share the spread
xsw inner gate top vdd sg13_lv_pmos w=400u l=0.13u ng=80
xhold inner top gnd rhigh w=0.5u l=20u
.ends shunt_leg_2
