# dryad-step

dryad-step is a differential variable-gain low-noise amplifier for the 4.2 to 4.8 GHz
impulse-radio UWB band on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It
has 20 dB of top gain and four gain levels about 4 dB apart, set by a 2-bit code. The steps
come from PMOS switches that shunt signal current off the second stage's cascode node
through AC-coupled legs, so the cascode's DC current is the same at every level. At
power-up a 4-bit successive-approximation search over a bias trim DAC, clocked at 200 MHz,
sets the bias so that the top level gives 20 dB at 4.5 GHz whatever the corner.

The circuits are hand-written SPICE on the kit's devices, the control logic is
SystemVerilog synthesised to the kit's standard cells, and the measurements are Python.

## Block diagram

```
           Lg     Cb        lna_in          Ld1   Cc         lna_vga          Ld2   Co
rfin_p/n --UU--||--+-- cascode pair --+--UU--||--+-- cascode pair --+--UU--||--+-- rfout_p/n
 (bondwire)        |   Ls to gnd      |          |  x: 3 shunt legs |          |   (50 ohm)
                   |                  |          |  Cs-Rleg-PMOS    |          |
        iref --> bias_dac --vb1-------+   vb2----+  gates sh[2:0]   |     peak_det (det, rep)
                  ^ trim[3:0]   ^ det_en          ^                 |          |  ^ vref
                  |             |                 |                 |     strongarm -- cmp
clk rst_n g[1:0] trim_ovr trim_in[3:0] --> dryad_ctrl (sg13g2 cells) --> done sat q[3:0]
```

| block | file | what it is |
|---|---|---|
| lna_in | spice/lna_in.spice, layout/draw.py | inductively degenerated pseudo-differential cascode; Lg, Ls and Ld1 outside; drawn |
| lna_vga | spice/lna_vga.spice, layout/draw.py | differential cascode with three AC-coupled PMOS shunt legs a side at the cascode node; drawn |
| bias_dac | spice/bias_dac.spice | iref mirror and a beta-multiplier reference on rppd, each with a 4-bit trim (three binary legs and an MSB that scales the mirror); replica-cascode stage bias (stage 1 from the reference, stage 2 from both), cascode gate bias, detector current |
| peak_det | spice/peak_det.spice | source-follower peak detector with a matched replica follower at vref |
| strongarm | spice/strongarm.spice | StrongARM latch with an SR output latch |
| sh_buf | spice/sh_buf.spice | the shunt switches' gate drivers on vdda |
| ind_q10 | spice/ind_q10.spice | lumped coil model, Q = 10 at 4.5 GHz |
| dryad_ctrl | rtl/dryad_ctrl.sv | reset synchroniser, SAR search, gain decoder, trim override, status |
| dryad_step | spice/dryad_step.spice | the top: blocks, coils, MIM capacitors and the logic's cell netlist |

## Results

The figures come from the clean-clone `.ci/run` of 2026-12-24 on commit b5b5d58 (exit 0 in
16.3 minutes on 8 cores): its `signoff run signoff/dryad_step.toml`, whose per-row values
are in build/signoff/dryad_step/spec/values.csv after `make check`. In it lna_in and
lna_vga are their extracted layouts (Magic, capacitance only, parallel fingers merged by
`make extracted`) and every other block is its schematic with estimated wire loads. The
logic is dryad_ctrl's synthesised netlist with its pin cells on transistors (a buffer on
each input; on the outputs the drive cells that the netlist has, buf_16 on the switch
gates) and the logic between them as XSPICE gates mapped from the cells' Liberty functions
(build/logic/dryad_ctrl_mixed.spice, made by scripts/ctrl_mixed.py). The ctrl bench runs
that form beside the netlist all on transistors, on the same inputs, and the project row
logic_mixed holds them to the same figures at five corners (0 differing in that run). The
tt column is the typical corner; the last column is the range over the five corners (tt,
ss at 1.08 V and -20 / 85 C, ff at 1.32 V and -20 / 85 C).

