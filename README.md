# dryad-step

dryad-step is a differential variable-gain low-noise amplifier for the 4.2 to 4.8 GHz
impulse-radio UWB band on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It
has 20 dB of top gain and four gain levels about 4 dB apart, set by a 2-bit code. The steps
come from PMOS switches that shunt signal current off the second stage's cascode node
through AC-coupled legs, so the cascode's DC current is the same at every level. At
power-up a 4-bit successive-approximation search over a bias trim DAC, clocked at 200 MHz,
sets the bias so that the top level gives 20 dB at 4.5 GHz whatever the corner.

The circuits are hand-written SPICE on the kit's devices, the control logic is
SystemVerilog synthesised to the kit's standard cells, and the measurements are Python.

## Block diagram

```
           Lg     Cb        lna_in          Ld1   Cc         lna_vga          Ld2   Co
rfin_p/n --UU--||--+-- cascode pair --+--UU--||--+-- cascode pair --+--UU--||--+-- rfout_p/n
 (bondwire)        |   Ls to gnd      |          |  x: 3 shunt legs |          |   (50 ohm)
                   |                  |          |  Cs-Rleg-PMOS    |          |
        iref --> bias_dac --vb1-------+   vb2----+  gates sh[2:0]   |     peak_det (det, rep)
                  ^ trim[3:0]   ^ det_en          ^                 |          |  ^ vref
                  |             |                 |                 |     strongarm -- cmp
clk rst_n g[1:0] trim_ovr trim_in[3:0] --> dryad_ctrl (sg13g2 cells) --> done sat q[3:0]
```

| block | file | what it is |
|---|---|---|
| lna_in | spice/lna_in.spice, layout/draw.py | inductively degenerated pseudo-differential cascode; Lg, Ls and Ld1 outside; drawn |
| lna_vga | spice/lna_vga.spice, layout/draw.py | differential cascode with three AC-coupled PMOS shunt legs a side at the cascode node; drawn |
| bias_dac | spice/bias_dac.spice | iref mirror and a beta-multiplier reference on rppd, each with a 4-bit trim (three binary legs and an MSB that scales the mirror); replica-cascode stage bias (stage 1 from the reference, stage 2 from both), cascode gate bias, detector current |
| peak_det | spice/peak_det.spice, layout/peak_det.py | source-follower peak detector with a matched replica follower at vref; drawn (followers and replica in one common-centroid array) |
| strongarm | spice/strongarm.spice, layout/strongarm.py | StrongARM latch with an SR output latch; drawn (preamp pair in common centroid, mirrored about its axis) |
| sh_buf | spice/sh_buf.spice | the shunt switches' gate drivers on vdda |
| ind_q10 | spice/ind_q10.spice | lumped coil model, Q = 10 at 4.5 GHz |
| dryad_ctrl | rtl/dryad_ctrl.sv | reset synchroniser, SAR search, gain decoder, trim override, status |
| dryad_step | spice/dryad_step.spice | the top: blocks, coils, MIM capacitors and the logic's cell netlist |

## Results

The figures below come from the clean-clone `.ci/run` on commit cd5d323 (2026-12-25), whose
`signoff run signoff/dryad_step.toml` runs every row at the five locked corners and the rf
bench over eight mismatch seeds at tt, and from `signoff sim signoff/dryad_step.toml rf
--corner ss_hot,ff_cold --samples 8 -j 8 --out build/rf-mc` on commit 78d3fc6 (2026-12-25,
before the one-shot change of docs/failures.md, "peak_det's one-shot drawn"; in the whole
run that change moved the first decision's det - rep from -4.46 to -6.10 mV at ss_hot and by
0.005 mV at ff_cold, with the same codes, 12 and 5). The drift figures and `make range`
are from commit fb325da, with every block but lna_in and lna_vga on its schematic (the trim
DAC and the stages are the same; the codes the search finds moved). In all the others the
four drawn blocks, lna_in, lna_vga, peak_det and strongarm, are their extracted layouts
(Magic, capacitance only, parallel fingers merged, the drawn metal's series resistance added
as rwire_* resistors from each layout script's estimate, below) and every other block is its
schematic with estimated wire loads, the RF ones from the floor plan below. The logic is dryad_ctrl's synthesised netlist
with its pin cells on transistors (a buffer on each input; on the outputs the drive cells
that the netlist has, buf_16 on the switch gates) and the logic between them as XSPICE gates
mapped from the cells' Liberty functions (build/logic/dryad_ctrl_mixed.spice, made by
scripts/ctrl_mixed.py); the ctrl bench runs that form beside the netlist all on transistors
and the project row logic_mixed holds them to the same figures at five corners. The last
column is the range over the five corners (tt, ss at 1.08 V and -20 / 85 C, ff at 1.32 V and
-20 / 85 C).

