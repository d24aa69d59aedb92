# Design failures

Each entry is a failure met while building dryad-step, with its cause and the fix.

## Input stage noise figure 5.4 dB (gate resistance of the RF card)
The first input device was one instance of 320 um with 107 fingers and `rfmode=1`. A half
circuit gave NF 5.4 to 5.8 dB, and .noise put the largest share on the gate resistance.
The RF card gives each instance about 40 ohm of gate resistance whatever `ng` is (40 ohm at
ng = 107, 41 ohm at ng = 32). Every RF device is now a 4 um, 2-finger unit repeated with
the kit device's own `m` (80 units give 0.5 ohm), and the half circuit fell to 2.1 dB.

## Gain steps of 0.2 to 0.9 dB (leg resistance off by ten)
The first shunt legs took the rppd length for ohms at the wrong width, about 850 ohm a leg
against the 30 to 80 ohm needed. With the resistance corrected the steps were still 2.4 to
3.7 dB, because the PMOS switches' on-resistance was most of each leg. Larger switches
then load the cascode node when off and cost top gain (1 dB at 680 um a side). The legs
first used 70, 110 and 300 um switches with short wide rppd resistors, so the switch was 40
to 60% of each leg rather than the 20% of the plan (see the ss_hot entry below for the sizes
that landed). With those first sizes the steps at tt were 3.0 to 4.3 dB over the band
at trim codes 0 and 15 (lna_vga bench).

## Bias not settled within six cycles
The first bias_dac bench left 9% of an MSB step and 11% of an LSB step at 30 ns. The
stage-1 bias diode ran at 37 uA (1/gm about 2 kOhm) against about 11 pF of gate DC blocks
and gate capacitance, and the 1.6 kOhm gate resistors fed 5.5 pF each. The diode now runs
at 300 uA (8 units), the gate resistors are 0.8 kOhm and Cb is 3.5 pF: 0.04% and 0.26% left
at 30 ns.

## mu of 1.002 at 0.5 GHz
Below the band the series Co leaves the output nearly open, so |S22| of the differential
two-port approached 1 and mu came within 0.2% of its limit. A 1.5 kOhm rppd from each output
to ground holds |S22| below 0.97 there at a cost of 0.15 dB of gain.

## Source resistors not held at 290 K
The noise bench first held its two source resistors at 290 K with `temp=16.85`. The pad test
in tests/test_noise.py showed that ngspice-45 makes such a resistor noise at 16.85 C plus
TNOM (317 K), so the figure read 0.1 dB high at 27 C. The bench's port resistors are now
noiseless and the measurement adds the source's 4 k T0 R at 290 K; the pad reads
1 + (L - 1) T/290 within 0.05 dB at 27 C and 85 C. The two tests that show the ngspice
behaviour stay in as expected failures.

## Trim range too narrow for the corners
With binary legs of 0.08 B per code, an AC check of the RF path gave 19.5 dB at code 15 at
ss_hot and 18.2 dB at code 0 at ff_cold, so the slow corner could not reach 20 dB. The legs
are now 0.12 B per code (3, 6, 12 and 24 units on a base of 25): 21.1 dB at code 15 at
ss_hot, with the typical corner trimming near code 6. The spread at one code (about 6 dB
from ss_hot to ff_cold) is beyond the plan's +/-2.1 dB, and a wider LSB was chosen over a
segmented DAC; the LSB is 0.4 to 0.7 dB.

## Gain steps of 2.44 dB at ss_hot
The first full `signoff run` gave step_min 2.44 dB at ss_hot and 2.70 dB at ss_cold. The
slow corner trims to code 15, where gm_cas is largest, and its PMOS switches are weakest;
the smallest step was the first one. The switches are now 120, 160 and 400 um (25 to 50% of each leg)
and the second and third resistors shorter; the lna_vga bench then gave 3.10 to 4.28 dB at
ss_hot and 2.80 to 5.06 dB at ff_cold over codes 0 and 15.

## Calibration threshold and mismatch of the first detector
The first detector and comparator were small (4u/0.3u followers, 16u/0.5u comparator pair).
At tt the search ended 1.1 dB above 20 dB because the threshold was set from an estimate,
and over 8 mismatch seeds the trimmed gain spread from 17.2 to 23.2 dB: about 5 mV of
offset sigma against a detection slope of 2.6 mV/dB. The detector now has 75 um2 followers
in weak inversion, 35 um2 sinks and a replica at 1.58 times the followers' current density,
and the comparator an integrating preamplifier with 80 um2 input devices ahead of the latch. With them all eight seeds trimmed within 18.5 to 21.5 dB.

## Bench and tool traps met on the way
- In an ngspice control block `>` is an output redirection, so `let b = v(q3)[n] > 0.6`
  wrote a file and left the vector empty: `gt` is used.
- Vectors made with `let` belong to the current plot and are gone after the next analysis;
  the benches carry values between analyses in `set` variables.
- `tran 5p {tstop}` in a control block is not evaluated: the stop time is written out.
- Icarus 13's `$isunknown` reported X on known one-bit nets; the logic bench tests with
  `(^{...}) === 1'bx`.
- A testbench whose rst_n starts at 0 gives the RTL's flops no negative edge, so they came
  up X; rst_n now starts X and falls at 0.05 ns.
- In the yosys Tcl script `yosys -import` made `rename` clash with Tcl's own; every command
  is prefixed with `yosys`.

## Comparator and detector, found on their block benches
- A plain PMOS-input StrongARM at 0.3 V common mode had 2 to 3 mV of offset sigma: the
  input pair falls into triode during evaluation, so latch mismatch is divided by a gain of
  only 1.5 to 4. The comparator is now a PMOS integrating preamplifier into an NMOS StrongARM.
- A double-tail comparator followed its previous decision (over 10 mV of hysteresis), from
  feedthrough of the rising preamplifier outputs. It was dropped.
- Preamplifier resets of 0.5 to 1 um left dn and dp charged at the next strobe (crowbar
  current, memory). An NMOS latch tail on clk and 2 um resets fixed it.
- The kit draws one length error per instance whatever the width, 0.46 mV a preamplifier
  device; the pair is split into 8 segments a side and the latch inputs into 4.
- The detector first woke 61 mV off at 45 ns: channel charge of the released followers and
  the header's drain step kicked the follower gates, and the replica gate had no matching
  network. A scaled replica gate network and a low-impedance divider brought it under 0.4 mV.
- A divider of one long resistor against one unit gave k = 0.923 instead of 15/16, because
  of contact resistance; the divider is now built from equal units.

