dryad_ctrl power-up search on its sg13g2 cells, beside the form that the whole circuit's benches use
* xctrl: every cell on transistors (dryad_ctrl_cells, build/logic/dryad_ctrl_cells.spice);
* xmix: dryad_ctrl as the top's benches simulate it, its logic as XSPICE gates and its pin cells
* on transistors (build/logic/dryad_ctrl_mixed.spice); same inputs, same loads, same figures
* rst_n released at 12.5 ns, g = 00; cmp = 1 0 1 0 at the four strobes -> code 0101, sat 0
* strobes at 70, 105, 140, 175 ns (edges 12, 19, 26, 33 after release), done at the 180 ns edge

.param tclk = 5n
.param tedge = 100p

vsup vddd 0 {vdd}
* xmix on its own supply, so that each form's supply current is measured
vsupm vdddm 0 {vdd}

* clock and inputs through 100 ohm, 100 ps edges
* the clock runs to 215 ns, then the bench stops it (low) to read the logic's static power
vclk clk_run 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
bclk clk_src 0 v = v(clk_run) * (1 - u(time - 215n))
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 12.45n 0 12.55n {vdd})
rrst rst_src rst_n 100
* cmp flips midway between strobes
vcmp cmp_src 0 pwl(0 {vdd} 92.45n {vdd} 92.55n 0 127.45n 0 127.55n {vdd} 162.45n {vdd} 162.55n 0)
rcmp cmp_src cmp 100
vlow low_src 0 0
rg1 low_src g1 100
rg0 low_src g0 100
rovr low_src trim_ovr 100
rin3 low_src trim_in3 100
rin2 low_src trim_in2 100
rin1 low_src trim_in1 100
rin0 low_src trim_in0 100

xctrl clk rst_n cmp g1 g0 trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 trim3 trim2 trim1 trim0
+ sh2 sh1 sh0 det_en det_en_b cmp_clk done sat vddd 0 dryad_ctrl_cells
xmix clk rst_n cmp g1 g0 trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 m_trim3 m_trim2 m_trim1 m_trim0
+ m_sh2 m_sh1 m_sh0 m_det_en m_det_en_b m_cmp_clk m_done m_sat vdddm 0 dryad_ctrl

* loads
csh2 sh2 0 1p
csh1 sh1 0 1p
csh0 sh0 0 1p
ccmp cmp_clk 0 50f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
cdet det_en 0 20f
cdetb det_en_b 0 20f
cdone done 0 5f
csat sat 0 5f

* the same loads on xmix
cmsh2 m_sh2 0 1p
cmsh1 m_sh1 0 1p
cmsh0 m_sh0 0 1p
cmcmp m_cmp_clk 0 50f
cmtrim3 m_trim3 0 10f
cmtrim2 m_trim2 0 10f
cmtrim1 m_trim1 0 10f
cmtrim0 m_trim0 0 10f
cmdet m_det_en 0 20f
cmdetb m_det_en_b 0 20f
cmdone m_done 0 5f
cmsat m_sat 0 5f


