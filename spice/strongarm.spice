* strongarm: sampled PMOS integrating preamp into an NMOS StrongARM latch, NOR SR latch
* The preamp's gates sit on two equal sampling caps (sp, sn), switched off det/rep before the
* preamp tail turns on and back on after the preamp is reset: the pair's channel charge and
* drain swing (about 90 fC a side) land on equal isolated caps, not on the hold nodes.
.subckt strongarm inp inn clk q vdd gnd

* clock: clkb fast (latch side stays on clk); clkd, clkdb two and three inverter delays
* behind clk (tail and resets): the sampling switches are open before the tail turns on
Xckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
Xckn clkb clk gnd gnd sg13_lv_nmos w=1u l=0.13u
Xcdp clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xcdn clkd clkb gnd gnd sg13_lv_nmos w=1u l=0.13u
* clkdb drives ~0.1 pF of tail and reset gates
Xcbp clkdb clkd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xcbn clkdb clkd gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
* late fall: clkl rises with clk (fast PMOS), falls ~1 ns after clk through a weak NMOS
* (0.5u/2u) on 54 fF, after the tail is off and dn/dp and the tail are reset
Xclp clkl clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
Xcln clkl clkb gnd gnd sg13_lv_nmos w=0.5u l=2u
Xcll clkl gnd cap_cmim w=6u l=6u
* trk = nor(clk, clkl): falls as clk rises, rises ~1 ns after clk falls
Xtr1 xtr clk vdd vdd sg13_lv_pmos w=2u l=0.13u
Xtr2 trk clkl xtr vdd sg13_lv_pmos w=2u l=0.13u
Xtr3 trk clk gnd gnd sg13_lv_nmos w=1u l=0.13u
Xtr4 trk clkl gnd gnd sg13_lv_nmos w=1u l=0.13u

* sampling switches: 4u/0.13u, ~0.4 kOhm at Vgs 0.9 V: 1 ns track constant on 2.2 pF,
* 20 ns of tracking between strobes 35 ns apart; ~3 fC of channel, half of it on det/rep
Xswp sp trk inp gnd sg13_lv_nmos w=4u l=0.13u
Xswn sn trk inn gnd sg13_lv_nmos w=4u l=0.13u
* sampling caps 2 pF (36.5u square, 1.5 fF/um2): the preamp's kick (~90 fC a side) lands
* common mode on equal caps; 2 pF against the pair's ~0.7 pF of Cgs keeps 3/4 of the signal
* on its gates when the channel forms (0.5 pF kept 0.4 and slowed the decision past 2 ns)
Xcsp sp gnd cap_cmim w=36.5u l=36.5u
Xcsn sn gnd cap_cmim w=36.5u l=36.5u

* preamp tail: current-limiting switch, 0.72 mA at tt while integrating
Xtail tail clkdb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
* tail reset to gnd while clk is low: the pair's gate charge the same at every strobe
Xrst tail clkdb gnd gnd sg13_lv_nmos w=2u l=0.13u
* preamp pair: gm/ID 10.5 at 2.25 uA/um (pmos_l0.5); 80 um2 a side: 0.35 mV
* integrates on dn/dp: gm/ID x 0.55 V gives ~6 with the gates on the inputs; with 3/4 of
* the signal kept on the sampling caps the model bench's comparator deck reads 3.5 at tt
* eight segments a side: the kit draws one 2 nm L error per instance (0.46 mV)
Xpin1 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin2 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin3 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin4 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin5 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin6 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin7 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpin8 dn sp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip1 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip2 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip3 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip4 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip5 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip6 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip7 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
Xpip8 dp sn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
* resets: dn/dp and the tail's charge gone within 1 ns of clk falling
Xrsn dn clkdb gnd gnd sg13_lv_nmos w=2u l=0.13u
Xrsp dp clkdb gnd gnd sg13_lv_nmos w=2u l=0.13u

* latch tail: no path to gnd while clk is low
Xlt s2 clk gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
* latch inputs: gm/ID 9 at 13 uA/um (nmos_l0.5) as they fire
* 8 um2 a side: 1.95 mV, over the preamp's gain of 3.5 (0.56 mV at the inputs); four segments a side,
* each two fingers with the drain between two sources (ng=2), as drawn
Xli11 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli12 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli13 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli14 x1 dp s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli21 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli22 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli23 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
Xli24 x2 dn s2 gnd sg13_lv_nmos w=4u l=0.5u ng=2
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
