# strongarm

`.subckt strongarm inp inn clk q vdd gnd` (spice/strongarm.spice). q = 1 when inp > inn.
q is valid after the clk rising edge and held while clk is low.

## How it works

The block is a StrongARM latch with a dynamic preamplifier in front of it. With only a
PMOS-input StrongARM at 0.3 V common mode, the offset could not be made small enough (see
below).

- **Preamp (integrator).** While clk is high, a PMOS tail (a current-limiting switch) feeds
  a large PMOS pair. The pair charges dn/dp upward from gnd, so their difference grows with
  gm dVin t / C. At 0.3 V common mode the pair stays saturated, because dn/dp only need to
  reach about 0.55 V. While clk is low, NMOS resets hold dn/dp at gnd, and the tail floats
  down.
- **Latch.** An NMOS StrongARM (inputs dp/dn, cross-coupled NMOS and PMOS, PMOS precharge on
  clk, NMOS tail on clk). It starts as dn/dp pass the NMOS threshold. The preamp's gain of
  about 6 (gm/ID x 0.55 V) divides the latch's own offset. The latch tail keeps the latch
  off while clk is low, even before dn/dp have been reset.
- **Output.** Equal inverters buffer op/on, so both see the same load whatever q holds. A
  NOR SR latch follows (onb sets, opb resets, both low while clk is low), then an output
  inverter for one logic input plus wire.

While clk is low nothing conducts: 4 nA at tt, 50 nA at ff_hot. For about 0.3 us after a
strobe the floating tail leaks down through the pair, and in that time the supply current
decays from 0.2 uA.

## Sizes and why

| device | size | why |
|---|---|---|
| preamp pair | 8 x 20u/0.5u a side (160u) | 0.36 mA a side at tt, 2.25 uA/um, gm/ID 10.5 (pmos_l0.5); 80 um2: 0.35 mV for the pair; eight instances because the kit draws one 2 nm L error per instance (a single 160u device gave 0.46 mV from L alone) |
| preamp tail | 24u/0.5u | 0.72 mA while integrating: sets the integration speed (dn/dp reach the latch threshold in ~0.3 ns at tt) |
| preamp resets | 2u/0.13u | clear dn/dp and the tail's charge within 1 ns (1u left them high into the next strobe) |
| latch inputs | 4 x 4u/0.5u a side | gm/ID 9 at 13 uA/um (nmos_l0.5) as they fire; 8 um2: 1.95 mV, / 6.7 = 0.29 mV |
| latch cross NMOS | 4u/0.3u | referred by a gain of 19: 0.26 mV |
| latch cross PMOS | 8u/0.13u | fast restore of the winner; gain 28: 0.11 mV |
| latch tail | 8u/0.13u | no path to gnd while clk is low |
| precharge, buffers, SR latch, output | minimum logic sizes | referred gains above 250, or none (measured) |
| clock inverter | 8u/4u | drives ~0.1 pF of tail and reset gates; a clkb edge of 0.25 ns with 2u/1u cost 0.1 ns |

Load on det and rep: 0.23 pF at rest and about 0.54 pF while integrating. The kick when the
tail starts is common mode if det and rep have equal capacitance, and peak_det's are equal.

## Bench results

benches/strongarm.sp:
1. The input difference is ramped -4 -> +4 -> -4 mV at 0.1 mV a strobe, through 1.3 kOhm
   and 2.7 pF (the detector's output). The offset is the mean of the two flip points,
   taken at the comparator's pins; the hysteresis is their difference.
2. The same instance, driven directly, gets +-1 mV about its own offset, with the sign
   flipped every strobe, at 0.3 V. The decision time runs from clk at vdd/2 to q at vdd/2;
   the worse of rising and falling is printed.
3. As 2, at 0.45 V.
4. The idle current is taken from a second instance 0.67 to 0.77 us after its last strobe.

Run: `signoff sim signoff/dryad_step.toml strongarm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`

| figure | budget | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sa_tdec_ps (1 mV, vcm 0.3 V) | ~1500 | 926 | 1338 | 1414 | 652 | 752 |
| sa_tdec_cm045_ps (vcm 0.45 V) | | 1000 | 1562 | 1579 | 688 | 785 |
| sa_offset_mv (no mismatch) | | 0.012 | 0.012 | 0.012 | 0.012 | 0.012 |
| sa_hyst_mv | | -0.064 | -0.060 | -0.056 | -0.068 | -0.067 |
| sa_idle_ua | 0 | 0.0042 | 0.0030 | 0.0083 | 0.0049 | 0.050 |

det sits at 0.30 V at ss_cold and 0.39 V at ss_hot (peak_det bench). The figures at 0.45 V
show the margin above that, and they pass 1.5 ns only at tt and ff. The hysteresis of
-0.06 mV is the RC lag of the ramp (0.1 mV a strobe through a 3.5 ns time constant), not
memory.

Known-answer check, benches/strongarm_check.sp: the same ramp arithmetic with 1.5 mV in
series between the measured pin and the comparator read sa_check_offset_mv = -1.484 at tt
(expected -1.49 +- 0.06).

Mismatch, tt, 8 seeds (`signoff sim ... strongarm --corner tt --samples 8 -j 1`): every
sample decided at 1 mV beyond its own offset.

| figure | range | sigma |
|---|---|---|
| sa_offset_mv | -0.60 .. +0.99 | 0.66 |
| sa_tdec_ps | 922 .. 930 | 2.7 |

A scratch Monte Carlo of 24 seeds (ideal inputs) gave sigma 0.53 mV. The input-referred
sensitivities, from injected gate offsets, give 0.35 (preamp Vt), 0.29 (latch inputs),
0.26 (cross NMOS) and 0.11 mV (cross PMOS), plus the preamp's L term.

With peak_det's det - rep sigma (0.66 mV over signoff's 8 seeds, 0.5 to 0.7 mV in scratch
runs), the total sigma is 0.75 to 0.93 mV against the 0.8 mV budget: at or just over it.
At 4.8 mV/dB, 0.85 mV is 0.18 dB sigma, 0.53 dB at 3 sigma, against 0.45 dB budgeted.
