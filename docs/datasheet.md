# dryad-step datasheet

dryad-step is a differential variable-gain low-noise amplifier for the 4.2 to 4.8 GHz
impulse-radio UWB band on IHP SG13G2. It gives 20 dB of gain at its top level and three more
levels about 4 dB apart, chosen by a 2-bit code. The steps come from PMOS switches that shunt
signal current off the second stage's cascode node through AC-coupled legs, so the stages'
DC current does not change with the level. At power-up a 4-bit successive-approximation
search, clocked at 200 MHz, trims the bias against a calibration tone so that the top level
sits at 20 dB at 4.5 GHz whatever the process corner, supply and temperature. When the search is
done the logic gates off its own clock.

The IP is the two amplifier stages (drawn), the bias and trim DAC, the peak detector and
comparator of the calibration, the switch-gate drivers and the control logic on the kit's
standard cells. The bondwire gate inductors, the degeneration and load coils are lumped
Q = 10 models outside the drawn core, and the DC blocks and coupling capacitors are the kit's
MIM capacitors.

## Where the figures come from

Every figure below names its run and whether it comes from the extracted layout, the
schematic or the model.

| run | what it is |
|---|---|
| rf-5c | the rf bench at the five corners in `signoff run signoff/dryad_step.toml` of the clean-clone CI on commit cd5d323 (2026-12-25): the whole circuit with its logic, the power-up search in a transient at benches/tone_tran.inc's setting, then S-parameters at the four levels and .noise at the top level at the code found |
| rf-mc | the same bench with eight fixed mismatch seeds: at tt in the clean-clone CI on cd5d323 (row gain_cal_mc); at ss_hot and ff_cold in `signoff sim signoff/dryad_step.toml rf --corner ss_hot,ff_cold --samples 8 -j 8 --out build/rf-mc` on commit 78d3fc6 (2026-12-25, the four blocks extracted, before the one-shot change of docs/failures.md) |
| offset | `make offset` on commit 78d3fc6: the det_offset bench, the comparator's input offset with the detector as its source, 8 seeds at tt, ss_hot and ff_cold, peak_det and strongarm extracted (dryad_step/det_offset.json) |
| package | the package bench (benches/package.sp) at the five corners in the clean-clone CI on cd5d323: 1 nH + 0.05 ohm bondwires on vdda, vddd and ground, the on-chip decoupling, mixed-mode S-parameters at codes 15 and 0 and the four levels, a 50 mV step on the board's vdda |
| range | `make range` on commit fb325da, before the comparator's sampling front and vref 0.650 V: Sdd21 at 4.5 GHz at every trim code, and the search, at ss_hot, ff_cold and the MOS corners paired with the opposite resistor corners; Sdd11 at codes 0 and 15 from the range bench at tt and ss_cold on the circuit of 6909cbd (build/x/range-C) |
| drift | `make drift` on commit fb325da, before the comparator's sampling front and vref 0.650 V: the search at one end of -20 to 85 C, the gain at the other |
| model-5c | the model bench at the five corners in `signoff run signoff/dryad_step.toml` of the clean-clone CI on commit 369364f (2026-12-25): block simulations at each corner give the model's parameters; the top on transistors in sp at 4.5 GHz at the model's trim code is set against it; the bench also runs the top's search on transistors and sets the model's own search against it |
| tone, kick, ctrl, bias_dac, powerup | `signoff sim signoff/dryad_step.toml BENCH --corner C --samples 0 --out build/x/BENCH-C` (powerup: build/x/pu-C, tt and ss_cold, on the circuit of cdcfdc5): tone on commit e3625ab, kick on the circuit of cdcfdc5, ctrl at tt on 6909cbd, bias_dac on 6909cbd (the bias is unchanged since) |
| logic, flow | `signoff sim signoff/dryad_step.toml logic` and `flow` (no corners); the same figures in the clean-clone CI on commit 378265b |

