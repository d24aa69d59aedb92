* peak_det: full-wave source-follower peak detector with a matched replica at vref
.subckt peak_det inp inn vref idet det_en det_en_b det rep vdd gnd

* coupling from the outputs, Cd 0.6 pF: 10x the follower's ~60 fF of gate load
xcdp inp gp cap_cmim w=20u l=20u
xcdn inn gn cap_cmim w=20u l=20u

* follower gates at vdb = k vref, k = 73.4 / 74.5 from one resistor kind (rppd), so the
* threshold (1 - k) vref = 11 mV (20.3 dB at tt) follows vref and no sheet resistance enters the ratio
xrt vref vdb gnd rppd w=1u l=4u
xrb vdb gnd gnd rppd w=1u l=282u
* 0.2 MOhm bias resistors: 0.12 us against Cd, far below 4.5 GHz
xrbp vdb gp gnd rppd w=0.5u l=40u
xrbn vdb gn gnd rppd w=0.5u l=40u

* followers and replica, 4u/0.3u at 10 uA: 2.5 uA/um, gm/ID 18 (nmos_l0.3)
xfp vdd gp det gnd sg13_lv_nmos w=4u l=0.3u
xfn vdd gn det gnd sg13_lv_nmos w=4u l=0.3u
xfr vdd vref rep gnd sg13_lv_nmos w=4u l=0.3u

* hold capacitors, 0.35 pF: 20 uA gives 57 uA per pF
xch det gnd cap_cmim w=15u l=15u
xchr rep gnd cap_cmim w=15u l=15u

* sinks: 20 uA for the follower pair, 10 uA for the replica (same current a device)
* 2u/1u units at 10 uA: 5 uA/um (nmos_l1)
xmi idet idet gnd gnd sg13_lv_nmos w=2u l=1u
xsd det det_en sd gnd sg13_lv_nmos w=2u l=0.13u
xmd sd idet gnd gnd sg13_lv_nmos w=2u l=1u m=2
xsr rep det_en sr gnd sg13_lv_nmos w=2u l=0.13u
xmr sr idet gnd gnd sg13_lv_nmos w=2u l=1u

* clamps to ground while det_en is low, so det and rep wake from below
xcd det det_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u
xcr rep det_en_b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends peak_det
