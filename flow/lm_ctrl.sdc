# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
# Outputs: ready and valid drive a kit flop and the macro pin, go the go driver
# (sg13g2_buf_16), park the park inputs of 34 cells, the rest one gate each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
set_load 0.017 [get_ports {ready valid}]
set_load 0.026 [get_ports go]
set_load 0.050 [get_ports park]

# SYNCHRONOUS PORTS
# we and waddr come from kit flops on clk, whose clock to output is at least
# 0.1 ns at fast, and ready goes to one.
set_input_delay -clock clk -max 2.0 [get_ports {we waddr[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {we waddr[*]}]
set_output_delay -clock clk -max 2.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# wen must reach the write drivers 1 ns ahead of the clk fall, when the
# wordline opens, so that the bit lines have settled.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports wen]
set_output_delay -clock clk -min 0.0 [get_ports wen]

# WORDLINE GATES
# row_select must be steady while clk_gated_n is high, from the clk fall to the
# next clk rise. The gates drive ports, so the timer infers no gating check.
# A data check is zero-cycle by default. The multicycle paths move its setup
# to the clk fall after the launch and keep its hold on the launching clk rise.
foreach gate [get_cells row*.wordline_gate] {
  set clock_pin [get_pins -of_objects $gate -filter "lib_pin_name == B"]
  set select_pin [get_pins -of_objects $gate -filter "lib_pin_name == A"]
  set_data_check -rise_from $clock_pin -to $select_pin -setup 0.0
  set_data_check -fall_from $clock_pin -to $select_pin -hold 0.0
  set_multicycle_path 1 -setup -through $select_pin
  set_multicycle_path -1 -hold -through $select_pin
}

# LOOPS
# The timer cuts each loop at these arcs itself (report_disabled_edges), and
# they are named here with the reason why the cut is safe.
# Holding arcs of the go and valid NAND latches, which only keep a level.
set_disable_timing -from A -to Y [get_cells go_keep]
set_disable_timing -from A -to Y [get_cells valid_keep]
# Holding arc of the stale latch, set while the header is off.
set_disable_timing -from A -to Y [get_cells stale_clear]
# The stale timer clears the latch once the header has been back on; the loop
# ends when stale falls, and no clock launches or captures along it.
set_disable_timing -from A -to Y [get_cells stale_done]
# Holding arc of the armed latch, through which seen keeps armed low while
# search stays high after go.
set_disable_timing -from A1 -to Y [get_cells arm_gate]
# go ends its own set pulse through arm_gate, search_enable_gate and
# search_gate, two gates after go_keep has taken over the latch. The cut falls
# on the set arc, so search to go is bounded at go_latch/A below.
set_disable_timing -from A -to Y [get_cells go_latch]
# unblocked moves on the clk fall, while the pin gate's clock input is low, or
# on the asynchronous wake, whose runt the clock gate keeps from the state flops.
set_disable_timing -from B -to X [get_cells clock_pin_gate]

# ASYNCHRONOUS INPUTS
# At the first clk edge after rst_n rises, every flop but the synchronisers'
# first stages has its reset value at D (state stays WAKE until a synchroniser
# output rises, drain_count moves only in DRAIN, block_flop's D is asleep), so
# the release needs no recovery bound. Its other loads hold latches cleared
# while it is low.
set_false_path -from [get_ports rst_n]
# sleep enters through the two-flop synchroniser. Its asynchronous terms act on
# its level. The wake bench times the header path on the transistors. The
# block flop's reset releases only while its D (asleep) is low, and isolation
# and accept are held by wake_okd and the stale latch when sleep falls.
set_false_path -from [get_ports sleep]
# wake_ok enters through the two-flop synchroniser, and through the delay chain
# into isolation and go, which the wake bench times on the transistors.
set_false_path -from [get_ports wake_ok]
# search and done are timed on the transistors by the search-time rows. These
# bounds only keep placement and routing from stretching the paths, which have
# no hold check.
set_max_delay 1.0 -from [get_ports search] -to [get_pins go_latch/A]
set_max_delay 1.0 -from [get_ports done[*]] -through [get_pins valid_set/A] -to [get_ports valid]