| row (specification) | limit | tt | over five corners |
|---|---|---|---|
| Sdd21 at 4.5 GHz after power-up trim | 18.5 to 21.5 dB | 19.94 dB (code 7) | 19.94 dB (tt) to 20.84 dB (ss_hot, code 12) |
| Sdd21 over 4.2 to 4.8 GHz, top level, after trim | at least 16 dB | 19.11 dB | 19.00 dB (ss_cold) |
| adjacent levels apart, over the band | 2.8 to 5.2 dB | 3.76 to 4.31 dB | 3.20 dB (ss_hot) to 4.78 dB (ff_cold) |
| Sdd11 over the band, four levels | at most -7 dB | -10.01 dB | -9.78 dB (ss_cold) |
| noise figure over the band, top level (.noise estimate) | at most 4.5 dB | 2.64 dB | 2.85 dB (ss_hot) |
| mu, 0.5 to 20 GHz, four levels | above 1 | 1.112 | 1.102 (ss_hot) |
| supply power after trim, detector and comparator off | at most 24 mW at tt | 20.49 mW (see below) | the row is at tt only; printed: 15.60 (ss_cold) to 30.34 mW (ff_hot) |
| clock cycles from reset release to done | at most 40 | 34 | 34 |
| Sdd21 before trim (reset code 1000), stretch | printed | 20.47 dB | 18.70 dB (ss_cold) to 21.93 dB (ff_hot) |
| Sdd21 at 4.5 GHz after trim, eight mismatch seeds at tt | 18.5 to 21.5 dB | 19.65 to 20.38 dB (mean 19.95) | clean-clone CI on cd5d323 (row gain_cal_mc) |
| noise figure at tt, stretch | at most 3.5 dB | 2.64 dB | |
| common-mode mu, 0.5 to 20 GHz, four levels, ideal supplies (project row) | above 1 | 1.113 | 1.103 (ss_hot) |
| adjacent levels at trim codes 2, 5, 9, 13, with the legs' metal (project rows) | 2.8 to 5.2 dB | 3.66 to 4.35 dB | 3.16 dB (ss_hot) to 4.82 dB (ff_cold) |
| stage bias reference's start-up, 1 us after a 1 us supply ramp (project row) | at least 95% | 100% | 100% |
| Sdd22 over the band, four levels (printed) | | -2.87 dB | -2.51 dB (ff_cold) |
| Scc21 at 4.5 GHz, top level (printed) | | 18.00 dB | 18.00 (ss_cold) to 18.93 dB (ff_hot) |

Sdd21 at 4.5 GHz at the four levels at tt after trim: 19.94, 15.86, 11.77 and 7.96 dB. The
stages are pseudo-differential; the cross-coupled neutralisation MIMs of stage 2 lower the
common-mode gain (Scc21) about 2 dB under the differential, and the output is matched only by
Co and Ld2 (Sdd22 about -2.5 to -3 dB); a receiver behind the LNA sees that.

