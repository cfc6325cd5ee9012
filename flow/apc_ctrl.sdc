# APC counter constraints

set period 4.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Synchronous inputs
# burst_en comes from a framer register on clk and takes 40 % of the cycle.
# dec comes from the latch that strobe fires one cycle ahead of the capturing
# edge, so strobe's own delay and the latch's resolution share its 2.75 ns:
# strobe leaves by 1.9 ns (below), and the latch resolves 1 mV in 0.95 ns at
# ss_cold. dec can change no earlier than strobe falls after the capturing
# edge.
set_input_delay -clock clk -max 1.6 [get_ports burst_en]
set_input_delay -clock clk -min 0.0 [get_ports burst_en]
set_input_delay -clock clk -max 2.75 [get_ports dec]
set_input_delay -clock clk -min 0.3 [get_ports dec]
set_input_transition 0.2 [all_inputs]

# Asynchronous inputs
# pwr_dn enters a synchroniser, and rst_n and init reach only the clear and
# set pins. Each path keeps a one-period bound and drops its hold check.
set asynchronous [get_ports {rst_n pwr_dn init*}]
set_max_delay $period -from $asynchronous -ignore_clock_latency
set_false_path -hold -from $asynchronous

# Outputs
# Every output settles 1.5 ns before the next edge. Each pin drives about
# 10 fF of gate and wire.
set_output_delay -clock clk -max 1.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# Strobe
# The latch that strobe fires must return dec within the 2.75 ns above, so
# strobe leaves earlier than the other outputs, by 1.9 ns after the edge.
set_output_delay -clock clk -max 2.0 [get_ports strobe]
set_output_delay -clock clk -min 0.0 [get_ports strobe]
