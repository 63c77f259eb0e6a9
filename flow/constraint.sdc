current_design quantizer

# CLOCKS
# The rings are timed at 70 MHz, just above the 69.8 MHz where the count saturates.
set clk_period 333.333
set ring_period 14.286

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_p -period $ring_period [get_ports {phase_p[0]}]
create_clock -name ring_n -period $ring_period [get_ports {phase_n[0]}]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set control_inputs [get_ports {rst_n en test_mode ring_select}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $control_inputs
set_input_delay -min 0 -clock clk $control_inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The other phases come from the same ring as phase 0, so they are launched on its clock.
set_input_delay 0 -clock ring_p [get_ports {phase_p[10] phase_p[9] phase_p[8] phase_p[7] phase_p[6] phase_p[5] phase_p[4] phase_p[3] phase_p[2] phase_p[1]}]
set_input_delay 0 -clock ring_n [get_ports {phase_n[10] phase_n[9] phase_n[8] phase_n[7] phase_n[6] phase_n[5] phase_n[4] phase_n[3] phase_n[2] phase_n[1]}]

# CROSSINGS
# Phases and counters reach the clk capture stage asynchronously. The counters must settle
# within six ring steps (3.9 ns at 70 MHz) of phase 0, so the data path is held to 2.5 ns,
# which leaves the rest for the ring clock tree.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks {ring_p ring_n}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {ring_p ring_n}] -to [get_clocks clk]

# The ring counters leave reset on clk, asynchronously to phase 0. The first count
# after release changes one bit from a known state, so the release needs no timing.
set_false_path -from [get_clocks clk] -to [get_clocks {ring_p ring_n}]
