# Nagsteer sequencer constraints

# Tester clock at the macro's 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Leave TEST_EN and PD untimed. Each clears its synchroniser at once and is released by it.
set_false_path -from [get_ports {test_en pd}]

# T drives the switch core's test muxes, which the walk reads as DC levels
set_output_delay 2.0 -clock clk [get_ports {t[*]}]
set_load 0.02 [get_ports {t[*]}]

# Derate every path by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
