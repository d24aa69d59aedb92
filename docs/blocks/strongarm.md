# strongarm

`.subckt strongarm inp inn clk q vdd gnd` (spice/strongarm.spice). q = 1 when inp > inn.
q is valid after the clk rising edge and held while clk is low.

## How it works

The block is a StrongARM latch with a dynamic preamplifier in front of it, whose gates sit on
two sampling capacitors. With only a PMOS-input StrongARM at 0.3 V common mode, the offset
could not be made small enough (see below).

- **Sampling front (against the strobe's kick).** While clk is low, two NMOS switches (4u/0.13u)
  join det and rep to two equal 2 pF MIM caps (sp, sn), which hold the preamp's gates. As clk
  rises, the switches open first (trk = nor(clk, clkl) falls at once); the preamp tail turns on
  two inverter delays later (clkdb). The pair's channel charge and drain swing (about 90 fC a
  side) then land on the two equal isolated caps, where they are common mode, and not on the
  detector's hold nodes, which are driven unlike (det by a peak-holding follower, rep by a
  replica follower that conducts all the time). After clk falls, the tail and dn/dp are reset
  first; trk rises about 1 ns later (clkl falls through a weak 0.5u/2u NMOS on 54 fF), so the
  switches close on a preamp already at rest. Before this front, each strobe moved det and rep
  by 16 to 63 mV and det - rep by 0.1 to 4.9 mV; now det moves by 1.0 to 1.7 mV (the
  switches' own charge and overlap) and det - rep by 0.05 to 0.09 mV (kick bench, below).
  The caps track with a 1 ns constant; the top leaves them 30 ns between strobes.

- **Preamp (integrator).** While clk is high, a PMOS tail (a current-limiting switch) feeds
  a large PMOS pair. The pair charges dn/dp upward from gnd, so their difference grows with
  gm dVin t / C. At 0.3 V common mode the pair stays saturated, because dn/dp only need to
  reach about 0.55 V. While clk is low, NMOS resets hold dn/dp and the tail at gnd. The
  gates float on 2 pF against the pair's ~0.7 pF of Cgs, so 3/4 of the sampled difference
  stays on them as the channel forms; the latch's terms are divided by that much less gain.
- **Latch.** An NMOS StrongARM (inputs dp/dn, cross-coupled NMOS and PMOS, PMOS precharge on
  clk, NMOS tail on clk). It starts as dn/dp pass the NMOS threshold. The preamp's gain of
  about 6 (gm/ID x 0.55 V) divides the latch's own offset. The latch tail keeps the latch
  off while clk is low, even before dn/dp have been reset.
- **Output.** Equal inverters buffer op/on, so both see the same load whatever q holds. A
  NOR SR latch follows (onb sets, opb resets, both low while clk is low), then an output
  inverter for one logic input plus wire.

While clk is low nothing conducts: 4 nA at tt, 50 nA at ff_hot. For about 0.3 us after a
strobe the floating tail leaks down through the pair, and in that time the supply current
decays from 0.2 uA.

## Sizes and why

| device | size | why |
|---|---|---|
| preamp pair | 8 x 20u/0.5u a side (160u) | 0.36 mA a side at tt, 2.25 uA/um, gm/ID 10.5 (pmos_l0.5); 80 um2: 0.35 mV for the pair; eight instances because the kit draws one 2 nm L error per instance (a single 160u device gave 0.46 mV from L alone) |
| preamp tail | 24u/0.5u | 0.72 mA while integrating: sets the integration speed (dn/dp reach the latch threshold in ~0.3 ns at tt) |
| tail reset | 2u/0.13u | tail at gnd while clk is low: the pair's gate charge the same at every strobe |
| sampling switches | 4u/0.13u | ~0.4 kOhm: 1 ns track constant on 2.2 pF; 1u (0.5 pF caps) tracked too slowly at 5 ns strobe periods |
| sampling caps | 2 pF MIM (36.5u square) | against ~0.7 pF of pair Cgs: 3/4 of the signal kept; 0.5 pF kept 0.4 of it, and the gates rose 0.2 to 0.3 V with the tail, slowing the decision past 2 ns at 0.45 V |
| trk delay | 0.5u/2u NMOS on 54 fF | switches close ~1 ns after clk falls, after the tail and dn/dp are reset |
| preamp resets | 2u/0.13u | clear dn/dp and the tail's charge within 1 ns (1u left them high into the next strobe) |
| latch inputs | 4 x 4u/0.5u a side | gm/ID 9 at 13 uA/um (nmos_l0.5) as they fire; 8 um2: 1.95 mV, / 6.7 = 0.29 mV |
| latch cross NMOS | 4u/0.3u | referred by a gain of 19: 0.26 mV |
| latch cross PMOS | 8u/0.13u | fast restore of the winner; gain 28: 0.11 mV |
| latch tail | 8u/0.13u | no path to gnd while clk is low |
| precharge, buffers, SR latch, output | minimum logic sizes | referred gains above 250, or none (measured) |
| clock inverters | 2u/1u, 2u/1u, 8u/4u | clkb, clkd, clkdb: the last drives ~0.1 pF of tail and reset gates; two delays behind the switches' trk |

Load on det and rep: about 2.2 pF while clk is low (the sampling cap and the switch), and
only the open switch while clk is high. Before the sampling front the load was 0.23 pF at
rest and 0.54 pF while integrating, and the kick was not common mode: det and rep have equal
capacitance but unequal drive.

## Bench results

benches/strongarm.sp (strobes every 10 ns, 5 ns high, as the top's cmp_clk, one 200 MHz
period; the caps track for 5 ns between strobes):
1. The input difference is ramped -4 -> +4 -> -4 mV at 0.1 mV a strobe, through 1.3 kOhm
   and 2.7 pF (the detector's output). The offset is the mean of the two flip points,
   taken at the comparator's pins; the hysteresis is their difference.
2. The same instance, driven directly, gets +-1 mV about its own offset, with the sign
   flipped every strobe, at 0.3 V. The decision time runs from clk at vdd/2 to q at vdd/2;
   the worse of rising and falling is printed.
3. As 2, at 0.45 V.
4. The idle current is taken from a second instance 0.67 to 0.77 us after its last strobe.

With the sampling front, tt, run folder build/hA/sa_v3_tt (`signoff sim build/hA.toml
strongarm --corner tt --samples 0`, the configuration with the kick and det_offset benches):

| figure | tt |
|---|---|
| sa_tdec_ps (1 mV, vcm 0.3 V) | 1215 |
| sa_tdec_cm045_ps (vcm 0.45 V) | 1362 |
| sa_offset_mv (no mismatch) | 0.005 |
| sa_hyst_mv | -0.053 |
| sa_idle_ua | 0.0026 |

The decision is 0.3 to 0.36 ns slower than before (the tail now starts from gnd, and the gates
float up with it), within the 5 ns strobe. The other corners are not rerun yet.

Before the sampling front (strobes every 5 ns, 2.4 ns high):
`signoff sim signoff/dryad_step.toml strongarm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`

| figure | budget | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sa_tdec_ps (1 mV, vcm 0.3 V) | ~1500 | 926 | 1338 | 1414 | 652 | 752 |
| sa_tdec_cm045_ps (vcm 0.45 V) | | 1000 | 1562 | 1579 | 688 | 785 |
| sa_offset_mv (no mismatch) | | 0.012 | 0.012 | 0.012 | 0.012 | 0.012 |
| sa_hyst_mv | | -0.064 | -0.060 | -0.056 | -0.068 | -0.067 |
| sa_idle_ua | 0 | 0.0042 | 0.0030 | 0.0083 | 0.0049 | 0.050 |

det sits at 0.30 V at ss_cold and 0.39 V at ss_hot (peak_det bench). The figures at 0.45 V
show the margin above that, and they pass 1.5 ns only at tt and ff. The hysteresis of
-0.06 mV is the RC lag of the ramp (0.1 mV a strobe through a 3.5 ns time constant), not
memory.

Known-answer check, benches/strongarm_check.sp: the same ramp arithmetic with 1.5 mV in
series between the measured pin and the comparator read sa_check_offset_mv = -1.484 at tt
before the sampling front (expected -1.49 +- 0.06); with the sampling front it is not rerun yet.

Mismatch, tt, 8 seeds, before the sampling front (`signoff sim ... strongarm --corner tt --samples 8 -j 1`): every
sample decided at 1 mV beyond its own offset.

| figure | range | sigma |
|---|---|---|
| sa_offset_mv | -0.60 .. +0.99 | 0.66 |
| sa_tdec_ps | 922 .. 930 | 2.7 |

A scratch Monte Carlo of 24 seeds (ideal inputs) gave sigma 0.53 mV. The input-referred
sensitivities, from injected gate offsets, give 0.35 (preamp Vt), 0.29 (latch inputs),
0.26 (cross NMOS) and 0.11 mV (cross PMOS), plus the preamp's L term.

With peak_det's det - rep sigma (0.66 mV over signoff's 8 seeds, 0.5 to 0.7 mV in scratch
runs), the total sigma is 0.75 to 0.93 mV against the 0.8 mV budget: at or just over it.
At 4.8 mV/dB, 0.85 mV is 0.18 dB sigma, 0.53 dB at 3 sigma, against 0.45 dB budgeted.

## The strobe's kick on det and rep, and the offset with the detector as source

benches/kick.sp: two copies of peak_det, each driving a strongarm as the top joins them, one
strobed (60, 90, 120 ns, 5 ns high) and one never; the tone's level moves between strobes.
kick_mv is the largest move of (det - rep) strobed less (det - rep) quiet within 1 ns after a
rising edge; kick_det_mv the same for det alone. Runs: `signoff sim build/hA.toml kick
--corner C --samples 0 --out build/hA/kick_v3_C`.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| kick_mv | 0.2 | 0.060 | 0.049 | 0.066 | 0.087 | 0.076 |
| kick_fall_mv | | 0.050 | 0.078 | 0.110 | 0.067 | 0.061 |
| kick_det_mv | | 1.31 | 1.04 | 1.06 | 1.70 | 1.65 |
| kick_left_mv | | 0.005 | 0.009 | 0.009 | 0.004 | 0.005 |

Before the sampling front, the same bench at tt (build/hA/kick_base_tt): kick_mv 2.34,
kick_fall_mv 3.31, kick_det_mv 57.4. A first cut with 0.5 pF caps and 1u switches
(build/hA/kick_v1_*) read 0.015 (tt), 0.011 (ss_cold) and 0.017 mV (ss_hot), but kept only
0.4 of the signal on the gates and decided too slowly at 0.45 V.

benches/det_offset.sp: one peak_det drives the comparator; the tone's level walks 0.05 dB
steps (0.21 to 0.22 mV of det - rep) up and down, one strobe a step, 20 ns apart, 5 ns high;
the flip points are taken at the comparator's pins. At tt, samples 0:

| netlist | do_offset_mv | do_hyst_mv | run folder |
|---|---|---|---|
| with the sampling front | -0.136 | 0.053 | build/hA/do_v3_tt |
| before it | +0.510 | -0.040 | build/hA/do_orig_tt (build/hA_orig.toml) |

Before the change the detector's own kick moved the threshold by half a millivolt; with the
sampling front the threshold is within about one step (0.2 mV) of zero.

Mismatch, tt, 8 seeds, with the sampling front (`signoff sim build/hA.toml det_offset --corner tt
--samples 8 -j 2`, build/hA/do_v3_tt_mc8): do_offset_mv -0.09, +0.65, -0.54, -0.15, -0.59,
-1.64, +0.07, -0.01; range -1.64 .. +0.65, sigma 0.67 mV (3 sigma 2.0 mV); do_hyst_mv
-0.12 .. +0.08. The sigma equals the 0.66 mV that the strongarm bench read before the change
(its own 8 seeds, ideal source), but the same det_offset walk on the nominal netlist over 8
seeds is not run yet, so the two are not yet compared on one bench.


On the circuit of commit cdcfdc5 (vref 0.650 V, peak_det with the 40.6 kOhm tap and 15 dummies
on vr2, the walk about emf 77.4 mV), `make offset` at tt (`signoff sim signoff/range.toml
det_offset --corner tt --samples 8 -j 6 --out build/x/offset`): do_offset_mv -0.14, +0.75,
-0.49, -0.17, -0.60, -1.55, +0.02, +0.03; range -1.55 .. +0.75, sigma 0.66 mV (3 sigma 2.0 mV,
about 0.4 dB at the detector's slope); do_hyst_mv 0.036 .. 0.049. This is the whole path's
offset (followers, sinks and comparator, with the detector as the source), against the
model's Pelgrom estimate of 0.57 dB at 3 sigma at tt.

With peak_det and strongarm extracted (their series metal included), `make offset` on commit
78d3fc6 (`signoff sim signoff/range.toml det_offset --corner tt,ss_hot,ff_cold --samples 8 -j 8
--out build/offset`, 2026-12-25, 28 minutes; scripts/offset_sigma.py writes
dryad_step/det_offset.json from it):

| corner | do_offset_mv over the 8 seeds | mean | sigma (ddof 1) |
|---|---|---|---|
| tt | +0.46, -0.02, -1.28, -0.18, -0.30, +0.22, +1.30, +0.83 | +0.13 | 0.78 mV |
| ss_hot | +0.56, -0.18, -1.28, -0.10, -0.18, +0.10, +1.11, +0.69 | +0.09 | 0.72 mV |
| ff_cold | +0.32, +0.11, -1.38, -0.32, -0.34, +0.34, +1.46, +1.35 | +0.19 | 0.93 mV |

do_hyst_mv 0.04 to 0.07 (tt), 0.13 to 0.17 (ss_hot), -0.16 to +0.11 (ff_cold). The sigma at
tt is 0.78 mV against 0.66 mV on the schematic blocks. A seed does not give the same draw on
the two netlists (seed 7: +1.30 against +0.02 mV; the extracted netlist's instances are the
merged units, not the schematic's devices), and 8 seeds fix a sigma only to about +-27 % (one
standard error), so the two differ by less than that.
The model takes each corner's sigma from this file, and at ss_cold and ff_hot, which are not
run, the largest of the three (0.93 mV).

## Layout

layout/strongarm.py draws the cell (`make layout-strongarm`: build/gds/strongarm.gds and the
series-metal estimate build/gds/wire_estimate_strongarm.json; docs/layout_strongarm.png).
Devices are the kit's PCells; each source, drain and gate goes down on a Metal2 strap into its
row's channel below, onto one Metal3 track a net; nets in more than one channel join on
Metal4 columns. 104.8 x 131.0 um (13,730 um2, signoff's area figure), of which the two
sampling caps and their tabs take the top 44 um.

![layout](../layout_strongarm.png)

From the top, mirrored about x = 0 (the sp, dn, x2, op side on the left):

- **Sampling caps.** Xcsp and Xcsn (36.5u MIM) side by side, mirror images, each top plate
  (TopMetal1) taken off by a tab below it to a stack onto its net's Metal4 column (sp at
  -x, sn at +x); Xcll between them. The bottom plates (Metal5) join above the caps and go
  down to the substrate ring.
- **Row P1, the preamp pair.** 8 + 8 segments of 20u/0.5u (4 fingers) as
  ABBAABBA | tail | BAABBAAB: common centroid about the axis, each side the mirror image
  of the other, so every sp segment has an sn segment at the mirrored place. One dummy
  segment at each end, every terminal on vdd (LVS drops them). The tail (24u/0.5u) sits on
  the axis with a gate pad at each end.
- **Row N, the latch.** The latch inputs 4 + 4 of 4u/0.5u (each drawn as two 2u fingers,
  the drain between two sources) as ABBA | latch tail | BAAB, a dummy at each end on gnd;
  outward the mirrored pairs: cross NMOS, the dn/dp resets, the sampling switches.
- **Row P.** The output inverter's PMOS on the axis; outward the mirrored pairs: SR latch,
  buffers, cross PMOS, precharge; the clock inverters at the ends, 3 um from the pairs.
- **Row N2.** The output inverter's NMOS on the axis; outward the SR latch and buffer pairs;
  clock inverters at the ends.
- Substrate tie ring (gnd) round the block; a tie strip above every row (n-well ties on vdd,
  substrate ties on gnd). Ports inp inn clk q vdd gnd are labelled on Metal3 in the top cell.

**Equal paths.** sp/sn, dn/dp, x2/x1 and op/on each run on two tracks of equal, mirrored
extent between two tracks of the channel's supply (shields), with a free track between any
two; every strap of the pair reaches the deeper of the two tracks, and their Metal4 columns
are mirrored with no other column within 2 um. The clock and tail nets of rows P1 and N get
two mirrored columns. Magic's capacitances of the extracted layout (`make extracted-strongarm`,
build/extracted/strongarm.spice), side by side:

| net | fF | net | fF |
|---|---|---|---|
| sp | 57.9 | sn | 58.0 |
| dn | 62.4 | dp | 62.5 |
| x2 | 20.4 | x1 | 20.4 |
| op | 31.2 | on | 31.2 |

Every coupling of sp, dn and x2 to another net equals its mirror's (sn, dp, x1) within
0.07 fF (the largest: sp and sn to gnd, 14.39 and 14.46 fF); op's to clkl and trk differ from
on's by 0.09 and 0.07 fF.

**Series metal** (extraction is capacitance only): the script adds up the drawn metal from
the sheet resistances and via counts of layout/kit.py, with kit.fed_line for each track
(loaded evenly, fed at its column) and the straps in parallel; poly is not counted.
scripts/wire_series.py puts each figure in series with the listed gates in
build/extracted/strongarm_m.spice, the netlist the top's benches use.

| net | ohm | path | gates behind it |
|---|---|---|---|
| sp, sn | 30.4, 30.8 | cap tab, pad stack (TopVia1, Via4), Metal4 column, Via3, row P1 track, 8 gate straps | preamp pair |
| dn, dp | 34.0, 34.1 | row P1 track, 2 Via3, Metal4 column, row N track, 4 gate straps | latch inputs |
| op, on | 9.2, 9.3 | rows N, P, N2: track, Via3, gate straps, in parallel | cross pair, buffers |

Single Via3 cuts (9 ohm each) are most of it. Against the pair's 0.7 pF of gate, 30 ohm is
21 ps; against the latch inputs' gates, 34 ohm is a few ps.

**Sign-off** (`signoff run signoff/strongarm.toml -j 1`: DRC clean, LVS matched, the
crossed-pair fault caught by LVS). The row, on the extracted layout, benches/strongarm_tdec.sp:
+-1 mV about zero at vcm 0.3 V, each 1 mV strobe after a 3 mV strobe of the other sign,
strobes 35 ns apart and 5 ns high as the top's cmp_clk; the worst of four decisions, clk at
vdd/2 to q at vdd/2, and every decision of the right sense. Max 4000 ps: one 200 MHz period
less 1 ns for the logic's clock to output, setup and wire.

| sa_tdec_ps | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted layout (signoff run) | 1687 | 2567 | 2687 | 1139 | 1295 |
| schematic (`signoff sim ... --schematic`, build/sa/sch6) | 1200 | 1775 | 1856 | 830 | 941 |

The layout adds 0.31 to 0.83 ns, most of it in the clock inverters' wiring (the tail turns on
0.55 ns after clk at tt against 0.37 ns on the schematic) and in the small logic after the
latch (op to q 0.50 ns against 0.28 ns).

