# Calibration budget, attempt 1: the residual with measured large-signal and one-sided quantisation terms

What was tried: the model bench (benches/model.py) given a measured large-signal term (the
detected level at the -30 dBm tone on the top's own search against the small-signal gain) and
a one-sided quantisation term (0 to one code step under the threshold), vref 0.608 V, the
calibration source then stated (tone +/-0.2 dB, VSWR 1.5), the comparator's sampling front and
peak_det's 40.6 kOhm tap while they were being changed.
Run: `signoff sim <config with the rows> model --corner C --samples 0`, five corners, 19:39 to
20:06 on 2026-12-24 (schematic blocks, lna_in and lna_vga extracted).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cal_onchip_db (row: at most 1.0) | 1.70 | 1.69 | 1.42 | 1.81 | 1.84 |
| cal_worst_db (row: at most 1.5) | 2.39 | 2.41 | 2.09 | 2.50 | 2.49 |
| trimmed Sdd21 on transistors (dB) | 19.47 | 19.23 | 19.57 | 19.03 | 19.77 |

Largest term: quantisation at four corners (the threshold sat 19.64 to 20.15 dB, so the
trimmed gain lay under 20 dB), offsets at ff_hot.