In rf-5c, rf-mc, offset, package and model-5c the four drawn blocks (lna_in, lna_vga,
peak_det and strongarm) are their extracted layouts (capacitance only, with the drawn metal's
series resistance added from each layout script's estimate); in the older runs (range,
drift, and the runs on cdcfdc5 and before) peak_det and strongarm were their schematics.
Every other block is its schematic with estimated wire loads. The logic is its synthesised cell netlist:
its pin cells on transistors and the gates between them as XSPICE events.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vddd (equal) | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -20 | 27 | 85 | C |
| iref, into the pin | | 50 | | uA |
| vref, through up to 2 kOhm | | 0.650 | | V |
| clk | | 200 | | MHz |
| calibration tone at rfin, differential, while the search runs | | -30 dBm at 4.5 GHz | | |
| calibration tone level tolerance | -0.1 | | +0.1 | dB |
| calibration source VSWR (100 ohm differential) | | | 1.25 | |
| RF source and load | | 50 each side | | ohm |

The search measures the absolute level of the tone, so any error in the tone's level goes dB
for dB into the trimmed gain, and so does the mismatch loss between its source and the input.
The residual calibration error below counts a tone within the tolerance above and a source of
VSWR 1.25: together about 0.4 dB of the +/-1.5 dB that the trimmed gain may move, which leaves
1.0 dB for the chip's own terms. The search trims the gain into the load present while it
runs: the detector reads the outputs as they are loaded, so a receiver that loads rfout other
than 50 ohm a side during the search moves the trimmed gain with it.

## Ports

