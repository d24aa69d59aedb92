# Design review findings and their coverage

The plan was reviewed before any circuit existed (findings R1 to R10), and a second reading
of the plan added one case (S1). This table names, for each, the test or run that covers it
in this project and what that last showed. Results are from the schematic at tt unless the
row says otherwise; the runs are named in the last column.

| finding | test or run | last result |
|---|---|---|
| R1 shunt PMOS carried the cascode's DC current | benches/lna_vga.sp (`signoff sim signoff/dryad_step.toml lna_vga --corner tt`): cascode DC current at the four levels, steps at trim codes 0 and 15 | tt: steps 2.96 to 4.72 dB over the band at codes 0 and 15, cascode DC current the same at all four levels (spread 0%); ss_hot 3.10 to 4.28 dB, ff_cold 2.80 to 5.06 dB. In the rf runs of `signoff run` the steps after trim were 2.95 to 5.03 dB over the five corners |
| R2 S-parameter ports against scikit-rf's pairing | tests/test_sparams.py, tests/test_networks.py (independent halves: Scc21 = Sdd21; tailed pair: Scc21 = 0; S12 != S21 both orders; doubled S21) | pass (pytest) |
| R3 detector woke far above its working level | benches/peak_det.sp (det - rep 45 ns after det_en, against its settled value); rf prints det_rep_first_mv | rf (`signoff run`, 2026-12-23): det - rep at the first strobe 6.4 mV at tt (reset code, 21.4 dB), -7.5 mV at ss_hot, 24.6 mV at ff_cold, each of the sign the pre-trim gain calls for. The block bench benches/peak_det.sp (`make blocks`) measures the wake-up alone; its figures are not recorded in this landing |
| R4 nothing forced the top level during the search | tests/logic/tb_dryad_ctrl.sv (sh in every state for every g); rf runs its search with g = 00 | pass (pytest); rf: the search ran with g = 00 at every corner and trimmed the top level to 19.1 to 21.1 dB |
| R5 DAC steps and range, silent end of range | tests/logic/tb_dryad_ctrl.sv (no tone, stuck comparator: sat); bias_dac bench (16 codes, monotonic) | pass (pytest); bias_dac bench at tt: stage-1 current 2.65 mA at code 0 to 4.94 mA at code 15, monotonic (before the LSB was widened to 0.12 B). The rf runs at ss_hot and ff_cold with Sdd21 at codes 0, 1, 14 and 15 are not built yet |
| R6 calibration error budget | benches/peak_det.sp (detection law at -20, 27, 85 C); gain_cal_mc over 8 seeds in `signoff run` | gain_cal_mc, 8 seeds at tt in `signoff run` (2026-12-23): every sample within 18.5 to 21.5 dB (tt samples 19.96 to 20.40 dB in the first three; all eight passed). The law over temperature is measured by benches/peak_det.sp; its figures are not recorded in this landing |
| R7 bias and detector settling | benches/bias_dac.sp (MSB and LSB steps, residual at 30 ns); benches/peak_det.sp (1 dB step) | bias_dac bench at tt: 0.04% of an MSB step and 0.26% of an LSB step left at 30 ns. The detector's 1 dB step is measured by benches/peak_det.sp; its figures are not recorded in this landing |
| R8 reset release on an unknown edge | tests/logic/tb_dryad_ctrl.sv (release at five phases, one on the edge); rf releases at 12.5 ns | pass (pytest); rf: settle_cycles 34 at every corner and seed |
| R9 noise figure read low when hot | tests/test_noise.py: a 6 dB differential pad at 27 C and 85 C against 1 + (L - 1) T/290 | pass with noiseless source resistors and the source noise added in the measurement; the `temp=16.85` form fails in ngspice-45 (listed, docs/failures.md) |
| R10 CI time | one tt rf run and the whole CI, timed | one tt rf run: 12.6 min on one core (`signoff sim ... rf --corner tt`); `signoff run` whole: 35 min for the 13 rf runs (5 corners, 8 seeds) and about 14 min for the planted fault, on 8 cores |
| S1 vref divider ratio of two resistor kinds | the divider in spice/peak_det.spice is of one kind (rppd) | held: the divider in spice/peak_det.spice is 15 equal rppd units (k = 14/15), and the temperature slope comes from the replica running at 1.58 times the followers' current density, not from a second resistor kind |
