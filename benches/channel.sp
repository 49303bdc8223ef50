channel: whole receiver with the calibration logic co-simulated, dark strobes and 2 uA 50 ns pulses across the pulse window
.include "circuits/rx_channel.spice"
.param start_delay=0 first_lead=35n
.csparam first_lead={first_lead}
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* pulses
* The strobes are the rising clk edges at 50 ns + k x 100 ns. The pulses lead
* the strobes at 1750, 2350 and 2650 ns by first_lead (35 ns), 20 and 45 ns,
* the middle and both ends of the window in the pin table.
ipd pd 0 pwl(0 0
+ {1749.5n - first_lead} 0 {1750.5n - first_lead} 2u {1799.5n - first_lead} 2u {1800.5n - first_lead} 0
+ 2329.5n 0 2330.5n 2u 2379.5n 2u 2380.5n 0
+ 2604.5n 0 2605.5n 2u 2654.5n 2u 2655.5n 0)

.control
save v(vdd) i(vsupply) v(en) v(done) v(det) v(trim_readout) v(xdut.zero) v(xdut.out) v(xdut.dec) @ipd[current]
tran 0.5n 3.02u

* detection delay
* The bench's post script reads the photodiode current and the decision.
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detection.dat @ipd[current] v(xdut.dec)
wrdata calibration.dat v(en) v(trim_readout) v(done)

let supply = v(vdd)[0]
let en_level = v(en) / supply
let done_level = v(done) / supply
let det_level = v(det) / supply

* operating point with en low
* The logic outputs are unknown at the operating point, so the bridges hold
* code 0 and the amplifier output sits 64 mV below the zero tap until the reset
* code arrives 1 ns later. The sr latch rests at its balance point until the
* first strobe at 50 ns.
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)

* calibration
meas tran enable_time when en_level=0.5 rise=1
meas tran done_time when done_level=0.5 rise=1
let calibration_time_us = (done_time - enable_time) * 1e6
meas tran trim_code find v(trim_readout) at=3u

* decisions
* det takes each strobe's decision 10 ns after the edge, so it is read 60 ns
* after every strobe from 1250 ns to 2950 ns.
let misses = 0
let detected = 0
let strobe = 1250e-9
while strobe lt 2960e-9
  let sample_time = strobe + 60e-9
  meas tran det_sample find det_level at=$&sample_time
  let pulse = (abs(strobe - 1750e-9) lt 1e-9) | (abs(strobe - 2350e-9) lt 1e-9) | (abs(strobe - 2650e-9) lt 1e-9)
  if pulse
    let detected = detected + (det_sample gt 0.5)
    let misses = misses + (det_sample lt 0.5)
  else
    let misses = misses + (det_sample gt 0.5)
  end
  let strobe = strobe + 100e-9
end
let function_ok = op_ok & (done_time gt enable_time) & (misses eq 0) & (detected eq 3)

* supply current
meas tran supply_average avg i(vsupply) from=1300n to=1700n
let supply_current_ma = -supply_average * 1e3

echo "op_ok = $&op_ok"
echo "trim_code = $&trim_code"
echo "misses = $&misses"
echo "calibration_time_us = $&calibration_time_us"
echo "function_ok = $&function_ok"
echo "supply_current_ma = $&supply_current_ma"
.endc
.end
