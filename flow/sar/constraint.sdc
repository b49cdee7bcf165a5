# ------------------------------------------------------------------------------
# constraint.sdc   5 MHz ICW clock and port budgets
# ------------------------------------------------------------------------------
current_design zinap_trim_sar

set clk_period  200.0
set io_fraction 0.2

create_clock -name icw_clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks icw_clk]
set_clock_uncertainty -hold  0.05 [get_clocks icw_clk]

# ports: a fifth of the cycle outside on each side
set_input_delay  [expr {$clk_period * $io_fraction}] -clock icw_clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock icw_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# The comparator decides 195 ns into the compare cycle, so cmp_out leaves
# only the last 5 ns before the edge that samples it.
set_input_delay [expr {$clk_period * 0.975}] -clock icw_clk [get_ports cmp_out]
