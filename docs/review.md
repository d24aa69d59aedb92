# Design review findings and their coverage

The plan was reviewed before any circuit existed (findings R1 to R10), a second reading of
the plan added one case (S1), the review of the first landing added L1 to L11, the change of
how the top's benches simulate the logic added M1, the review of the drawn core added D1 to
D5, the review of the bias reference that came with D2 added B1 to B4
(docs/design_review.rst), the review of the whole specification built added C1 to C10, and
drawing the calibration path (peak_det and strongarm) with the supply network and the
package added P1 to P7, and a check of the drawn blocks against the kit's wide-line spacing
rules added W1. This table names, for each, the test or run that covers it in this
project and what that last showed. "Five-corner rf" means `signoff sim
signoff/dryad_step.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --out
build/fin-rf` on commit fb325da (2026-12-24), with lna_in and lna_vga extracted, the drawn
metal's series resistance in them (rwire_*), the RF wire loads of the floor plan, and every
other block on its schematic; rows whose last result is older say so. The model, logic and flow rows (L10's clock, L11) come from the
runs named in them, on commit 507616a and after.

| finding | test or run | last result |
|---|---|---|
| R1 shunt PMOS carried the cascode's DC current | benches/lna_vga.sp (`signoff sim signoff/dryad_step.toml lna_vga --corner C --samples 0`): cascode DC current at the four levels (zero-volt probes in the drain feeds), steps at trim codes 0 and 15 | with lna_in and lna_vga extracted (leg 0 at 145u / 9.5u), runs of 2026-12-23: cascode DC current the same at all four levels (spread 0%) at tt, ss_hot and ff_cold; steps over the band at codes 0 and 15: 3.08 to 4.47 dB (tt), 3.08 to 3.82 dB (ss_hot), 2.96 to 5.02 dB (ff_cold) |
| R2 S-parameter ports against scikit-rf's pairing | tests/test_sparams.py, tests/test_networks.py (independent halves: Scc21 = Sdd21; tailed pair: Scc21 = 0; S12 != S21 both orders; doubled S21) | pass (pytest) |
| R3 detector woke far above its working level | benches/peak_det.sp (det - rep 45 ns after det_en, against its settled value); rf prints det_rep_first_mv | peak_det bench with the kick-cancel dummies (`signoff sim signoff/dryad_step.toml peak_det --corner C --samples 0 --out build/sim-pd-C`, schematic): pd_wake_err_mv 0.12 (tt), 0.21 (ss_hot), 0.03 (ff_cold), -0.17 (ff_hot), 0.16 mV (ss_cold), limit 0.5 mV (before: -0.13, 0.04, -0.32, -0.52 mV). Five-corner rf (before the dummies, not rerun): det - rep at the first strobe 6.4 mV at tt, -3.1 at ss_hot, 16.1 at ff_cold, 7.9 at ss_cold, -0.04 at ff_hot, each of the sign its pre-trim gain calls for |
| R4 nothing forced the top level during the search | tests/logic/tb_dryad_ctrl.sv (sh in every state for every g); tests/logic/cocotb_ctrl.py (the logic bench, row logic_bench: sh = 111 in every search state for every g, decode(g) in reset and after done); rf runs its search with g = 00 | pass (pytest); logic bench failures 0; five-corner rf: the search ran with g = 00 at every corner and trimmed the top level to 19.48 to 20.19 dB |
| R5 DAC steps and range, silent end of range | tests/logic/tb_dryad_ctrl.sv (no tone, stuck comparator: sat); tests/logic/cocotb_ctrl.py (logic bench: curves all above and all below the threshold, no tone, stuck comparator, each ending at 0000 or 1111 with sat); `make range` (benches/range.sp, Sdd21 at 4.5 GHz at every code, and the search, at ss_hot, ff_cold and the opposite resistor pairings) | pass (pytest); `make range` of 2026-12-24 (signoff/range.toml, see D2): ss_hot 15.14 / 15.74 / 21.44 / 21.72 dB at codes 0 / 1 / 14 / 15, ff_cold 17.34 / 17.93 / 24.28 / 24.67 dB; steps between codes 2 and 13 0.25 to 0.57 dB at its four corners (B4). The bias_dac bench: see R7 |
| R6 calibration error budget | benches/peak_det.sp (detection law at -20, 27, 85 C); gain_cal_mc over 8 seeds in `signoff run` | peak_det bench with the dummies (`signoff sim signoff/dryad_step.toml peak_det --corner C --samples 0 --out build/sim-pd-C`): the law moves the trimmed gain -0.108 / -0.115 / -0.113 dB at -20 C and +0.131 / +0.098 / +0.208 dB at 85 C (tt / ss_hot / ff_cold), inside +/-0.6 dB (before: -0.104 / -0.111 / -0.109 and +0.126 / +0.096 / +0.199). The slope at 27 C is 4.83 mV/dB at tt (5.06 before: the old figure held 0.23 mV of the kick's drift). gain_cal_mc in the clean-clone .ci/run of 2026-12-23 (lna_in and lna_vga extracted): the trimmed gain at tt over the eight seeds 19.04 to 20.01 dB, inside 18.5 to 21.5 dB; in the clean-clone .ci/run on 378265b (the calibration's circuit: the sampling front, vref 0.650 V, the search's integration setting) 19.64 to 20.37 dB, mean 20.00 dB |
| R7 bias and detector settling | benches/bias_dac.sp (MSB and LSB steps, stage currents read by zero-volt probes in the drain feeds); benches/peak_det.sp (1 dB step on det and on det - rep) | not met. Detector: peak_det bench with the dummies (`signoff sim signoff/dryad_step.toml peak_det --corner C --samples 0 --out build/sim-pd-C`, schematic), worse of up and down step after 6 cycles, det / det - rep: tt 0.07% / 0.17%, ss_hot 1.09% / 0.18%, ff_cold 1.14% / 0.14%, ff_hot 0.20% / 3.16%, ss_cold 1.31% / 0.76%, against 1% (before, same bench on the old netlist, build/sim-pd-base2-C: tt 6.8% / 1.6%, ss_hot 3.2% / 1.7%, ff_cold 12.0% / 1.5%, ff_hot 12.4% / 4.8%). Bias (bias_dac bench, build/fin-lvbd, stage 1 on the reference's trim copy), MSB / LSB step after 6 cycles: 4.42% / 0.34% (tt), 8.32% / 0.91% (ss_cold), 7.81% / 0.67% (ss_hot), 2.21% / 0.14% (ff_cold), 3.96% / 0.10% (ff_hot); before, with both stages on pg: 11.7% / 0.65% (tt), 17.2% / 1.6% (ss_hot), 7.5% / 0.16% (ff_cold). signoff/pending review-R7; docs/failures.md has the attempts of both |
| R8 reset release on an unknown edge | tests/logic/tb_dryad_ctrl.sv (release at five phases, one on the edge); tests/logic/cocotb_ctrl.py (logic bench: release at 0, 1, 1250, 2500 and 4999 ps after the edge, the same code, done at edge 34, or 33 to 34 released on the edge); the flow bench times rst_n's release through the synchroniser as recovery and removal at the slow and fast corners; rf releases at 12.5 ns | pass (pytest); rf: settle_cycles 34 at every corner and seed |
| R9 noise figure read low when hot | tests/test_noise.py: a 6 dB differential pad at 27 C and 85 C against 1 + (L - 1) T/290 | pass with noiseless source resistors and the source noise added in the measurement; the `temp=16.85` form fails in ngspice-45 (listed, docs/failures.md) |
| R10 CI time | one tt rf run and the whole CI, timed | one tt rf run with the logic's cells on transistors: 12.6 min alone on the schematic, 19.1 min on KLU with lna_in and lna_vga extracted beside two other runs; with the logic as XSPICE gates between its pin cells on transistors (build/logic/dryad_ctrl_mixed.spice): 3.9 min alone (build/sim-mx7-tt, 2026-12-24), 3.2 to 5.9 min each (the whole rf bench) with eight side by side in that CI. Clean-clone .ci/run, exit 0: 3,862 s (64 min) on Sparse (2026-12-23), 3,449 s (57 min) on KLU (2026-12-24), 978 s (16.3 min) with the logic as XSPICE gates (2026-12-24: the top's rows 806 s, its comparator fault 136 s; see L4); clean-clone CI on 1ea1e76, with the model, logic and flow benches and three faults at dryad_step: exit 0 in 1,665 s (27.8 min); clean-clone CI on 378265b: exit 0 in 4,325 s (72 min), not the CI's own time: it ran beside three other jobs (load average 10 to 14) and without ../shared beside the clone (lock N/A); the top's rows 3,130 s, its three faults 1,137 s; clean-clone .ci/run on 369364f with the four blocks drawn and the package bench: exit 0 in 4,304 s (71.7 min) alone on 8 cores, over the 30 minutes: the top's rows 3,028 s, peak_det's law_slope on one core 2,844 s beside them |
| S1 vref divider ratio of two resistor kinds | the divider in spice/peak_det.spice is of one kind (rppd) | held: the divider in spice/peak_det.spice is 15 equal rppd units (k = 14/15), and the temperature slope comes from the replica running at 1.58 times the followers' current density, not from a second resistor kind |
| L1 trim range nearly spent at the locked extremes | five-corner rf (code); `make range` | five-corner rf codes 4 (ff_cold), 4 (ff_hot), 7 (tt), 10 (ss_cold), 11 (ss_hot), inside 2 to 13; trimmed Sdd21 19.55 to 20.42 dB; see D2 for the resistor pairings and the seeds |
| L2 output match and common mode not printed | rf prints s22_max_db, scc21_db, mu_cc_min; tests/test_figures.py and tests/test_rf_post.py (known answers, worst in first or last level both ways, Sdd22 against Scc22, short grid); project row mu_cc | pass (pytest); five-corner rf: Sdd22 -2.35 to -2.92 dB, Scc21 19.52 to 20.35 dB, mu_cc 1.104 to 1.125, mu_cc row met |
| L3 mu margin after drawing | five-corner rf with lna_in and lna_vga extracted | five-corner rf: mu_min 1.103 (ss_hot) to 1.125 (ff_cold); seeds at ss_hot 1.102 least |
| L4 CI time against 30 minutes | rf transient counted and timed (docs/failures.md, "rf transient time" and "The logic out of the transistor matrix"); the ctrl bench runs dryad_ctrl all on transistors beside the form that the top's benches simulate (project row logic_mixed, five corners); the whole .ci/run timed on a clean clone | not met now (met until the package bench and the drawn detector and comparator came, see the end of this cell): 902 of the about 1,000 MOS in the rf transient were the logic's cells. The top's benches now simulate dryad_ctrl with its pin cells (an input buffer on each input, the drive cells on the outputs) on transistors and the logic between them as XSPICE gates mapped from the cells' Liberty functions, with `set xtrtol=7` (ngspice's XSPICE default of 1 made a tt run take over 12 min); d_cosim with Icarus or Verilator could not serve the S-parameter runs after the search. The clean-clone .ci/run of 2026-12-24 on commit b5b5d58: exit 0 in 978 s (16.3 min; 57 min before), the top's rows 806 s, the comparator fault 136 s. Against the earlier runs with the logic on transistors: the same codes at every corner, every other printed figure (gain, step, Sdd11, Sdd22, Scc21, NF, mu) within 2e-4, the eight seeds over the same range, 19.04 to 20.01 dB; det - rep at the first strobe moved by up to 0.55 mV (ff_cold) as the strobe edge moved by -213 to +18 ps; the power figure leaves out the logic's internal supply (tt 16.28 mW against 16.34; the ctrl bench: the cells draw 49 to 81 uW after done over the five corners, the pin cells 1.7 to 3.3 uW). logic_mixed: 0 differing figures at five corners. The clean-clone .ci/run on bfd4caf (the converters' command-line code shared): exit 0 in 1,034 s (17.2 min), the same figures; on 3a03c02 (the converters' module and port checks shared, comments): exit 0 in 1,050 s (17.5 min), the same figures. On a9fca3c (the drawn core's repairs, the new bias, project rows on the levels and bias_dac benches): exit 0 in 1,134 s (18.9 min), the top's rows 928 s, the comparator fault 163 s; on feb20b2 (comments, the same geometry): exit 0 in 1,198 s (20.0 min), the top's rows 1,005 s, the fault 151 s, the same figures. On 378265b (the calibration as a part runs it: finer integration of the search, the comparator's sampling front, model and power-up benches) exit 0 in 4,325 s (72 min) beside three other jobs on the machine (load average 10 to 14), so whether it holds 30 minutes alone is not shown by that run; clean-clone .ci/run on 369364f with the four blocks drawn and the package bench: exit 0 in 4,304 s (71.7 min) alone on 8 cores, over the 30 minutes: the top's rows 3,028 s, peak_det's law_slope on one core 2,844 s beside them |
| L5 detector and comparator figures | peak_det, strongarm and strongarm_check benches | detector: see R3, R6, R7, L7, L8. Comparator at tt over 8 seeds (`signoff sim signoff/dryad_step.toml strongarm strongarm_check --corner tt --samples 8`): offset -0.60 to +0.99 mV, sigma 0.655 mV; decision 922 to 930 ps at 0.3 V common mode; strongarm_check read each seed's offset less 1.496 mV (1.5 mV expected) |
| L6 two documentation and two logic folders | the tree | docs/ and rtl/ only |
| L7 threshold depends on the vref pin's source | peak_det bench, det - rep with the vref source at 0 and 2 kOhm | with the dummies (`signoff sim signoff/dryad_step.toml peak_det --corner C --samples 0 --out build/sim-pd-C`), 2 kOhm minus 0 ohm: -0.085 mV (0.018 dB) at tt, -0.042 mV (0.009 dB) at ss_hot, -0.109 mV (0.021 dB) at ff_cold, -0.132 mV at ff_hot, -0.026 mV at ss_cold (before: 0.18, 0.18, 0.15 mV; the old figure held the kick's drift); the divider draws 2 uA and the bench's source is 0.608 V through 1 kOhm |
| L8 detector load differs searching and after | benches/det_load.sp (Sdd21 at 4.5 GHz at code 0110, detector on and off) | with lna_in and lna_vga extracted (`signoff sim signoff/dryad_step.toml det_load --corner C --samples 0 --out build/sim-dlx-C`, 2026-12-23): off minus on +0.006 dB (tt), +0.002 dB (ss_hot), +0.011 dB (ff_cold), within 0.2 dB (the earlier run on the schematic lna_in: +0.005, +0.001, +0.010 dB) |
| L9 shunt-leg resistors not drawable, wiring R not extracted | lna_vga drawn (layout/draw.py) with the legs' rppd at l = 0.5 and 0.6 um; `signoff run signoff/lna_vga.toml`; `python layout/draw.py` prints each leg's series metal resistance from the drawn widths and lengths; benches/lna_vga_step.sp with `--schematic --at rwire=0` and `=1` (the estimate added to each leg's rppd) | the legs' estimate now enters the simulated netlists (D1): lna_vga DRC 0, LVS match, step rows on the extracted block alone 3.38 to 4.54 dB at five corners (SIGNOFF PASS); levels with the metal 3.16 to 4.82 dB |
| L10 switch gates against vddd (the gate part) | spice/sh_buf.spice drives the gates from vdda; benches/levels.sp (Sdd21 at four levels over 4.2 to 4.8 GHz at codes 2, 5, 9, 13): `signoff sim signoff/dryad_step.toml levels --corner ff_cold --at vddd=1.08` (vddd under vdda 1.32 V) and `--corner ss_hot --at vddd=1.32` (vddd over vdda 1.08 V), each against the same corner with equal supplies | runs of 2026-12-23 with lna_in and lna_vga extracted (build/sim-lv-C-apart, build/sim-lv-C-eq): adjacent-level steps with the supplies apart 3.033 to 5.035 dB at ff_cold (equal: 3.028 to 5.030), 2.848 to 3.794 dB at ss_hot (equal: 2.854 to 3.796); no step moved by more than 0.015 dB. Sdd21 at 4.5 GHz at a fixed code moved by at most 0.19 dB (code 5, lowest level, ff_cold), the same at every level within 0.03 dB, so the search's trim takes it out; the gain levels hold |
| M1 logic as XSPICE gates in the top's benches (docs/design_review.rst) | benches/ctrl.sp: dryad_ctrl_cells (all on transistors) beside dryad_ctrl (the mixed form) on the same inputs and loads, project row logic_mixed at five corners; tests/logic/test_ctrl_mixed.py; one tt rf run with each form | clean-clone .ci/run of 2026-12-24 (b5b5d58): logic_mixed 0 differing figures at five corners (done cycle 34, code 0101, sat, det_en, first strobe's cycle, sh); the mixed form's first strobe -213 to +18 ps and its done -25 to +99 ps from the cells'; after done the cells draw 49 to 81 uW, the pin cells 1.7 to 3.3 uW. The tt rf run with each form: same code and every figure within 2e-4 but power (16.28 against 16.34 mW) and det - rep at the first strobe (4.08 against 4.06 mV); pytest passes |
| L10 the logic's clock after done | rtl/dryad_ctrl.sv gates the clock after done (an enable flip-flop on the falling edge, ANDed with clk); tests/logic/cocotb_ctrl.py (the logic bench: after every search no flip-flop toggles and the gated clock has no edge for 24 cycles while cmp, g and trim_in move, and it runs again in reset); benches/ctrl.sp (supply after done); rf at tt | logic bench (`signoff sim signoff/dryad_step.toml logic --corner tt --samples 0 --out build/fin-logic`): failures 0 of 11,150 checks; ctrl at tt / ss_cold / ff_hot: logic_mixed 0, the cells draw 6.3 / 5.0 / 9.4 uW after done (49 to 81 uW before); rf at tt (build/ds-rf): settle_cycles 34, code 7, the same figures as before the gate |
| L11 calibration tone's accuracy | dryad_step/model.py prints a tone-level term (+/-0.2 dB, stated in docs/datasheet.md) and a source-match term (VSWR 1.5 against Sdd11) with the other terms of the residual calibration error; tests/test_model.py (each term on a known input) | model bench at five corners (build/model-params): tone 0.20 dB, source match 0.45 to 0.51 dB; the worst-case sum of all terms 1.74 to 2.07 dB, over the +/-1.5 dB budget; root sum of squares 0.80 to 0.98 dB (docs/datasheet.md) |
| model agreement (specification) | benches/model.py: block simulations at the corner, the top on transistors at 4.5 GHz at the model's code, four levels (row model_agree); tests/test_model.py | build/model-params: s21_err_db 0.0028 to 0.0040 dB at five corners; the model's code equals the rf search's at four corners, 9 against 11 at ss_hot |
| fault leg_on_wrong_decoder_line | [[fault]] in signoff/dryad_step.toml: lna_vga's sh1 on the sha0 line in the top | model bench on a patched copy at tt: s21_err_db 4.10 dB (level 10 reads 11.76 against the model's 15.86 dB); caught in `signoff run` |
| fault search_keeps_bit | [[fault]] in signoff/dryad_step.toml: the search keeps its bit on cmp = 1 | logic bench on a patched copy: failures 247; caught in `signoff run` |
| logic's flow (specification) | flow/ (ORFS on ihp-sg13g2 from the synthesised netlist the benches simulate), benches/flow.py (OpenSTA on the routed design at the slow and fast Liberty, 5% derate; DRC, antenna and unrouted nets) | `signoff sim signoff/dryad_step.toml flow`: setup 0.223 ns (slow), hold 0.116 ns (fast), 0 violations; 108 cells; the flow's `make lvs` not run (fails as installed) |
| fault crossed_drain_lna_in | [[fault]] in signoff/lna_in.toml | caught by lvs:lna_in in `signoff run signoff/lna_in.toml` (SIGNOFF PASS) |
| D1 steps under 2.8 dB once the legs' drawn metal is counted | layout/draw.py prints each leg's series metal; scripts/wire_series.py puts it into the extracted netlists as rwire_* (tests/test_wire_series.py); levels bench at codes 2, 5, 9, 13, project rows steps_codes_min / steps_codes_max at five corners; five-corner rf | legs' metal 0.60 / 0.54 / 0.45 ohm (was 2.65 / 2.08 / 1.92 with the shared strap; now the x strap is 0.38 ohm apart); leg 0 stronger and the legs re-balanced, stage 2 neutralised (docs/failures.md, "Top step tilted across the band"). Levels bench (build/fin-lvbd): 3.16 dB (ss_hot) to 4.82 dB (ff_cold) at codes 2 to 13; five-corner rf: 3.19 (ss_hot) to 4.79 dB (ff_cold); eight seeds at ss_hot: least step 3.14 dB; lna_vga block alone 3.38 to 4.54 dB (SIGNOFF PASS) |
| D2 trim range spent at resistor corners opposite to the MOS corner | `make range` (signoff/range.toml: range, rf and bias_dac at ss_hot, ff_cold and the two opposite pairings); five-corner rf; rf with 8 seeds at ss_hot and ff_cold (`--samples 8 --out build/fin-mc`) | stage 1 and 30% of stage 2 on a beta-multiplier reference on rppd (docs/failures.md, three attempts). `make range` on fb325da, before the comparator's sampling front and vref 0.650 V (9.0 min): codes 11 (ss_hot), 4 (ff_cold), 12 (ss, 1.08 V, 85 C, bcs passives), 4 (ff, 1.32 V, -20 C, wcs passives), sat = 0 at all; Sdd21 at code 15 / 0 there 21.72 / 15.14, 24.67 / 17.34, 21.24 / 15.76, 24.73 / 17.05 dB. Five-corner rf codes 4 to 11. Seeds: ss_hot codes 11 to 12 (20.18 to 20.88 dB), ff_cold 3 to 6 (19.06 to 19.89 dB); all inside 2 to 13 |
| D3 gate lines add noise that no netlist carries | lna_in's gate lines strapped on TopMetal1 / TopMetal2 and fed from the centre; draw.py prints the gate path's estimate, which goes into the extracted netlist (rwire_gp, rwire_gn); rf at tt | gate path 1.39 ohm (gp) and 1.94 ohm (gn) against 41.8 ohm end to end on Metal1 from one end before; tt rf (build/fin-rf): noise figure 2.64 dB, Sdd11 -10.01 dB over the band (worst over five corners 2.88 dB, -9.71 dB). 12 / 16 taps a line gave 0.49 / 1.05 ohm but Sdd11 -8.54 dB (docs/failures.md) |
| D4 RF nets between the drawn blocks carry no wire load | wire loads on gap/gan, d1, g2, d2 and the outputs in spice/dryad_step.spice from README's floor plan; five-corner rf | 39, 20, 6, 17 and 36 fF a net; five-corner rf meets every built row (gain after trim 19.55 to 20.42 dB, band 18.44 dB least, Sdd11 -9.71 dB worst, NF 2.88 dB worst, mu 1.103 least, power at tt 20.48 mW, 34 cycles) |
| D5 gain drifts out of its window when the temperature moves after the search | benches/drift.sp (`make drift`: search at the corner's temperature, Sdd21 at the found code at the other end and on a 5 C grid), ss and ff at both ends | build/fin-drift: +0.27 dB (ss_cold, code 10), -0.19 (ss_hot, 11), +0.69 (ff_cold, 4), -0.69 dB (ff_hot, 4); every grid point inside 19.55 to 20.65 dB. With the bias on iref alone: -2.25 to +2.40 dB, every crossing out of the window (docs/failures.md). README states the drift and when to search again |
| B1 stage-1 current against lna_in's drawn paths | layout/draw.py prints each DC path (joins, x, d, s bands) against the kit's LEF rating at 8.5 mA a side and stops when one is over (every `make layout`, so every CI run); lna_in SIGNOFF PASS | every path at or under its rating: least margin s bands 4.40 mA against 4.25, x band 4.32 against 4.25; joins 8.0 mA of cuts. lna_vga's paths and the top's wiring are not checked |
| B2 stage 2 out of saturation at 1.08 V, hot, low poly | operating point at 1.08 V on the extracted stages (scratch script of the bias work); `make range` | at ss, 1.08 V, 85 C with low poly, code 11: stage 2's input device 36 mV over Vdsat, its replica 45 mV, stage 1 79 mV (run before the last lna_in change; not rerun); `make range` there: 0.25 to 0.47 dB a code between codes 2 and 13 |
| B3 current budgets of architecture.md exceeded | five-corner rf power; bias_dac bench | power at tt 20.48 mW (row 24 mW, tt only); 15.10 (ss_cold) to 29.33 mW (ff_hot) over the five corners; stage 1 3.82 to 6.79 mA a side over the codes at tt (bias_dac, build/fin-lvbd) |
| B4 step between trim codes over the quantisation budget | `make range` | 0.25 to 0.57 dB between adjacent codes 2 to 13 at the four corners of `make range` |
| C1 the search's transient damped the tone | benches/tone_tran.inc (trapezoidal, 4 ps ceiling), included by every transient that carries the tone (rf, strobe, drift, kick, powerup, the model's search); benches/tone.sp with benches/tone_post.py (fundamental by a fit over whole periods; tests/test_tone.py), project row tone_tran at five corners; the settings tried in docs/failures.md ("The search's transient damped the calibration tone") | tone runs at five corners (`signoff sim signoff/dryad_step.toml tone --corner C --samples 0`): -40 dBm at code 1000 against AC Sdd21, tt +0.006, ss_cold -0.006, ss_hot -0.026, ff_cold +0.011, ff_hot +0.001 dB (row: within 0.05 dB) |
| C6 ideal supplies, no decoupling, no package | on-chip decoupling in the top and the package bench: see P5 | differential mode stable with the package, common mode not; open: rows pkg_mu_cc, pkg_step_ring and pkg_step_growth and review-C6 on signoff/pending |
| C8 Sdd11 not read at codes 0 and 15 | benches/range.sp prints the greatest Sdd11 over 4.2 to 4.8 GHz at the four levels at codes 0 and 15; `make range` runs it at its four corners | range at tt (build/x/range-tt): -9.54 dB at code 0, -10.66 dB at code 15; at ss_cold (build/x/range-ss_cold): -9.16 and -10.05 dB; limit -7 dB |
| C9 the clock-stop claim and the logic's power after done | benches/ctrl.sp: the clock stops at 215 ns; peak-to-peak of the clk pin's inverter, the clock-enable flip-flop and the gated clock after done with the clock running, and the supply with it stopped; project row gclk_after_done at five corners | ctrl at tt (build/x/ctrl-tt): only the clk pin's inverter toggles after done (1, 0, 0); 6.31 uW with the clock running, 0.043 uW stopped; README and the datasheet say so |
| C10 the override's stage-1 current against lna_in's drawn paths | bias_dac bench (stage 1's current a side at the 16 codes) at five corners against the drawn paths' rating that layout/draw.py prints | bias_dac (build/x/bias-C): the most at code 15 is 6.79 (tt), 4.58 (ss_cold), 7.12 (ss_hot), 6.86 (ff_cold) and 10.37 mA (ff_hot), against 8.5 mA a side; at ff_hot codes 10 to 15 pass it, so the datasheet limits the override there to codes 0 to 9; the search's codes over the five corners and their seeds stay under it; at ss, 1.08 V, 85 C with best-case passives (range.toml's ss_hot_rlo) the search ends where stage 1 is over it (datasheet, "Trim code, range and mismatch"); open there: review-C10 on signoff/pending |
| C2 the comparator's strobe kicked det and rep | spice/strongarm.spice samples det and rep onto two equal 2 pF caps behind switches that open before the preamp's tail turns on; benches/kick.sp (two detectors, one comparator strobed, one quiet; det - rep of the strobed less the quiet within 1 ns of each of three strobes), project row kick_tran at five corners; benches/det_offset.sp (the comparator's flip points with the detector as its source, a 0.05 dB staircase up and down; `make offset`: eight seeds at tt, ss_hot and ff_cold) | kick on the circuit of cdcfdc5 (build/x/kick-C): 0.060 (tt), 0.053 (ss_cold), 0.073 (ss_hot), 0.085 (ff_cold), 0.075 mV (ff_hot), against 2.34 mV at tt before; det itself moves 1.0 to 1.7 mV common mode. det_offset over eight seeds at tt on the circuit of cdcfdc5 (build/x/offset): -1.55 to +0.75 mV, sigma 0.66 mV (about 0.4 dB at 3 sigma, against the model's Pelgrom 0.57 dB); at samples 0 before vref 0.650 V, -0.14 mV against +0.51 mV on the old comparator; ss_hot and ff_cold not run |
| C3 stage 2 large-signal at the tone, no term for it | benches/model.py measures the detected level at the tone on the top's own search against the small-signal gain with the detector on (strobe nearest the decision), and predicts it for the model's own search from the stage sweeps at -30 dBm and a detector deck on stage 2's output network (model_det_tone); tests/test_model.py (large_signal_parts, lower_tone) | model at five corners (build/x/model-C): -0.29 (tt), +0.01 (ss_cold), +0.34 (ss_hot), -0.50 (ff_cold), -0.43 dB (ff_hot); over 0.2 dB at four corners. A lower tone was estimated, not run: about -33 dBm brings it under 0.2 dB at every corner, at about +0.25 dB on the offsets term (the detector's slope falls with the amplitude) |
| C7 the model's own search never set against the transistors' | the model bench runs the top's search on transistors at the corner (rf's sources, tone and tone_tran.inc) and sets the model's code and trimmed Sdd21 against it; rows model_code (within one) and model_gain (within 0.3 dB) | model at five corners: codes 7/7, 11/10, 12/11, 4/4, 4/4 (transistors/model); model_code met at five corners; model_gain 0.002, 0.48, 0.37, 0.003, 0.002 dB: missed at ss_cold and ss_hot (signoff/pending) |
| C4 the trimmed gain under the threshold; worst-case sum over budget | vref 0.650 V re-centres the threshold on the accurate transient; five-corner rf and rf with eight seeds at ss_hot and ff_cold; the model bench's residual with a one-sided quantisation term and the measured large-signal term, rows cal_worst and cal_onchip; three attempts in docs/attempts/cal-1.md to cal-3.md | rf on the circuit of cdcfdc5 (build/x/rf-C): trimmed 19.93 (tt), 20.24 (ss_cold), 20.80 (ss_hot), 19.55 (ff_cold), 20.24 dB (ff_hot); seeds (build/x/rf-mc) ss_hot 20.36 to 21.13, ff_cold 19.37 to 20.07 dB; mean over those 21 runs 20.20 dB, standard deviation 0.52 dB. cal_onchip 1.12 to 1.64 dB (at most 1.0), cal_worst 1.48 to 1.99 dB with the datasheet's source (at most 1.5, met at tt): on signoff/pending |
| C5 vdb and vr2 settle apart after power-up; no reset hold stated | spice/peak_det.spice: vr2's tap 40.6 kOhm (one time constant with vdb in reset), 15 dummies on vr2; benches/powerup.py (ramp and hold deck, restart from its node voltages with the search at the search's setting, and the search from a settled start; dryad_step/powerup.py, tests/test_powerup.py), row powerup_code at five corners; the datasheet states a 4.0 us reset hold | scratch fits at tt: vdb 399 ns, vr2 409 ns in reset (416 and 184 ns before); powerup at 4.0 us (build/x/pu-tt, build/x/pu-ss_cold): codes 7 / 7 and 11 / 11, residue -0.18 and -0.82 mV; after 2.0 us (vref 0.608 V) ss_cold was two codes high, after 3.0 us one |
| P1 peak_det's matched pairs not drawn | layout/peak_det.py (`make layout-peak_det`): the followers and the replica as one common-centroid array of 5u/0.5u units (row B the point image of row A, 3 dummies a row), the sinks as a palindrome with end dummies, the gate networks and hold caps of the two sides mirror images, the vref divider as 17 equal rppd units with a dummy at each end; signoff/peak_det.toml: DRC, LVS, row law_slope (det - rep per dB at the 71 mV node amplitude, 4.0 to 6.5 mV/dB) at five corners, and the fault tests/faults/crossed_pair_peak_det.patch (one Xfp unit's gate on gn) | clean-clone CI on cd5d323: DRC 0, LVS match, law_slope 4.72 (tt), 5.15 (ss_cold), 4.42 (ss_hot), 4.93 (ff_cold) and 4.45 mV/dB (ff_hot) on the extracted block alone, the crossed follower gate caught by LVS: SIGNOFF PASS |
| P2 strongarm not drawn | layout/strongarm.py (`make layout-strongarm`): the preamp pair as 8 + 8 segments ABBAABBA \| tail \| BAABBAAB, the latch pairs and the SR latch mirrored about the axis, shielded pair tracks of equal length; signoff/strongarm.toml: DRC, LVS, row tdec_1mv (sense and time at +-1 mV after a 3 mV strobe of the other sign, at most 4000 ps, 99999 for a wrong sense) at five corners, and the fault tests/faults/crossed_pair_strongarm.patch | clean-clone CI on cd5d323: SIGNOFF PASS: DRC 0, LVS match (68 devices), tdec_1mv 1139 (ff_cold) to 2687 ps (ss_hot), every +-1 mV decided the right way, the crossed preamp segment caught by LVS |
| P3 the drawn blocks in the top's benches | [[cell]] entries for peak_det and strongarm in signoff/dryad_step.toml and signoff/range.toml (build/extracted/*_m.spice: Magic's netlist, fingers merged, the drawn metal's series resistance from each layout script's estimate as rwire_* resistors, scripts/wire_series.py's pins form); benches/model.py finds the detector's and comparator's devices in the extracted netlists (tests/test_model.py) | clean-clone CI on cd5d323, the four blocks extracted: every binding row met at five corners and over the tt seeds (trimmed Sdd21 19.94 to 20.84 dB, tt seeds 19.65 to 20.38 dB; see README); the first run with both blocks extracted missed gain_cal at ss_cold (18.21 dB), fixed in peak_det's one-shot (P7); the model bench at ss_cold and ss_hot stopped on its comparator-offset deck, fixed (docs/failures.md) and rerun in the clean-clone CI on 369364f |
| P4 the offset term a Pelgrom estimate on schematics | `make offset` (det_offset bench, 8 seeds at tt, ss_hot and ff_cold, the detector driving the comparator, both extracted), scripts/offset_sigma.py writes dryad_step/det_offset.json (tests/test_offset_sigma.py); the model takes each corner's measured sigma, the largest of the three where a corner is not run; the rf bench's 8 seeds at ss_hot and ff_cold | make offset on 78d3fc6: sigma 0.78 (tt), 0.72 (ss_hot), 0.93 mV (ff_cold) against 0.66 mV at tt on the schematics; rf-mc on 78d3fc6: ss_hot 20.46 to 21.11 dB (codes 12 to 14), ff_cold 19.39 to 20.06 dB (codes 4 to 7); with the five corners and the tt seeds, 29 runs, mean 20.22 dB, standard deviation 0.51 dB; the model's on-chip sum with the measured sigma is 1.08 to 1.66 dB (row cal_onchip, at most 1.0; open on signoff/pending), the offsets 0.55 to 0.72 dB of it at 3 sigma |
| P5 ideal supplies, no package (C6) | on-chip decoupling in spice/dryad_step.spice (MIM, 31,200 um2, damped parts behind rppd); benches/package.sp: 1 nH + 0.05 ohm bondwires on vdda, vddd and ground, the board's ground at the far end of the ground wire; rows pkg_mu_dd, pkg_mu_cc (0.5 to 20 GHz, codes 15 and 0, four levels), pkg_step_ring and pkg_step_growth (a 50 mV step on the board's vdda) at five corners (dryad_step/package.py, tests/test_package.py) | package in the clean-clone CI on cd5d323: pkg_mu_dd 1.102 to 1.124, met; pkg_mu_cc -0.53 to -0.62, pkg_step_ring 27 to 112 %, pkg_step_growth 0.28 to 0.64, not met at any corner: a common-mode loop near 4.3 GHz through the ground bondwire (docs/attempts/pkg-1.md to pkg-3.md); open: the three rows on signoff/pending |
| P6 pictures and area | docs/layout_peak_det.png and docs/layout_strongarm.png (`make layout-png`); the datasheet's area table | peak_det 241.2 x 223.8 um, strongarm 104.8 x 131.0 um, the decoupling 31,200 um2 of MIM; 0.197 mm2 in all with the logic's die |
| P7 found while drawing and joining the blocks | docs/failures.md: "peak_det's one-shot drawn", "strongarm drawn", "strongarm bench: the decision-time input changed 1 ns before the strobe", "strongarm: the latch inputs drawn as two fingers, written as one", "The model's comparator-offset deck read q before the drawn comparator decided"; kick bench at ss_cold; LVS of strongarm; the model bench at ss_cold and ss_hot | the one-shot: the first whole run with both blocks extracted trimmed ss_cold to 18.21 dB (code 7); with wk 1.5 um from det_en_b and Ck 0.41 pF the kick bench's quiet det - rep at ss_cold before the first strobe is +0.39 mV (+5.0 before) and rf at ss_cold trims to code 11, 20.28 dB (`signoff sim signoff/dryad_step.toml rf --corner ss_cold --samples 0`, 2026-12-25); the strongarm bench's +-1 mV now flips 0.4 ns after a strobe (tdec at tt 1705 to 1693 ps); the latch inputs ng=2 in the schematic, LVS 68 devices matched; the model's offset deck strobes 5 ns high and reads q at 8 ns, and the model bench gives its figures at ss_cold and ss_hot again (`signoff sim signoff/dryad_step.toml model --corner ss_cold,ss_hot`, 2026-12-25) |
| W1 the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) in the drawn blocks, which signoff's drc does not judge where both lines are wide | `make wide-space` (scripts/wide_space.py on build/gds, run by `make check`); tests/test_wide_space.py (known-answer cases, the dummy unit of layout/draw.py with its gate lines, and the planted tests/faults/dummy_block_at_gate_line.patch, which it must catch) | the dummies' Metal1 block now stops 0.38 um from the gate lines; `make wide-space`: no violation in lna_in, lna_vga, peak_det or strongarm; signoff/pending review-W1 (tool:) |
