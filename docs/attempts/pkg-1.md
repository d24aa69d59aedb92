# Common-mode stability with the package, attempt 1: the decoupling and the ground bondwire

What was tried: the package bench (benches/package.sp: 1 nH + 0.05 ohm bondwires on vdda,
vddd and ground, ports and board sources on the board's ground gnd_b) with the top's on-chip
decoupling as drawn in spice/dryad_step.spice (vdda 7.5 pF plus 29.4 pF behind 10 ohm, vddd
2.4 pF plus 7.5 pF behind 20 ohm), then trial copies of the deck at tt, code 15, top level,
with the decoupling removed and with the ground bondwire's inductance swept. Runs of
2026-12-24 (package bench at five corners, `--out build/supply/all`; the trials in copies of
the tree); the trial decks were not kept.

| ground bondwire | mu_cc, least over 0.5 to 20 GHz |
|---|---|
| 1 pH | 1.005 |
| 50 pH | 0.19 |
| 0.1 nH | -0.20 |
| 1 nH (the bench) | -0.59 |
| 1 nH, no on-chip decoupling | -0.70 |

Five corners with the bench as it stands: mu_dd 1.103 to 1.125 (met), mu_cc -0.53 to -0.63;
the 50 mV step on the board's vdda leaves a 4.1 to 4.3 GHz ring of 25 to 107 % of the step
50 to 100 ns after it, the late window's peak 0.26 to 0.62 of the early window's.

Cause, from these: the decoupling is not the loop. The common mode of the two inputs and of
the two outputs returns through the one ground bondwire, so the chip's ground moves against
the board's by jwL times the output's common-mode current, and that moves every gate-source
voltage of stage 1: a loop of about wL x Acc / 25 ohm, near 10 at 4.3 GHz with Scc21 near
19 dB. Below about 1 pH of shared ground the common-mode two-port is stable by itself
(1.005), and only just.