## Detector: vref pin, load while off, wake (high-impedance divider)
- A 300 kOhm divider with its ideal decoupling cap in a scratch deck read 2 m for a width:
  `w={wwk}u` with wwk=2 gives metres, and a 2 m clamp leaked 26 uA. Sizes now pass with units.
- Holding det at vdb and rep at vr2 while off let current run from vr2 through the replica,
  the shared drain node and the followers into vdb: 3 mV on vr2 - vdb at ff_hot. Both are
  now held at vdb.
- A one-shot of 5 ns on 2 um clamps left det at 0.42 V at ss_cold, above its 0.29 V working
  level: it woke from above, 4.4 mV off at 45 ns. 8 ns on 4 um clamps.
- The drain node's step at enable kicks the gates through Cgd; on the 10 pF vdb and 6.3 pF
  vr2 decoupling the kick relaxes with tau about 180 ns. det drifts 0.3 mV while the 1 dB step
  is measured, so pd_step_err_pct on det reads 6.8% at tt, 3.1% at ss_hot and 12.0% at
  ff_cold (R7 asks 1%); in det - rep about
  1.7%. 20 pF halves it in a scratch run; removing the kick (drain held high while off, or a
  buffered vref) is the fix still to make.

## Detector's 1 dB step: the enable kick on vdb (review R7)
The step error on det came from the charge the followers' gates take at enable: vdf
rises by vdd - vdb on 60 drain overlaps (+), det falls by its Vgs on the source overlaps
(-), net about +3.7 mV on vdb at tt, which the 2 uA divider (18.4 kOhm, 14 pF with Cd)
lets go with tau 180 ns. Three attempts, in scratch decks of the step alone and then the
peak_det bench (`--corner C --samples 0`), det / det - rep, worse of up and down:
- Drain held at vdd (header always on): the kick turns negative, 2.2% / 1.3% at tt, but
  the followers leak at Vgs = 0 and Vds = 0.7 V into vdb through the clamps while off:
  +0.6 mV on vdb at tt and +21 mV at ff_hot, 151% / 161% at ff_hot. Dropped.
- Dummies of the follower unit on vdb and vr2, source = drain = vax stepped from vdd to
  vref by an NMOS: at ss_hot the NMOS (Vgs 0.48 V) left vax 0.2 V high 90 ns later, a
  slow kick of its own: 7.8% on det at ss_hot.
- The same with a transmission gate (kept): 24 units on vdb, 18 on vr2. tt 0.07% / 0.17%,
  ss_hot 1.09% / 0.18%, ff_cold 1.14% / 0.14%, ff_hot 0.20% / 3.16%, ss_cold 1.31% / 0.76%.
  20 units on vr2 moved det - rep to -1.25% at tt and +1.77% at ff_hot; 25 on vdb gave
  +1.48% at ss_cold and -0.68% at ff_cold. The rest follows the source step (the
  followers' Vgs over corners) and the replica's own kick at ff_hot, which one count
  cannot match at all five corners.
What is left: the overlap cancel brings det within about 1.3% and det - rep within 1% but at
ff_hot. A scratch deck with an ideal low-impedance drive of vdb (k vref) and vr2 (vref)
through 1 kOhm while det_en = 1 gave 0.41% / 0.38% at tt (3 kOhm: 3.9%), so a real
buffer of vref (zero pin current, its offset entering det - rep only as offset / 15)
would need about 1 mS of output conductance into 14 pF, or less decoupling.

## Layout of lna_in (layout/draw.py)
- First cut had the p and n source and cascode-node bands 0.4 to 0.6 um apart and p and n
  units side by side at 0.32 um: extraction gave 94 fF sp-sn and 70 fF xp-xn, which count
  twice for the differential signal. Bands 1.8 um apart and 0.5 um more between p and n
  units brought them to 43 and 31 fF.
- Source and drain straps ran on Metal2 over the whole finger; they now start at the via at
  the far end of the finger, which cut the drain-to-cascode-node coupling.
- The rf bench on Magic's netlist of lna_in (each of 480 fingers a device) had not finished
  its transient after 30 minutes (it takes 12.5 on the schematic). scripts/merge_parallel.py
  merges parallel fingers into m; the top's benches simulate that netlist (`extracted`).
- The lna_in bench first took its bias from bias_dac and coils from ind_q10, schematic
  cells that have no layout, so its row counted as met on the schematic only; it now has an
  ideal bias servo (3 mA a side) and ideal Cb and Ls.

## Trim range, stage bias and switch gates
- The stage currents followed vdd: each bias diode sat at Vds = Vgs (~0.59 V) while the
  input pairs sat at vdd - Vgs(cascode) (0.40 V at 1.08 V, 0.60 V at 1.32 V), and the
  short devices' output conductance turned that into 25% of current and 3.2 dB of gain at
  one code (ss_hot at 1.08 against 1.32 V). Replica cascodes on the bias diodes, a cascode
  gate from two diodes in place of vdd, and longer mirror devices (2u/2u legs, 8u/1u PMOS)
  left about 0.8 dB between ss_hot and ff_cold at equal vdd.
- A linear trim DAC wide enough for the corners stepped 0.9 to 1.2 dB at its low codes
  (gain goes as current to about 1.2 there), over the 0.6 dB that the quantisation budget
  allows. The DAC now keeps steps of 4 to 6% of current: three binary legs on a larger
  base, and an MSB that changes the PMOS diode's size.
- A leg of 25u width mirrored 2.7 times the current of 25 units of 2u from the same gate
  (narrow-width effect): every leg is now built of the reference's unit.
- An NMOS switch passing the pg node (~0.7 V) did not turn on (body effect); the MSB
  switch is a PMOS from the vdd side on a vdda-level copy of t3.
- A chain of three switched mirror stages multiplied each stage's output-conductance
  error and tracked vdd again; it was dropped for the two-stage form.
- With these changes, rf at ff_cold and ss_cold hit the bench's 30-minute limit (one
  core each, about 7 of 8 cores busy); ss_hot took 26 minutes. Whether the vdda buffers'
  edges or the load made the transient slower is not measured yet.

## Drawn lna_in shifted the trim three codes
With the extracted lna_in in the rf bench, Sdd21 before trim at tt rose from 21.4 to
23.0 dB (lower gate resistance of the fingers and less drain loading than the estimate), so
the search ended at code 3 instead of 6 and the fast corners would have run out of range.
The stage mirrors in bias_dac are now 15% smaller (128 and 64 units), which brings the
corners' codes back to the middle.