| row (specification) | limit | tt | over five corners |
|---|---|---|---|
| Sdd21 at 4.5 GHz after power-up trim | 18.5 to 21.5 dB | 19.59 dB (code 6) | 19.48 dB (ff_cold, code 3) to 20.19 dB (ss_hot, code 11) |
| Sdd21 over 4.2 to 4.8 GHz, top level, after trim | at least 16 dB | 18.55 dB | 18.28 dB (ff_cold) |
| adjacent levels apart, over the band | 2.8 to 5.2 dB | 3.26 to 4.31 dB | 2.90 dB (ss_hot) to 4.99 dB (ff_cold) |
| Sdd11 over the band, four levels | at most -7 dB | -9.22 dB | -9.22 dB (tt) |
| noise figure over the band, top level (.noise estimate) | at most 4.5 dB | 2.65 dB | 2.98 dB (ff_hot) |
| mu, 0.5 to 20 GHz, four levels | above 1 | 1.113 | 1.103 (ss_hot) |
| supply power after trim, detector and comparator off | at most 24 mW at tt | 16.28 mW (see below) | (tt only) |
| clock cycles from reset release to done | at most 40 | 34 | 34 |
| Sdd21 before trim (reset code 1000), stretch | printed | 20.66 dB | 18.61 dB (ss_hot) to 22.11 dB (ff_cold) |
| Sdd21 at 4.5 GHz after trim, eight mismatch seeds at tt | 18.5 to 21.5 dB | | 19.04 to 20.01 dB |
| noise figure at tt, stretch | at most 3.5 dB | 2.65 dB | |
| common-mode mu, 0.5 to 20 GHz, four levels (project row) | above 1 | 1.114 | 1.104 (ss_hot) |
| Sdd22 over the band, four levels (printed) | | -2.68 dB | -2.35 dB (ff_cold) |
| Scc21 at 4.5 GHz, top level (printed) | | 19.72 dB | 19.52 (ff_cold) to 20.35 dB (ss_hot) |

Sdd21 at 4.5 GHz at the four levels at tt after trim: 19.59, 15.65, 11.80 and 8.48 dB. The
stages are pseudo-differential, so the common-mode gain equals the differential gain and
the output is matched only by Co and Ld2 (Sdd22 about -2.5 dB); a receiver behind the LNA
sees that. The trim codes over the corners are 3 (ff_cold), 6 (ss_cold), 6 (tt), 8 (ff_hot)
and 11 (ss_hot), inside codes 2 to 13. `make range` (Sdd21 at 4.5 GHz at every code, same
netlists) gives 13.99 to 21.69 dB at ss_hot and 17.57 to 25.60 dB at ff_cold over codes 0 to
15, with steps of 0.31 to 0.71 dB between codes.

The power figure leaves out the logic's internal supply current, which the XSPICE gates do
not draw: the ctrl bench measures 61.4 uW after done at tt for the cells on transistors
against 2.1 uW for the pin cells alone (49 to 81 uW over the five corners), and the same tt
rf run with the logic all on transistors (build/sim-fin-tt, 2026-12-23) gave 16.34 mW.
That run, and its four corners beside it, printed the same trim codes and the same gain,
step, Sdd11, noise and mu figures within 2e-4; det - rep at the first strobe differs by up to
0.55 mV (ff_cold), as the mixed form's strobe edge comes -213 to +18 ps from the cells'.

In that CI run the top's rows took 806 s (13 rf runs, five ctrl runs and the strobe bench
on 8 cores; one rf run 3.2 to 5.9 minutes beside seven others, 3.9 minutes alone at tt) and
the comparator fault, caught, 136 s. With the logic all on transistors the same CI took
57 minutes.

lna_in passes `signoff run signoff/lna_in.toml` (zero DRC errors, LVS match, its
transconductance row at five corners, the crossed-drain fault caught). lna_vga passes
`signoff run signoff/lna_vga.toml` (zero DRC errors, LVS match, its adjacent-level step rows
on the block alone at five corners); `python layout/draw.py` prints its legs' estimated
series metal resistance, which the extraction (capacitance only) leaves out. What is not
met yet, and every part not built yet, is listed in signoff/pending, which CI prints.

## Floor plan, wire loads and drawn metal

The top (spice/dryad_step.spice) is not drawn; its RF nets carry wire loads estimated from
this floor plan (p side shown, the n side is its mirror image below the axis; lengths in um,
RF wires on TopMetal2 5 um wide, 0.079 fF/um, except g2 on TopMetal1):

