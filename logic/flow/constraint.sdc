# susmon_ctrl: 50 MHz, every register on clk; asynchronous inputs into two-stage synchronisers.
current_design susmon_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on every delay, both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from pads or other logic on VCCD: a 2x buffer drives them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# range_req and rdy are asynchronous: each enters a two-stage synchroniser (req_sync, rdy_sync), so no
# path from them has a clock to be timed against. rst_n is asserted asynchronously and released through
# the two-stage reset synchroniser (rst_sync); the synchroniser's output to the other registers' reset
# pins is timed (recovery and removal).
set async_inputs [get_ports {range_req rdy rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from $async_inputs

# Outputs: f1 s1 f2 s2 drive the switch-gate drivers of the analog core, valid and range_ack the
# system's logic on the same clock. Budget: half the period is left outside the block for the wires
# to the core's drivers and for the reader's input delay and setup.
set outputs [get_ports {f1 s1 f2 s2 valid range_ack}]
set_output_delay [expr {0.5 * $clk_period}] -clock clk $outputs
# A driver's input gate and its wire.
set_load 0.02 $outputs
