* bias_dac: iref mirror and 4-bit multiplying trim, a beta-multiplier reference on rppd with
* its own copy of the trim, replica stage bias, cascode gate bias, detector current
.subckt bias_dac iref t3 t2 t1 t0 det_en vb1 vb2 vcas idet vdd gnd

* reference diode, 25 units of 2u/2u: 50 uA, 1 uA/um
xmr iref iref gnd gnd sg13_lv_nmos w=2u l=2u m=25
xcr iref gnd cap_cmim w=20u l=20u

* Trim steps of 3.7 to 5% of current, at most 0.6 dB of gain, at every code: the gain goes
* as the current to about 1.3 (both stages scale), so equal added legs wide enough for the
* corners' spread stepped 0.9 dB at the low codes. t2..t0 add 8, 4, 2 units to a base of 40
* (largest step 2/40 = 5%); t3 multiplies by 42/30 = 1.4 by taking 12 of the 42 pg diode
* units out (code 7 to 8: 3.7% nominal, and the denser diode adds about 1%). A base
* of 34 with 13 of 41 out stepped 5.9%, 0.70 dB at code 8 to 9 (range bench, ff_cold_rhi)
* legs of the reference's unit, 2u/2u (other widths mirror off: narrow-width effect;
* L = 2u for the output conductance, as pg moves with vdd)

* iref's trim (the reference's copy below): base leg, 40 units: 80 uA
xmb pg iref gnd gnd sg13_lv_nmos w=2u l=2u m=40

* binary legs 2, 4, 8 units, each behind a switch
xm0 s0 iref gnd gnd sg13_lv_nmos w=2u l=2u m=2
xm1 s1 iref gnd gnd sg13_lv_nmos w=2u l=2u m=4
xm2 s2 iref gnd gnd sg13_lv_nmos w=2u l=2u m=8
* switches: Ron < 1 kOhm, under 20 mV
xs0 pg t0 s0 gnd sg13_lv_nmos w=1u l=0.13u
xs1 pg t1 s1 gnd sg13_lv_nmos w=2u l=0.13u
xs2 pg t2 s2 gnd sg13_lv_nmos w=4u l=0.13u

* PMOS diode: 42 units of 8u/0.5u at codes 0..7, 30 from code 8 (t3 takes 12 out)
* 80 to 108 uA. L = 0.5u, not 1u: when pg still fed both stages (the gates of 233 units,
* about 6 pF), 1u left 4.6% of an LSB step and 30% of an MSB step after the six settling
* cycles (bias_dac bench, tt), 0.5u 0.65% and 11.7%
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=30
xmpe pe pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=12
* on while t3 = 0: PMOS from pe near vdd, its gate t3 again as a level of vdd
xse pg t3a pe vdd sg13_lv_pmos w=4u l=0.13u
xit3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xit3n t3b t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xit3q t3a t3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xit3m t3a t3b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcpg pg vdd cap_cmim w=20u l=20u

* stage 1: pg1 x 136/42 (x 136/30 from code 8), into 8 units of the input device (80 per
* side). 136: stage 2 gives more gain per mA, but it leaves saturation first at 1.08 V
* (ss_hot_rlo, high codes), so stage 1 carries enough that stage 2 keeps 36 mV over Vdsat
* at ss_hot_rlo's code 11 (79 mV for stage 1; operating point at 1.08 V before lna_in's bands
* were widened, after which the search lands at 12 there: not re-measured). 144 with 34 units
* on stage 2 kept 42 mV and drew 1.4 mW more at ff_hot; 128 with 40 kept 29 mV
* about 380 uA at code 0 (tt): 1/gm under 0.33 kOhm against the ~8 pF of both gates' DC
* blocks, tau under 2.7 ns
* replica cascode, 4 units as 40 per 80: the unit's drain sits where the input pair's does
xmp1 vb1 pg1 vdd vdd sg13_lv_pmos w=8u l=0.5u m=136
xmc1 vb1 vcas x1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=4
xmd1 x1 vb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=8

* stage 2: pg x 37/42 and pg1 x 16/42 (x 37/30 and 16/30 from code 8), into 2 units of the
* stage-2 device (30 per side). 30% from the reference: stage 1 on the reference alone
* left the gain falling 0.5 to 0.7 dB from -20 to 85 C at a fixed code, 32 of 56 made it
* rise 1.0 to 1.6 dB; with 16 of 53 it rises 0.19 to 0.27 dB (ss) and 0.69 dB (ff) (drift
* bench), and the hot, low-poly corner still finds its gain by code 12
* replica cascode 4u, two fingers of 2 um as the stage's own cascode (12 of 8 um per 30):
* at 3.2u (1.6 um fingers, a higher Vth) the replica's drain sat 21 mV under the input
* device's at 1.08 V and left the replica out of saturation first; at 4u it sits 9 mV
* above it
xmp2 vb2 pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=37
xmp2r vb2 pg1 vdd vdd sg13_lv_pmos w=8u l=0.5u m=16
xmc2 vb2 vcas x2 gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmd2 x2 vb2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=2