```
 rfin_p pad 80x80 --100-- Cb --- lna_in ---150--- Ld1p, Rq1p    Cc ---60--- lna_vga ---150--- Ld2p    Co ---60--- rfout_p pad 80x80
   (gap: 39 fF)               gp   (drawn)   (d1p: 20 fF)  |     |  (g2p: 6 fF)  (drawn)   (d2p: 17 fF)  |     |  (rfout_p: 36 fF)
                                                          vdda   +---- d1p                            vdda   +---- d2p
 ------------------------------------------------ axis of symmetry --------------------------------------------------------
 bias_dac, peak_det, strongarm, sh_buf and dryad_ctrl sit south of the n side, off the RF wires
```

Each load's reason is the comment beside it in spice/dryad_step.spice (a pad's plate, the
wire's length, a MIM's Metal5 bottom plate).

The extraction of lna_in and lna_vga is capacitance only. `python layout/draw.py` (and
`make layout`) prints the series metal resistance of the paths where it matters, from the
drawn widths, lengths and via counts with the kit's typical sheet and via resistances, and
writes it to build/gds/wire_estimate.json: each shunt leg's own metal (Cs's bottom plate to
its rppd, the rppd to the switch, the switch's strips and its vdd plate to the vdd buses),
each side's x strap (the pair's x band to the legs' trunk), and lna_in's gate path (port,
centre feed, TopMetal straps, taps, Metal1 gate lines). `make extracted` then runs
scripts/wire_series.py, which puts each figure into the extracted netlist that the top
simulates (build/extracted/*_m.spice) as a resistor rwire_*: a leg's in series with its
rppd at the switch side, an x strap between x and its side's three Cs, a gate path between
the port and every gate of that side. The figures are typical at every corner (the kit's
metal corners are not modelled).

| path (ohm, one side) | before (drawn at b50466d) | now |
|---|---|---|
| shunt leg 0, 1, 2 | 2.65, 2.08, 1.92 | 0.60, 0.54, 0.45 |
| x strap to the legs (shared by a side's legs) | (in the legs' figure) | 0.38 |
| lna_in gate path gp, gn | Metal1 fed from one end: 41.8 end to end, about 7 a side | 1.39, 1.94 (TopMetal straps fed from the centre, 4 and 8 taps a line) |

## Ports

| port | direction | function |
|---|---|---|
| rfin_p, rfin_n | in | RF input, 50 ohm each side |
| rfout_p, rfout_n | out | RF output, 50 ohm each side |
| vdda, vddd, gnd | supply | analog and logic supplies (equal), ground |
| iref | in | 50 uA reference current into the pin |
| vref | in | detector reference, 0.608 V (the pin draws 2 uA, so its source impedance hardly matters) |
| clk | in | 200 MHz clock |
| rst_n | in | reset, low active; the search starts when it is released |
| g1, g0 | in | gain level: 11 top (20 dB), 10, 01, 00 (about 8 dB) |
| trim_ovr, t3..t0 | in | trim override: trim_ovr = 1 puts t3..t0 on the DAC |
| done, sat | out | search finished; code ended at 0000 or 1111 |
| q3..q0 | out | trim code on the DAC |

## Using it

Two commands do all the set-up on a fresh machine (a virtual environment in `.venv` with
the pinned Python packages of requirements.txt, and the logic's cell netlist):

    make demo     # the rf bench at typical: power-up search, S-parameters, noise, its figures
    make check    # build, pytest, then `signoff run` on every configuration in signoff/

`make blocks` runs each block's bench at typical, `make gmid` writes the gm/ID tables
used for sizing to build/gmid/, `make layout` draws lna_in and lna_vga into build/gds/
(and `make layout-png` their pictures in docs/), `make range` runs Sdd21 at every trim code, the
power-up search and the bias reference's start-up at ss_hot, ff_cold and the two opposite
pairings of MOS and resistor corners (signoff/range.toml, outside `make check`), and `make
drift` runs the search at one end of -20 to 85 C and reads the gain at the other (ss and ff).

The project needs these tools of the machine: `signoff` (the project's sign-off command;
only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all
that failed is listed in signoff/pending), ngspice, yosys, Icarus Verilog, KLayout (the kit's
PCells for layout/draw.py), and the IHP
SG13G2 kit under $PDK_ROOT. The Python packages (numpy, scipy, scikit-rf, gdstk, pytest,
cocotb, matplotlib) come from PyPI at the versions pinned in requirements.txt.