| port | direction | function |
|---|---|---|
| rfin_p, rfin_n | in | RF input, 50 ohm each side |
| rfout_p, rfout_n | out | RF output, 50 ohm each side |
| vdda, vddd, gnd | supply | analog and logic supplies (equal), ground |
| iref | in | 50 uA reference current into the pin |
| vref | in | detector reference, 0.650 V (sets the search's threshold; 15 mV moves it about 0.2 dB); the pin draws 2 uA |
| clk | in | 200 MHz clock |
| rst_n | in | reset, active low; the search starts when it is released |
| g1, g0 | in | gain level: 11 top (20 dB), 10, 01, 00 (about 8 dB) |
| trim_ovr, t3..t0 | in | trim override: trim_ovr = 1 puts t3..t0 on the DAC (codes 0 to 9 at ff_hot; see Trim code) |
| done | out | the search has finished and the logic's internal clock is gated off |
| sat | out | the search ended at 0000 or 1111 (no tone, a stuck comparator, or a gain beyond the range) |
| q3..q0 | out | trim code on the DAC |

## Operation

While rst_n is low the trim DAC holds code 1000, the detector is clamped off and the gain
follows g1 g0. When rst_n rises it is synchronised through two flip-flops, the detector is
enabled, the top level is forced whatever g1 g0 say, and after three cycles of warm-up the
search tests the trim bits from t3 down, each after six cycles of settling. A bit is cleared
when the comparator finds the detected tone above the replica (gain too high). done rises 34
clock cycles after the rst_n pin at every corner (limit 40). The detector and comparator are
then powered down, the gain follows g1 g0 again and the logic's clock is gated off, because
the 21st to 24th harmonics of 200 MHz fall in the band. A new search needs a low pulse on rst_n
with the tone applied. With trim_ovr = 1 the DAC takes t3..t0 instead of the search's code.
After power-up, hold rst_n low for at least 4.0 us after vdda, vddd, iref and vref have
reached their values (the detector's reference nodes settle with about 0.4 to 0.9 us): the
powerup bench ramps them from 0 V in 1 us, releases rst_n 4.0 us later and finds the same
code as a search from a settled start at tt and ss_cold (run powerup); after 2.0 us the code
at ss_cold was two high. The tone must be applied before rst_n rises.

At the locked corners the gain at a fixed code moves by at most 0.7 dB over -20 to 85 C (drift
run at ss and ff, a search at each end; tt lies between them and was not run), so there a
search at either end of the temperature range holds the gain window over the whole range, and
repeating the search takes out that drift, for instance after the die has moved 50 C or more.
At slow MOS and 1.08 V with best-case passives (signoff/range.toml's ss_hot_rlo; the drift run
does not cover it) a part searched at 85 C leaves the window, above 21.5 dB, as it cools: there
the search must be repeated after a large temperature change.

## Performance

Limits are the specification's. The worst corner is the one of the five locked corners (tt
1.2 V 27 C; ss 1.08 V at -20 C and 85 C with worst-case passives; ff 1.32 V at -20 C and 85 C
with best-case passives) where the figure is closest to its limit.

| row | limit | tt | worst (corner) | source, run |
|---|---|---|---|---|
| Sdd21 at 4.5 GHz, top level, after trim | 18.5 to 21.5 dB | 19.94 dB | 19.94 dB (tt) to 20.84 dB (ss_hot) | extracted, rf-5c |
| Sdd21 at 4.5 GHz after trim, eight mismatch seeds | 18.5 to 21.5 dB | 19.65 to 20.38 dB (mean 19.95) | ss_hot 20.46 to 21.11 dB, ff_cold 19.39 to 20.06 dB | extracted, rf-mc |
| least Sdd21 over 4.2 to 4.8 GHz, top level | at least 16 dB | 19.11 dB | 19.00 dB (ss_cold) | extracted, rf-5c |
| adjacent levels apart over the band | 2.8 to 5.2 dB | 3.76 to 4.31 dB | 3.20 dB (ss_hot), 4.78 dB (ff_cold) | extracted, rf-5c |
| greatest Sdd11 over the band, four levels | at most -7 dB | -10.01 dB | -9.78 dB (ss_cold) | extracted, rf-5c |
| noise figure over the band, top level (.noise estimate) | at most 4.5 dB (3.5 dB stretch at tt) | 2.64 dB | 2.85 dB (ss_hot) | extracted, rf-5c |
| mu, differential, 0.5 to 20 GHz, four levels | above 1 | 1.112 | 1.102 (ss_hot) | extracted, rf-5c |
| supply power after trim, detector and comparator off | at most 24 mW at tt | 20.49 mW | (row at tt only) 15.60 mW (ss_cold) to 30.34 mW (ff_hot) | extracted, rf-5c |
| clock cycles from reset release to done | at most 40 | 34 | 34 | extracted, rf-5c |
| Sdd21 at 4.5 GHz before trim (code 1000) | printed | 20.47 dB | 18.70 dB (ss_cold) to 21.93 dB (ff_hot) | extracted, rf-5c |
| model against transistors, Sdd21 at 4.5 GHz, four levels | at most 1 dB | 0.004 dB | 0.004 dB (ss_cold) | model and extracted, model-5c |
| input 1 dB compression, top level (stretch, at tt) | at least -22 dBm | -17.6 dBm | printed: -25.2 dBm (ss_hot), -22.9 dBm (ss_cold) | model, model-5c |
| control logic bench, failed checks | 0 | 0 of 11,150 | | RTL in Icarus around the model's gain curves, logic |
| outputs unknown after reset | 0 | 0 (272 checks) | | RTL and cell netlist in Icarus, logic |
| logic's worst setup / hold slack, routed, slow and fast, 5% derate | at least 0 ns | 0.223 ns (slow) / 0.116 ns (fast) | | OpenROAD, flow |
| logic's routing violations (DRC, antenna, open nets) | 0 | 0 | | OpenROAD, flow |
| common-mode mu, 0.5 to 20 GHz, four levels, ideal supplies (project row) | above 1 | 1.113 | 1.103 (ss_hot) | extracted, rf-5c |
| differential mu with the package, codes 15 and 0, four levels (project row) | above 1 | 1.112 | 1.102 (ss_hot) | extracted, package |
| common-mode mu with the package (project row) | above 1 | -0.59 | -0.62 (ff_cold); not met | extracted, package |
| ringing 50 to 100 ns after a 50 mV step on the board's vdda (project row) | at most 1 % of the step | 58 % | 112 % (ff_cold); not met | extracted, package |
| a -40 dBm tone's output fundamental in the search's transient less AC Sdd21 (project row) | within 0.05 dB | +0.006 dB | -0.025 dB (ss_hot) | extracted, tone in the clean-clone CI on cd5d323 |
| det - rep moved by a comparator strobe within 1 ns (project row) | at most 0.2 mV | 0.105 mV | 0.137 mV (ff_cold) | extracted (peak_det and strongarm too), kick in the clean-clone CI on cd5d323; 0.060 and 0.085 mV with their schematics |

The gain at the four levels at tt after trim is 19.94, 15.86, 11.77 and 7.96 dB at 4.5 GHz
(rf-5c). The plots below show them over 0.5 to 20 GHz.

## Trim code, range and mismatch

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trim code found (rf-5c) | 7 | 11 | 12 | 5 | 5 |
| Sdd21 before trim, code 1000 (dB) | 20.47 | 18.70 | 19.13 | 21.42 | 21.93 |
| Sdd21 after trim (dB) | 19.94 | 20.28 | 20.84 | 20.01 | 20.66 |
| the top's search in the model bench: code, Sdd21 (model-5c) | 7, 19.94 | 11, 20.28 | 12, 20.84 | 5, 20.01 | 5, 20.66 |
| the model's own search: code (model-5c) | 7 | 10 | 12 | 4 | 4 |

With eight mismatch seeds the search ends at codes 12 to 14 at ss_hot (20.46 to 21.11 dB,
mean 20.83) and 4 to 7 at ff_cold (19.39 to 20.06 dB, mean 19.78) (rf-mc). The eight tt seeds
end at codes 6 to 8, 19.65 to 20.38 dB (mean 19.95 dB, row gain_cal_mc). Over the five
corners and the 24 seeds the 29 runs have a mean of 20.22 dB and a standard deviation of
0.51 dB (19.39 to 21.11 dB), within 0.22 dB of 20 dB; the five corners alone have a mean of
20.34 dB. One trim code moves the top gain by 0.25 to 0.57 dB between codes 2 and 13.
The input match holds over the whole trim range: the greatest Sdd11 over 4.2 to 4.8 GHz at
the four levels is -9.54 dB at code 0 and -10.66 dB at code 15 at tt, and -9.16 and -10.05 dB
at ss_cold, the corner of the worst Sdd11 after trim (range bench on the extracted core,
`signoff sim signoff/dryad_step.toml range --corner C --samples 0 --out build/x/range-C`;
`make range` prints them at its four corners).

Stage 1's current a side over the 16 codes (bias_dac bench on the schematic,
`signoff sim signoff/dryad_step.toml bias_dac --corner C --samples 0 --out build/x/bias-C`, in mA):

