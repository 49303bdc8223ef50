offset: trip at mid-code from a triangle sweep with the clock held off, then the decision threshold after calibration, found by a binary search of the photocurrent driven by det from a settled 0.75 uA
.include "circuits/rx_channel.spice"
.param span=3u ramp=150n sweep_start=100n start_delay={sweep_start + 2 * ramp + 80n}
.param input_step_ua=0 level_step={0.5 / 31} search_cap=1p
.csparam span={span}
.csparam ramp={ramp}
.csparam sweep_start={sweep_start}
.csparam start_delay={start_delay}
.csparam level_step={level_step}
.csparam input_step_ua={input_step_ua}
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
isweep pd 0 pwl(0 0 {sweep_start / 2} {-span} {sweep_start} {-span} {sweep_start + ramp} {span}
+ {sweep_start + 2 * ramp} {-span} {sweep_start + 2 * ramp + 50n} 0)

* calibration and search
* The level is drawn in volts, 1 V for 1 uA, and every change falls after a
* strobe. 0.75 uA is held for the strobes at 1350 and 1450 ns, counted from
* the start of the clock, and the five strobes from 1550 ns on test a binary
* search of the levels 0.75 + k x level_step uA for k = 1 to 31, so that
* 1.25 uA is the last level tested when none trips.
* Each search step is a fixed charge on csearch, 30 to 40 ns after its strobe,
* where det already holds that strobe's decision at every corner. The step
* goes down when det is 1.
vstair stair_base step pwl(0 0 1259.5n 0 1260.5n 0.75 1459.5n 0.75 1460.5n {0.75 + 16 * level_step}) td={start_delay}
vstep step 0 pwl(0 0 1259.5n 0 1260.5n {input_step_ua}) td={start_delay}
vweight weight 0 pwl(0 0 1579.5n 0 1580.5n 8 1589.5n 8 1590.5n 0 1679.5n 0 1680.5n 4 1689.5n 4 1690.5n 0
+ 1779.5n 0 1780.5n 2 1789.5n 2 1790.5n 0 1879.5n 0 1880.5n 1 1889.5n 1 1890.5n 0) td={start_delay}
bsearch stair_base stair i={level_step * search_cap / 10n} * v(weight) * (1 - 2 * (v(det) > {vdd / 2}))
csearch stair stair_base {search_cap}
rsearch stair stair_base 1t
gstair pd 0 stair 0 1u

.control
save v(vdd) v(done) v(det) v(half_in) v(sel_in) v(trim_readout) v(stair) v(xdut.out) v(xdut.outn) v(xdut.outp) v(xdut.zero)
let stop_time = start_delay + 2.02e-6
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
let code_time = start_delay + 2e-6
meas tran trim_code find v(trim_readout) at=$&code_time

* held level
* A threshold below 0.75 uA already trips here, and the search would then
* read it as a small error, so no figure is printed for it.
let held_time = start_delay + 1510e-9
meas tran det_held find det_level at=$&held_time

* search
* The levels are those the search must have set from the decisions, and each
* one is checked against the input at its strobe. trip_ua is the lowest level
* that trips, and the level one step below it is the highest that does not.
* Both samples are preset because a failed meas keeps the old value.
let level = 16
let weight = 8
let trip_level = 32
let search_ok = 1
let strobe = start_delay + 1550e-9
let test = 0
while test lt 5
  let input_sample = -1
  meas tran input_sample find v(stair) at=$&strobe
  let search_ok = search_ok & (abs(input_sample - input_step_ua - 0.75 - level * level_step) lt 1e-3)
  let sample_time = strobe + 60e-9
  let det_sample = -1
  meas tran det_sample find det_level at=$&sample_time
  let search_ok = search_ok & (det_sample ge 0)
  if det_sample gt 0.5
    let trip_level = level
    let level = level - weight
  else
    let level = level + weight
  end
  let weight = weight / 2
  let strobe = strobe + 100e-9
  let test = test + 1
end
let trip_ua = -1
if trip_level lt 32
  let trip_ua = 0.75 + trip_level * level_step
end
let residual_offset_ua = abs(trip_ua - level_step / 2 - 1.0)

echo "op_ok = $&op_ok"
echo "trim_code = $&trim_code"
echo "det_held = $&det_held"
echo "search_ok = $&search_ok"
echo "trip_ua = $&trip_ua"
if mid_code & crossed
  echo "rise_ua = $&rise_ua"
  echo "fall_ua = $&fall_ua"
  echo "offset_before_trim_ua = $&offset_before_trim_ua"
else
  echo "no offset before trim: code 32 not held or no crossing within the sweep"
end
if op_ok & (done_time gt 0) & (det_held lt 0.5) & search_ok & (trip_ua gt 0)
  echo "residual_offset_ua = $&residual_offset_ua"
else
  echo "no residual offset: operating point, held level or search failed"
end
.endc
.end