**Offset of the extracted layout** (no mismatch). benches/strongarm.sp at tt on the extracted
netlist (`signoff sim` with a scratch configuration listing that bench, build/sa/full_tt3):
sa_offset_mv -0.156 (schematic 0.005), sa_hyst_mv 0.013, sa_idle_ua 0.0020, and its decision
times 1697 ps (0.3 V) and 1842 ps (0.45 V). A scratch deck (not kept) of 3 mV strobes, each
followed by a test strobe of the other sign, 35 ns apart, decided every test
of 0.25 to 1 mV the right way at tt; at ff_hot it missed -0.25 mV after +3 mV and decided
-0.5 mV and beyond right, so the threshold there lies between -0.25 and -0.5 mV. Other
corners are not run yet.

Found while drawing (layout on the extracted netlist, schematic unchanged):
- The first cut put each net on the first free track: dn ran beside sn (12.7 fF between
  them) while dp ran beside vdd, and sp beside dp only 0.7 fF. The drains' common rise, coupled
  unequally onto the floating gates, moved the threshold past 1 mV: every +-1 mV strobe went
  the same way at all five corners. Fixed with the shielded pair tracks, the mirrored preamp
  and latch-input patterns (ABBAABBA | tail | BAABBAAB, each side the other's mirror image) and
  the pair straps all reaching the deeper track.
- Then -0.66 mV at tt and about -1.25 mV at ff_hot, the row failing there: x1 and on had up
  to 0.5 fF more than x2 and op to trk, clkb and clkl, which switch as the latch is released
  (single Metal4 columns of clock nets beside one side's straps; the clock inverters at the
  row ends next to the outermost pair). Fixed with mirrored columns for the clock and tail
  nets of rows P1 and N, shields in every channel and 3 um between the pairs and the ends.
- The decision (strobe 4 at tt, the tdec bench's first form with strobes 10 ns apart) took
  2.14 ns against 1.20 ns on the schematic while the SR latch's halves sat at the far ends of
  the mirrored rows (qs, qb 39 fF of wiring); with the output inverter, SR latch and buffers
  moved to the axis of rows P and N2 it took 1.78 ns on the same bench.
