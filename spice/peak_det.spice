* peak_det: full-wave NMOS source-follower peak detector with a matched replica.
* det - rep = f(A) - (1 - k) vref_pin + Ut ln(J_replica / J_follower), k = 13/14.
* det_en = 0: header off, sinks off, det and rep clamped to gnd, no current from vdd.

.subckt peak_det inp inn vref idet det_en det_en_b det rep vdd gnd

* coupling Cd 1.94 pF: 9.7x the follower's 0.2 pF Cgg at its operating point
Xcdp inp gp cap_cmim w=36u l=36u
Xcdn inn gn cap_cmim w=36u l=36u
* follower gate bias, 2.0 kOhm: Rb Cd 4 ns, so the enable kick is gone in 45 ns
Xrbp gp vdb gnd rppd w=1u l=7.5u
Xrbn gn vdb gnd rppd w=1u l=7.5u

* divider from 14 equal rppd units (277 ohm): k = 13/14 whatever the sheet resistance
Xdt vref vdb gnd rppd w=4u l=4u
Xdb1 vdb d1 gnd rppd w=4u l=4u
Xdb2 d1 d2 gnd rppd w=4u l=4u
Xdb3 d2 d3 gnd rppd w=4u l=4u
Xdb4 d3 d4 gnd rppd w=4u l=4u
Xdb5 d4 d5 gnd rppd w=4u l=4u
Xdb6 d5 d6 gnd rppd w=4u l=4u
Xdb7 d6 d7 gnd rppd w=4u l=4u
Xdb8 d7 d8 gnd rppd w=4u l=4u
Xdb9 d8 d9 gnd rppd w=4u l=4u
Xdb10 d9 d10 gnd rppd w=4u l=4u
Xdb11 d10 d11 gnd rppd w=4u l=4u
Xdb12 d11 d12 gnd rppd w=4u l=4u
Xdb13 d12 gnd gnd rppd w=4u l=4u

* replica gate network: a 95/150 copy of the followers' (Rb, Cd, tap resistance),
* so both sides take the same enable kick and settle together
Xds vref vr2 gnd rppd w=4u l=4u
Xrbr1 grp vr2 gnd rppd w=1u l=11.84u
Xrbr2 grn vr2 gnd rppd w=1u l=11.84u
Xcrp grp gnd cap_cmim w=28.6u l=28.6u
Xcrn grn gnd cap_cmim w=28.6u l=28.6u

* header: cuts the followers' drains while det_en = 0; drop below 5 mV at 40 uA
Xhdr vdf det_en_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
* drain decoupling for the 4.5 GHz current pulses
Xcdf vdf gnd cap_cmim w=20u l=20u

* followers: 10 uA each in 150u/0.5u, 0.067 uA/um, gm/ID 30 (nmos_l0.5, deep weak
* inversion); 75 um2 each for 0.32 mV on det; NQS card since they rectify 4.5 GHz
Xfp vdf gp det gnd sg13_lv_nmos w=150u l=0.5u ng=30 rfmode=1
Xfn vdf gn det gnd sg13_lv_nmos w=150u l=0.5u ng=30 rfmode=1
* replica: 10 uA each in 95u/0.5u, 1.58x the followers' density: Ut ln 1.58 = 11.8 mV,
* +39 uV/K against the law's -45 uV/K; 47.5 um2 each for 0.40 mV on rep
Xrp vdf grp rep gnd sg13_lv_nmos w=95u l=0.5u ng=19 rfmode=1
Xrn vdf grn rep gnd sg13_lv_nmos w=95u l=0.5u ng=19 rfmode=1

* hold caps 2.2 pF each, 2.7 pF with the comparator's input: 20 uA gives 7.4 uA/pF,
* tau = C Ut / I = 3.5 ns; equal on det and rep so the comparator's kick is common mode
Xch det gnd cap_cmim w=38.3u l=38.3u
Xcr rep gnd cap_cmim w=38.3u l=38.3u

* mirror: 5 uA per 2.2u/4u unit, 2.3 uA/um, gm/ID 8 (nmos_l2 at the same J L);
* 35 um2 a sink: 0.19 mV of det - rep from the det/rep sink ratio
Xmd idet idet gnd gnd sg13_lv_nmos w=8.8u l=4u ng=4
Xsd det idet gnd gnd sg13_lv_nmos w=8.8u l=4u ng=4
Xsr rep idet gnd gnd sg13_lv_nmos w=8.8u l=4u ng=4
* sinks held off while det_en = 0
Xmoff idet det_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u

* clamps to gnd while det_en = 0, so det and rep wake from below
Xkd det det_en_b gnd gnd sg13_lv_nmos w=1u l=0.3u
Xkr rep det_en_b gnd gnd sg13_lv_nmos w=1u l=0.3u

.ends peak_det
