# peak_det

`.subckt peak_det inp inn vref idet det_en det_en_b det rep vdd gnd` (spice/peak_det.spice)

## How it works

Two NMOS source followers, one per side, take the output tone through Cd and share one
hold capacitor: det follows the higher of the two gates, a full-wave peak. Their gates sit
at vdb = k vref through 2 kOhm rppd resistors. Two replica followers with gates at vref,
with no tone, drive rep. In weak inversion

    det - rep = f(A) - (1 - k) vref + Ut ln(J_rep / J_fol),   f(A) = Ut ln I0(A / (n Ut))

so the Vgs of the followers and of the replica cancel. k = 14/15 comes from 15 equal rppd
units, so the ratio does not depend on the sheet or contact resistance.

At fixed A, f(A) falls with temperature at about -45 uV/K (the Ut and I0 terms). The
replica therefore runs at 1.58 times the followers' current density (19 against 30 equal
5 um units at the same 10 uA each). That adds Ut ln 1.58 = 11.8 mV, which rises with
temperature at +39 uV/K. The threshold (1 - k) vref - Ut ln 1.58 then tracks the law
without a second resistor kind.

While det_en = 0: a PMOS header cuts the followers' drains, the mirror gate is held at gnd,
and det and rep are clamped to gnd. No current flows from vdd (4 nA at ff_hot, leakage). On
enable, det and rep charge upward through their followers. Then the channel charge of the
released followers lifts their gates by about 0.1 V. This is the "enable kick". It drains
through Rb and the divider. The replica gates have a scaled copy of the followers' gate
network (the same tap resistance, Rb x 30/19, Cd x 19/30 to gnd), so both sides take the
same kick and settle together. The divider is built of low-value units (277 ohm) so that
the kick has drained within 45 ns.

## Sizes and why

| device | size | why |
|---|---|---|
| followers Xfp/Xfn | 30 x 5u/0.5u, m units, rfmode=1 | 10 uA each: 0.067 uA/um, gm/ID 31 (nmos_l0.5); 75 um2 for sigma; L = 0.5 um allowed; m units give 1.6 ohm of gate resistance (a single multi-finger instance has 40 ohm) |
| replica Xrp/Xrn | 19 x 5u/0.5u | 1.58x density for the temperature slope, 47.5 um2 each |
| Cd | 2.17 pF (38 um square MIM) | 9.2x the follower's 0.235 pF Cgg at its operating point |
| Rb | 2.0 kOhm rppd | Rb Cd 4.5 ns; 0.5 mS of the 0.64 mS input conductance |
| divider | 15 x 277 ohm rppd (w=l=4u), k = 14/15 | ratio from equal units; 0.36% unit mismatch is 0.13 mV on vdb |
| hold caps | 2.2 pF each (2.5 pF with the comparator input) | 20 uA: 8 uA/pF, tau 3.3 ns, ripple 0.3 mV; equal, so the comparator's kick is common mode |
| mirror | diode, det sink and rep sink each 4 x 3.1u/5.6u | 5 uA a unit, gm/ID 8 (nmos_l2 at equal J L); 69 um2 a sink |
| header | PMOS 10u/0.3u | 18 mV drop at 40 uA |
| clamps, mirror-off | NMOS 1u/0.3u, 1u/0.13u | only discharge nodes; leakage far below 20 uA |

Interface values: **vref = 0.752 V** through 1 kOhm (0.606 V at the pin; the divider draws
150 uA from vref, none from vdd). **idet = 20 uA**. det sits at 0.30 (ss_cold) to 0.46 V
(ff_hot). The load on each output node is **0.21 pF in parallel with 1.57 kOhm** at
4.5 GHz (about 0.4 dB at a 25 ohm node). det_en is not used inside: every switch takes
det_en_b.

## Bench results

benches/peak_det.sp: the tone goes through 25 ohm, with an EMF of 73.1 mV so that the node
amplitude is 71.0 mV at tt. det_en rises at 10 ns, the tone steps 1 dB up at 110 ns and 1 dB
down at 190 ns, and 0.25 pF on det and rep stands for the comparator input. The law runs
again at -20, 27 and 85 C and is referred to a 71 mV node amplitude by the measured slope.
Run: `signoff sim signoff/dryad_step.toml peak_det --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`
(schematic, final netlist).

| figure | budget | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pd_wake_err_mv | 0.5 | 0.32 | 0.29 | 0.30 | 0.19 | 0.30 |
| pd_step_err_pct (worse of up/down) | 1 | 0.36 | 0.51 | 0.40 | 0.25 | 0.25 |
| pd_ripple_mv (p-p) | 1 | 0.32 | 0.38 | 0.36 | 0.35 | 0.28 |
| pd_slope_mv_per_db | (~6 assumed) | 4.80 | 5.20 | 4.45 | 5.06 | 4.33 |
| pd_amp_mv (node) | 71 | 71.04 | 71.14 | 71.07 | 71.03 | 70.98 |
| pd_law_corner_mv (det - rep at 71 mV, corner temperature) | | -0.04 | +0.38 | -0.55 | +0.73 | -0.01 |
| pd_law_27_mv (process at 27 C) | 0 | -0.04 | -0.23 | -0.23 | +0.21 | +0.21 |
| pd_law_m20_db (vs 27 C) | +-0.6 | -0.11 | -0.12 | -0.12 | -0.10 | -0.10 |
| pd_law_85_db (vs 27 C) | +-0.6 | +0.06 | +0.07 | +0.07 | +0.05 | +0.05 |
| pd_idle_ua | 0 | 6e-5 | 6e-6 | 3e-4 | 3e-5 | 4e-3 |

The law figures at ss_cold and ss_hot are equal because the deck sets the three
temperatures itself: both corners are the ss process at 1.08 V. Taken as gain error, the
whole law (process, supply and temperature at each corner) moves the trim by -0.15 to
+0.12 dB. The slope is 4.3 to 5.2 mV/dB, not the 6 mV/dB of the budget. The gate swing is
divided by n (body effect) and by the Cd/Cgg divider.

Mismatch, tt, 8 seeds (`signoff sim ... peak_det --corner tt --samples 8 -j 1`): det - rep
at 71 mV spread from -0.93 to +1.12 mV, sigma 0.66 mV, and pd_wake_err_mv from 0.22 to
0.37 mV. A per-group Monte Carlo in a scratch copy (8 seeds a group) gave these sigmas:
followers and replica 0.41 mV, sinks 0.30 mV (before they were enlarged to 69 um2; 0.16 mV
by sensitivity now), resistors 0.07 mV. The kit's per-instance 2 nm L error adds 0.03 mV a
device. Per mV of threshold shift, a follower or replica moves det - rep by 0.41 mV (1/n/2)
and a sink by 0.25 mV. The budget shared with the comparator is in docs/blocks/strongarm.md.
