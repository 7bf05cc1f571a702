# ---------------------------------------------------------------------------
# illum_bist.sdc           Self-test controller against the macro
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Macro times
# ---------------------------------------------------------------------------

# Worst of the model bench and the read bench at slow_cold and slow_hot,
# 1.08 V, the lowest supply of the self-test.

# Inputs steady before the rising edge of CLK (0.95 ns at slow_hot)
set macro_setup_ns    1.0
# Inputs steady after the falling edge of CLK, to the write release
# (2.36 ns at slow_hot)
set macro_hold_ns     2.4
# Rising edge of CLK to DOUT settled (6.17 ns at slow_hot)
set macro_dout_max_ns 6.2
# Rising edge of CLK to the first change of DOUT, below the 2.54 ns of a
# read of 1 at fast_hot
set macro_dout_min_ns 1.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set macro_inputs [get_ports {ra[*] re wa[*] we din[*]}]
set results      [get_ports {done pass fail fail_addr[*] fail_bit[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The macro samples its inputs on the rising edge and releases the write
# after the falling edge. The minimum delay is taken from the falling edge,
# so hold repair keeps the falling-edge launch off the macro pins until
# the write is released.
set_output_delay -clock clk -max $macro_setup_ns $macro_inputs
set_output_delay -clock clk -clock_fall -min [expr {-$macro_hold_ns}] -add_delay $macro_inputs

set_input_delay -clock clk -max $macro_dout_max_ns [get_ports {dout[*]}]
set_input_delay -clock clk -min $macro_dout_min_ns [get_ports {dout[*]}]

# Start, reset and the results are budgeted as paths to and from
# registers on the same clock
set_input_delay  -clock clk -max 4.0 [get_ports {start rst_n}]
set_input_delay  -clock clk -min 0.5 [get_ports {start rst_n}]
set_output_delay -clock clk -max 4.0 $results
set_output_delay -clock clk -min 0.0 $results
