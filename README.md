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
| lna_vga | spice/lna_vga.spice | differential cascode with three AC-coupled PMOS shunt legs a side at the cascode node |
| bias_dac | spice/bias_dac.spice | iref mirror, 4-bit trim (three binary legs and an MSB that scales the mirror), replica-cascode stage bias, cascode gate bias, detector current |
| peak_det | spice/peak_det.spice | source-follower peak detector with a matched replica follower at vref |
| strongarm | spice/strongarm.spice | StrongARM latch with an SR output latch |
| sh_buf | spice/sh_buf.spice | the shunt switches' gate drivers on vdda |
| ind_q10 | spice/ind_q10.spice | lumped coil model, Q = 10 at 4.5 GHz |
| dryad_ctrl | rtl/dryad_ctrl.sv | reset synchroniser, SAR search, gain decoder, trim override, status |
| dryad_step | spice/dryad_step.spice | the top: blocks, coils, MIM capacitors and the logic's cell netlist |

## Results

The figures come from one `signoff run signoff/dryad_step.toml` on 2026-12-23 (the rf
bench: the whole circuit with its logic on transistors, schematic netlists with estimated
wire loads, no layout). The tt column is the typical corner; the last column is the worst
over the five corners (tt, ss at 1.08 V and -20 / 85 C, ff at 1.32 V and -20 / 85 C).

| row (specification) | limit | tt | worst of five corners |
|---|---|---|---|
| Sdd21 at 4.5 GHz after power-up trim | 18.5 to 21.5 dB | 20.21 dB (code 6) | 19.08 dB (ff_cold, code 2) to 21.05 dB (ss_hot, code 14) |
| Sdd21 over 4.2 to 4.8 GHz, top level, after trim | at least 16 dB | 19.16 dB | 17.88 dB (ff_cold) |
| adjacent levels apart, over the band | 2.8 to 5.2 dB | 3.19 to 4.32 dB | 2.95 dB (ss_hot) to 5.03 dB (ff_cold) |
| Sdd11 over the band, four levels | at most -7 dB | -10.77 dB | -10.67 dB (ff_cold) |
| noise figure over the band, top level (.noise estimate) | at most 4.5 dB | 2.85 dB | 3.23 dB (ff_hot) |
| mu, 0.5 to 20 GHz, four levels | above 1 | 1.094 | 1.088 (ss_hot) |
| supply power after trim, detector and comparator off | at most 24 mW at tt | 18.11 mW | (tt only) |
| clock cycles from reset release to done | at most 40 | 34 | 34 |
| Sdd21 before trim (reset code 1000), stretch | printed | 21.44 dB | 18.64 dB (ss_hot) to 23.22 dB (ff_cold) |
| noise figure at tt, stretch | at most 3.5 dB | 2.85 dB | |

Sdd21 at 4.5 GHz at the four levels at tt after trim: 20.21, 16.24, 12.33 and 9.07 dB.
One tt run of the rf bench takes about 12.5 minutes on one core; the whole `signoff run`
takes about 50 minutes on 8 cores (35 for the five corners and eight mismatch seeds of rf,
14 for the planted fault). Over the eight mismatch seeds at tt every trimmed Sdd21 was
within 18.5 to 21.5 dB.

Every figure above is from the schematic (no block is drawn yet), in ngspice with the kit's
models. What is not met yet, and every part not built yet, is listed in signoff/pending,
which CI prints.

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

`make blocks` runs each block's bench at typical and `make gmid` writes the gm/ID tables
used for sizing to build/gmid/.

The project needs these tools of the machine: `signoff` (the project's sign-off command;
only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all
that failed is listed in signoff/pending), ngspice, yosys, Icarus Verilog, and the IHP
SG13G2 kit under $PDK_ROOT. The Python packages (numpy, scipy, scikit-rf, gdstk, pytest,
cocotb, matplotlib) come from PyPI at the versions pinned in requirements.txt.
