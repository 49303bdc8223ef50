.option num_threads=1

* clock and enable
* Both start after start_delay, and until then rx_cal holds its reset code.
* A deck that recalibrates sets recalibration_start and recalibration_period
* after this file. en then falls for 100 ns at each of those times.
.param recalibration_start=1 recalibration_period=1
vclk clk_source 0 pulse(0 {vdd} {start_delay + 49.5n} 1n 1n 49n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {start_delay + 99.5n} 0 {start_delay + 100.5n} {vdd}
+ {recalibration_start - 0.5n} {vdd} {recalibration_start + 0.5n} 0 {recalibration_start + 99.5n} 0
+ {recalibration_start + 100.5n} {vdd} {recalibration_start + recalibration_period - 0.5n} {vdd})
+ r={recalibration_start - 0.5n}
ren en_source en 50
cen en 0 20f

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

* calibration logic
atologic [dec_logic en clk_logic] [dec_digital en_digital clk_digital] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acalibration [dec_digital en_digital clk_digital] [limit_digital det_digital done_digital sel_digital half_digital
+ trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital] rx_cal
.model rx_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_cal_cosim.vvp"] delay=0.1n
atoanalog [limit_digital det_digital done_digital sel_digital half_digital
+ trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital]
+ [trim_limit det done sel_in half_in trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* trim code read-out
btrim trim_readout 0 v=(v(trim_in0) > {vdd/2}) + 2 * (v(trim_in1) > {vdd/2}) + 4 * (v(trim_in2) > {vdd/2})
+ + 8 * (v(trim_in3) > {vdd/2}) + 16 * (v(trim_in4) > {vdd/2}) + 32 * (v(trim_in5) > {vdd/2})