The trim codes over the corners are 5 (ff_cold), 5 (ff_hot), 7 (tt), 11 (ss_cold) and 12
(ss_hot). Eight mismatch seeds at ss_hot end at codes 12 to 14 (Sdd21 20.46 to 21.11 dB,
mean 20.83, least step 3.14 dB) and at ff_cold at codes 4 to 7 (19.39 to 20.06 dB, mean 19.78)
(build/rf-mc, on commit 78d3fc6 with the four blocks extracted; on cdcfdc5, with peak_det and
strongarm on their schematics, 20.36 to 21.13 and 19.37 to 20.07 dB). On commit fb325da,
before the comparator and threshold change, the codes were 4, 4, 7, 10 and 11, and at the MOS
corners paired with the opposite resistor corners (signoff/range.toml: ss, 1.08 V, 85 C with
res, cap and hbt at bcs; ff, 1.32 V, -20 C with them at wcs) the search ended at code 12
(20.61 dB, 28.06 mW) and code 4 (19.34 dB, 17.97 mW), none saturated. On the present circuit
the slow pairing's search ends at a code where stage 1 is over the 8.5 mA a side that lna_in's
drawn paths are rated for (docs/datasheet.md, "Trim code, range and mismatch"). On fb325da
`make range` (signoff/range.toml: Sdd21 at 4.5 GHz at every code, the rf search and the bias
reference's start-up at ss_hot, ff_cold and those two pairings; 9.0 minutes on 2 cores) ended
at codes 11, 4, 12 and 4 with sat = 0, and gave Sdd21 at codes 0 / 1 / 14 / 15 of 15.14 / 15.74
/ 21.44 / 21.72 dB (ss_hot), 17.34 / 17.93 / 24.28 / 24.67 dB (ff_cold), 15.76 / 16.31 / 21.06
/ 21.24 dB (ss_hot, low poly) and 17.05 / 17.67 / 24.32 / 24.73 dB (ff_cold, high poly); steps
between adjacent codes 2 to 13 of 0.25 to 0.57 dB.

Stage 1 and 16 of stage 2's 53 mirror units take their bias from a beta-multiplier reference
on rppd (K = 4, 10.4 uA at tt) through their own copy of the trim; the other 37 units of stage
2 take it from the 50 uA iref. Stage 1's gain goes as its gm times its rppd load, and the
reference's current makes gm go as 1/R, so the poly corner and temperature move the trimmed
gain much less than with iref alone (which ended at code 15 and code 0 at the opposite
pairings above). It costs current: stage 1 draws about 4.8 mA a side at tt (docs/design_review.rst,
B3), and the supply 29 mW at ff_hot (the power row is at the typical corner only). The
reference starts at every corner (bias_dac bench: after a 1 us ramp of vdda and iref from
0 V its current is 100% of its DC value 1 us later; project row ref_startup).

### Gain drift after the search

The search fixes the trim code at the temperature of the power-up. The drift bench (`make
drift`: the search at one end of -20 to 85 C, then Sdd21 at 4.5 GHz at the found code at the
other end and on a 5 C grid) gives at ss_cold (search at -20 C, code 10) 19.75 dB at
-20 C and 20.02 dB at 85 C (+0.27 dB), at ss_hot (85 C, code 11) 20.42 and 20.24 dB at -20 C
(-0.19 dB), at ff_cold (code 4) 19.55 and 20.24 dB at 85 C (+0.69 dB) and at ff_hot (code 4)
20.24 and 19.55 dB at -20 C (-0.69 dB); on the 5 C grid every one stays within 19.55 to
20.65 dB. At these corners the top gain at a fixed code moves by at most 0.7 dB over -20 to
85 C; it rises with temperature, 0.007 dB per degree on average at ff and 0.002 to 0.003 dB per
degree at ss. So at the locked corners (tt, between them, was not run) a search at either end
holds the window over the whole range, and repeating the search (a reset pulse on rst_n with
the calibration tone applied) there only takes out the drift itself, about 0.7 dB at most, for
instance after the die has moved 50 C or more from the temperature of the last search. At slow
MOS and 1.08 V with best-case passives (signoff/range.toml's ss_hot_rlo, which the drift bench
does not run) a part searched at 85 C leaves the window, above 21.5 dB, as it cools: there the
search must be repeated after a large temperature change. With the bias on iref alone the gain
at a fixed code fell by about 0.022 dB per degree (2.3 to 2.4 dB over the range at ss and ff),
and a part that searched at one end left 18.5 to 21.5 dB at the other (docs/failures.md).

The power figure leaves out the logic's internal supply current, which the XSPICE gates do
not draw: the ctrl bench measured 6.3 uW after done at tt for the cells on transistors with
the 200 MHz clock running, against 2.1 uW for the pin cells alone, and 0.04 uW with the clock
stopped (5.0 to 9.4 uW running over ss_cold to ff_hot, earlier ctrl runs). After done the only
cell that still toggles is the clk pin's input inverter; the clock-enable flip-flop and the
gated clock stay still (ctrl at tt, `signoff sim signoff/dryad_step.toml ctrl --corner tt
--samples 0 --out build/x/ctrl-tt`: ctrl_after_done_clk_inv_toggles 1, _clk_en_toggles 0,
_gclk_toggles 0, peak-to-peak over 190 to 210 ns against half the supply).

The clean-clone `.ci/run` on commit 369364f (2026-12-25: an empty HOME, 8 cores, a copy of
../shared beside the clone, nothing else running) ended with exit 0 in 4,304 s (71.7
minutes): pytest 280 passed and 3 listed misses (xfail); lna_in, lna_vga, peak_det and
strongarm SIGNOFF PASS; dryad_step SIGNOFF OPEN, failing only on the rows of
signoff/pending (model_gain, cal_worst, cal_onchip and the three package rows), its lock
compared. The top's rows took 3,028 s of it and its three faults, each caught, 1,202 s, with
peak_det's law_slope at five corners on one core (2,844 s) beside them, so the CI takes about
2.4 times the 30 minutes aimed at (signoff/pending, review-L4): the rf bench over five
corners and eight seeds, the powerup, model and package benches are most of it.
The run before it, on cd5d323, gave the same rf, kick, tone, powerup and package figures and
failed only where the model bench stopped at ss_cold and ss_hot (docs/failures.md). On
1ea1e76, with only lna_in and lna_vga drawn and no package bench, the run took 1,665 s (27.8
minutes). The clean-clone run on 72f3382, which changed documents and comments only, ended
the same way (exit 0, pytest 280 passed and 3 xfail, the same pending rows and figures) in
4,352 s (72.5 minutes), alone on 8 cores. The clean-clone run on 5b7fd74 (the dummies' Metal1
moved off the gate lines, `make wide-space`, the powerup bench's time-out at 75 minutes) ended
with exit 0 in 5,481 s (91.4 minutes), alone on 8 cores: pytest 294 passed and 3 xfail, no
wide-line spacing violation, the same pending rows and figures; the powerup bench at ss_cold
took 2,239 s of it (docs/failures.md).

lna_in passes `signoff run signoff/lna_in.toml` (zero DRC errors, LVS match, its
transconductance row at five corners, the crossed-drain fault caught). lna_vga passes
`signoff run signoff/lna_vga.toml` (zero DRC errors, LVS match, its adjacent-level step rows
on the block alone at five corners: 3.38 to 4.54 dB). peak_det passes `signoff run
signoff/peak_det.toml` (zero DRC errors, LVS match, its detection-law slope on the extracted
block alone, 4.42 (ss_hot) to 5.15 mV/dB (ss_cold) against 4.0 to 6.5, and a crossed follower
gate caught by LVS), and strongarm `signoff run signoff/strongarm.toml` (zero DRC errors, LVS
match, the decision's sense and time at +-1 mV after a 3 mV strobe of the other sign, 1139
(ff_cold) to 2687 ps (ss_hot) against 4000, and a crossed preamp segment caught by LVS), in
the clean-clone CI on cd5d323; docs/blocks/peak_det.md and docs/blocks/strongarm.md describe
their layouts (docs/layout_peak_det.png, docs/layout_strongarm.png). What is not met yet, and
every part not built yet, is listed in signoff/pending, which CI prints.

### Mismatch on the drawn calibration path

`make offset` (the det_offset bench: the comparator's input offset with the detector as its
source, followers, sinks and comparator together, 8 seeds at tt, ss_hot and ff_cold, both
blocks extracted; commit 78d3fc6, 28 minutes on 8 cores) gives a sigma of 0.78 (tt), 0.72
(ss_hot) and 0.93 mV (ff_cold), means +0.13, +0.09 and +0.19 mV; on the schematics at tt it
was 0.66 mV. `make offset-sigma` writes them to dryad_step/det_offset.json, and the model's
offset term takes each corner's measured sigma (the largest, 0.93 mV, at ss_cold and ff_hot,
which are not run) in place of the Pelgrom estimate: 3 sigma is about 0.5 dB at the
detector's 4.4 to 5.2 mV/dB.

### Supply, decoupling and package

The top carries on-chip decoupling of the kit's MIM: 7.5 pF on vdda with 29.4 pF more behind
10 ohm of rppd, 2.4 pF on vddd with 7.5 pF behind 20 ohm (31,200 um2 of MIM, counted in the
datasheet's area). benches/package.sp puts the chip behind 1 nH + 0.05 ohm bondwires on
vdda, vddd and ground, with every port and board source on the board's ground at the far end
of the ground wire. In the clean-clone CI on cd5d323 the differential two-port is stable with
the package (pkg_mu_dd 1.102 (ss_hot) to 1.124 (ff_cold), codes 15 and 0 at the four levels),
but the common mode is not: pkg_mu_cc -0.53 to -0.62 at code 15, top level, and a 50 mV step
on the board's vdda leaves a 4 GHz ring of 27 to 112 % of the step 50 to 100 ns later. The
common-mode current of the inputs and outputs closes through the one ground bondwire, and
with Scc21 near 18 dB that loop has gain: the pseudo-differential stages have no
common-mode rejection, and stage 1 needs a tail current source. The three rows are on
signoff/pending with the attempts in docs/attempts/pkg-1.md to pkg-3.md.

## Model, logic and flow

dryad_step/model.py is a model of the amplifier at 4.5 GHz on the differential half circuit:
Sdd21 = 2 A_in (-Gm1 Z1) A_cc (-Gm2 Z2) A_out, where stage 2's transconductance at each level is
gm2 gm_cas / (gm_cas + y_x + Y_legs), with the noise figure by Friis, the input 1 dB compression
from large-signal sweeps of each stage, the residual calibration error term by term, and its
own trim search. benches/model.py (the model bench) takes its parameters from block simulations
at the corner (each stage at every code and level, the passives, the detector, the bias
settling, the comparator) and then simulates the top on transistors at the model's code. At
the five corners (build/model-params, about 100 s a corner) the model and the transistors agree
within 0.004 dB at all four levels (row model_agree, at most 1 dB). The agreement is that close
because the model composes each block's own simulated admittances at 4.5 GHz, so what it
tests is that the blocks, the passives and the decoder are joined in the top as the model
says (a leg on the wrong decoder line reads 4.10 dB off). The model gives an
input compression point of -17.6 dBm at tt (stretch row p1db, at least -22 dBm; model-C).

### The calibration as a part runs it

- The search's transient. Every transient that carries the calibration tone includes
  benches/tone_tran.inc (trapezoidal integration, 4 ps step ceiling). The tone bench reads a
  -40 dBm tone's output fundamental at code 1000 against AC Sdd21 within 0.05 dB at five
  corners (row tone_tran: -0.026 to +0.011 dB). Gear at 8 ps, which the rf bench had, read
  up to 0.4 dB low at ss_hot (docs/failures.md).
- The comparator's kick. The comparator samples det and rep onto two equal 2 pF caps and
  opens its switches before its preamp turns on, so a strobe moves det - rep by 0.077 to
  0.137 mV within 1 ns at the five corners with both blocks extracted (kick bench, row
  kick_tran, at most 0.2 mV, clean-clone CI on cd5d323; 0.053 to 0.085 mV with their
  schematics, 2.34 mV at tt before the sampling front).
- The threshold. vref = 0.650 V puts the threshold half a step and the tone's large-signal
  term above 20 dB: trimmed Sdd21 19.94 (tt), 20.28 (ss_cold), 20.84 (ss_hot), 20.01
  (ff_cold) and 20.66 dB (ff_hot), mean 20.34 dB over the five corners, and 19.65 to 20.38 dB
  over the eight tt seeds (mean 19.95), all in the clean-clone CI on cd5d323. With the eight
  seeds at ss_hot (20.46 to 21.11 dB, mean 20.83) and at ff_cold (19.39 to 20.06 dB, mean
  19.78; build/rf-mc on 78d3fc6) the 29 runs have a mean of 20.22 dB and a standard deviation
  of 0.51 dB (19.39 to 21.11 dB).
- The model's search. The model bench also runs the top's search on transistors and sets the
  model's own search against it: the same code at tt and ss_hot, one code lower at ss_cold,
  ff_cold and ff_hot (row model_code met; row model_gain missed there by 0.48, 0.48 and
  0.44 dB, where the transistors' last decision came within 0.5 mV of zero). The residual
  calibration error has a measured large-signal term (-0.47 to +0.33 dB over the corners), a
  one-sided quantisation term and the measured offset (above); its on-chip worst-case sum is
  1.08 to 1.66 dB (row cal_onchip, at most 1.0) and the whole sum with the datasheet's
  calibration source (tone within +/-0.1 dB, VSWR 1.25) 1.45 to 2.01 dB (row cal_worst, at
  most 1.5, met at tt), model bench in the clean-clone CI on 369364f. Both rows are on
  signoff/pending: the offsets at 3 sigma (0.55 to 0.72 dB) and the large-signal term's
  spread over the corners leave more than 1.0 dB on the chip (docs/datasheet.md, "Residual
  calibration error").
- Power-up. The tap to vr2 is 40.6 kOhm, so vdb and vr2 relax with one time constant in reset
  (about 0.40 us after a step of vref at tt). The powerup bench ramps vdda, vddd, iref and vref
  from 0 V in 1 us, releases rst_n after the datasheet's least reset hold of 4.0 us and runs
  the search, as a restart (a coarse deck for the ramp and hold, then the search from its
  node voltages at the search's setting), against the search from a settled start: the same
  code at all five corners (7, 11, 12, 5, 5; row powerup_code in the clean-clone CI on cd5d323).
  After a 2.0 us hold ss_cold searched two codes high, after 3.0 us one (docs/failures.md).

The logic bench (benches/logic.py) runs the RTL in Icarus under cocotb with a comparator that
answers from the model's gain curve at each corner (tests/cases/model_params, made by `make
model-params`), and checks the search's code and timing, both ends of the range, a missing tone
and a stuck comparator (sat), the top level forced during the search, the override, rst_n
released at five phases, and that no flip-flop toggles once done has stopped the clock. It also
runs a reset test on the RTL and on the cell netlist that fails on any unknown output. In the
clean-clone CI on 1ea1e76 (and again on 378265b): 0 failures of 11,150 checks, 0 unknown outputs. The flow bench (benches/flow.py, flow/) takes
the synthesised netlist through ORFS's stock flow on ihp-sg13g2 and times the routed design at
the slow and fast Liberty corners with a 5% derate: setup slack 0.223 ns, hold slack 0.116 ns,
no DRC, antenna or unrouted net. The flow's own `make lvs` fails as installed and is not run.

The datasheet is docs/datasheet.md; its plots in docs/plots are made by
scripts/datasheet_plots.py (`make datasheet`).

## Floor plan, wire loads and drawn metal

The top (spice/dryad_step.spice) is not drawn; its RF nets carry wire loads estimated from
this floor plan (p side shown, the n side is its mirror image below the axis; lengths in um,
RF wires on TopMetal2 5 um wide, 0.079 fF/um, except g2 on TopMetal1):

```
 rfin_p pad 80x80 --100-- Cb --- lna_in ---150--- Ld1p, Rq1p    Cc ---60--- lna_vga ---150--- Ld2p    Co ---60--- rfout_p pad 80x80
   (gap: 39 fF)               gp   (drawn)   (d1p: 20 fF)  |     |  (g2p: 6 fF)  (drawn)   (d2p: 17 fF)  |     |  (rfout_p: 36 fF)
                                                          vdda   +---- d1p                            vdda   +---- d2p
 ------------------------------------------------ axis of symmetry --------------------------------------------------------
 bias_dac, peak_det, strongarm, sh_buf and dryad_ctrl sit south of the n side, off the RF wires
```

Each load's reason is the comment beside it in spice/dryad_step.spice (a pad's plate, the
wire's length, a MIM's Metal5 bottom plate).

The extraction of lna_in and lna_vga is capacitance only. `python layout/draw.py` (and
`make layout`) prints the series metal resistance of the paths where it matters, from the
drawn widths, lengths and via counts with the kit's typical sheet and via resistances, and
writes it to build/gds/wire_estimate.json: each shunt leg's own metal (Cs's bottom plate to
its rppd, the rppd to the switch, the switch's strips and its vdd plate to the vdd buses),
each side's x strap (the pair's x band to the legs' trunk), and lna_in's gate path (port,
centre feed, TopMetal straps, taps, Metal1 gate lines). `make extracted` then runs
scripts/wire_series.py, which puts each figure into the extracted netlist that the top
simulates (build/extracted/*_m.spice) as a resistor rwire_*: a leg's in series with its
rppd at the switch side, an x strap between x and its side's three Cs, a gate path between
the port and every gate of that side. The figures are typical at every corner (the kit's
metal corners are not modelled).

| path (ohm, one side) | before (drawn at b50466d) | now |
|---|---|---|
| shunt leg 0, 1, 2 | 2.65, 2.08, 1.92 | 0.60, 0.54, 0.45 |
| x strap to the legs (shared by a side's legs) | (in the legs' figure) | 0.38 |
| lna_in gate path gp, gn | Metal1 fed from one end: 41.8 end to end, about 7 a side | 1.39, 1.94 (TopMetal straps fed from the centre, 4 and 8 taps a line) |

With these in the netlist the tt rf run (build/fin-rf) gives a noise figure of 2.64 dB and
Sdd11 of -10.01 dB over the band at the top level (2.88 dB and -9.71 dB at worst over the
five corners). Fewer taps on the gate lines trade a little resistance for less capacitance on
the gates, which the input match counts (docs/failures.md, "Gate straps loaded the input
match"). The drawn stage-1 paths are sized for 8.5 mA a side against the kit's DC current
ratings; layout/draw.py prints each against its rating and stops if one is over.

peak_det and strongarm are extracted the same way: layout/peak_det.py and layout/strongarm.py
print and write their series metal (build/gds/wire_estimate_peak_det.json and
_strongarm.json) and scripts/wire_series.py puts it between each listed net and its pins: in
peak_det the gate lines of the followers and the replica (8.1 to 8.5 ohm) and det and rep
between the hold caps and the followers (8.3 ohm); in strongarm the sampled nodes to the
preamp's gates (30.4 and 30.8 ohm), its drains to the latch inputs (34.0 and 34.1 ohm) and
the latch outputs (9.2 and 9.3 ohm). With the followers' 0.235 pF, 8 ohm is 0.05 rad at
4.5 GHz (0.1 % of the gate amplitude); in strongarm the wires add, by estimate, tens of picoseconds to a
1.1 to 2.7 ns decision. The blocks' documents give each figure's parts.

## Ports

| port | direction | function |
|---|---|---|
| rfin_p, rfin_n | in | RF input, 50 ohm each side |
| rfout_p, rfout_n | out | RF output, 50 ohm each side |
| vdda, vddd, gnd | supply | analog and logic supplies (equal), ground |
| iref | in | 50 uA reference current into the pin |
| vref | in | detector reference, 0.650 V (the pin draws 2 uA, so its source impedance hardly matters) |
| clk | in | 200 MHz clock |
| rst_n | in | reset, low active; the search starts when it is released |
| g1, g0 | in | gain level: 11 top (20 dB), 10, 01, 00 (about 8 dB) |
| trim_ovr, t3..t0 | in | trim override: trim_ovr = 1 puts t3..t0 on the DAC |
| done, sat | out | search finished; code ended at 0000 or 1111 |
| q3..q0 | out | trim code on the DAC |

## Using it

Two commands do all the set-up on a fresh machine (a virtual environment in `.venv` with
the pinned Python packages of requirements.txt, and the logic's cell netlist):

    make demo     # the rf bench at typical: power-up search, S-parameters, noise, its figures
    make check    # build, pytest, the drawn blocks' wide-line spacing, then `signoff run` on every configuration in signoff/

`make blocks` runs each block's bench at typical, `make gmid` writes the gm/ID tables
used for sizing to build/gmid/, `make layout` draws lna_in and lna_vga (layout/draw.py),
peak_det (layout/peak_det.py) and strongarm (layout/strongarm.py) into build/gds/, with the
kit's PCells, via stacks and drawing helpers shared in layout/kit.py (and `make layout-png`
their pictures in docs/), `make extracted` extracts the four (capacitance only) and adds
their drawn metal's series resistance, `make wide-space` checks the four drawn blocks against
the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f; scripts/wide_space.py, since
signoff's drc does not report two wide lines side by side), `make offset` runs the comparator's offset with the
detector as its source over 8 seeds at tt, ss_hot and ff_cold and `make offset-sigma` writes
the model's offset term from it (dryad_step/det_offset.json), `make range` runs Sdd21 at every trim code, the
power-up search and the bias reference's start-up at ss_hot, ff_cold and the two opposite
pairings of MOS and resistor corners (signoff/range.toml, outside `make check`), and `make
drift` runs the search at one end of -20 to 85 C and reads the gain at the other (ss and ff).
`make flow` takes the logic through the OpenROAD flow into build/flow, `make model-params`
remakes the model's parameter files that the logic bench reads, and `make datasheet` reruns the
rf bench at tt and redraws the datasheet's plots.

The project needs these tools of the machine: `signoff` (the project's sign-off command;
only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all
that failed is listed in signoff/pending), ngspice, yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, KLayout (the kit's
PCells for layout/draw.py), and the IHP
SG13G2 kit under $PDK_ROOT. The Python packages (numpy, scipy, scikit-rf, gdstk, pytest,
cocotb, matplotlib) come from PyPI at the versions pinned in requirements.txt.