.control
save v(vddd) v(clk) v(rst_n) v(cmp_clk) v(done) v(sat) v(det_en) v(det_en_b)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(sh2) v(sh1) v(sh0)
+ v(xctrl.n47) v(xctrl.n46) v(xctrl.core_gclk) i(vsup) i(vsupm) v(m_cmp_clk) v(m_done) v(m_sat) v(m_det_en) v(m_trim3) v(m_trim2) v(m_trim1) v(m_trim0) v(m_sh2) v(m_sh1) v(m_sh0)
tran 20p 240n
meas tran supply find v(vddd) at=210n
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_release
meas tran t_done when v(done)=$&half rise=1
let ctrl_done_cycles = floor((t_done - t_edge1) / 5n) + 1
* first strobe: width and edge
meas tran t_strobe when v(cmp_clk)=$&half rise=1
meas tran t_strobe_end when v(cmp_clk)=$&half fall=1
let ctrl_strobe_ns = (t_strobe_end - t_strobe) * 1e9
let ctrl_strobe1_cycles = floor((t_strobe - t_edge1) / 5n) + 1
* code and status two cycles after done
meas tran trim3_end find v(trim3) at=210n
meas tran trim2_end find v(trim2) at=210n
meas tran trim1_end find v(trim1) at=210n
meas tran trim0_end find v(trim0) at=210n
meas tran sat_end find v(sat) at=210n
meas tran det_en_end find v(det_en) at=210n
let ctrl_code = 8 * (trim3_end gt half) + 4 * (trim2_end gt half) + 2 * (trim1_end gt half) + (trim0_end gt half)
let ctrl_sat = sat_end gt half
let ctrl_det_en_end = det_en_end gt half
* sh: 111 in the search, decode(00) = 000 after done, 1 pF each
meas tran sh2_search find v(sh2) at=100n
meas tran sh1_search find v(sh1) at=100n
meas tran sh0_search find v(sh0) at=100n
meas tran sh2_end find v(sh2) at=210n
meas tran sh1_end find v(sh1) at=210n
meas tran sh0_end find v(sh0) at=210n
let ctrl_sh_search = 4 * (sh2_search gt half) + 2 * (sh1_search gt half) + (sh0_search gt half)
let ctrl_sh_end = 4 * (sh2_end gt half) + 2 * (sh1_end gt half) + (sh0_end gt half)
meas tran t_sh_high when v(sh0)=$&high fall=1
meas tran t_sh_low when v(sh0)=$&low fall=1
let ctrl_sh_fall_ns = (t_sh_low - t_sh_high) * 1e9
* xmix against xctrl: the same figures from the mixed form; ctrl_mixed_differs counts those
* that differ (done cycle, code, sat, det_en, first strobe's cycle, sh in and after the search)
meas tran m_t_done when v(m_done)=$&half rise=1
meas tran m_t_strobe when v(m_cmp_clk)=$&half rise=1
meas tran m_trim3_end find v(m_trim3) at=210n
meas tran m_trim2_end find v(m_trim2) at=210n
meas tran m_trim1_end find v(m_trim1) at=210n
meas tran m_trim0_end find v(m_trim0) at=210n
meas tran m_sat_end find v(m_sat) at=210n
meas tran m_det_en_end find v(m_det_en) at=210n
meas tran m_sh2_search find v(m_sh2) at=100n
meas tran m_sh1_search find v(m_sh1) at=100n
meas tran m_sh0_search find v(m_sh0) at=100n
meas tran m_sh2_end find v(m_sh2) at=210n
meas tran m_sh1_end find v(m_sh1) at=210n
meas tran m_sh0_end find v(m_sh0) at=210n
let m_done_cycles = floor((m_t_done - t_edge1) / 5n) + 1
let m_strobe1_cycles = floor((m_t_strobe - t_edge1) / 5n) + 1
let m_code = 8 * (m_trim3_end gt half) + 4 * (m_trim2_end gt half) + 2 * (m_trim1_end gt half) + (m_trim0_end gt half)
let m_sh_search = 4 * (m_sh2_search gt half) + 2 * (m_sh1_search gt half) + (m_sh0_search gt half)
let m_sh_end = 4 * (m_sh2_end gt half) + 2 * (m_sh1_end gt half) + (m_sh0_end gt half)
let ctrl_mixed_differs = (m_done_cycles ne ctrl_done_cycles) + (m_code ne ctrl_code) + ((m_sat_end gt half) ne ctrl_sat) + ((m_det_en_end gt half) ne ctrl_det_en_end) + (m_strobe1_cycles ne ctrl_strobe1_cycles) + (m_sh_search ne ctrl_sh_search) + (m_sh_end ne ctrl_sh_end)
* supply power after done (190 to 210 ns, four clock cycles): on transistors, and of the mixed
* form's pin cells alone; the difference is what the top's power figure leaves out
meas tran i_cells avg i(vsup) from=190n to=210n
meas tran i_mixed avg i(vsupm) from=190n to=210n
let ctrl_idle_uw = -i_cells * supply * 1e6
* what still toggles after done with the clock running: peak-to-peak over the same window of
* the clk pin's inverter, the clock-enable flip-flop's output and the gated clock, on transistors
* (n47, n46: the synthesised netlist's names for them, build/logic/dryad_ctrl_cells.spice; a
* resynthesis that renames them makes these measures fail, not pass)
meas tran pp_clk_inv pp v(xctrl.n47) from=190n to=210n
meas tran pp_clk_en pp v(xctrl.n46) from=190n to=210n
meas tran pp_gclk pp v(xctrl.core_gclk) from=190n to=210n
let ctrl_after_done_clk_inv_toggles = pp_clk_inv gt half
let ctrl_after_done_clk_en_toggles = pp_clk_en gt half
let ctrl_after_done_gclk_toggles = pp_gclk gt half
* the same cells with the clock stopped low (220 to 240 ns)
meas tran i_stopped avg i(vsup) from=220n to=240n
let ctrl_clock_stopped_uw = -i_stopped * supply * 1e6
let ctrl_mixed_idle_uw = -i_mixed * supply * 1e6
let ctrl_mixed_strobe_ps = (m_t_strobe - t_strobe) * 1e12
let ctrl_mixed_done_ps = (m_t_done - t_done) * 1e12
echo "ctrl_done_cycles = $&ctrl_done_cycles"
echo "ctrl_code = $&ctrl_code"
echo "ctrl_sat = $&ctrl_sat"
echo "ctrl_det_en_end = $&ctrl_det_en_end"
echo "ctrl_strobe_ns = $&ctrl_strobe_ns"
echo "ctrl_strobe1_cycles = $&ctrl_strobe1_cycles"
echo "ctrl_sh_search = $&ctrl_sh_search"
echo "ctrl_sh_end = $&ctrl_sh_end"
echo "ctrl_sh_fall_ns = $&ctrl_sh_fall_ns"
echo "ctrl_mixed_differs = $&ctrl_mixed_differs"
echo "ctrl_idle_uw = $&ctrl_idle_uw"
echo "ctrl_mixed_idle_uw = $&ctrl_mixed_idle_uw"
echo "ctrl_after_done_clk_inv_toggles = $&ctrl_after_done_clk_inv_toggles"
echo "ctrl_after_done_clk_en_toggles = $&ctrl_after_done_clk_en_toggles"
echo "ctrl_after_done_gclk_toggles = $&ctrl_after_done_gclk_toggles"
echo "ctrl_clock_stopped_uw = $&ctrl_clock_stopped_uw"
echo "ctrl_mixed_strobe_ps = $&ctrl_mixed_strobe_ps"
echo "ctrl_mixed_done_ps = $&ctrl_mixed_done_ps"
.endc
.end
