read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(SPEF)
read_sdc $::env(FLOW_SDC)

# Rings at their 30 MHz rest
create_clock -name ring_p -period 33.333 [get_ports {phase_p[0]}]
create_clock -name ring_n -period 33.333 [get_ports {phase_n[0]}]
set_propagated_clock [all_clocks]

# ACTIVITY
# Every net switches as in a zero-delay simulation of the routed netlist, so glitches are not counted.
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)

report_power -digits 9
