# dryad_ctrl at 200 MHz: read by ORFS (flow/run.sh) and again by benches/flow.py on the
# routed design, one Liberty corner at a time
current_design dryad_ctrl

set period 5.0
create_clock -name clk -period $period [get_ports clk]
# allowance for the clock source's jitter (the specification gives none)
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the specification's 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs come from the analog part through 100 ohm with 100 ps edges (benches/ctrl.sp);
# a buf_4 stands in for that source
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# loads of benches/ctrl.sp (pF): sh into the switch-gate drivers, cmp_clk into the StrongARM,
# trim and det_en into a few switch gates, done and sat to status pins
set_load 1.0 [get_ports {sh[*]}]
set_load 0.05 [get_ports cmp_clk]
set_load 0.01 [get_ports {trim[*]}]
set_load 0.02 [get_ports {det_en det_en_b}]
set_load 0.005 [get_ports {done sat}]

# outputs: nothing samples them on clk, so there is no hold bound (-min 0).
# cmp_clk, the StrongARM's clock, is out within 2.0 ns of clk (the gated clock's tree takes
# about 0.8 ns of it at the slow corner); the cmp budget below counts on it.
set_output_delay -clock clk -max [expr {$period - 2.0}] [get_ports cmp_clk]
# the others are levels that the analog part settles on over cycles (det_en 3 cycles before
# the first strobe, trim and sh 6 before each next one; done and sat are status): each
# change is held inside its own cycle
set levels [get_ports {trim[*] sh[*] det_en det_en_b done sat}]
set_output_delay -clock clk -max 0.0 $levels
set_output_delay -clock clk -min 0.0 [all_outputs]

# cmp: the StrongARM's decision, held in its SR latch until the next one. It is sampled on
# the edge after the one that raised cmp_clk: valid 3.5 ns after clk (cmp_clk out by 2.0 ns,
# then 1.5 ns for the decision, which took 0.93 ns at tt in the strongarm bench; the slow
# corner's is an allowance, not a measurement). It changes no sooner than 0.3 ns after an
# edge: the fastest cmp_clk edge and decision (an allowance too).
set_input_delay -clock clk -max 3.5 [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# rst_n: asynchronous. It clears the synchroniser at once; its release reaches the other
# flops through the synchroniser's two stages (run_n), which the clock times. The pin itself
# keeps a bound of one period to the synchroniser, and no hold check: an early or late
# release only moves the start by a cycle.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# g, trim_ovr, trim_in: quasi-static, set while the logic idles (before reset's release,
# after done) and held through the search; they reach only the sh and trim outputs. Timed
# from the edge, with the outputs' budget, as a bound; no hold check.
set static_inputs [get_ports {g[*] trim_ovr trim_in[*]}]
set_input_delay -clock clk 0.0 $static_inputs
set_false_path -hold -from $static_inputs
