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

The divider is 15 equal rppd units of 19.7 kOhm (296 kOhm, 2 uA from the pin). The pin
sees a high impedance, so the threshold does not depend on what drives vref: a 2 kOhm source
moves the pin by 0.7% and det - rep by (1 - k) of that. vdb is decoupled by 10 pF; the
replica's gate node vr2 is fed from the pin through a 40.6 kOhm tap and decoupled by 19/30
of 10 pF, so both take the same enable kick and, in reset, relax at one time constant (see
"Reference nodes after power-up" below).

While det_en = 0: a PMOS header cuts the followers' drains, the mirror gate is held at gnd,
and det and rep are held at vdb. The followers then sit at Vgs = 0 with their gates at vdb,
which gives the same gate load as while they work in weak inversion (0.22 pF in series with
Cd, see the det_load bench), and no current flows (rep at vdb too, so nothing passes through
the shared drain node). The gates never move between the two states.

On enable, det_en's rising edge passes through 0.41 pF into 26 kOhm: an 11 ns pulse on two
NMOS clamps that pull det and rep below their working levels (to 0.1 to 0.3 V), and then
det and rep charge upward through their followers, as in R3. The drain node's step to vdd
lifts the gates through Cgd (the "enable kick"); it drains through Rb into the vdb and vr2
decoupling, scaled alike on both sides. What is left is a slow relaxation of vdb and vr2
(tau about 180 ns, a few mV, mostly common to det and rep).

## Sizes and why

| device | size | why |
|---|---|---|
| followers Xfp/Xfn | 30 x 5u/0.5u, m units, rfmode=1 | 10 uA each: 0.067 uA/um, gm/ID 31 (nmos_l0.5); 75 um2 for sigma; L = 0.5 um allowed; m units give 1.6 ohm of gate resistance (a single multi-finger instance has 40 ohm) |
| replica Xrp/Xrn | 19 x 5u/0.5u | 1.58x density for the temperature slope, 47.5 um2 each |
| Cd | 2.17 pF (38 um square MIM) | 9.2x the follower's 0.235 pF Cgg at its operating point |
| Rb | 2.0 kOhm rppd | Rb Cd 4.5 ns; 0.5 mS of the 0.64 mS input conductance |
| divider | 15 x 19.7 kOhm rppd (w=1u l=76u), k = 14/15 | ratio from equal units; 2 uA from the pin: a 2 kOhm source moves det - rep by 0.18 mV |
| vdb, vr2 decoupling | 10 pF (two 81.6 x 40.8 um MIMs: the kit allows 5625 um2 a MIM), 6.34 pF (65 um, 19/30) | take the enable kick; equal relaxation on both sides |
| replica tap | 40.6 kOhm rppd (w=1u l=156u) | vr2's time constant equal to vdb's in reset (both about 0.40 us at tt), see below |
| one-shot | 0.41 pF MIM (16.5 um) into 26 kOhm rppd, clamps NMOS 4u/0.13u | 11 ns pulse; 2u clamps, and 0.3 pF once wk was drawn, left det above its level at ss_cold |
| hold caps | 2.2 pF each (2.5 pF with the comparator input) | 20 uA: 8 uA/pF, tau 3.3 ns, ripple 0.3 mV; equal, so the comparator's kick is common mode |
| mirror | diode, det sink and rep sink each 4 x 3.1u/5.6u | 5 uA a unit, gm/ID 8 (nmos_l2 at equal J L); 69 um2 a sink |
| header | PMOS 10u/0.3u | 18 mV drop at 40 uA |
| off-state holds (det, rep to vdb), mirror-off | NMOS 1u/0.3u, 1u/0.13u | hold DC only; leakage far below 20 uA |

Interface values: **vref = 0.608 V through 1 kOhm** (0.606 V at the pin, the level the
previous divider gave from 0.752 V; any source up to 2 kOhm). **idet = 20 uA**. det sits at
0.30 (ss_cold) to 0.47 V (ff_hot). The load on each output node is **0.22 pF in parallel
with about 1.4 kOhm** at 4.5 GHz, on and off alike. det_en drives only the one-shot; every
other switch takes det_en_b.

## Bench results