| code | 0 | 4 | 8 | 9 | 10 | 12 | 15 |
|---|---|---|---|---|---|---|---|
| tt | 3.82 | 4.50 | 5.19 | 5.42 | 5.65 | 6.11 | 6.79 |
| ss_cold | 2.55 | 3.02 | 3.48 | 3.64 | 3.80 | 4.11 | 4.58 |
| ss_hot | 3.98 | 4.70 | 5.43 | 5.67 | 5.92 | 6.40 | 7.12 |
| ff_cold | 3.96 | 4.62 | 5.30 | 5.52 | 5.75 | 6.20 | 6.86 |
| ff_hot | 6.01 | 7.00 | 8.02 | 8.36 | 8.70 | 9.37 | 10.37 |

lna_in's drawn DC paths are rated for 8.5 mA a side (layout/draw.py prints each path against
the kit's LEF rating and stops above it; its narrowest path is rated 8.64 mA). At the five
corners and the seeds above the search stays under the rating: its codes are 4 to 14 (5 at
ff_hot). At slow MOS, 1.08 V and 85 C with best-case passives (signoff/range.toml's
ss_hot_rlo) it ends at a code where stage 1 is over 8.5 mA a side. The override is
limited: with trim_ovr = 1, a code above 9 at the fast corner hot (1.32 V, 85 C) puts stage 1
over 8.5 mA a side (8.70 mA at code 10, 10.37 mA at code 15), so at a fast, hot, high-supply
part the override must stay at codes 0 to 9. At the other four corners every code is inside
the rating.