## rf transient time
One tt rf run took 12.6 minutes. Counting shows the logic's cells are 902 of the about
1,000 MOS in the transient, and 85% of the run is device evaluation. The 8 ps step limit
does not bind: at reltol 1e-4 the step control takes 45,000 time points (10,000 rejected)
for 195 ns. A 16 ps limit gave the same count and the same strobe voltages. reltol 1e-3
halved the points but moved det - rep at the strobes by up to 1 mV (0.2 dB) and turned one
decision round, and 16 ps with reltol 1e-3 ended at another code; trapezoidal integration
at 16 ps rejected 7,400 points. The bench keeps gear, reltol 1e-4 and 8 ps. The comparator
fault now aims at the short strobe bench instead of the whole rf bench at tt, and the
configurations run side by side.

With lna_in and lna_vga drawn, the clean-clone .ci/run took 64 minutes. ngspice-45's KLU
solver (`option klu` in the control block, before the first analysis) gives the same
figures as Sparse: the S-parameter files agree to 1e-9, the transient's last point to
0.4 uV, and every printed rf figure at tt and ss_hot is the same to its last digit. Five rf
runs side by side took 11 to 17 minutes under KLU against 19 to 28 under Sparse (the noise
part left out). KLU has no noise analysis in ngspice-45 ("Noise simulation is not (yet)
supported with 'option KLU'"), and `.option klu` in the netlist survives a `reset`, so the
rf bench sets KLU in its control block and, before the noise run, sets Sparse and resets,
then puts the found code back on the override sources. A reset draws the same mismatch
(three devices' currents in a mos_tt_mismatch deck, seed 3, equal to 1e-10 before and after).
The strobe bench alone: 538 s under KLU against 642 s under Sparse, the same strobe voltages.
The clean-clone .ci/run with both benches on KLU took 57 minutes (64 on Sparse) with the
same figures in every row: still above 30. The 13 rf runs and the strobe bench took 46
minutes on 8 cores and the comparator fault's strobe run 11 minutes after them; why eight
runs side by side each take longer than one beside two others was not measured.

## The logic out of the transistor matrix
The logic's cells (902 of the about 1,000 MOS) set the rf transient's time, so the top's
benches now simulate dryad_ctrl with its logic as events. Three ways were tried:
- ngspice's d_cosim with Icarus, on the cell netlist with the kit's Verilog models in a
  wrapper with one scalar port a pin: the transient ran and put the strobes where the
  transistor cells put them, but the first analysis after it stopped with "This VVP
  simulation has already run and can not be reused". The rf bench's S-parameter and noise
  runs follow the search in the same run, so this could not serve.
- d_cosim with Verilator (ngspice's vlnggen, on the cell netlist flattened with the cells'
  Liberty functions, one input and one output vector): the transient ran, but in the
  operating point after it, and after a `reset`, every output read 0 with trim_ovr and g
  set, so the S-parameter runs would have seen code 0000 and the lowest level.
- XSPICE gates and flip-flops, one per simple gate of the same netlist mapped by yosys from
  the cells' Liberty functions (scripts/gates_ctrl.tcl, scripts/ctrl_mixed.py), between the
  cell netlist's own pin cells on transistors (a sg13g2_buf_1 on each input, the drive
  cells buf_16, buf_4, buf_2 and buf_1 on the outputs). These evaluate in the operating
  points too. ngspice cuts trtol from 7 to 1 when XSPICE devices are present; with that, a
  tt rf run was still in its transient after 12 minutes and was stopped. `set xtrtol=7`
  keeps the 7 that the bench had: the tt rf run took 3.9 minutes alone (build/sim-mx7-tt,
  44,372 time points against 44,044), and every figure that it printed equals the earlier
  tt run's to the last printed digit but two: power 16.276 mW against 16.336 (the logic's
  internal supply current, which the events leave out) and det - rep at the first strobe
  4.076 mV against 4.056. The strobe bench took 130 s against 538 s, the same strobe voltages
  within 0.02 mV. The ctrl bench runs both forms side by side on the same inputs: at tt
  they agree on every figure (row logic_mixed), the mixed form's first strobe comes 67 ps
  earlier and its done 54 ps later, and after done the cells draw 61.4 uW against the pin
  cells' 2.1 uW, so the top's power figure leaves out about 59 uW. The ctrl bench keeps
  ngspice's trtol of 1 for both forms (no xtrtol), so it compares them at the tighter step
  control; the rf and strobe decks run the mixed form at 7.
- The clean-clone .ci/run on commit b5b5d58 then took 978 s (16.3 minutes; 57 before), with
  the same trim codes at five corners, the eight seeds' gains over the same 19.04 to 20.01
  dB, and every other rf figure within 2e-4 of the runs with the logic on transistors.

## Layout of lna_vga (layout/draw.py)
- First DRC run: 412 Metal3 endcap and about 4,000 Via2, Via3 and Via4 width and space
  errors. Via stacks were drawn over regions where other via arrays already lay (a Metal1 to
  Metal3 stack over a ring side that the source straps' Via2 also reached, and the vdd
  band's Metal3 to Metal5 stack running into the trunk's stack), so two unaligned arrays
  overlapped. Ring sides now get Metal1 to Metal2 only (the straps bring Via2), and the
  band's stack stops 0.3 um short of the trunk's.
- The switches' gate bar: the first and last poly contacts were 0.06 um from the bar's ends
  (Cnt.d asks 0.07); the contact row now starts 0.08 in.
- The drain straps ran up to the hold resistor's pad and left a Metal2 notch and sliver
  (M2.a, M2.b); they now end 2.6 um below it, on the inner Metal3 plate.
- The lna_vga bench read the cascode current as @n.xvga.xm4p..., a device name that the
  extracted netlist renumbers, so the bench failed once lna_vga was drawn; it now reads
  zero-volt probes in the drain feeds.
- Steps lost to the layout: the block-alone step bench gives step_min 2.85 dB at ss_cold
  and 2.88 dB at ss_hot on the extracted netlist, against 3.32 and 3.48 dB on the schematic
  (all rows met, 0.05 dB of margin). The legs' estimated wire resistance (2.8, 2.1 and
  1.9 ohm, capacitance-only extraction leaves it out) takes another 0.16 to 0.17 dB off
  step_min at the slow corners on the schematic, which would put the drawn block about
  0.1 dB under 2.8 dB.
- In the whole top (levels bench, both stages extracted) the top step, set by leg 0, fell
  to 2.44 dB at ss_hot and 2.46 dB at ss_cold (band minimum, code 13), under the 2.8 dB
  row; the other two steps kept 3.1 dB or more. The drawn block's wiring (1.19 pF in its
  extraction) is the difference from the schematic; which part of it was not isolated. Leg 0 is now
  about 20% stronger (PMOS 145u in 29 fingers, rppd 9.5u/0.6u): scratch runs of the levels
  bench with leg 0 scaled 1.15 to 1.5 put the top step at ss_hot code 13 between 2.77 and
  3.11 dB, and at ff_cold code 2 between 4.94 and 5.94 dB, against the 5.2 dB row; a
  larger PMOS with more resistor (less of the leg in Ron) did not narrow that spread and
  cost 0.5 dB of top gain. The chosen size leaves about 0.1 dB each side at the codes the
  corners trim to.