benches/peak_det.sp: the tone goes through 25 ohm, with an EMF of 73.1 mV so that the node
amplitude is 71.0 mV at tt. det_en rises at 10 ns, the tone steps 1 dB up at 110 ns and 1 dB
down at 190 ns, and 0.25 pF on det and rep stands for the comparator input. The law runs
again at -20, 27 and 85 C and is referred to a 71 mV node amplitude by the measured slope.
Then the settled det - rep with the vref source at 0 and at 2 kOhm, at the corner's
temperature. Runs (schematic, this netlist):
`signoff sim signoff/dryad_step.toml peak_det --corner C --samples 0 --out build/sim-det-pd-C`.

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pd_wake_err_mv (R3) | 0.5 | -0.13 | 0.04 | -0.32 |
| pd_step_err_pct, on det (R7; worse of up/down) | 1 | 6.8 | 3.1 | 12.0 |
| pd_ripple_mv (p-p) | 1 | 0.37 | 0.30 | 0.49 |
| pd_slope_mv_per_db | (~6 assumed) | 5.06 | 4.66 | 5.37 |
| pd_amp_mv (node) | 71 | 71.04 | 71.07 | 71.03 |
| pd_law_corner_mv (det - rep at 71 mV, corner temperature) | | +0.20 | +0.02 | +0.53 |
| pd_law_27_mv (process at 27 C) | | +0.20 | +0.47 | -0.06 |
| pd_law_m20_db (vs 27 C, R6) | +-0.6 | -0.10 | -0.11 | -0.11 |
| pd_law_85_db (vs 27 C, R6) | +-0.6 | +0.13 | +0.10 | +0.20 |
| pd_vref_r0_mv (det - rep, vref source 0 ohm) | | 0.135 | -0.031 | 0.480 |
| pd_vref_r2k_mv (det - rep, vref source 2 kOhm) | | 0.311 | 0.153 | 0.628 |
| pd_vref_diff_mv / pd_vref_diff_db | | 0.18 mV / -0.035 dB | 0.18 mV / -0.039 dB | 0.15 mV / -0.028 dB |
| pd_idle_ua | 0 | 5e-5 | 3e-4 | 2e-5 |

ss_cold and ff_hot were not run on this bench with this netlist. Scratch runs of the wake
alone gave 0.00 mV at ss_cold and -0.52 mV at ff_hot (over the 0.5 mV of R3). With the
previous divider (about 4.2 kOhm on the pin) a 2 kOhm source moved the pin from 0.75 V
to 0.51 V, about 16 mV of det - rep (about 3 dB).

pd_step_err_pct is measured on det alone. It is over 1% because det still follows the slow
relaxation of vdb after the enable kick (det_up30 above det_up at tt: det drifts down by
about 0.3 mV between 140 and 180 ns). In det - rep, which the comparator sees, most of it
cancels; a scratch run at tt gave 5.16 mV at 140 ns against 5.25 mV at 185 ns (1.7% of the
step, 0.02 dB). This does not meet R7 as written; see docs/failures.md.

det_load bench (benches/det_load.sp: the RF path of the top without its logic, trim code
0110, top level, .ac at 4.5 GHz with det_en = 1 and with det_en = 0):
`signoff sim signoff/dryad_step.toml det_load --corner C --samples 0 --out build/sim-det-C`.

| corner | Sdd21, detector on | Sdd21, detector off | off - on |
|---|---|---|---|
| tt | 20.008 dB | 20.013 dB | +0.005 dB |
| ss_hot | 16.865 dB | 16.866 dB | +0.001 dB |
| ff_cold | 22.315 dB | 22.326 dB | +0.011 dB |

With the previous off state (det clamped to gnd, gates at vdb, followers in triode) a scratch
.ac of the detector alone gave 0.67 pF and 1.46 mS at its input while off against 0.22 pF
and 0.72 mS while on.

The previous version (low-impedance divider, det and rep clamped to gnd) had, on
`signoff sim ... peak_det --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`: pd_wake_err_mv 0.19 to
0.32, pd_step_err_pct 0.25 to 0.51, ripple 0.28 to 0.38 mV, slope 4.33 to 5.20 mV/dB,
law at -20 / 85 C -0.12 / +0.07 dB; mismatch at tt over 8 seeds: det - rep sigma 0.66 mV.
The mismatch figures have not been run again on this version.

