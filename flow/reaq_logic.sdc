current_design reaq_logic

# CLOCKS
# ph4 is the complement of ph0, so cclk4 rises half a ring period after cclk0.
# The ring stays under 387 MHz, and its clocks are timed at 400 MHz.
create_clock -name clk   -period 10.0 [get_ports clk]
create_clock -name cclk0 -period 2.5 -waveform {0 1.25} [get_ports cclk0]
create_clock -name cclk4 -period 2.5 -waveform {1.25 2.5} [get_ports cclk4]
set_propagated_clock [all_clocks]

# The count is sampled from the ring's free-running domain on purpose, and
# counter_running is synchronized into clk. No setup or hold check applies
# between the domains, and benches/flow_readout.py checks the count's skew
# against the sampling clock instead.
set_clock_groups -asynchronous -group {clk} -group {cclk0 cclk4}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The SAFF outputs settle by 1.0 ns after the rising edge and hold until the next one.
set_input_delay -max 1.0 -clock clk [get_ports {d[*]}]
set_input_delay -min 0.1 -clock clk [get_ports {d[*]}]
set_input_transition 0.15 [get_ports {d[*] clk cclk0 cclk4 rst_n}]

# rst_n comes from the bench at any time and is synchronized in both domains.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# sel, selb and q leave the falling-edge registers and must settle within 1.5 ns of
# that edge, which bounds the loop delay beyond half a period.
set_output_delay -max 3.5 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
