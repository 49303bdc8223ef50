.option num_threads=1

* clock
vclk clk_source 0 pulse(0 {vdd} {start_delay + 49.5n} 1n 1n 49n 100n)
rclk clk_source clk 50

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs, trim code 32 on the threshold tap
* A bench that tests neither the search nor its code holds mid-scale through
* the switch drivers, with the tap that the decision uses after calibration.
* The threshold then sits at 1 uA plus the offset before trim (-0.27 to
* +0.06 uA over the corners, dark current included).
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 {vdd}

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

* logic inputs
cclock_bridge clk_logic 0 10f
cdecision_bridge dec_logic 0 10f
