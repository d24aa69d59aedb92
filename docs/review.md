# Design review findings and their coverage

The plan was reviewed before any circuit existed (findings R1 to R10), and a second reading
of the plan added one case (S1). This table names, for each, the test or run that covers it
in this project and what that last showed. Results are from the schematic at tt unless the
row says otherwise; the runs are named in the last column.

| finding | test or run | last result |
|---|---|---|
| R1 shunt PMOS carried the cascode's DC current | benches/lna_vga.sp (`signoff sim signoff/dryad_step.toml lna_vga --corner tt`): cascode DC current at the four levels, steps at trim codes 0 and 15 | R1_RESULT |
| R2 S-parameter ports against scikit-rf's pairing | tests/test_sparams.py, tests/test_networks.py (independent halves: Scc21 = Sdd21; tailed pair: Scc21 = 0; S12 != S21 both orders; doubled S21) | pass (pytest) |
| R3 detector woke far above its working level | benches/peak_det.sp (det - rep 45 ns after det_en, against its settled value); rf prints det_rep_first_mv | R3_RESULT |
| R4 nothing forced the top level during the search | tests/logic/tb_dryad_ctrl.sv (sh in every state for every g); rf runs its search with g = 00 | pass (pytest); rf: R4_RESULT |
| R5 DAC steps and range, silent end of range | tests/logic/tb_dryad_ctrl.sv (no tone, stuck comparator: sat); bias_dac bench (16 codes, monotonic) | pass (pytest); R5_RESULT. The rf runs at ss_hot and ff_cold with Sdd21 at codes 0, 1, 14 and 15 are not built yet |
| R6 calibration error budget | benches/peak_det.sp (detection law at -20, 27, 85 C); gain_cal_mc over 8 seeds in `signoff run` | R6_RESULT |
| R7 bias and detector settling | benches/bias_dac.sp (MSB and LSB steps, residual at 30 ns); benches/peak_det.sp (1 dB step) | R7_RESULT |
| R8 reset release on an unknown edge | tests/logic/tb_dryad_ctrl.sv (release at five phases, one on the edge); rf releases at 12.5 ns | pass (pytest); rf: R8_RESULT |
| R9 noise figure read low when hot | tests/test_noise.py: a 6 dB differential pad at 27 C and 85 C against 1 + (L - 1) T/290 | pass with noiseless source resistors and the source noise added in the measurement; the `temp=16.85` form fails in ngspice-45 (listed, docs/failures.md) |
| R10 CI time | one tt rf run and the whole CI, timed | R10_RESULT |
| S1 vref divider ratio of two resistor kinds | the divider in spice/peak_det.spice is of one kind (rppd) | S1_RESULT |