## Bias settling after a trim step
The bias_dac bench, rerun after the DAC was rebuilt, left 30% of an MSB step and 4.6% of
an LSB step after the six settling cycles at tt (the review asks 1%): the PMOS diode pg
drives the gates of 233 units of 8u/1u (about 12 pF) from 28 to 41 diode units. Shortening
those PMOS to 0.5u left 11.7% and 0.65% at tt, 17.2% and 1.6% at ss_hot, 7.5% and 0.16% at
ff_cold; 0.35u left 8.3% and 0.2% at tt. A third try doubled the diode and its NMOS legs
(same density, so the same stage currents) to halve pg's time constant: the MSB step got
worse, 17.3% (LSB 0.83%). Probing the MSB step (0111 to 1000 at 20 ns, tt) shows the
stage-1 current first falling from 3.65 to 3.50 mA by 25 ns, with pg rising 3 mV, before it
climbs to 3.81 mA: the three legs leaving and the 13 diode units leaving do not cancel in
the first nanoseconds, and the lna_in gate network (vb1 through 0.8 kOhm into about 4 pF)
adds its own 3 ns. The lengths are 0.5u; the MSB step stays open (signoff/pending,
review-R7), with the three tries above as its record.

## Top step tilted across the band (Miller load on stage 1's tank)
With the legs' drawn metal counted, the adjacent-level steps at trim codes 2 to 13 (levels
bench, five corners) spanned 2.85 to 5.06 dB, against the 2.8 to 5.2 dB rows. Printing each
step at 4.2, 4.5 and 4.8 GHz showed the top step (leg 0 against the cascode alone) falling
by 0.6 to 0.7 dB across the band at every corner, while the bottom step moved 0.1 dB. Adding
0.2 pF at the cascode node lowered the top step by 0.6 dB but left its tilt, so the node's
own capacitance was not the cause. Turning leg 0 on lowers the cascode node's impedance,
which lowers the Miller part of stage 2's input capacitance (its Cgd times one plus the gain
to x) by about 15 fF; stage 1's tank (Ld1 with about 0.35 pF, loaded Q near 3) then moves up
by about 1%, which is 0.35 dB at each band edge. Cross-coupled MIM capacitors of about the
pair's Cgd (6u x 6u, from each gate to the opposite cascode node) hold stage 2's input
capacitance whatever the level: in scratch runs the middle step went flat (4.20 to 4.26 dB
across the band at tt, 26 fF left 0.15 dB of tilt, 55 fF none) and the top step's tilt fell
to 0.3 to 0.5 dB, with 0.15 dB more top gain. A larger leg-0 switch with a longer rppd (290u
against 145u, Ron about 20% of the leg instead of 40%) narrowed the top step's spread over
corners at 4.5 GHz from 1.58 to 1.28 dB. With both, and legs re-balanced (rppd 9.5u/0.72u,
13.33u/0.54u, 24u/0.5u; PMOS 290u, 320u, 400u) the scratch levels runs with 0.8 ohm of metal a leg
gave 3.26 to 4.81 dB at five corners and codes 2 to 13 (build/sim-lvd-g, schematic legs
on the old extracted block); the tt rf run with them (build/sim-rf-g) kept mu at 1.113 and
Sdd11 at -9.49 dB.

The drawn block did not keep that. On the redrawn lna_vga (legs as above, the two 6u x 6u
MIMs drawn below the pair) with draw.py's estimate in series (0.60, 0.54, 0.45 ohm a leg,
0.38 ohm a side's x strap), the levels bench gave 2.91 dB at ss_hot, code 2: the top step
was 3.51, 3.23 and 2.91 dB at 4.2, 4.5 and 4.8 GHz, the same 0.6 dB tilt as before the
neutralisation. Changing the two MIMs in the extracted netlist (0.5u, 6u, 8u, 10u a side)
moved the top step at 4.8 GHz from 2.54 to 2.91, 3.03 and 3.00 dB and its tilt from 0.56 to
0.60, 0.85 and 1.32 dB: drawn, the MIMs raise the top step but do not flatten it, so the
scratch result had come from the old block's parasitics. Fix: leg 0 made about 7% stronger
(rppd 9.5u/0.64u instead of 0.72u, tried 0.66u and 0.62u in the extracted netlist at ss_hot
and ff_hot: 3.10 / 4.71 and 3.23 / 4.86 dB least / greatest step), which centres the top step
between the rows: the levels bench on the redrawn block then gave 3.16 dB (ss_hot) to 4.79 dB
(ff_hot) at five corners and codes 2 to 13 (project rows steps_codes_min and _max). The
tilt stays; its cause in the drawn block is not isolated.

## Gate straps loaded the input match
lna_in's gate lines were Metal1 fed from one end (41.8 ohm end to end, about 7 ohm a side
lumped). Strapped on TopMetal1 / TopMetal2 and fed from the centre with 12 (gp) and 16 (gn)
taps a line, the estimate fell to 0.49 / 1.05 ohm, but the extracted gates carried 135 and
147 fF of wiring against 78 and 81 fF before (taps, and the straps over the rows' s and x
bands), and the tt rf run gave Sdd11 -8.54 dB (-9.32 before) and a top gain 0.44 dB lower at
a fixed code (levels deck at code 9: 20.50 against 20.94 dB with the old lna_in). Fewer taps
(rf at tt, scratch copies): 4 / 4 taps, 1.39 / 3.76 ohm, Sdd11 -9.53 dB, NF 2.890 dB; 8 / 8,
-8.90 dB, 2.868 dB; 12 / 16, -8.54 dB, 2.878 dB. The taps' capacitance costs the match more
than their resistance costs noise. Fix: 4 taps a line on gp and 8 on gn (1.39 / 1.94 ohm);
the straps' own coupling (most of the 0.44 dB) stays, and the search trims it out.

