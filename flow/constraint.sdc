current_design ilro_lockdet

# clk at the fastest free-running part, ref at five times that
create_clock -name clk -period 100 [get_ports clk]
create_clock -name ref_clk -period 20 [get_ports ref_clk]

# the two clocks only meet through the gray count
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ref_clk]

# harmonic and rst_n come from, and lock goes to, logic on clk
set io_delay 20
set_input_delay $io_delay -clock clk [get_ports {rst_n harmonic[*]}]
set_output_delay $io_delay -clock clk [get_ports lock]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
