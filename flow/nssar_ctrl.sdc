# nssar controller constraints
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]

# Sort the ports
set analog_inputs [get_ports cmp]
set reset_inputs [get_ports rst_n]
set chip_inputs {}
foreach port [all_inputs -no_clocks] {
  set name [get_full_name $port]
  if {$name ne "cmp" && $name ne "rst_n"} {
    lappend chip_inputs $port
  }
}
set chip_outputs {}
set analog_outputs {}
foreach port [all_outputs] {
  if {[regexp {^(dout(\[[0-9]+\])?|dvalid|ready)$} [get_full_name $port]]} {
    lappend chip_outputs $port
  } else {
    lappend analog_outputs $port
  }
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $analog_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $reset_inputs $chip_inputs]
set_load 0.03 $analog_outputs
set_load 0.05 $chip_outputs

# Comparator input
# The comparator evaluates from the falling edge and resolves 1 mV within 10 ns, so cmp settles by 26 ns.
set_input_delay -clock clk -max 26.0 $analog_inputs
# The SR latch holds its output until the comparator evaluates, so cmp never moves before mid-cycle.
set_input_delay -clock clk -min [expr {$clk_period / 2}] $analog_inputs

# Chip-side inputs
# A register of the chip's own logic on clk drives them, and half a period is left for the top-level route.
set_input_delay -clock clk -max [expr {$clk_period / 2}] $chip_inputs
# That register shares the clock and may sit right beside the macro, so no minimum delay is assumed.
set_input_delay -clock clk -min 0.0 $chip_inputs

# Asynchronous reset
# rst_n only clears the two synchroniser stages, whose release is resynchronised, so it gets a bound and no hold check.
# The input delay only gives rst_n a clock for check_setup, and the bound replaces its setup check.
set_input_delay -clock clk 0.0 $reset_inputs
set_max_delay 5.0 -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# Analog-side outputs
# Switch drivers and DAC bits must settle within 5 ns of the edge, so the DAC has settled before the comparator evaluates.
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] $analog_outputs
# The analog side has no capturing register, so the outputs need only move after the edge.
set_output_delay -clock clk -min 0.0 $analog_outputs

# Chip-side outputs
# The chip's register on clk takes dout, dvalid and ready, and half a period is left for the top-level route.
set_output_delay -clock clk -max [expr {$clk_period / 2}] $chip_outputs
# That register may sit right beside the macro with the same clock, so no hold margin is assumed.
set_output_delay -clock clk -min 0.0 $chip_outputs

# Derate by 5 percent
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
