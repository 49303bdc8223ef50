set period 100.0
set decision_valid 7.5
set logic_lag_min 9.9
set logic_lag_max 22.0
set output_window 4.0

create_clock -name clk_logic -period $period [get_ports clk_logic]

# drivers block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk_logic]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dec]
# each switch output drives one buf_2 and one inv_2 (6.2 fF) and its wire
set_load 0.010 [get_ports {trim[*] half sel}]

# outside the channel
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports en]
set_load 0.020 [get_ports {done det trim_limit}]

# dec is valid 7.5 ns after clk's rising edge and is taken on the clk_logic edge of the same strobe, 9.9 to
# 22 ns after clk. Counted from the clk_logic edge one period earlier, it settles by period - 2.4 ns and
# holds until the next strobe, no sooner than period - 22 ns.
set_input_delay -clock clk_logic -max [expr {$period - ($logic_lag_min - $decision_valid)}] [get_ports dec]
set_input_delay -clock clk_logic -min [expr {$period - $logic_lag_max}] [get_ports dec]

# en is asynchronous and its release passes the two-flop synchroniser, so its path to the reset pins
# is held to a bound and not to a clk_logic edge
set_input_delay -clock clk_logic 0 [get_ports en]
set_max_delay 10.0 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# switch outputs settle within 4 ns of clk_logic, which leaves the DAC at least 74 ns before the next strobe
set_output_delay -clock clk_logic -max [expr {$period - $output_window}] [all_outputs]
set_output_delay -clock clk_logic -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
