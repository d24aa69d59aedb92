* strongarm: PMOS integrating preamp into an NMOS StrongARM latch, NOR SR latch
.subckt strongarm inp inn clk q vdd gnd

* clock inverter, ~0.1 pF of tail and reset gates
Xckp clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xckn clkb clk gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2

* preamp tail: current-limiting switch, 0.72 mA at tt while integrating
Xtail tail clkb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
* preamp pair: gm/ID 10.5 at 2.25 uA/um (pmos_l0.5); 80 um2 a side: 0.35 mV
* integrates on dn/dp: gain ~6 (gm/ID x 0.55 V) ahead of the latch
* eight segments a side: the kit draws one 2 nm L error per instance (0.46 mV)
Xpin1 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin2 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin3 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin4 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin5 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin6 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin7 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin8 dn inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip1 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip2 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip3 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip4 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip5 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip6 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip7 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip8 dp inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
* resets: dn/dp and the tail's charge gone within 1 ns of clk falling
Xrsn dn clkb gnd gnd sg13_lv_nmos w=2u l=0.13u
Xrsp dp clkb gnd gnd sg13_lv_nmos w=2u l=0.13u

* latch tail: no path to gnd while clk is low
Xlt s2 clk gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
* latch inputs: gm/ID 9 at 13 uA/um (nmos_l0.5) as they fire
* 8 um2 a side: 1.95 mV, over the preamp's gain of 6; four segments a side
Xli11 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli12 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli13 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli14 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli21 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli22 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli23 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u
Xli24 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u
* cross-coupled NMOS, 1.2 um2: 5 mV over a gain of 19
Xlx1 on op x1 gnd sg13_lv_nmos w=4u l=0.3u
Xlx2 op on x2 gnd sg13_lv_nmos w=4u l=0.3u
* cross-coupled PMOS, fast restore; referred by a gain above 20
Xlp1 on op vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlp2 op on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* latch precharge
Xpc1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* equal buffers: op and on loaded alike whatever q holds
Xbpp opb op vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbpn opb op gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xbnp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbnn onb on gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch: onb sets, opb resets, both low while clk is low
Xsa1 xs1 opb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xsa2 qs qb xs1 vdd sg13_lv_pmos w=2u l=0.13u
Xsa3 qs opb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsa4 qs qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsb1 xs2 onb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xsb2 qb qs xs2 vdd sg13_lv_pmos w=2u l=0.13u
Xsb3 qb onb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsb4 qb qs gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* output: one logic input plus wire
Xop q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xon q qb gnd gnd sg13_lv_nmos w=1u l=0.13u

.ends strongarm
