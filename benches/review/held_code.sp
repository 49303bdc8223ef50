held_code: decision threshold with a trim code held from a calibration at another temperature, found by a photocurrent ramp of 0.02 uA a strobe
.option num_threads=1
.param code=31 start_delay=0

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* clock and input
* The strobes are the rising clk edges at 50 ns + k x 100 ns. The ramp starts
* after 300 ns of settling and rises 0.02 uA between strobes.
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50
.include "$ROOT/benches/step_grid.inc"
ipd pd 0 pwl(0 0.4u 300n 0.4u 5.3u 1.4u)

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* held code on the threshold tap, half cell on
vt0 trim_in0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 trim_in3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 trim_in4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 trim_in5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vhalf half_in 0 {vdd}
vsel sel_in 0 {vdd}

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel
cbridge clk_logic 0 10f

.control
save v(vdd) v(clk) v(xdut.dec) @ipd[current]
tran 0.5n 5.3u

* trip
* The decision is read 40 ns after each strobe. The first 1 of the ramp sets
* the trip, half a ramp step below the input at that strobe.
let half_supply = v(vdd)[0] / 2
let trip_ua = -1
meas tran first_decision find v(xdut.dec) at=390n
let strobe = 350e-9
while strobe lt 5.3e-6
  let sample_time = strobe + 40e-9
  meas tran decision find v(xdut.dec) at=$&sample_time
  meas tran input find @ipd[current] at=$&strobe
  if (trip_ua lt 0) & (decision gt half_supply)
    let trip_ua = input * 1e6 - 0.01
  end
  let strobe = strobe + 100e-9
end
let threshold_error_ua = trip_ua - 1.0
if (first_decision lt half_supply) & (trip_ua gt 0)
  echo "trip_ua = $&trip_ua"
  echo "threshold_error_ua = $&threshold_error_ua"
else
  echo "no trip: the threshold lies outside the ramp"
end
.endc
.end
