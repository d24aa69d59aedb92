* dryad_step: differential variable-gain LNA with power-up bias trim
.subckt dryad_step rfin_p rfin_n rfout_p rfout_n vdda vddd gnd iref vref clk rst_n g1 g0
+ trim_ovr t3 t2 t1 t0 done sat q3 q2 q1 q0

* input: bondwire Lg, DC block Cb
* Lg 2 nH (R = 5.7 ohm, 0.5 dB of NF) and Ls 0.3 nH resonate Cgs ~0.5 pF near 4.5 GHz
xlgp rfin_p gap ind_q10 l=2n
xlgn rfin_n gan ind_q10 l=2n
* Cb 3.5 pF: 10 ohm at 4.5 GHz, small enough for the bias to settle in 6 cycles
xcbp gap gp cap_cmim w=48u l=48u
xcbn gan gn cap_cmim w=48u l=48u

* stage 1
xin gp gn sp sn d1p d1n vb1 vcas vdda gnd lna_in
xlsp sp gnd ind_q10 l=0.3n
xlsn sn gnd ind_q10 l=0.3n
* Ld1 3.4 nH tunes ~0.37 pF at 4.5 GHz; 450 ohm across it flattens the band. 3.4 rather
* than 3.5 nH since lna_in's drain and x bands, widened and strapped for stage 1's current,
* put about 20 fF more on d1 (levels deck at tt, code 8: 4.8 GHz 0.2 dB up, band flatter)
xld1p vdda d1p ind_q10 l=3.4n
xld1n vdda d1n ind_q10 l=3.4n
xrq1p vdda d1p gnd rppd w=2u l=3.4u
xrq1n vdda d1n gnd rppd w=2u l=3.4u
* Cc 1 pF, 5x stage 2's Cgs
xccp d1p g2p cap_cmim w=26u l=26u
xccn d1n g2n cap_cmim w=26u l=26u

* stage 2 with the shunt legs
xvga g2p g2n d2p d2n vb2 vcas sha2 sha1 sha0 vdda gnd lna_vga
* Ld2 2 nH with series Co 0.6 pF: L-match of the 50 ohm load up to ~150 ohm at the drain
xld2p vdda d2p ind_q10 l=2n
xld2n vdda d2n ind_q10 l=2n
xcop d2p rfout_p cap_cmim w=20u l=20u
xcon d2n rfout_n cap_cmim w=20u l=20u
* 1.5 kOhm to ground: |S22| below 1 where Co blocks (mu 1.03 at 0.5 GHz), 0.15 dB of gain
xrop rfout_p gnd gnd rppd w=1u l=5.6u
xron rfout_n gnd gnd rppd w=1u l=5.6u

* bias and trim DAC
xbias iref q3 q2 q1 q0 det_en vb1 vb2 vcas idet vdda gnd bias_dac

* calibration: detector on the outputs, comparator
xdet rfout_p rfout_n vref idet det_en det_en_b det rep vdda gnd peak_det
xcmp det rep cmp_clk cmp vdda gnd strongarm

* control logic, standard cells on vddd
xctrl clk rst_n cmp g1 g0 trim_ovr t3 t2 t1 t0 q3 q2 q1 q0 sh2 sh1 sh0 det_en det_en_b
+ cmp_clk done sat vddd gnd dryad_ctrl

* switch gates driven from vdda: the switches' sources are on vdda, the logic on vddd
xshb sh2 sh1 sh0 sha2 sha1 sha0 vdda gnd sh_buf

