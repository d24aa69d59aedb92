* bias_dac: iref mirror, base leg plus 4-bit binary trim legs, stage bias diodes, detector current
.subckt bias_dac iref t3 t2 t1 t0 det_en vb1 vb2 vcas idet vdd gnd

* reference diode, 25 units of 2u/1u: 50 uA, gm/ID 12, 1 uA/um (nmos_l1)
xmr iref iref gnd gnd sg13_lv_nmos w=2u l=1u m=25
xcr iref gnd cap_cmim w=20u l=20u

* base leg B = 25 units, 50 uA
xmb pg iref gnd gnd sg13_lv_nmos w=2u l=1u m=25

* binary legs 0.12 B per code: 3, 6, 12, 24 units, each behind a switch
* 0.12 rather than 0.08: the gain spread from ss_hot to ff_cold is about 6 dB at one code
xm0 s0 iref gnd gnd sg13_lv_nmos w=2u l=1u m=3
xm1 s1 iref gnd gnd sg13_lv_nmos w=2u l=1u m=6
xm2 s2 iref gnd gnd sg13_lv_nmos w=2u l=1u m=12
xm3 s3 iref gnd gnd sg13_lv_nmos w=2u l=1u m=24
* switches: Ron < 1 kOhm, under 50 mV at 48 uA
xs0 pg t0 s0 gnd sg13_lv_nmos w=1u l=0.13u
xs1 pg t1 s1 gnd sg13_lv_nmos w=2u l=0.13u
xs2 pg t2 s2 gnd sg13_lv_nmos w=4u l=0.13u
xs3 pg t3 s3 gnd sg13_lv_nmos w=8u l=0.13u

* PMOS diode takes B (1 + 0.12 code); 16 units of 4u/0.5u, gm/ID 9 at 4.6 uA/um (pmos_l0.5)
xmpd pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xcpg pg vdd cap_cmim w=20u l=20u

* stage 1: 4 x B (1 + 0.12 code) into 8 units of the input device (80 per side)
* 300 uA keeps 1/gm near 0.3 kOhm against the ~8 pF of both gates' DC blocks: tau 2.5 ns
xmp1 vb1 pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=64
xmd1 vb1 vb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=8

* stage 2: 2 x B (1 + 0.12 code) into 2 units of the stage-2 device (30 per side)
xmp2 vb2 pg vdd vdd sg13_lv_pmos w=4u l=0.5u m=32
xmd2 vb2 vb2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=2

* cascode gates at vdd through 1 kOhm, decoupled in the stages
xrc vdd vcas gnd rppd w=2u l=7u

* detector current, 20 uA only while det_en: NMOS leg (10 units) into a PMOS mirror
xmdn sd iref gnd gnd sg13_lv_nmos w=2u l=1u m=10
xsdn pdet det_en sd gnd sg13_lv_nmos w=1u l=0.13u
xmdp pdet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmdo idet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
.ends bias_dac
