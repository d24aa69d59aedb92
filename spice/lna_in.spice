* lna_in: inductively degenerated pseudo-differential cascode (Lg, Ls, Ld1 outside)
.subckt lna_in gp gn sp sn dp dn vb vcas vdd gnd

* input pair, 80 units of 4u/0.13u (2 fingers) per side
* gm/ID 13, 9.4 uA/um at 3 mA (nmos_l0.13); 320 um gives Cgs ~0.5 pF to resonate with Lg + Ls
* unit devices with m, since the RF card gives each instance ~40 ohm of gate resistance whatever ng is
xm1p xp gp sp gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=80 rfmode=1
xm1n xn gn sn gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=80 rfmode=1

* cascodes, half the input width: 19 uA/um, gm/ID 10 (nmos_l0.13), less capacitance at x
xm2p dp vcas xp gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=40 rfmode=1
xm2n dn vcas xn gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=40 rfmode=1

* gate bias, 0.8 kOhm (3 squares rppd) into Cb + Cgs ~4 pF: tau 3.2 ns
xrbp vb gp gnd rppd w=1u l=3u
xrbn vb gn gnd rppd w=1u l=3u

* cascode gate decoupling, 4 pF
xcc vcas gnd cap_cmim w=51u l=51u

.ends lna_in