* on-chip supply decoupling: MIM (cap_cmim, 1.5 fF/um2) against the package's 1 nH bondwires
* (benches/package.sp: vdda, vddd and ground wires, a 2 nH loop through each supply and the
* ground). Each supply has an undamped part that holds it at the RF band and a larger part
* behind an rppd that damps the loop's resonance: with no decoupling the chip's own
* capacitance rang with the wires at 3.8 GHz, 656 ohm at vdda (package bench, tt, code 15).
* Figures below: package bench, schematic, five corners (build/supply/all), code 15, top level.
* vdda, undamped: 7.5 pF, 5,000 um2 (2 x 50 x 50 um): 4.7 ohm at 4.5 GHz against the loop's
* 57 ohm, so the stages' common-mode current closes on chip
xcdah vdda gnd cap_cmim w=50u l=50u m=2
* vdda, damped: 29.4 pF, 19,600 um2 (4 x 70 x 70 um), four times the undamped part, behind
* 10 ohm (about 0.6 x sqrt(2 nH / 7.5 pF), the least peaking for a 4:1 split). vdda at the
* pins: 2.70 to 2.75 ohm at 200 MHz, the bondwires' own 2.5 ohm (a decap would need over
* 300 pF to beat them there, and the analog blocks draw DC); 3.45 to 3.95 ohm at 4.5 GHz;
* 6.5 to 6.8 ohm at most (1.7 GHz), well under the 16 ohm of sqrt(2 nH / 7.5 pF)
xcdab vdda dab cap_cmim w=70u l=70u m=4
* rppd 260 ohm/sq: 8.25 ohm of body (1.27 um long, 40 um wide) and the kit's 35 ohm um / w at
* each end; 10.0 ohm at tt (operating point)
xrdab dab gnd gnd rppd w=40u l=1.27u
* vddd, undamped: 2.4 pF, 1,600 um2 (40 x 40 um): the logic's 100 ps clock edges draw their
* charge from it, faster than the 2 nH loop can deliver; the logic is idle after the search
xcddh vddd gnd cap_cmim w=40u l=40u
* vddd, damped: 7.5 pF, 5,000 um2 (2 x 50 x 50 um), three times the undamped part, behind
* 20 ohm (about 0.7 x sqrt(2 nH / 2.4 pF)): vddd at the pins 2.58 to 2.62 ohm at 200 MHz (the
* bondwires again), 24 to 27 ohm at most (1.7 GHz), under the 29 ohm of sqrt(2 nH / 2.4 pF)
xcddb vddd ddb cap_cmim w=50u l=50u m=2
* rppd: 16.5 ohm of body (1.27 um long, 20 um wide) and the ends; 20.0 ohm at tt
xrddb ddb gnd gnd rppd w=20u l=1.27u
* MIM area of the decoupling: 24,600 um2 on vdda, 6,600 um2 on vddd, 31,200 um2 in all.
* The package bench at tt with vp1 and vp2 on the chip's ground (node 0) rather than the
* board's: a 50 mV step on the board's vdda settled to 0.009% of the step 50 to 100 ns after
* it. With them on the board's ground, as the bench has them, the LNA's common mode
* oscillates at 4.1 to 4.3 GHz at every corner (benches/package.sp, rows pkg_mu_cc, pkg_step_*)

* estimated wire loads: logic to buffers short, buffers to the switches long
xwsh2 sh2 gnd cparasitic c=5f
xwsh1 sh1 gnd cparasitic c=5f
xwsh0 sh0 gnd cparasitic c=5f
xwsa2 sha2 gnd cparasitic c=30f
xwsa1 sha1 gnd cparasitic c=30f
xwsa0 sha0 gnd cparasitic c=30f
xwdet det gnd cparasitic c=10f
xwrep rep gnd cparasitic c=10f
xwcmp cmp gnd cparasitic c=10f

* RF wire loads from the floor plan (README): TopMetal2 5 um wide, 0.079 fF/um; an 80 um
* TopMetal2 pad, 31 fF; a MIM's Metal5 bottom plate 7 aF/um2 and 28 aF/um of edge
* pad and 100 um to Cb
xwgap gap gnd cparasitic c=39f
xwgan gan gnd cparasitic c=39f
* 150 um from lna_in's drains to Ld1 and Rq1, and Cc's bottom plate
xwd1p d1p gnd cparasitic c=20f
xwd1n d1n gnd cparasitic c=20f
* 60 um of TopMetal1 from Cc to lna_vga's gates
xwg2p g2p gnd cparasitic c=6f
xwg2n g2n gnd cparasitic c=6f
* 150 um from lna_vga's drains to Ld2, and Co's bottom plate
xwd2p d2p gnd cparasitic c=17f
xwd2n d2n gnd cparasitic c=17f
* 60 um from Co to the output pad, and the pad
xwop rfout_p gnd cparasitic c=36f
xwon rfout_n gnd cparasitic c=36f
.ends dryad_step
