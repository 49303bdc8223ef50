.option num_threads=1

* clock and enable
* Both start after start_delay, and until then rx_cal holds its reset code.
vclk clk_source 0 pulse(0 {vdd} {start_delay + 49.5n} 1n 1n 49n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {start_delay + 99.5n} 0 {start_delay + 100.5n} {vdd})
ren en_source en 50
cen en 0 20f

* time step through each regeneration window
* vgrid does nothing to the circuit. Its corners are breakpoints 50 ps apart
* from the start of each rising clk edge to 2.5 ns after it, so the step stays
* at 20 ps or less while the latch regenerates (about 0.2 ns at tt). With the
* 0.5 ns step alone the trapezoidal rule flipped near-trip decisions.
vgrid grid 0 pwl(0 0 49.50n 0 49.55n 0 49.60n 0 49.65n 0 49.70n 0 49.75n 0 49.80n 0 49.85n 0
+ 49.90n 0 49.95n 0 50.00n 0 50.05n 0 50.10n 0 50.15n 0 50.20n 0 50.25n 0 50.30n 0 50.35n 0 50.40n 0
+ 50.45n 0 50.50n 0 50.55n 0 50.60n 0 50.65n 0 50.70n 0 50.75n 0 50.80n 0 50.85n 0 50.90n 0 50.95n 0
+ 51.00n 0 51.05n 0 51.10n 0 51.15n 0 51.20n 0 51.25n 0 51.30n 0 51.35n 0 51.40n 0 51.45n 0 51.50n 0
+ 51.55n 0 51.60n 0 51.65n 0 51.70n 0 51.75n 0 51.80n 0 51.85n 0 51.90n 0 51.95n 0 52.00n 0 52.05n 0
+ 52.10n 0 52.15n 0 52.20n 0 52.25n 0 52.30n 0 52.35n 0 52.40n 0 52.45n 0 52.50n 0 100n 0) td={start_delay} r=0
rgrid grid 0 1g

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

* calibration logic
atologic [dec_logic en clk_logic] [dec_digital en_digital clk_digital] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acalibration [dec_digital en_digital clk_digital] [det_digital done_digital sel_digital half_digital
+ trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital] rx_cal
.model rx_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_cal_cosim.vvp"] delay=0.1n
atoanalog [det_digital done_digital sel_digital half_digital
+ trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital]
+ [det done sel_in half_in trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* trim code read-out
btrim trim_readout 0 v=(v(trim_in0) > {vdd/2}) + 2 * (v(trim_in1) > {vdd/2}) + 4 * (v(trim_in2) > {vdd/2})
+ + 8 * (v(trim_in3) > {vdd/2}) + 16 * (v(trim_in4) > {vdd/2}) + 32 * (v(trim_in5) > {vdd/2})
