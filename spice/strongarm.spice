* strongarm: dynamic integrating preamplifier (PMOS pair, for det/rep at 0.2..0.5 V)
* into an NMOS StrongARM latch, then an SR latch that holds q while clk is low.
* clk low: preamp outputs and latch nodes reset, both tails off, no static current.
* q = 1 when inp > inn.

.subckt strongarm inp inn clk q vdd gnd

* clock inverter: drives the preamp tail and resets, ~0.1 pF
Xckp clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xckn clkb clk gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2

* preamp tail: current-limiting switch, ~0.35 mA at tt (pmos_l0.5, Vsg 0.4 V drop across the pair)
Xtail tail clkb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
* preamp pair: gm/ID 15 at 1.1 uA/um (pmos_l0.5), 80 um2 each: sigma 0.35 mV for the pair
Xpin dn inp tail vdd sg13_lv_pmos w=160u l=0.5u ng=32
Xpip dp inn tail vdd sg13_lv_pmos w=160u l=0.5u ng=32
* preamp resets: discharge dn/dp (and the tail through the pair) within 1 ns of clk falling
Xrsn dn clkb gnd gnd sg13_lv_nmos w=2u l=0.13u
Xrsp dp clkb gnd gnd sg13_lv_nmos w=2u l=0.13u

* latch tail: no path to gnd while clk is low, whatever dn/dp hold
Xlt s2 clk gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
* latch inputs: 8 um2 each (sigma 1.95 mV for the pair), referred to the input by the preamp gain ~6
Xli1 x1 dp s2 gnd sg13_lv_nmos w=16u l=0.5u ng=4
Xli2 x2 dn s2 gnd sg13_lv_nmos w=16u l=0.5u ng=4
* cross-coupled NMOS: referred by a gain above 12
Xlx1 on op x1 gnd sg13_lv_nmos w=4u l=0.3u
Xlx2 op on x2 gnd sg13_lv_nmos w=4u l=0.3u
* cross-coupled PMOS: fast restore of the winner, referred by a gain above 20
Xlp1 on op vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlp2 op on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* latch precharge
Xpc1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpc4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* equal buffers: op/on see the same load whatever the SR latch holds
Xbpp opb op vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbpn opb op gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xbnp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbnn onb on gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch: onb sets, opb resets; both low while clk is low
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
