offset: trip at mid-code from a triangle sweep with the clock held off, then the decision threshold after calibration, found by a photocurrent ramp of 0.02 uA a cycle from a settled 0.75 uA
.include "circuits/rx_channel.spice"
.param span=6u ramp=600n start_delay={2 * ramp + 350n} input_step_ua=0
.csparam span={span}
.csparam ramp={ramp}
.csparam start_delay={start_delay}
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* trip at mid-code
* rx_cal holds code 32 on the zero tap until the clock starts. The sweep runs
* up and down at the same rate, so the mean of its two crossings cancels the
* lag of the amplifiers.
* The trip is read at the preamp output, so the latch's own offset is left out
* of this figure. The residual offset after trim includes it.
isweep pd 0 pwl(0 0 100n {-span} 200n {-span} {200n + ramp} {span} {200n + 2 * ramp} {-span} {300n + 2 * ramp} 0)

* calibration and ramp
* The staircase is drawn in volts, 1 V for 1 uA, so that it can start with
* the clock (td). Its steps fall 10 ns after each strobe. 0.75 uA is held for
* the strobes at 1350 and 1450 ns, and the strobe at 1450 + k x 100 ns sees
* 0.75 + 0.02 k uA, counted from the start of the clock.
vstair stair step pwl(0 0 1259.5n 0 1260.5n 0.75
+ 1459.5n 0.75 1460.5n 0.77 1559.5n 0.77 1560.5n 0.79 1659.5n 0.79 1660.5n 0.81
+ 1759.5n 0.81 1760.5n 0.83 1859.5n 0.83 1860.5n 0.85 1959.5n 0.85 1960.5n 0.87
+ 2059.5n 0.87 2060.5n 0.89 2159.5n 0.89 2160.5n 0.91 2259.5n 0.91 2260.5n 0.93
+ 2359.5n 0.93 2360.5n 0.95 2459.5n 0.95 2460.5n 0.97 2559.5n 0.97 2560.5n 0.99
+ 2659.5n 0.99 2660.5n 1.01 2759.5n 1.01 2760.5n 1.03 2859.5n 1.03 2860.5n 1.05
+ 2959.5n 1.05 2960.5n 1.07 3059.5n 1.07 3060.5n 1.09 3159.5n 1.09 3160.5n 1.11
+ 3259.5n 1.11 3260.5n 1.13 3359.5n 1.13 3360.5n 1.15 3459.5n 1.15 3460.5n 1.17
+ 3559.5n 1.17 3560.5n 1.19 3659.5n 1.19 3660.5n 1.21 3759.5n 1.21 3760.5n 1.23
+ 3859.5n 1.23 3860.5n 1.25) td={start_delay}
vstep step 0 pwl(0 0 1259.5n 0 1260.5n {input_step_ua}) td={start_delay}
gstair pd 0 stair 0 1u

.control
save v(vdd) v(done) v(det) v(half_in) v(sel_in) v(trim_readout) v(xdut.out) v(xdut.outn) v(xdut.outp) v(xdut.zero)
let stop_time = start_delay + 4.02e-6
tran 0.5n $&stop_time

let supply = v(vdd)[0]
let done_level = v(done) / supply
let det_level = v(det) / supply
let difference = v(xdut.outp) - v(xdut.outn)

* operating point with en low
* The bridges hold code 0 at the operating point, so the output sits 64 mV
* below the zero tap until the reset code arrives 1 ns later.
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)

* trip at mid-code
* Each crossing is searched only when the difference changes sign over its
* half of the sweep, so a trip beyond the span prints no figure.
let sweep_start = 200e-9
let sweep_top = sweep_start + ramp
let sweep_end = sweep_top + ramp
meas tran sweep_code_min min v(trim_readout) from=$&sweep_start to=$&sweep_end
meas tran sweep_code_max max v(trim_readout) from=$&sweep_start to=$&sweep_end
let sweep_logic = v(half_in) + v(sel_in)
meas tran sweep_logic_max max sweep_logic from=$&sweep_start to=$&sweep_end
meas tran start_difference find difference at=$&sweep_start
meas tran top_difference find difference at=$&sweep_top
meas tran end_difference find difference at=$&sweep_end
let mid_code = (sweep_code_min gt 31.5) & (sweep_code_max lt 32.5) & (sweep_logic_max lt supply / 2)
let crossed = (start_difference lt 0) & (top_difference gt 0) & (end_difference lt 0)
if mid_code & crossed
  meas tran rise_time when difference=0 rise=1 from=$&sweep_start to=$&sweep_top
  meas tran fall_time when difference=0 fall=1 from=$&sweep_top to=$&sweep_end
  let rise_ua = (-span + 2 * span * (rise_time - sweep_start) / ramp) * 1e6
  let fall_ua = (span - 2 * span * (fall_time - sweep_top) / ramp) * 1e6
  let offset_before_trim_ua = (rise_ua + fall_ua) / 2
end

* calibration code
meas tran done_time when done_level=0.5 rise=1
let code_time = start_delay + 4e-6
meas tran trim_code find v(trim_readout) at=$&code_time

* held level
* A threshold below 0.75 uA already trips here, and the ramp would then read
* it as a small error, so no figure is printed for it.
let held_time = start_delay + 1510e-9
meas tran det_held find det_level at=$&held_time

* ramp
let trip_ua = -1
let level_ua = 0.77
let strobe = start_delay + 1550e-9
let last_strobe = start_delay + 3960e-9
while strobe lt last_strobe
  let sample_time = strobe + 60e-9
  meas tran det_sample find det_level at=$&sample_time
  if (trip_ua lt 0) & (det_sample gt 0.5)
    let trip_ua = level_ua
  end
  let level_ua = level_ua + 0.02
  let strobe = strobe + 100e-9
end
let residual_offset_ua = abs(trip_ua - 0.01 - 1.0)

echo "op_ok = $&op_ok"
echo "trim_code = $&trim_code"
echo "det_held = $&det_held"
echo "trip_ua = $&trip_ua"
if mid_code & crossed
  echo "rise_ua = $&rise_ua"
  echo "fall_ua = $&fall_ua"
  echo "offset_before_trim_ua = $&offset_before_trim_ua"
else
  echo "no offset before trim: code 32 not held or no crossing within the sweep"
end
if op_ok & (done_time gt 0) & (det_held lt 0.5) & (trip_ua gt 0)
  echo "residual_offset_ua = $&residual_offset_ua"
else
  echo "no residual offset: operating point, held level or ramp failed"
end
.endc
.end
