# Design failures

Each entry is a failure met while building dryad-step, with its cause and the fix.

## Input stage noise figure 5.4 dB (gate resistance of the RF card)
The first input device was one instance of 320 um with 107 fingers and `rfmode=1`. A half
circuit gave NF 5.4 to 5.8 dB, and .noise put the largest share on the gate resistance.
The RF card gives each instance about 40 ohm of gate resistance whatever `ng` is (40 ohm at
ng = 107, 41 ohm at ng = 32). Every RF device is now a 4 um, 2-finger unit repeated with
the kit device's own `m` (80 units give 0.5 ohm), and the half circuit fell to 2.1 dB.

## Gain steps of 0.2 to 0.9 dB (leg resistance off by ten)
The first shunt legs took the rppd length for ohms at the wrong width, about 850 ohm a leg
against the 30 to 80 ohm needed. With the resistance corrected the steps were still 2.4 to
3.7 dB, because the PMOS switches' on-resistance was most of each leg. Larger switches
then load the cascode node when off and cost top gain (1 dB at 680 um a side). The legs
now use 70, 110 and 300 um switches with short wide rppd resistors, so the switch is 40 to
60% of each leg rather than the 20% of the plan. Steps at tt: 3.0 to 4.3 dB over the band
at trim codes 0 and 15 (lna_vga bench).

## Bias not settled within six cycles
The first bias_dac bench left 9% of an MSB step and 11% of an LSB step at 30 ns. The
stage-1 bias diode ran at 37 uA (1/gm about 2 kOhm) against about 11 pF of gate DC blocks
and gate capacitance, and the 1.6 kOhm gate resistors fed 5.5 pF each. The diode now runs
at 300 uA (8 units), the gate resistors are 0.8 kOhm and Cb is 3.5 pF: 0.04% and 0.26% left
at 30 ns.

## mu of 1.002 at 0.5 GHz
Below the band the series Co leaves the output nearly open, so |S22| of the differential
two-port approached 1 and mu came within 0.2% of its limit. A 1.5 kOhm rppd from each output
to ground holds |S22| below 0.97 there at a cost of 0.15 dB of gain.

## Source resistors not held at 290 K
The noise bench first held its two source resistors at 290 K with `temp=16.85`. The pad test
in tests/test_noise.py showed that ngspice-45 makes such a resistor noise at 16.85 C plus
TNOM (317 K), so the figure read 0.1 dB high at 27 C. The bench's port resistors are now
noiseless and the measurement adds the source's 4 k T0 R at 290 K; the pad reads
1 + (L - 1) T/290 within 0.05 dB at 27 C and 85 C. The two tests that show the ngspice
behaviour stay in as expected failures.
