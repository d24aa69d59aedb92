# Calibration budget, attempt 2: the threshold re-centred (vref 0.650 V) and a tighter calibration source

What was tried: vref raised from 0.608 to 0.650 V, which moves det - rep's threshold by about
2.8 mV (about 0.55 dB) so that the trimmed gain centres on 20 dB; the datasheet's calibration
source tightened to a tone within +/-0.1 dB and VSWR 1.25 (0.4 dB of the 1.5 dB off-chip).
Runs: `signoff sim signoff/dryad_step.toml model --corner C --samples 0 --out build/x/model-C`
on the circuit of commit cdcfdc5 (2026-12-24). The run printed cal_worst_db with the old source
(1.80, 1.90, 2.30, 1.83, 2.04 dB); the row below takes the new source's terms from the same
runs' Sdd11 (0.25 to 0.28 dB at VSWR 1.25, +/-0.1 dB tone).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cal_onchip_db (row: at most 1.0) | 1.12 | 1.19 | 1.64 | 1.13 | 1.39 |
| cal_worst_db, new source (row: at most 1.5) | 1.48 | 1.57 | 1.99 | 1.50 | 1.74 |
| trimmed Sdd21 on transistors (dB) | 19.93 | 20.24 | 20.80 | 19.55 | 20.24 |

On-chip windows (low / high, dB): tt -1.12 / +1.09, ss_cold -0.85 / +1.19, ss_hot -0.52 /
+1.64, ff_cold -1.13 / +1.10, ff_hot -1.24 / +1.39. The widest, ss_hot's, is 2.16 dB: no common
shift of the threshold brings every corner within +/-1.0 dB (the best common shift, about
-0.2 dB, leaves about 1.44 dB).
