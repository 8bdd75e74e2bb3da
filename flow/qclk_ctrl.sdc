# qclk_ctrl: constraints for the kit's stock flow on asap7. Times in ps,
# capacitances in fF (the kit's Liberty units).

current_design qclk_ctrl

# The reference after the pfd's input buffer: 250 to 312.5 MHz (3200 ps at
# the fastest). 3000 ps (333 MHz) leaves 6.7% over the fastest reference for
# its frequency tolerance and the input buffer's duty error.
set ref_period 3000
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The divider's /4 tap: the ring over four, on the fastest band that the band
# search can read. The search reads each band at the control window's bottom
# (vpreset), where every band runs slower than the fastest band does at the
# window's top, so the largest osc.f_max_ghz that the project records bounds
# it: 7.798 GHz at ff_cold (CI run of 23 Dec 2026, commit 1b30787, schematic;
# 5.398 GHz at ss_hot in the same run, 5.238 GHz there with doubled wires).
# Plus 5%, 8.19 GHz, is 488 ps over four. One period serves both Liberty
# corners, so the slow corner is held to the fast ring too.
set div4_period 488
create_clock -name clk_div4 -period $div4_period [get_ports clk_div4]

# Jitter and the tap's duty: the ring's cycle-to-cycle jitter is a few ps;
# the margin covers the input buffers' edges too
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The two clocks are asynchronous: the /4 domain reaches the reference domain
# only through two-flop synchronisers (sync2) and a toggle handshake whose
# 16-bit count is held from the toggle until the next gate, at least two
# reference cycles before it is read; no path between them is timed
set_clock_groups -asynchronous -name ref_div4_async \
  -group [get_clocks clk_ref] -group [get_clocks clk_div4]

# After the tree is built (POST_CTS_TCL sets clock_tree_built), the clocks
# are propagated, so that the repair after the tree sees each register's own
# clock arrival against the ports' budgets below
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Ports: every input is driven, and every output drives, a kit buffer
# (BUFx2) in the top level; 3 fF is the buffer's input and its wire
set inputs [list ld cmp_out reg_we reg_addr* reg_wdata*]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports [concat $inputs rst_n clk_ref clk_div4]]
set_load 3 [all_outputs]

# Every data port is of the reference domain: ld is retimed to the reference
# in the pfd, cmp_out is latched on cmp_clk, which the controller drives from
# the reference, and the register port is written on the reference. A fifth
# of the period each way is left to the wires and cells outside; a minimum of
# 0 is a source on the reference edge itself with no clock-to-output delay.
set io_delay [expr {0.2 * $ref_period}]
set_input_delay -clock clk_ref -max $io_delay [get_ports $inputs]
set_input_delay -clock clk_ref -min 0 [get_ports $inputs]
set_output_delay -clock clk_ref -max $io_delay [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# rst_n asserts asynchronously and releases through a two-flop synchroniser in
# each domain (reset_sync), so its own arrival is not timed; the synchronised
# resets are, by recovery and removal checks
set_false_path -from [get_ports rst_n]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
