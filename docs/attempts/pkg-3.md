# Common-mode stability with the package, attempt 3: common-mode degeneration and dampers

What was tried: a reduced package deck (codes 15, level 3, the S-parameter runs only; 15 s a
run) on a copy of the tree, `signoff sim <copy>/signoff/trial.toml pkgt --corner tt`, on
2026-12-25, the blocks extracted. Each row changes spice/dryad_step.spice alone.

| variant | mu_cc | Scc21 at 4.5 GHz | Sdd21 at 4.5 GHz |
|---|---|---|---|
| the top as it stands | -0.59 | 19.3 dB | 23.74 dB |
| tail coil (ind_q10) from the Ls pair's junction to gnd, 0.5 nH | -0.26 | 16.8 dB | 23.08 dB |
| the same, 1 nH | -0.07 | 14.2 dB | 22.51 dB |
| the same, 2 nH | 0.14 | 10.5 dB | 21.55 dB |
| 200 fF from d1p and d1n to a node, 25 ohm from it to gnd | -0.40 | 14.2 dB | 18.41 dB |
| the same, 200 fF, 10 ohm | -0.42 | 13.8 dB | 18.41 dB |
| the same, 400 fF, 10 ohm | -0.23 | 10.4 dB | 13.95 dB |
| 100 fF from gp and gn, 25 ohm | -0.59 | 18.6 dB | 23.24 dB |
| 300 fF from gp and gn, 25 ohm | -0.57 | 17.9 dB | 22.03 dB |
| 300 fF from rfout_p and rfout_n, 25 ohm | -0.56 | 18.8 dB | 23.95 dB |
| coupled coils (2 nH each, k = 0.98, 5.65 ohm) in series with the inputs | -0.55 | 13.1 dB | 23.14 dB |
| the same, lossless | -0.59 | 13.1 dB | 23.73 dB |
| the same coils between the output capacitors and the outputs | -0.60 | 10.7 dB | 22.88 dB |
| the same, lossless | -0.62 | 10.7 dB | 23.77 dB |

The least mu_cc stays at 4.35 GHz, where |Scc11| and |Scc22| reach 2.7 and 3.8: the chain has a
negative resistance in the common mode, and 8 to 9 dB less Scc21 at 4.5 GHz does not lift it
above zero. Only the tail coil moves it much, and its resistance lowers stage 1's current
(2.2 dB of Sdd21 at 2 nH). What it points to: stage 1 needs real common-mode rejection, a
tail current source under the Ls pair (so that the trim DAC sets the tail, and vb1 only
places the pair's sources), with stage 2 likewise if the loop still closes; that changes
bias_dac, lna_in's bias and every calibration figure, and is not built here. The rows
pkg_mu_cc, pkg_step_ring and pkg_step_growth stay on signoff/pending.
