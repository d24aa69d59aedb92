# Calibration budget, attempt 3: the best common shift of the threshold (vref 0.640 V)

What was tried: vref 0.640 V, the common shift of about -0.2 dB that attempt 2's windows
suggested, in a copy of the tree on the circuit of commit cdcfdc5 (benches/model.py and
benches/rf.sp with 0.640 V), the calibration source of attempt 2.
Runs: `signoff sim signoff/dryad_step.toml model --corner C --samples 0 --out build/m640-C` in
that copy (2026-12-24).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cal_onchip_db (row: at most 1.0) | 1.24 | 1.05 | 1.67 | 1.26 | 1.37 |
| cal_worst_db (row: at most 1.5) | 1.61 | 1.43 | 2.02 | 1.63 | 1.72 |
| transistors' trim code | 7 | 10 | 12 | 4 | 4 |

Only ss_cold's code moved (11 to 10); the worst corner got no better (1.67 against 1.64 dB), so
vref stays 0.650 V. What is left is the chip's own spread: the offsets at 3 sigma (0.47 to
0.75 dB; the comparator's latch referred through a preamp gain of about 3.5 is the largest
single part) and the large-signal term's spread over the corners (-0.50 to +0.34 dB). Getting
within 1.0 dB needs the offsets cut by about a third (offset cancellation on the comparator's
sampling caps, or larger followers at a cost in output load) and the large-signal spread cut
(a lower tone, about -33 dBm, at a cost in the offsets' dB).
