* bias_dac: iref mirror, 4-bit multiplying trim, replica stage bias, cascode gate bias, detector current
.subckt bias_dac iref t3 t2 t1 t0 det_en vb1 vb2 vcas idet vdd gnd

* reference diode, 25 units of 2u/2u: 50 uA, 1 uA/um
xmr iref iref gnd gnd sg13_lv_nmos w=2u l=2u m=25
xcr iref gnd cap_cmim w=20u l=20u

* Trim steps of 4 to 6% of current, 0.4 to 0.6 dB of gain, at every code: the gain goes
* as the current to about 1.2 at the low codes, so equal added legs wide enough for the
* corners' spread stepped 0.9 dB there. t2..t0 add 8, 4, 2 units to a base of 34; t3
* multiplies by 41/28 by taking 13 of the 41 pg diode units out (code 7 to 8: ~5%).
* legs of the reference's unit, 2u/2u (other widths mirror off: narrow-width effect;
* L = 2u for the output conductance, as pg moves with vdd)

* base leg, 34 units: 68 uA
xmb pg iref gnd gnd sg13_lv_nmos w=2u l=2u m=34

* binary legs 2, 4, 8 units, each behind a switch
xm0 s0 iref gnd gnd sg13_lv_nmos w=2u l=2u m=2
xm1 s1 iref gnd gnd sg13_lv_nmos w=2u l=2u m=4
xm2 s2 iref gnd gnd sg13_lv_nmos w=2u l=2u m=8
* switches: Ron < 1 kOhm, under 20 mV
xs0 pg t0 s0 gnd sg13_lv_nmos w=1u l=0.13u
xs1 pg t1 s1 gnd sg13_lv_nmos w=2u l=0.13u
xs2 pg t2 s2 gnd sg13_lv_nmos w=4u l=0.13u

* PMOS diode: 41 units of 8u/0.5u at codes 0..7, 28 from code 8 (t3 takes 13 out)
* 68 to 96 uA. L = 0.5u, not 1u: pg carries the gates of 233 units (about 6 pF), and at
* 1u an LSB step left 4.6% and an MSB step 30% after the six settling cycles
* (bias_dac bench, tt); at 0.5u 0.65% and 11.7%
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=28
xmpe pe pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=13
* on while t3 = 0: PMOS from pe near vdd, its gate t3 again as a level of vdd
xse pg t3a pe vdd sg13_lv_pmos w=4u l=0.13u
xit3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xit3n t3b t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xit3q t3a t3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xit3m t3a t3b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcpg pg vdd cap_cmim w=20u l=20u

* stage 1: pg x 128/41 (x 128/28 from code 8), 212 to 440 uA, into 8 units of the input
* device (80 per side)
* 128 rather than 151: the drawn lna_in gives 1.6 dB more gain at one code than its
* schematic, so the mirrors sit 15% lower to keep the corners' codes mid-range
* 212 uA keeps 1/gm near 0.33 kOhm against the ~8 pF of both gates' DC blocks: tau 2.7 ns
* replica cascode, 4 units as 40 per 80: the unit's drain sits where the input pair's does
xmp1 vb1 pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=128
xmc1 vb1 vcas x1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=4
xmd1 x1 vb1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=8

* stage 2: half of stage 1's, into 2 units of the stage-2 device (30 per side)
* replica cascode, 12 per 30 of 8 um
xmp2 vb2 pg vdd vdd sg13_lv_pmos w=8u l=0.5u m=64
xmc2 vb2 vcas x2 gnd sg13_lv_nmos w=3.2u l=0.13u ng=2
xmd2 x2 vb2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=2

* cascode gates: two diodes on 50 uA, not vdd, so the pairs' drains do not follow vdd
* 50 uA from iref: a NMOS unit leg into a PMOS diode, mirrored 1:1
xmvn pv iref gnd gnd sg13_lv_nmos w=2u l=2u m=25
xmvp pv pv vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
xmvo vcas pv vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
* lower diode near stage 1's input density, upper one denser than its cascode: vcas
* ~1.2 V, clamped just under vdd at 1.08 V
xmva va va gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmvb vcas vcas va gnd sg13_lv_nmos w=2u l=0.13u

* detector current, 20 uA only while det_en: NMOS leg (10 units) into a PMOS mirror
xmdn sd iref gnd gnd sg13_lv_nmos w=2u l=2u m=10
xsdn pdet det_en sd gnd sg13_lv_nmos w=1u l=0.13u
xmdp pdet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xmdo idet pdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
.ends bias_dac