* cascode gates: two diodes on 100 uA, not vdd, so the pairs' drains do not follow vdd
* 50 uA from iref: a NMOS unit leg into a PMOS diode, mirrored 1:2
xmvn pv iref gnd gnd sg13_lv_nmos w=2u l=2u m=25
xmvp pv pv vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
* xmvo twice xmvp (100 uA): at 1.08 V it is in triode and clamps vcas just under vdd;
* twice as wide it drops 11 mV instead of 21 (ss_hot_rlo), and both input devices get the
* 10 mV: stage 2's input device 27 -> 36 mV over Vdsat at ss_hot_rlo's code 11
xmvo vcas pv vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
* lower diode near stage 1's input density, upper one denser than its cascode: vcas
* 1.17 V at tt, 1.21 (ff_hot) to 1.25 V (ff_cold) at 1.32 V, clamped just under vdd at
* 1.08 V
xmva va va gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmvb vcas vcas va gnd sg13_lv_nmos w=2u l=0.13u

* detector current, 20 uA only while det_en: NMOS leg (10 units) into a PMOS mirror
xmdn sd iref gnd gnd sg13_lv_nmos w=2u l=2u m=10
xsdn pdet det_en sd gnd sg13_lv_nmos w=1u l=0.13u
xmdp pdet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmdo idet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4

* --- the reference for stage 1 and part of stage 2: beta multiplier on rppd
* Stage 1's gain goes as gm1 times its rppd load (xrq1 in dryad_step), so with iref alone
* the poly corner moved the trimmed gain by 1 dB and the corners paired against the lock's
* ran out of codes. Here xmcb's gate-source drop is xmca's less I*Rs: I goes as 1/Rs and
* rises with temperature, which offsets both the load and the hot corners' lower gm/ID.
* 10 uA at tt, I*Rs 73 mV; 8u/2u units (16 um2 for the pair's offset), K = 4
xmca na na gnd gnd sg13_lv_nmos w=8u l=2u
xmcb nd na ns gnd sg13_lv_nmos w=8u l=2u m=4
* Rs 27 squares, ~7.1 kOhm
xrcs ns gnd gnd rppd w=1u l=27u
* cascode on xmcb, gate one xmca and one xmcg drop up: xmcb's drain sits at xmca's, so vdd
* does not move the loop (+1.4% from 1.08 to 1.32 V at tt, bias_dac bench)
xmcc nb ng nd gnd sg13_lv_nmos w=8u l=2u m=4
xmcg ng ng na2 gnd sg13_lv_nmos w=8u l=2u m=4
xmca2 na2 na2 gnd gnd sg13_lv_nmos w=8u l=2u
xcng ng gnd cap_cmim w=20u l=20u
* PMOS mirror 1:1:1, 2.5 uA/um, L = 2u for the output conductance
xmcpb nb nb vdd vdd sg13_lv_pmos w=4u l=2u m=4
xmcpa na nb vdd vdd sg13_lv_pmos w=4u l=2u m=4
xmcpg ng nb vdd vdd sg13_lv_pmos w=4u l=2u m=4
* start-up: with the loop off, xmsn (2 uA from iref) pulls st low, and xmst and xmsg feed
* na and the cascode's gate; with it on, xmss (10 uA) holds st at vdd and both are off.
* Feeding na alone left ss_cold at zero current after a supply ramp: ng stayed low and
* xmcc kept xmcb's drain open
xmss st nb vdd vdd sg13_lv_pmos w=4u l=2u m=4
xmsn st iref gnd gnd sg13_lv_nmos w=2u l=2u
xmst na st vdd vdd sg13_lv_pmos w=1u l=0.5u
xmsg ng st vdd vdd sg13_lv_pmos w=1u l=0.5u
* x 28/4 into ir1, a copy of the iref diode: 74 uA at tt, which centres the corners' codes
* (found codes 4 to 12 over the five locked corners and the two opposite pairings, rf bench)
xmco ir1 nb vdd vdd sg13_lv_pmos w=4u l=2u m=28
xmr1 ir1 ir1 gnd gnd sg13_lv_nmos w=2u l=2u m=25
xcr1 ir1 gnd cap_cmim w=20u l=20u

* the reference's trim: the legs, switches and PMOS diode of iref's, on ir1 and pg1
xmb1 pc1 ir1 gnd gnd sg13_lv_nmos w=2u l=2u m=40
xm10 s10 ir1 gnd gnd sg13_lv_nmos w=2u l=2u m=2
xm11 s11 ir1 gnd gnd sg13_lv_nmos w=2u l=2u m=4
xm12 s12 ir1 gnd gnd sg13_lv_nmos w=2u l=2u m=8
xs10 pc1 t0 s10 gnd sg13_lv_nmos w=1u l=0.13u
xs11 pc1 t1 s11 gnd sg13_lv_nmos w=2u l=0.13u
xs12 pc1 t2 s12 gnd sg13_lv_nmos w=4u l=0.13u
* common cascode on the legs, gate on ng: their drains sit near ir1's whatever pg1 does, so
* the copy does not follow vdd through the legs' output conductance
* 100 um at 118 to 159 uA (tt)
xcas1 pg1 ng pc1 gnd sg13_lv_nmos w=4u l=0.5u m=25
xmpd1 pg1 pg1 vdd vdd sg13_lv_pmos w=8u l=0.5u m=30
xmpe1 pe1 pg1 vdd vdd sg13_lv_pmos w=8u l=0.5u m=12
xse1 pg1 t3a pe1 vdd sg13_lv_pmos w=4u l=0.13u
xcpg1 pg1 vdd cap_cmim w=20u l=20u
.ends bias_dac