## Output match, common mode and stability

The output is matched by Co and Ld2 alone: Sdd22 is -2.87 dB at tt and -2.51 dB at worst
(ff_cold) over the band, so a receiver behind the LNA must tolerate it. The stages are
pseudo-differential. Scc21 at 4.5 GHz is 18.00 dB at tt (18.00 to 18.93 dB over the corners),
about 2 dB under the differential gain. On ideal supplies the common-mode two-port is stable
(mu above 1.10 from 0.5 to 20 GHz; rf-5c). With the package (1 nH bondwires on vdda, vddd and
ground, the on-chip decoupling; package run) the differential two-port stays stable (mu 1.102
to 1.124 at codes 15 and 0 and the four levels), but the common mode is not: mu -0.53 (ss_hot)
to -0.62 (ff_cold) at code 15, top level, near 4.3 GHz, and a 50 mV step on the board's vdda
rings on (27 to 112 % of the step 50 to 100 ns after it). The common-mode currents of the
inputs and outputs share the one ground bondwire, and the bench's common mode was stable only
with under about 1 pH of shared ground, which no package gives: the part is not stable in
the common mode in such a package until stage 1 gets common-mode rejection (a tail current
source; signoff/pending, docs/attempts/pkg-1.md to pkg-3.md).

## Power

The supply power after trim is 20.49 mW at tt, with the detector and comparator powered
down (rf-5c). It rises to 30.34 mW at ff_hot, because stage 1 and part of stage 2 are biased
from a reference that rises with temperature and falls with the poly resistance, which is what
holds the trimmed gain. The figure leaves out the logic's internal current, which the XSPICE
gates do not draw; the ctrl bench, with the logic all on transistors, measured 6.3 uW at tt
(5.0 to 9.4 uW from ss_cold to ff_hot) after done with the 200 MHz clock running, and 0.04 uW
at tt with the clock stopped. After done only the clk pin's input inverter still toggles:
the clock-enable flip-flop and the gated clock stay still (ctrl at tt, build/x/ctrl-tt), so
the clock may run on or stop; stopping it saves the last few uW.

## Residual calibration error

