offset: decision threshold after calibration, found by a photocurrent ramp of 0.02 uA a cycle from a settled 0.75 uA
.include "circuits/rx_channel.spice"
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* clock and enable
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 99.5n 0 100.5n {vdd})
ren en_source en 50
cen en 0 20f

* photodiode
* The steps fall 10 ns after each strobe. 0.75 uA is held for the strobes at
* 1350 and 1450 ns, and the strobe at 1450 + k x 100 ns sees 0.75 + 0.02 k uA.
ipd pd 0 pwl(0 0 1259.5n 0 1260.5n 0.75u
+ 1459.5n 0.75u 1460.5n 0.77u 1559.5n 0.77u 1560.5n 0.79u 1659.5n 0.79u 1660.5n 0.81u
+ 1759.5n 0.81u 1760.5n 0.83u 1859.5n 0.83u 1860.5n 0.85u 1959.5n 0.85u 1960.5n 0.87u
+ 2059.5n 0.87u 2060.5n 0.89u 2159.5n 0.89u 2160.5n 0.91u 2259.5n 0.91u 2260.5n 0.93u
+ 2359.5n 0.93u 2360.5n 0.95u 2459.5n 0.95u 2460.5n 0.97u 2559.5n 0.97u 2560.5n 0.99u
+ 2659.5n 0.99u 2660.5n 1.01u 2759.5n 1.01u 2760.5n 1.03u 2859.5n 1.03u 2860.5n 1.05u
+ 2959.5n 1.05u 2960.5n 1.07u 3059.5n 1.07u 3060.5n 1.09u 3159.5n 1.09u 3160.5n 1.11u
+ 3259.5n 1.11u 3260.5n 1.13u 3359.5n 1.13u 3360.5n 1.15u 3459.5n 1.15u 3460.5n 1.17u
+ 3559.5n 1.17u 3560.5n 1.19u 3659.5n 1.19u 3660.5n 1.21u 3759.5n 1.21u 3760.5n 1.23u
+ 3859.5n 1.23u 3860.5n 1.25u)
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

.control
tran 0.5n 4.02u

let supply = v(vdd)[0]
let done_level = v(done) / supply
let det_level = v(det) / supply

* operating point with en low
* The bridges hold code 0 at the operating point, so the output sits 64 mV
* below the zero tap until the reset code arrives 1 ns later.
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)

* calibration code
meas tran done_time when done_level=0.5 rise=1
let trim_code = 0
let weight = 1
foreach bit trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
  meas tran bit_level find v($bit) at=4u
  let trim_code = trim_code + weight * (bit_level gt supply / 2)
  let weight = weight * 2
end

* held level
* A threshold below 0.75 uA already trips here, and the ramp would then read
* it as a small error, so no figure is printed for it.
meas tran det_held find det_level at=1510n

* ramp
let trip_ua = -1
let level_ua = 0.77
let strobe = 1550e-9
while strobe lt 3960e-9
  let sample_time = strobe + 60e-9
  meas tran det_sample find det_level at=$&sample_time
  if (trip_ua lt 0) & (det_sample gt 0.5)
    let trip_ua = level_ua
  end
  let level_ua = level_ua + 0.02
  let strobe = strobe + 100e-9
end

* The search leaves the code just below the trip, so the untrimmed offset lies
* within half a unit of code - 31.5 units.
let offset_before_trim_ua = (trim_code - 31.5) * 0.2
let residual_offset_ua = abs(trip_ua - 0.01 - 1.0)

echo "op_ok = $&op_ok"
echo "trim_code = $&trim_code"
echo "det_held = $&det_held"
echo "trip_ua = $&trip_ua"
echo "offset_before_trim_ua = $&offset_before_trim_ua"
if op_ok & (done_time gt 0) & (det_held lt 0.5) & (trip_ua gt 0)
  echo "residual_offset_ua = $&residual_offset_ua"
else
  echo "no residual offset: operating point, held level or ramp failed"
end
.endc
.end