## Trim range spent at resistor corners opposite to the MOS corner
With stage 1 and stage 2 biased from the iref pin alone, the rf bench on the extracted core
at ss, 1.08 V, 85 C with res, cap and hbt at bcs ended at code 15 with sat = 1, and at ff,
1.32 V, -20 C with them at wcs at code 0 with sat = 1: stage 1's gain goes as its gm times
its rppd load (Rq1) and the output's rppd, the trim moves only current, and the locked
corners pair slow MOS with high poly, which hid it. Three tries, each with rf on the
extracted core (signoff/range.toml corners; ss_hot_rlo and ff_cold_rhi are the opposite
pairings):
1. Stage 1 fed from a beta-multiplier reference on rppd (K = 4, about 10 uA at tt, its
   current going as 1/R and rising with temperature) through its own copy of the trim
   (57 uA into a copy of the iref diode), stage 2 on iref: codes 15 with sat = 1
   (ss_hot_rlo), 13 (ss_hot), 6 (ff_cold), 5 (ff_cold_rhi). The poly's effect fell to 0.5 dB
   at code 8 between the pairings (1.5 to 2 dB before), but the range sat high, and the
   search trips about 1 dB higher in Sdd21 hot than cold (detector law and comparator trip).
2. Half of stage 2 on the reference as well (32 + 32 units) and a 62 uA copy: ss_hot_rlo
   still ended at 15 with sat = 1. Its Sdd21 flattened at 20.9 to 21.05 dB over codes 12 to
   15: at 1.08 V stage 2's input device sat at 0.19 V drain-source against 0.26 V of Vdsat
   (vcas clamped at 1.06 V), so more current bought no gain.
3. Stage 1's mirror 160 units instead of 128 (it kept 0.3 V against 0.22 V of Vdsat), stage 2
   24 units on iref and 32 on the reference, a 68 uA copy: codes 10 (ss_hot), 5 (ff_cold),
   10 (ss_hot_rlo), 6 (ff_cold_rhi), 6 (tt), none saturated; ss_hot_rlo reaches 21.49 dB at
   code 15. It cost power: stage 1 drew about 4.8 mA a side at tt
   code 6 (architecture.md budgets 3 mA), the supply 19.74 mW at tt (16.28 mW before), the
   largest step between codes 2 and 13 grew from 0.60 to 0.70 dB (code 8 to 9, where each
   leg starts working against 28 diode units instead of 41), and the five-corner rf then
   showed the drift and headroom faults of the notes below, which led to the design now.

## Beta-multiplier reference stuck at zero current after a supply ramp (ss_cold)
The reference's first start-up fed xmca's diode from one PMOS. A ramp of vdda and iref from
0 to 1.08 V in 1 us at ss_cold ended with the cascode gate ng at 76 mV and no current in Rs:
xmcc takes its gate from ng, which only the loop's own PMOS feeds, so xmcb's drain stayed
open however hard na was pulled up. The other six corners happened to start. Fix: a second
start-up PMOS (xmsg) from st into ng; the bias_dac bench's power-up run now starts at every
corner (project row ref_startup).

## Power-up run crawled at ss_cold under gear integration
The bias_dac bench's power-up transient at ss_cold took 0.3 ps steps while vdda crossed 0.2
to 0.4 V (every device below threshold, with the stage loads and coils attached) and had not
reached 0.4 us after ten minutes; reltol = 1e-3 ran it in 28 s, rshunt did not help. Fix:
that one transient runs with method = trap (2 s; its end values match the DC run to 1e-4).

## Gain after the search left the window at ff_hot read at -20 C
With 32 of stage 2's 56 mirror units on the reference, the five-corner rf and the drift bench
(search at the corner's temperature, Sdd21 at the found code at the other end of -20 to
85 C) gave +1.01 dB (ss_cold), -1.14 (ss_hot), +1.50 (ff_cold) and -1.63 dB (ff_hot): ff_hot's
search at 85 C read 18.44 dB at -20 C. Cause: the reference rises with temperature, and with
both stages largely on it the gain at a fixed code rose with temperature instead of falling.
With stage 1 alone on it (first attempt above) the drift had been -0.49 to +0.69 dB, with
none of the stages on it -2.25 to +2.40 dB. Fix: 16 of stage 2's 53 units on the reference
(30%), below.

## Stage 2's input device out of saturation at 1.08 V, hot, low poly
At ss, 1.08 V, 85 C with low poly the search landed at code 10 with stage 2's input device
7 mV over Vdsat and its replica 14 mV under (-50 and -67 mV at code 15), and codes 13 to 15
added 0.10 dB (operating point at 1.08 V on the extracted stages). Causes: 32 of 56 units on
a reference that runs 1.47 times its tt current there; the replica's cascode in 1.6 um
fingers against the stage cascode's 2 um (the narrow fingers' higher threshold held the
replica's drain 21 mV lower); vcas clamped 21 mV under vdd by a 1:1 PMOS in triode. Fix:
16 of 53 units on the reference and 37 on iref, stage 1's mirror 136, the replica cascode
4u in 2 um fingers, the vcas PMOS at twice its diode (100 uA, 11 mV under vdd): stage 2 keeps
36 mV at that corner's found code 11 (replica 45 mV, stage 1 79 mV).

## Less of stage 2 on the reference: the hot, low-poly corner ran out of codes again
With 12 of 56 stage-2 units on the reference the drift at a fixed code was within 0.2 dB, but
at ss, 1.08 V, 85 C with low poly Sdd21 reached only 21.02 dB at code 15 and the search would
land at about 14 (range bench). Cause: there only the reference rises, so the part of stage 2
on iref lost the gain it had. Fix: 16 units on the reference, a larger copy into ir1 (xmco
28), and the vcas and replica changes above that let stage 2 reach that gain in saturation.

## Finer LSB with t3 at 42/29: the MSB step grew instead
A base of 37 units (LSB 5.4%) with t3 taking 13 of 42 diode units out stepped 0.71 dB from
code 7 to 8 at ff, 1.32 V, -20 C with high poly (range bench). Cause: the step at t3 carries
about 1% more current than its nominal ratio, since the diode runs denser after t3. Fix: a
base of 40 (LSB 5%) and t3 taking 12 of 42 out (x 1.4): at most 0.57 dB between adjacent codes
2 to 13 at seven corners.