The search clears a trim bit when the detected tone is above the replica, so it leaves the
gain from one code step under its threshold up to the threshold. The threshold, set by vref,
sits above 20 dB by about half a step plus what the tone's large-signal response adds, so that
the trimmed gain centres on 20 dB. The model bench prints each term of what is left after trim
as a window (low, high) about 20 dB at each corner (model-5c, in dB; the tone level and source
match terms at the datasheet's calibration source, tone within +/-0.1 dB and VSWR 1.25, from
the same runs' Sdd11):

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quantisation, one-sided: one code step under the threshold up to it | +0.07 / +0.60 | -0.13 / +0.36 | +0.27 / +0.65 | +0.08 / +0.56 | +0.64 / +1.08 |
| large-signal term: detected level at the -30 dBm tone less the small-signal prediction, measured on the top's search | -0.37 | +0.01 | +0.33 | -0.47 | -0.42 |
| detection law over -20 to 85 C | -0.15 / +0.21 | 0 / +0.30 | -0.30 / 0 | 0 / +0.53 | -0.53 / 0 |
| offsets, the whole path measured (followers, sinks, comparator; `make offset`), 3 sigma | +/-0.55 | +/-0.59 | +/-0.55 | +/-0.61 | +/-0.72 |
| bias settling at the strobe | +/-0.09 | +/-0.16 | +/-0.13 | +/-0.04 | +/-0.07 |
| on-chip sum, worst case (row cal_onchip, at most 1.0) | 1.08 | 1.42 | 1.66 | 1.28 | 1.45 |
| tone level (+/-0.1 dB) | +/-0.10 | +/-0.10 | +/-0.10 | +/-0.10 | +/-0.10 |
| source match (VSWR 1.25 against Sdd11) | +/-0.26 | +/-0.28 | +/-0.25 | +/-0.27 | +/-0.24 |
| whole sum, worst case (row cal_worst, at most 1.5) | 1.45 | 1.80 | 2.01 | 1.64 | 1.79 |

The rows cal_onchip and cal_worst are not met (signoff/pending): the offsets at 3 sigma
(0.55 to 0.72 dB: the whole path's offset, followers, sinks and comparator with the detector
as its source, measured over 8 seeds on the extracted blocks, sigma 0.78 mV at tt, 0.72 mV at
ss_hot, 0.93 mV at ff_cold and taken as 0.93 mV at ss_cold and ff_hot, which are not run;
offset run, dryad_step/det_offset.json) and the spread of the large-signal term over the
corners (-0.47 to +0.33 dB) leave the worst-case sum over 1.0 dB on the chip at every corner.
A common shift of the threshold cannot take it under: at ss_hot the on-chip window is -0.37
to +1.66 dB, 2.03 dB wide. The root-sum-square of the on-chip terms is well under the worst
case. The measured sigma is close to the Pelgrom estimate that the model used before (0.47
to 0.75 dB at 3 sigma over the corners); on the schematics at tt the same bench gave
0.66 mV.

The model's own search (its gain curve and detector law, the large-signal parts from its
stage sweeps and a detector deck at the tone) lands on the transistors' code at tt and
ss_hot and one code lower at ss_cold, ff_cold and ff_hot (row model_code, within one, met at
five corners; row model_gain, within 0.3 dB, missed at ss_cold by 0.48, at ff_cold by 0.48
and at ff_hot by 0.44 dB, signoff/pending): at each of those the transistors' last decision
came with det - rep within about 0.5 mV of zero (-0.51, -0.48 and -0.18 mV), and the model's
det - rep at the strobes is 0.7 to 2.5 mV from the transistors' over the five corners.

## Area

| block | size | source |
|---|---|---|
| lna_in (drawn) | 169.1 x 91.6 um (0.015 mm2) | layout/draw.py |
| lna_vga with its shunt legs (drawn) | 368.7 x 192.5 um (0.071 mm2) | layout/draw.py |
| peak_det (drawn) | 241.2 x 223.8 um (0.054 mm2; its MIMs about 19,200 um2) | layout/peak_det.py |
| strongarm (drawn) | 104.8 x 131.0 um (0.014 mm2) | layout/strongarm.py |
| dryad_ctrl (routed by the flow) | 108.3 x 108.3 um die, 108 cells, 1,845 um2 of cells | flow |
| supply decoupling (not drawn) | 31,200 um2 of MIM: 24,600 on vdda, 6,600 on vddd (0.031 mm2) | spice/dryad_step.spice |

Drawn blocks and the decoupling's MIM add up to 0.197 mm2 (lna_in 0.015, lna_vga 0.071,
peak_det 0.054, strongarm 0.014, the logic's die 0.012, the decoupling 0.031 mm2, the last as
bare MIM area). The coils (2 nH and 0.3 nH at the input, 3.4 nH and 2 nH loads), the
inter-stage MIM capacitors, the bias and the decoupling are not drawn; the whole top is a
netlist (spice/dryad_step.spice) with wire loads estimated from the floor plan in the README.

