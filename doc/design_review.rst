Design review
=============

The plan was read before any circuit existed, and each fault below was worked through a
concrete case. The table keeps the failing case, its severity, the fix taken into the
plan (or the reason for none) and the test or run that covers it. docs/review.md gives
the latest result of each test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A PMOS from vdda to the cascode node in triode passes 5 to 14 mA for a 4 dB step
       against the branch's 2.5 mA, so the cascode cuts off.
     - high
     - AC-coupled legs (Cs, Rleg, PMOS to vdda, rhigh on the inner node); no DC in a leg.
     - lna_vga bench: cascode DC current at four levels, steps at trim codes 0 and 15.
   * - R2
     - Ports numbered 1 rfin_p, 2 rfout_p, 3 rfin_n, 4 rfout_n make se2gmm pair an input
       with an output; Sdd21 reads tens of dB low.
     - high
     - Ports 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n; scikit-rf pinned.
     - pytest: independent halves, tailed pair, S12 and S21 in both orders, doubled S21.
   * - R3
     - With its sinks off the detector floats up 0.3 to 0.4 V and falls only at
       idet / C_hold, so the MSB is decided on the slew.
     - high
     - NMOS clamps hold det and rep at ground while det_en is low.
     - peak_det bench from power-down; rf prints det - rep at the first strobe.
   * - R4
     - Powered up at a low level, the search trims the low level to the 20 dB threshold
       and the top level lands near 24 dB.
     - high
     - sh = 111 while the search runs, decode(g) in reset and after done.
     - Icarus bench (sh in every state for every g); rf searches with g = 00.
   * - R5
     - A linear DAC steps 1.3 dB at code 0; a missing tone or stuck comparator ends at
       0000 or 1111 with no sign.
     - medium
     - Base leg plus binary legs; sat output at 0000 and 1111.
     - Icarus bench (no tone, stuck comparator); bias_dac bench (monotonic codes).
   * - R6
     - The detection law over temperature, offsets and a small Cd add to 1.6 dB or more.
     - high
     - Budget in mV at the comparator, offset sigma below 0.8 mV, Cd at least 8 Cgg.
     - peak_det bench at -20, 27 and 85 C; gain_cal_mc over 8 seeds.
   * - R7
     - 5 kOhm gate resistors into 2 to 2.5 pF leave 5 to 8% of a step at the strobe.
     - medium
     - Gate resistors of 2 kOhm or less, idet of 7 uA per pF or more, both tau within 5 ns.
     - bias_dac bench (MSB and LSB steps at 30 ns); peak_det bench (1 dB step).
   * - R8
     - rst_n released inside a clock edge's recovery window: flops leave reset a cycle
       apart.
     - medium
     - Asynchronous assert, release through two flops.
     - Icarus bench (release at five phases); rf releases at 12.5 ns.
   * - R9
     - Source resistors at the corner temperature make a true 5.0 dB read 4.45 dB at 85 C.
     - medium
     - NF referred to a source at 290 K.
     - pytest: resistive pad at 27 C and 85 C against 1 + (L - 1) T/290.
   * - R10
     - About 19 transients of 8 to 15 minutes each: CI in three waves on 8 cores.
     - low
     - Time one tt rf run and budget CI from it; end the transient 2 cycles after done.
     - The first landing records both times.
   * - S1
     - A vref divider of two resistor kinds sets the threshold (1 - k) vref by a ratio of
       two sheet resistances that no corner varies apart: 1 dB of trimmed gain for a lot
       with one kind 10% high and the other 10% low.
     - medium
     - The divider is of one kind (rppd), so the ratio holds whatever the sheet resistance.
       A temperature slope, if the law needs one, comes from a PTAT drop whose current is
       set by the same kind.
     - spice/peak_det.spice (one kind); peak_det bench (law over temperature).
