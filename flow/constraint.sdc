current_design ilro_lockdet

# fastest free-running part, 10 MHz, locked at 1x and 8% fast, and ref at 5x
create_clock -name clk -period 92.5 [get_ports clk]
create_clock -name ref_clk -period 18.5 [get_ports ref_clk]

# max delay and no hold check on the gray bus, because clk samples it at any phase
# OpenSTA spells -datapath_only as -ignore_clock_latency
set gray_first_flops [get_pins {gray_meta*/D}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $gray_first_flops
set_false_path -hold -from [get_clocks ref_clk] -to $gray_first_flops

# no ref timing on rst_n, because its own synchroniser releases it into the ref domain
set_false_path -from [get_ports rst_n] -to [get_clocks ref_clk]

# harmonic and rst_n come from, and lock goes to, logic on clk
set io_delay 20
set_input_delay $io_delay -clock clk [get_ports {rst_n harmonic[*]}]
set_output_delay $io_delay -clock clk [get_ports lock]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
