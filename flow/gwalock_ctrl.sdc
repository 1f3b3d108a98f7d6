current_design gwalock_ctrl

set clk_period 2500
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 2.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input changes after the falling edge, half a clock ahead of the edge that samples it
# comparators: StrongARM decision and SR latch, within a quarter period at the slow corner
set comparators [get_ports {hi_i lo_i_cmp hi_q lo_q_cmp}]
set_input_delay -clock clk -clock_fall -max [expr {0.25 * $clk_period}] $comparators
set_input_delay -clock clk -clock_fall -min 0 $comparators
set_input_transition 1.0 $comparators

# references, power-down and reset from the bench
set bench [get_ports {rst_n pd ref_i ref_q}]
set_input_delay -clock clk -clock_fall -max [expr {0.1 * $clk_period}] $bench
set_input_delay -clock clk -clock_fall -min 0 $bench
set_input_transition 2.0 $bench

# lo, chop, steps and reset must settle at the drivers before the comparators decide on the falling edge
set_output_delay -clock clk -clock_fall -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]
set_load 0.02 [all_outputs]