## More of the gain on stage 1: less gain per mA
Moving 12 units from stage 2 to stage 1 (stage 1's mirror 156, stage 2 47 units) lowered
Sdd21 at every corner, by 0.4 dB at the hot, low-poly corner's top codes, where the search
would have reached code 14 (range bench). Cause: stage 2 gives more gain per mA than stage 1;
only its headroom at 1.08 V limits it. Fix: the other way, as far as stage 2's margin allows
(stage 1 136, stage 2 53).

## Current density in lna_in's drawn paths, and what widening them cost
Stage 1 at 4.8 mA a side at tt and about 8.3 mA where the hot, slow corners' searches land
ran through x joins of one 0.8 um Metal4 strip with 2 Via3 cuts at each end (0.8 mA in the
kit's LEF, against half a side, 2.4 mA at tt) and Metal3 bands of 0.6 um (x), 1.4 um (d) and
1.6 um (s). First fix: joins 2.6 um on Metal4 and Metal5 with 20 cuts a via level, every x
and d band strapped on Metal4 and Metal5, x bands widened to 0.9 to 1.0 um (1.4 um apart),
s bands to 2.2 um. The five-corner rf then landed one to three codes higher (ss_hot code 13,
tt 8): at tt and code 8 Sdd21 fell from 20.77 to 20.03 dB, and to 18.83 dB at 4.8 GHz (levels
deck). The extraction showed 33 fF more between xn and xp and 18 to 22 fF more on each
drain. Fix: the x bands back to 1.8 um apart (0.72 and 0.8 um wide, still on three metals),
the d bands strapped on Metal4 alone (5.6 mA against 4.25), and Ld1 3.4 nH instead of 3.5 to
retune stage 1's tank: 20.46 dB at code 8, 19.59 dB at 4.8 GHz. layout/draw.py prints each
path against its rating at 8.5 mA a side and stops when one is over.

## Gain drift after the search, and a reference that follows temperature
The search sets the code once, at the power-up's temperature. With both stages on the 50 uA
iref, the drift bench (search at the corner's temperature, Sdd21 at 4.5 GHz at the found code
at the other end of -20 to 85 C; extracted stages, schematic bias) gave -2.25 dB (ss_cold,
17.66 dB at 85 C), +2.34 dB (ss_hot, 23.19 dB at -20 C), -2.39 dB (ff_cold, 17.32 dB) and
+2.40 dB (ff_hot, 22.56 dB): every crossing left 18.5 to 21.5 dB, the gain at a fixed code
falling 0.012 dB per degree near -20 C and 0.029 near 85 C. Cause: gm at a fixed current falls
with temperature, and stage 1's gain goes as gm times an rppd load. A share of the bias that
follows temperature was tried three times, on the beta-multiplier reference of the trim
range work (its current rises with temperature and goes as 1/R):
1. Stage 1 on it, stage 2 on iref: -0.49 / +0.66 / -0.63 / +0.69 dB, all inside the window
   (19.16 to 21.42 dB over the range), but the trim range ran out at ss with low poly.
2. Stage 1 and 32 of stage 2's 56 units on it: +1.01 / -1.14 / +1.50 / -1.63 dB; ff_hot's
   search read 18.44 dB at -20 C (over-compensated, see "Gain after the search left the
   window").
3. Stage 1 and 16 of stage 2's 53 units on it (the design now): +0.27 (ss_cold), -0.19
   (ss_hot), +0.69 (ff_cold) and -0.69 dB (ff_hot); on the 5 C grid every crossing stays in
   19.55 to 20.65 dB (drift bench, build/fin-drift).

## The logic's clock ran on after done
The search's flip-flops ran on the free 200 MHz clock after done as well, and its 21st to
24th harmonics fall in the band. Fix: an enable flip-flop on the falling edge of clk (set
while rst_n is low, then ~done) ANDed with clk; every other flip-flop runs on the gated
clock, and rst_n low starts it again. The ctrl bench's supply after done fell to 5.0 to
9.4 uW (ss_cold, tt, ff_hot; 49 to 81 uW before). In the synthesised netlist that the benches
simulate the gate (a nor2_1 on the inverted enable) drives the 16 clock pins unbuffered, so
the cells' first strobe now comes 0.28 to 1.02 ns after the XSPICE form's (ff_hot to ss_cold);
the routed layout has a clock tree there instead.

## The drive cells through the OpenROAD flow
Timing-driven global placement (remove_buffers) took out 9 of the 12 drive cells of
rtl/dryad_ctrl_drive.v: done, sat, cmp_clk and trim were driven straight from their flip-flops,
and sh and det_en were buffered anew. Holding them with set_dont_touch from the floorplan on
stopped repair_design with RSZ-3006, because it splits cmp_clk_core (fanout 9 against
Liberty's limit of 8) and one of the loads was held. Fix: GPL_TIMING_DRIVEN = 0,
DONT_BUFFER_PORTS = 1 and set_dont_touch after repair_design (POST_RESIZE_TCL,
flow/keep_drive.tcl). All 12 are in 6_final.v; a buf_1 splits the fanout ahead of
cmp_clk_drive and det_en_drive.

## Output budget against the gated clock's tree
A first constraint file asked every output to change within 1.5 ns of clk, which gave
-0.61 ns on sh at the slow corner: the gated clock's tree takes 0.8 ns and buf_16 into 1 pF
another 0.4 ns. cmp_clk keeps 2.0 ns, because cmp's input budget counts on it. The levels
(trim, sh, det_en, done, sat) settle over 3 to 6 cycles and get one cycle.

## Stage 2's drive in the model left out the source on stage 1's input
The Norton drive at stage 1's drains used a bare y22, which put the large-signal cascade's
small-signal gain 0.85 dB high (20.78 against 19.93 dB at tt). Fix: y22 - y12 y21 / (y11 +
Y_source); the two now agree within 0.02 dB.

## Input compression from DC sweeps read about 3 dB low
Stage 2's DC sweep compressed at a 0.28 V gate swing, giving P1dB = -20.4 dBm at tt, while the
top on transistors (a scratch transient at code 7) gained +0.13 dB at -20.35 dBm. At 4.5 GHz
the cascode node is held by its capacitance (the off legs), so the DC curve overstates the
compression. Fix: a large-signal sweep of each stage at 4.5 GHz in the model bench, which gives
-16.8 dBm at tt (the scratch transient: -0.55 dB at -18 dBm, the model -0.72 dB).

## The model's large-signal deck did not find its operating point
With 14 stage copies on one bias_dac the transient's operating point failed at vb1. Fix: vb1,
vb2 and vcas on sources at bias_dac's operating point for the code, read from the bench's own
DC run.
## The search's transient damped the calibration tone
At ss_hot, code 11, a -40 dBm tone read 20.02 dB at the outputs in gear with the rf bench's
8 ps step ceiling against 20.46 dB AC Sdd21: gear's numerical damping at 36 points a period
took 0.4 dB off the tone that the search detects, and the threshold had been centred on that
damped gain. The tone bench (benches/tone.sp, code 1000, -40 dBm, 4.5 GHz fundamental
against AC Sdd21) tried, at tt unless named, each as (error, time alone): gear 8 ps -0.150 dB,
50 s; gear 4 ps -0.022 dB, 55 s; gear 2 ps +0.004 dB, 93 s; trapezoidal 8 ps -0.003 dB, 35 s;
trapezoidal 4 ps +0.006 dB, 42 s; trapezoidal 2 ps +0.009 dB, 55 s. Trapezoidal at 8 ps at the
five corners: tt -0.003, ss_cold -0.023, ss_hot -0.062 (outside 0.05 dB), ff_cold +0.009,
ff_hot -0.000 dB. At ss_hot the residual did not shrink with a finer step (trapezoidal 2 ps
-0.017, 1 ps -0.014 dB; gear 1 ps -0.017 dB; a -50 dBm tone -0.019 dB), so it is the tone
bench's own read of the fundamental, not the integration. Fix: trapezoidal with a 4 ps
ceiling, in one file (benches/tone_tran.inc) that every transient carrying the tone includes
(rf, strobe, drift, and the new benches); row tone_tran at five corners: tt +0.0062, ss_cold
-0.0055, ss_hot -0.0255, ff_cold +0.0105, ff_hot +0.0009 dB (tone runs of commit e3625ab).
## The comparator's strobe kicked the hold nodes
Each strobe moved det and rep by 16 to 63 mV and det - rep by 0.1 to 4.9 mV within 0.5 ns
(kick bench at tt before the change: kick_mv 2.34 mV, det itself 57.4 mV): the preamp pair's
gate and channel charge went straight onto the two hold nodes, which are driven unlike each
other (det a peak-holding follower, rep a replica), so equal charge gave unequal voltage. Fix:
the preamp's gates sit on two equal 2 pF sampling caps behind NMOS switches that open before
the preamp's tail turns on and close about 1 ns after it is reset; the pair's charge lands
common mode on the isolated caps. A first cut with 0.5 pF caps and 1 um switches kept only 0.4
of the signal (the floating gates followed the tail up by 0.2 to 0.3 V) and gave no decision
within the 2.4 ns strobe that the comparator's own benches then used at vcm 0.45 V; 2 pF caps
and 4 um switches keep about 3/4. The strongarm and strongarm_check benches now strobe as the
top does (5 ns high, one 200 MHz period; ctrl bench at tt: 4.92 ns). kick.sp first did not save
v(vdd), so its vdd/2 threshold could not be computed.
## vdb and vr2 matched on their capacitors only
vr2's capacitor had been scaled 19/30 of vdb's but not its resistance, and in reset det and rep
are held on vdb, which adds their 2 x 2.45 pF to it: vdb relaxed with 416 ns and vr2 with 184 ns
after a step of vref (scratch fit at tt), so det - rep after power-up carried the difference of
two exponentials. Fix: the tap to vr2 is 40.6 kOhm (rppd l = 156 um, was 17.4 kOhm): 399 and
409 ns in reset. With the detector on, vr2 is now the slower (410 against 294 ns); one tap cannot
match both states. The slower vr2 then undid the enable-kick cancel (det - rep 0.55 mV high,
step error on det - rep 1.2%); 15 dummies on vr2 in place of 18 restore it (peak_det bench at
tt: step errors 0.006% / 0.002%).
## A power-up run at the search's integration setting would not finish
ngspice holds one step ceiling for a whole transient, and the search needs 4 ps: a ramp of 1 us
and a hold of 1.7 us of the whole top at 4 ps ran over 27 CPU-minutes at tt without reaching
done (a 20 ps ceiling before release does not exist in one run). Fix: the power-up bench
restarts: one deck runs the ramp and hold with a coarse ceiling and writes every node's
voltage, a second starts from them (.ic) and runs the search at the search's setting.
## The model's search missed the detected level
The model searched on the small-signal gain alone. At the -30 dBm tone stage 2 expands by up to
0.25 dB and the detector reads the real output, harmonics included, 0.06 to 0.16 dB above its
pure-tone law, so at ss_cold the model kept a bit that the transistors cleared (code 10 against
9). Fix: the model's search adds the gain part from its large-signal sweeps and the detector
part from a deck that drives stage 2's output network and peak_det with the tone (model
bench, model_det_tone). The bench had also found the comparator's preamp by its gate on inp;
with the sampling switches it follows the switch to the gate.
## Power-up reset hold estimated from a step response
The first hold, 1.65 us, came from vdb's and vr2's time constants after a step of vref alone at
full supply. In a whole power-up (the powerup bench: vdda, vddd, iref and vref ramped from 0 V
in 1 us) vdb lagged more, like about 0.51 us at tt and slower at ss_cold, so after a 2.0 us hold
vdb - vr2 still stood at -2.4 mV (tt) and -4.7 mV (ss_cold) at the release, det - rep read low,
and ss_cold searched two codes high (vref 0.608 V runs of the powerup bench). The time
constants had been measured before the comparator's sampling caps (2 x 2 pF, tracking det and
rep, which the reset holds on vdb) were in the netlist; whether they make the difference was
not run apart. A 3.0 us hold left ss_cold one code high (vdb - vr2 -1.5 mV); the bench and the
datasheet take 4.0 us. The bench's ramp deck first ran at the configuration's reltol 1e-4 with
the clock running and a 50 ps ceiling: 17 minutes to reach 1.19 us at tt. It runs at reltol 1e-3
(vdb and vb1 at 1.19 us within 10 nV of the 1e-4 run), clk held low and a 500 ps ceiling; KLU
cannot take the restart's .ic on this top, so the restart deck runs on Sparse.
## peak_det drawn: a MIM over the kit's largest, ties too far, unnamed mirrored nets
The vdb decoupling as one 81.6 um MIM (6,659 um2) broke the kit's largest MIM (MIM.g, 5,625
um2); it is two 81.6 x 40.8 um MIMs (m=2, the same area). The follower array, 83 um wide, left
n+ active over 20 um from a substrate tie (LU.b): tie stripes between the rows. grp and grn
mirror each other, so the extraction left them unnamed, scripts/wire_series.py failed ("no
listed pin is on grn") and the replica units lost rfmode=1: net names on their bands. gp and gn
side by side coupled 27 fF (a differential load on the gates): the bands run gp, grp, grn, gn,
1.2 um apart (4.3 fF). Widening gn's exit towards its group shorted it to grn's extension (LVS):
it widens away from the group. Smaller: Via2 overlaps where the vax straps met (V2.a/b), TopMetal1
notches entering a MIM plate at a corner (TM1.a/b), band groups with no gap (M2.b), a 0.6 um
tie stripe with no contacts (LU.d1, now 0.72 um).
## strongarm drawn: tracks assigned first-free, clocks beside one side, the SR latch far out
The first cut decided +-1 mV the wrong way at every corner: tracks went to the first free
place, so dn ran beside sn (12.7 fF) while dp ran beside vdd, and the drains' common rise
kicked the floating gates unequally. Fix: supply shield tracks round each signal pair, the
mirrored half of each array, and every strap of a pair reaching its deeper track. Then the
offset read -0.66 mV at tt and about -1.25 mV at ff_hot: x1 and on had up to 0.5 fF more than
x2 and op to trk, clkb and clkl (single clock columns beside one side, clock inverters next to
the outer pair); mirrored clock and tail columns, shields in every channel and 3 um between the
pairs and the rows' ends fixed it. The decision took 2.14 ns against 1.20 ns on the schematic
(tt): the SR latch's halves sat at the rows' far ends (39 fF on qs and qb); a fourth row holds
the output inverter, SR latch and buffers on the axis (1.78 ns). The row's own bench first
strobed every 10 ns, which left the sampling caps 4 ns to track and +1 mV decided wrong at
ss_cold; it strobes 35 ns apart, as the top does.
## The package: ngspice's gnd, and the common mode through the ground bondwire
The first package bench put the ground bondwire between gnd and the board, but ngspice takes
every net named gnd as node 0, inside every subcircuit too, so the wire was shorted. The bench
keeps the chip's ground as node 0 and puts the board's ground (gnd_b) at the far end of the
wire, with every port, source and load on gnd_b. With that, the common mode oscillates at 4.1
to 4.3 GHz at every corner (package bench, build/supply/all: mu_cc -0.53 to -0.63, 25 to 97 mV
p-p on the chip's vdda); the decoupling is not the cause (docs/attempts/pkg-1.md to pkg-3.md).
## strongarm bench: the decision-time input changed 1 ns before the strobe
benches/strongarm.sp's second part flipped its +-1 mV input at 11, 21, ... ns, 1 ns before each
strobe, so the sampling caps tracked the new sign for 1 ns of their 5 ns window. Fix: the sign
flips 0.4 ns after each strobe ends (7.5, 17.5, ... ns), as benches/strongarm_tdec.sp does.
At tt on the extracted comparator sa_tdec_ps moved from 1705 to 1693 ps and sa_tdec_cm045_ps
from 1855 to 1834 ps (`signoff sim signoff/dryad_step.toml strongarm --corner tt`, before and
after, 2026-12-25).
## strongarm: the latch inputs drawn as two fingers, written as one
layout/strongarm.py draws each latch-input segment (4u/0.5u) as two fingers with the drain
between two sources; spice/strongarm.spice wrote them with one. LVS matched either way (the
extraction merges the fingers), but the schematic's drain and source areas were not the
drawn ones. Fix: ng=2 on Xli11..Xli24; LVS still matches (`signoff run signoff/strongarm.toml
--only lvs`, 68 devices).
## peak_det's one-shot drawn: det left high at ss_cold, the search off by four codes
The first whole run with peak_det and strongarm extracted (`make signoff` on commit 78d3fc6
with this list's earlier fixes) trimmed ss_cold to code 7 and 18.21 dB (row gain_cal, 18.5 to
21.5): at the first strobe det - rep read +6.85 mV where the gain, 1.3 dB under the threshold,
wants about -6.7 mV. The kick bench at ss_cold showed it on the detector alone: the quiet
copy's det - rep 50 ns after det_en was +5.0 mV (+4.9 with strongarm's schematic, +1.3 with
peak_det's), and det and rep were 100 mV over their level at 20 ns and still falling at 60 ns
(a wave dump of the kick bench, det and rep through the 20 uA sinks). Cause: the one-shot's
net wk ran on a Metal3 band 0.5 um from det_en_b's across the whole array (10.7 fF), and
det_en_b falls as det_en rises, so with its 17 fF to ground the drawn wk took about a tenth
off the pulse, and the clamps, with no margin at ss_cold, no longer pulled det and rep below
their level. Fix: 1.5 um between the two bands (3.7 fF; at 2 um and at 3 um wk ran into ground somewhere in the drawing,
which LVS caught) and Ck 16.5 um (0.41 pF) instead of 14.1 um, in the schematic and the
layout. With the gap alone the quiet det - rep at ss_cold was +2.70 mV.
## The model's comparator-offset deck read q before the drawn comparator decided
With strongarm extracted, the model bench stopped at ss_cold and ss_hot ("q is 1 at -5 mV and
1 at +5 mV"; clean-clone CI on cd5d323): its offset deck strobed 2.4 ns high and read q at
4.5 ns, 2.5 ns after the edge, while the drawn comparator decides in 2.57 (ss_cold) and 2.69 ns
(ss_hot) (strongarm_tdec). Fix: the deck strobes 5 ns high, as the top's cmp_clk, and reads q
at 8 ns, after the strobe has fallen and the SR latch holds the decision.
## lna_in and lna_vga: the dummies' Metal1 block beside the gate lines (M1.e)
Each dummy unit's Metal1 block (1.28 um wide) ran the strips' whole 2 um, so its ends came
0.18 um from the row's 0.4 um Metal1 gate lines: M1.b (0.18) held, M1.e (0.22 beside a line
wider than 0.3 um over a run of more than 1 um) did not, five places in lna_in and three in
lna_vga. signoff's drc passed both, since the kit's deck does not report two wide lines side
by side (scripts/wide_space.py). Fix: the block covers 0.2 to 1.8 um of the strips, 0.38 um
from the gate lines, with only the 0.16 um strips' ends at 0.18 um; `make wide-space`, run by
`make check`, holds the rule on the four drawn blocks.
## The powerup bench's ramp deck at ss_cold
In the clean-clone CI on f5f2c4a the powerup bench at ss_cold had not finished after its 30
minutes, and row powerup_code had no value there. Outside CI (`signoff sim
signoff/dryad_step.toml powerup --corner ss_cold --samples 0`, f5f2c4a and dc9eda3 side by
side, two threads each) it finished in 29 minutes on f5f2c4a (codes 11 and 11; the ramp deck A
1,331 s) and had not finished after 30 on dc9eda3. A copy of deck A with `rusage` took 236,601
accepted and 107,518 rejected steps, from 2 us on about 14 ps each, while vb2 stayed within
1 nV. Over 2.10 to 2.15 us (every node saved) the nodes that went back and forth most were the
PSP model's internal nodes of lna_vga's input pair (Xm6 and Xm7, gates ip and in), by about
2 nV, and det, rep and the detector's followers drifted 3.6 to 4.2 mV one way; which of these
holds the step down was not found. Beside the rest of `signoff run` the settled-start deck (C)
took 13 minutes against 7 outside it. Change: the bench's time-out is 75 minutes; the deck's
integration is unchanged, so the bench still takes about half an hour there by itself; in the
clean-clone CI on 5b7fd74 it took 2,239 s (the ramp deck 1,761 s; codes 11 and 11).