## Plots

The plots are made by `scripts/datasheet_plots.py` from the rf run at tt (`make datasheet`
reruns it; `make datasheet RUN=build/ds-rf/spec/rf/tt` redraws from a run folder). They are
from the extracted layout, rf-5c at tt.

![Sdd21 at the four levels](plots/sdd21.png)
![Sdd11 and Sdd22](plots/match.png)
![Noise figure](plots/nf.png)
![mu](plots/mu.png)
![Power-up search](plots/search.png)
![lna_in layout](layout_lna_in.png)
![lna_vga layout](layout_lna_vga.png)
![peak_det layout](layout_peak_det.png)
![strongarm layout](layout_strongarm.png)

The search plot shows det - rep at the comparator's inputs and the trim code after each clock
edge; the grey lines are the strobes.

## Comparison

The design follows the variable-gain UWB LNA of "A CMOS variable gain LNA for UWB receivers"
(0.13 um RF CMOS, 4.2 to 4.8 GHz). Its figures are measured on a board with off-chip baluns
(Table 1); ours are simulated.

| | the paper (Table 1, measured) | dryad-step (tt, simulated) |
|---|---|---|
| process | 0.13 um CMOS | SG13G2 sg13_lv (130 nm) |
| band | 4.2 to 4.8 GHz | 4.2 to 4.8 GHz |
| gain levels | 28.5 to 16 dB, about 4 dB steps | 19.94 to 7.96 dB, four levels, 3.76 to 4.31 dB steps |
| S11 | under -9 dB | under -10.01 dB |
| noise figure | 2.3 to 3.7 dB (four levels) | 2.64 dB at most, top level |
| input 1 dB compression | -10 dBm (at its level 100) | -17.6 dBm (model, top level) |
| IIP3 | -2 dBm | not simulated |
| power | 21.6 mW | 20.49 mW |
| gain trim over corners | none | 4-bit search, 19.94 to 20.84 dB over five corners |
| area | 0.9 mm2 with ESD pads | 0.197 mm2: the four drawn blocks, the logic and the decoupling MIM; coils outside |

## Not met or not checked

- The bias's MSB step settles to 2.2 to 8.3% after six cycles against the 1% aimed at
  (signoff/pending, review-R7); the detector's own step settles within it except at ff_hot
  (det - rep 2.3%, peak_det bench on the circuit of cdcfdc5 before vref 0.650 V).
- The calibration budget rows cal_onchip (1.12 to 1.64 dB against 1.0) and cal_worst (1.48 to
  1.99 dB against 1.5, met at tt), and the model's trimmed gain against the transistors' at
  ss_cold and ss_hot (model_gain): signoff/pending, with the attempts in docs/failures.md.
- With the package (1 nH bondwires, one ground wire) the common mode is not stable (mu
  -0.53 to -0.62, a ring after a supply step that lasts past 50 ns): signoff/pending, rows
  pkg_mu_cc, pkg_step_ring and pkg_step_growth, three attempts in docs/attempts/pkg-1.md to
  pkg-3.md. Every other bench runs on ideal supplies with the on-chip decoupling.
- Power is at most 24 mW at tt only, as the specification sets it; at ff_hot it is 30.34 mW.
- The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis.
- IIP3 and the full large-signal response are not simulated; compression comes from the model.
- The top level is not drawn; wire loads are estimates, and the drawn metal's resistance is an
  estimate from the layout script at the typical metal corner.
- The flow's own LVS (`make lvs`) is not run: it fails as installed.
- signoff's DRC (the kit's KLayout deck) does not report the wide-line spacing rules M1.e,
  M1.f, Mn.e and Mn.f where both lines are wide; the project's `make wide-space`
  (scripts/wide_space.py) checks them on the four drawn blocks and finds none broken
  (signoff/pending, review-W1).
