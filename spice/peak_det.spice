* peak_det: full-wave NMOS source-follower peak detector with a matched replica
.subckt peak_det inp inn vref idet det_en det_en_b det rep vdd gnd

* Cd 2.17 pF, 9.2x the follower's 0.235 pF Cgg
Xcdp inp gp cap_cmim w=38u l=38u
Xcdn inn gn cap_cmim w=38u l=38u
* gate bias 2.0 kOhm: Rb Cd 4.5 ns
Xrbp gp vdb gnd rppd w=1u l=7.5u
Xrbn gn vdb gnd rppd w=1u l=7.5u

* det - rep = f(A) - (1 - k) vref + Ut ln(1.58), k = 14/15
* 15 equal rppd units of 19.7 kOhm: k holds whatever the sheet resistance;
* 2 uA from the pin, so a 2 kOhm source moves vref by 0.7%
Xdt vref vdb gnd rppd w=1u l=76u
Xdb1 vdb d1 gnd rppd w=1u l=76u
Xdb2 d1 d2 gnd rppd w=1u l=76u
Xdb3 d2 d3 gnd rppd w=1u l=76u
Xdb4 d3 d4 gnd rppd w=1u l=76u
Xdb5 d4 d5 gnd rppd w=1u l=76u
Xdb6 d5 d6 gnd rppd w=1u l=76u
Xdb7 d6 d7 gnd rppd w=1u l=76u
Xdb8 d7 d8 gnd rppd w=1u l=76u
Xdb9 d8 d9 gnd rppd w=1u l=76u
Xdb10 d9 d10 gnd rppd w=1u l=76u
Xdb11 d10 d11 gnd rppd w=1u l=76u
Xdb12 d11 d12 gnd rppd w=1u l=76u
Xdb13 d12 d13 gnd rppd w=1u l=76u
Xdb14 d13 gnd gnd rppd w=1u l=76u
* vdb decoupling 10 pF: takes the enable kick (drain step on Cgd); drawn as two
* 81.6u x 40.8u MIMs (the kit's largest MIM device is 5625 um2, MIM.g), the same area
Xcvdb vdb gnd cap_cmim w=81.6u l=40.8u m=2

* enable kick cancel: at enable vdf rises by vdd - vdb on the followers' drain Cgd
* (+3.7 mV on vdb at tt, relaxing with the divider's 180 ns); dummies of the followers'
* unit, source = drain = vax, step vax down from vdd to vref at the same edge. Overlap
* against overlap, and vdd - vref against vdd - vdb, so the two track over process and vdd.
* 24 units on vdb against the followers' 60 drains (each dummy has two overlaps; the
* sources' fall and the clamps' release take back 1/5); 15 on vr2 against the replica's 38
* drains, set by the replica's own net kick (18 from scratch runs at five corners with the
* 17.4 kOhm tap; 15 with the 40.6 kOhm tap, whose slower relaxation leaves more of the net
* kick: peak_det bench at tt, det - rep step errors 0.006% / 0.002%).
* Off: vax = vdd, Vgs -0.5 V, no channel; on: vax = vref, Vgs -40 mV (det) and 0 (rep):
* no DC path, the vref pin only charges vax (0.15 pF) once at each edge.
Xdmy vax vdb vax gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=24 rfmode=1
Xdmr vax vr2 vax gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=15 rfmode=1
* vax to vdd while off; a transmission gate to vref while on: an NMOS alone (Vgs 0.48 V
* at ss_hot) left vax 0.2 V high 90 ns later, which is a slow kick of its own
Xaxp vax det_en vdd vdd sg13_lv_pmos w=1u l=0.13u
Xaxn vax det_en vref gnd sg13_lv_nmos w=2u l=0.13u
Xaxq vax det_en_b vref vdd sg13_lv_pmos w=4u l=0.13u

* replica gate network: the followers' scaled by 19/30 (decoupling, Rb, Cd),
* so both sides take the same enable kick;
* tap 40.6 kOhm (l = 156u, 17.4 kOhm at 67u): vr2 then relaxes with vdb's time constant
* while in reset (det and rep held at vdb add their 2 x 2.45 pF to vdb, so vdb is 2.26x
* slower than the caps' 30/19 alone): both about 0.40 us, the threshold det - rep then
* settles at the pair's common rate after power-up; vr2 has no DC load, its level is vref's
Xds vref vr2 gnd rppd w=1u l=156u
Xcvr2 vr2 gnd cap_cmim w=65u l=65u
Xrbr1 grp vr2 gnd rppd w=1u l=11.84u
Xrbr2 grn vr2 gnd rppd w=1u l=11.84u
Xcrp grp gnd cap_cmim w=30.2u l=30.2u
Xcrn grn gnd cap_cmim w=30.2u l=30.2u

* header, off while det_en = 0; 18 mV drop at 40 uA
Xhdr vdf det_en_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
* drain decoupling, 4.5 GHz pulses
Xcdf vdf gnd cap_cmim w=20u l=20u

* followers: 10 uA in 30 x 5u/0.5u, 0.067 uA/um, gm/ID 31 (nmos_l0.5)
* 75 um2 each: 0.32 mV on det; units with m: 1.6 ohm gate resistance
Xfp vdf gp det gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=30 rfmode=1
Xfn vdf gn det gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=30 rfmode=1
* replica: 10 uA in 19 units, 1.58x the density: +11.8 mV, +39 uV/K
* against the law's -45 uV/K; 47.5 um2 each: 0.40 mV on rep
Xrp vdf grp rep gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=19 rfmode=1
Xrn vdf grn rep gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=19 rfmode=1

* hold caps 2.2 pF, 2.5 pF with the comparator: 8 uA/pF, tau 3.3 ns
* equal on det and rep: the comparator's kick is common mode
Xch det gnd cap_cmim w=38.3u l=38.3u
Xcr rep gnd cap_cmim w=38.3u l=38.3u

* mirror: 5 uA per 3.1u/5.6u unit, gm/ID 8 (nmos_l2 at equal J L)
* 69 um2 a sink: 0.16 mV of det - rep
* each sink is 4 units of 3.1u/5.6u (12.4u in all), drawn in common centroid with the
* other two sinks' units and end dummies
Xmd idet idet gnd gnd sg13_lv_nmos w=3.1u l=5.6u ng=1 m=4
Xsd det idet gnd gnd sg13_lv_nmos w=3.1u l=5.6u ng=1 m=4
Xsr rep idet gnd gnd sg13_lv_nmos w=3.1u l=5.6u ng=1 m=4
* mirror held off
Xmoff idet det_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u

* off: det and rep held at vdb, follower Vgs = 0: the same gate load
* as while on; both at one level, so no current through the shared drain
Xkd det det_en_b vdb gnd sg13_lv_nmos w=1u l=0.3u
Xkr rep det_en_b vdb gnd sg13_lv_nmos w=1u l=0.3u
* wake from below: det_en's edge through 0.41 pF into 26 kOhm, an 11 ns pulse on two
* clamps to gnd (pulls det below its level at ss_cold); 0.41 pF, not 0.3, so that the drawn
* wk's 30 fF of wire (4 fF of it to det_en_b, which falls as det_en rises) leaves the pulse
* enough at ss_cold (docs/failures.md, "peak_det's one-shot drawn")
Xck det_en wk cap_cmim w=16.5u l=16.5u
Xrk wk gnd gnd rppd w=1u l=100u
Xwd det wk gnd gnd sg13_lv_nmos w=4u l=0.13u
Xwr rep wk gnd gnd sg13_lv_nmos w=4u l=0.13u

.ends peak_det
