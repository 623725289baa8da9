current_design controller

set clk_period 10000
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports {fire leak_rate* refractory* trim_load trim_in*}]
set_input_delay 0 -clock clk [get_ports en]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# en is an asynchronous reset whose release the two-flop synchroniser takes
# up, so its paths keep a bound on their delay and no removal check
set_max_delay -ignore_clock_latency [expr {$clk_period * $io_fraction}] -from [get_ports en]
set_false_path -hold -from [get_ports en]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