## Reference nodes after power-up: one time constant, and the reset hold

The threshold det - rep rests on vdb (the followers' gate level, k vref from the divider) and
on vr2 (the replicas' gate level, vref through the tap). After power-up both relax toward
their levels; if they relax at different rates, det - rep carries their difference when the
search starts.

Measured time constants (a step of the vref source from 0 V, detector held off as in reset,
and a 5% step of vref with the detector on; an exponential fitted to 20 to 700 ns; scratch
deck beside the tt corner, schematic):

| node | reset (det_en = 0) | on (det_en = 1) |
|---|---|---|
| vdb, before and after (divider, 10 pF, Cd, and in reset det and rep held on it) | 416 ns / 399 ns | 300 ns / 294 ns |
| vr2, tap 17.4 kOhm (before) | 184 ns | 184 ns |
| vr2, tap 40.6 kOhm (after) | 409 ns | 410 ns |

vdb sees more than its 10 pF and the two Cd: in reset the off-state holds tie det and rep
(2 x 2.45 pF with the comparator's input) to vdb, which makes it 2.26x slower than vr2 rather
than the 30/19 of the caps alone. The power-up hold is spent in reset, so the tap was raised to
match vdb there: 40.6 kOhm (rppd w=1u l=156u) against the divider's 18.4 kOhm Thevenin at vdb
plus the 1 kOhm source. The caps are unchanged, so both sides still take the same enable kick
(vdb's 10 pF takes it, vr2's 19/30 of it); vr2 has no DC load, so its level is still vref's.
With the detector on, vr2 is now the slower of the two (410 against 294 ns); the enable kick's
relaxation is what that changes (see the peak_det bench below).

Least reset hold: with both nodes at one time constant tau (about 0.41 us at tt), what is left
of det - rep at release is about (1 - k) of the ramp's lag, 0.6 V/us x tau, decaying as
exp(-t/tau): about 16.6 mV x exp(-t/tau), under 0.3 mV (0.06 dB) after about 1.65 us. Before
the change vdb's own lag (0.23 V x exp(-t/0.42 us)) stood in det - rep unmatched and needed
about 2.8 us.

What the new tap costs with the detector on: the enable kick on vr2 now relaxes at 410 ns
against vdb's 294 ns, so less of it has gone when det - rep is read. peak_det bench at tt,
`signoff sim ... peak_det --corner tt --samples 0`, 17.4 kOhm tap (build/hB/pd0-tt) against
40.6 kOhm (build/hB/pd-tt): pd_wake_err_mv 0.12 / 0.19 (budget 0.5), pd_law_corner_mv
-0.02 / +0.55, pd_step_dr_up_pct 0.17 / 1.20, pd_step_dr_down_pct 0.10 / 0.90,
pd_vref_diff_mv -0.08 / +0.37, pd_law_m20_db -0.11 / -0.12, pd_law_85_db +0.13 / +0.15. The
dummies' cancel still bounds the wake error, but det - rep 80 to 100 ns after enable sits
about 0.57 mV (0.12 dB) higher. The dummies on vr2 were then cut from 18 to 15 units, since the
slower relaxation leaves more of vr2's net kick (build/hB/pd15-tt, 40.6 kOhm tap, 15 units):
pd_wake_err_mv 0.11, pd_law_corner_mv -0.08, pd_step_dr_up_pct 0.006, pd_step_dr_down_pct
0.002, pd_step_err_pct 0.04, pd_vref_diff_mv +0.35 (0.07 dB). Only tt has been run with 15
units; the other four corners are still to run. One time constant in both states needs vr2's capacitance to
change with the state as vdb's does (the off-state holds put det and rep on vdb); with the
tap alone, the reset state and the on state cannot both match.

The power-up bench is benches/powerup.py (measurements in dryad_step/powerup.py), run as a
restart: deck A ramps vdda, vddd, iref and vref from 0 V over 1 us with rst_n low (clk held
low since, on gear at reltol 1e-3 with a 500 ps step ceiling; in the runs of the table below
the clock ran and the ceiling was 50 ps), to 12.5 ns before the release, and
writes every node voltage of the top at its last point; deck B starts the same top from those
voltages (.ic on 285 nodes, subcircuit-internal ones included, one side of each coil left
free), the supplies at their values and the tone on, releases rst_n at 12.5 ns and runs the
search at benches/tone_tran.inc's setting; deck C is the search from a settled start (the rf
bench's transient). A at reltol 1e-4 took 17 minutes to 1.19 us at tt; at 1e-3 108 s, with vdb
and vb1 the same to 10 nV there.

Runs (`signoff sim build/hD.toml powerup --corner C --samples 0`, hold 2.0 us after the ramp,
B released at 10 ns in these two runs; folders build/hD/pu-tt and build/hD/pu-ss_cold):

| corner | power-up code | settled code | vdb at release, from settled | vr2 | (vdb - vr2) residue | det - rep before the first strobe, power-up less settled |
|---|---|---|---|---|---|---|
| tt | 7 | 6 | -4.11 mV | -1.71 mV | -2.40 mV | -1.84 mV |
| ss_cold | 11 | 9 | -8.96 mV | -4.22 mV | -4.73 mV | -3.67 mV |

The restart does not jump: the mean over B's first 2 ns less A's end is at most 0.017 mV for
vdb, vr2, det and rep and 0.26 mV for the bias lines (vb2; vb1 0.009, vcas 0.067 mV) at both
corners; the peaks over those 2 ns (0.47 mV on det, 3.4 mV on vcas at tt) are the tone's
ripple, which starts with B.

After a 2 us hold the search does not land on the settled code: one code high at tt, two at
ss_cold. vdb lags more than the matched time constants predict: its distance from settled
(-4.1 mV at tt) is what a first-order lag of the ramp (0.41 V/us on vdb) leaves after 2 us with
a time constant of about 0.51 us, while vr2's (-1.7 mV) fits its 0.41 us; so (vdb - vr2) is still -2.4 mV at release, not the 0.3 mV estimated above
for 1.65 us, and det - rep at the first strobe reads low by about that much (the gain reads
low, bits are kept, the code lands high). The step response above (416 ns) was a step of vref
alone at full supply; in the ramp the supplies, iref and the followers' gate networks move
together, and vdb settles slower. A hold of 2 us is not enough at ss_cold.

The hold, coarse to fine, at tt and ss_cold only (B released mid-cycle at 12.5 ns, C reused
from the runs above; folders build/hD/h30-tt and build/hD/h30-ss_cold): at a hold of 3.0 us
(2.9975 us as run) tt lands on its settled code 6 (vdb -0.68 mV, vr2 -0.14 mV from settled,
residue -0.53 mV, det - rep at the first strobe -0.42 mV from settled) and ss_cold on 10
against 9 (vdb -2.04 mV, vr2 -0.56 mV, residue -1.49 mV, first strobe -1.19 mV). The residue
fell 4.5x (tt) and 3.2x (ss_cold) over that 1 us, about 0.66 us and 0.86 us time constants:
at ss_cold the code would agree only at about 4 us (the residue under 0.5 mV), an estimate,
not a run.

The bench now holds 4.0 us, the least reset hold that the datasheet states, with vref 0.650 V
and clk held low in deck A (`signoff sim signoff/dryad_step.toml powerup --corner C --samples 0
--out build/x/pu-C`, circuit of commit cdcfdc5): tt lands on its settled code 7 (vdb -0.18 mV
from settled, residue -0.18 mV, det - rep at the first strobe -0.14 mV from settled; 8.6
minutes) and ss_cold on its settled code 11 (vdb -0.90 mV, residue -0.82 mV, first strobe
-0.71 mV). The other three corners run in the clean-clone CI (row powerup_code).

## Layout

layout/peak_det.py draws the cell (`make layout-peak_det`: build/gds/peak_det.gds and
build/gds/wire_estimate_peak_det.json; `python layout/peak_det.py --png` also
docs/layout_peak_det.png), with layout/kit.py's primitives and its own PCells
(build/gds/pcells_peak_det.gds). signoff/peak_det.toml signs it off: DRC, LVS, Magic's
capacitance extraction and one row on the block alone at the five corners.

**Area**: 241.2 x 223.8 um (53,978 um2, the bounding box). The MIMs take about 19,200 um2 of it.

**Transistors**: rows of units, each row between its gate bands and its source/drain bands
(Metal3, across the whole array); each unit's source and drain strips go up on Metal2 straps
to their bands, its gate down on a Metal2 strap to its gate band. Metal4 columns outside the
substrate ring join a net's bands across rows. Rows from the bottom:

- W: the off-state holds Xkd / Xkr and the clamps Xwd / Xwr, mirror images about the axis
  (their gate bands det_en_b and wk 1.5 um apart: 3.7 fF between them, 10.7 fF at 0.5 um),
  and Xmoff; they sit in the sinks' free Metal2 columns and share the sinks' bands.
- S: the sinks, 12 units of 3.1u/5.6u (the schematic writes each sink as 4 units with m, the
  same 12.4u / 5.6u), pattern `D MSRRSM MSRRSM D` (M Xmd, S Xsd, R Xsr): a palindrome, so the
  three sinks share one centroid; end dummies with gate, drain and source on gnd.
- A and B: the followers and the replica, one array of 2 x 52 slots of the 5u/0.5u unit. Row
  B is row A turned half a turn (the replica's two gate nets swapped), so Xfp (30), Xfn (30) and
  the replica as a whole (Xrp + Xrn, 38) have one centroid at the array's centre; 3 dummies a
  row at the ends (gnd). Row A: `D D rp fp fn rn fp fn rp ... fp fn rp D`.
- K: the kick-cancel units (Xdmy 24 on vdb, Xdmr 15 on vr2, the same 5u/0.5u unit on the same
  pitch), a mirrored pattern with 6 and 7 dummies at the ends.
- P: the header Xhdr and the vax switches Xaxp, Xaxq in one n-well with its tie (vdd), and Xaxn.

A substrate ring (gnd) runs round the rows, with tie stripes between the rows (every n+ within
20 um of a tie, LU.b). The gate bands of a row are ordered gp, grp, grn, gn, 1.2 um apart, so
that the two antiphase lines are not side by side: gp to gn is 4.3 fF in the extraction (27 fF
when they were neighbours).

**Passives**: the p side's gate network (Cd 38 um, Rb, the replica's 30.2 um C and its Rb) on
the left, the n side's its mirror image on the right; the hold caps Xch (det) and Xcr (rep)
mirror images above the rows. vdb's decoupling (two 81.6 x 40.8 um MIMs: the kit's largest MIM
device is 5625 um2, MIM.g) on the bottom left, vr2's (65 um) on the bottom right, the divider
between them: 17 rppd of 1u x 76u side by side on a 2 um pitch, the 15 units in series
(alternate ends joined on Metal1) and a dummy at each end with both ends on gnd. The replica tap
Xds (156 um) and the one-shot's Xrk (100 um) run straight along the bottom and the top.

**Ports** are labelled on metal in the top cell: inp, inn on the Cd top plates (TopMetal1); det,
rep, vref, idet, det_en, det_en_b on their Metal4 columns; vdd on its Metal3 band; gnd on the
ring (Metal1). grp and grn carry a net name (text only) on their bands: the two are each
other's mirror image in the schematic too, and without a name the extraction leaves them
unnamed (and the replica's units without rfmode=1).

**Series metal** (build/gds/wire_estimate_peak_det.json; scripts/wire_series.py puts each as a
resistor rwire_NET in build/extracted/peak_det_m.spice, between the net and the listed pins):
the sheet resistances and via resistances of layout/kit.py (Metal2..5 0.088 ohm/sq, Via 9 ohm,
TopVia1 2.2 ohm) over the drawn lengths, widths and via counts. A band fed at one end and
loaded evenly along the units counts r/3; a unit's own strap (Via1, Metal2, Via2) counts once
for each unit in parallel; rows A and B are in parallel, row A's through the Metal4 column.

| net | ohm | from | to | parts |
|---|---|---|---|---|
| gp / gn | 8.12 / 8.05 | Cd's bottom plate (and Rb) | the 30 follower gates | Via4 + Via3 0.72, Metal3 out (2 um wide) 0.99, across the columns 1.29, bands A and B 5.1 |
| grp / grn | 8.45 / 8.50 | the replica's C (and Rb) | the 19 replica gates | TopVia1 + Via4 + Via3 0.84, Metal3 out 0.71, across the columns 1.53, bands 5.4 |
| det / rep | 8.32 / 8.34 | the hold cap's top plate | the 30 (19) sources on rows A and B | TopVia1 + Via4 0.89, Metal4 column 3.1 to 3.2, bands 4.3 |

8 ohm in series with the followers' 0.235 pF is 0.05 rad at 4.5 GHz (0.1% of the gate
amplitude), and in series with the hold cap it is nothing beside the followers' 3 kOhm; the
extraction's capacitance matters more: 92 fF on gp and 78 fF on gn (46 and 39 fF of it to gnd,
16 and 13 fF to grp and grn), against Cd's 2.17 pF and the followers' 0.235 pF.

**Signoff** (`signoff run signoff/peak_det.toml -j 1`; row law_slope on the extracted layout,
Magic's netlist, benches/peak_det_law.sp: det - rep per dB of tone at the 71 mV node amplitude,
limits 4.0 to 6.5 mV/dB, see the configuration's comment):

SIGNOFF PASS (DRC 0, LVS match, pex, spec, faults; `signoff run` of 24 Dec 2026, 40 minutes
at -j 1 on a loaded machine). law_slope on the extracted layout (Magic's netlist, no series
metal) against the schematic (`signoff sim signoff/peak_det.toml peak_det_law --schematic`):

| corner | pd_slope_mv_per_db, extracted / schematic | pd_law_corner_mv, extracted / schematic | pd_amp_mv, extracted |
|---|---|---|---|
| tt | 4.72 / 4.86 | -2.85 / -2.55 | 70.86 |
| ss_cold | 5.16 / 5.28 | -1.86 / -1.47 | 70.95 |
| ss_hot | 4.42 / 4.54 (worst) | -2.82 / -2.54 | 70.87 |
| ff_cold | 4.94 / 5.10 | -2.82 / -2.52 | 70.86 |
| ff_hot | 4.47 / 4.63 | -4.38 / -4.19 | 70.82 |

The extraction costs 2.6 to 3.5% of the slope (the gate lines' capacitance divides the tone with
Cd) and moves det - rep at 71 mV by -0.19 to -0.39 mV (0.04 to 0.08 dB).

The full bench (benches/peak_det.sp) on the extracted block with the series metal
(build/extracted/peak_det_m.spice) at tt, against the schematic at tt (same netlist and bench,
vref 0.650 V): pd_slope_mv_per_db 4.67 / 4.86, pd_law_corner_mv -2.98 / -2.55 (0.09 dB),
pd_amp_mv 70.57 / 71.04 (the node amplitude, loaded by the extra gate-line capacitance through
Cd), pd_wake_err_mv 0.17 / 0.11, pd_step_err_pct 0.13 / 0.15, pd_step_dr_up_pct 0.21 / 0.04,
pd_step_dr_down_pct 0.26 / 0.05, pd_ripple_mv 0.38 / 0.29, pd_vref_diff_mv 0.39 / 0.36,
pd_law_m20_db -0.10 / -0.11, pd_law_85_db +0.13 / +0.14. det_load at tt (lna_in, lna_vga
extracted): Sdd21 19.653 dB with the detector on, 19.659 dB off (+0.006 dB) with peak_det
extracted, against 19.648 / 19.654 dB (+0.006 dB) with its schematic. kick bench at tt (the
detector driving the comparator, row kick_tran, at most 0.2 mV): 0.077 mV with peak_det
extracted, 0.060 mV with its schematic (`signoff sim` with a copy of signoff/dryad_step.toml
that names build/extracted/peak_det_m.spice as peak_det's netlist).

A planted fault (tests/faults/crossed_pair_peak_det.patch: one Xfp unit's gate strap on gn)
makes LVS fail (Xfp W=145 against 150, Xfn 155 against 150).

The whole path's offset over 8 seeds at tt, ss_hot and ff_cold, with this block and the
comparator extracted, is in docs/blocks/strongarm.md (sigma 0.72 to 0.93 mV, `make offset`).

Not done yet: the other corners of the full bench on the extracted block; a tighter floor plan (the MIMs are placed round the rows with room to
spare); antenna and density checks (not run by signoff for this cell).
