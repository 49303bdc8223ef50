overload: 50, 100 and 200 uA pulses of 50 ns, each followed by dark strobes and a 2 uA pulse, trim code held
.include "circuits/rx_channel.spice"
.param start_delay=0 lead=35n band=5m
.csparam lead={lead}
.csparam band={band}
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* held code
* At a dark strobe out stays 6.7 mV (ff_hot) to 11.6 mV (ss_cold) below the
* threshold tap with code 32, against 9.0 to 11.3 mV after calibration, and
* dark_excess_mv prints what is left of that after each overload.
.include "$ROOT/benches/held_code.inc"

* pulses
* The overload pulses lead the strobes at 150, 550 and 950 ns by lead (35 ns),
* so each ends 85 ns before the next strobe. The two strobes after it are dark
* and a 2 uA pulse leads the third.
ipd pd 0 pwl(0 0
+ {149.5n - lead} 0 {150.5n - lead} 50u {199.5n - lead} 50u {200.5n - lead} 0
+ {449.5n - lead} 0 {450.5n - lead} 2u {499.5n - lead} 2u {500.5n - lead} 0
+ {549.5n - lead} 0 {550.5n - lead} 100u {599.5n - lead} 100u {600.5n - lead} 0
+ {849.5n - lead} 0 {850.5n - lead} 2u {899.5n - lead} 2u {900.5n - lead} 0
+ {949.5n - lead} 0 {950.5n - lead} 200u {999.5n - lead} 200u {1000.5n - lead} 0
+ {1249.5n - lead} 0 {1250.5n - lead} 2u {1299.5n - lead} 2u {1300.5n - lead} 0)

.control
save v(vdd) v(dec_logic) v(xdut.out) v(xdut.ref) v(xdut.zero) v(pd) v(xdut.xtia.n1) v(xdut.xtia.rg)
+ v(xdut.xtia.tail) v(trim_in5) v(sel_in)
tran 0.5n 1.29u

let supply = v(vdd)[0]
let decision_level = v(dec_logic) / supply

* operating point and held code
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)
let code_held = (v(trim_in5)[0] gt supply / 2) & (v(sel_in)[0] gt supply / 2)

* decisions
* The latch holds each decision until the next strobe, so dec_logic is read
* 30 ns after every strobe from 50 to 1250 ns. A wrong operating point or code
* counts as one more wrong decision.
let wrong_decisions = 1 - (op_ok & code_held)
let strobe = 50e-9
while strobe lt 1260e-9
  let sample_time = strobe + 30e-9
  meas tran decision find decision_level at=$&sample_time
  let light = (abs(strobe - 150e-9) lt 1e-9) | (abs(strobe - 450e-9) lt 1e-9)
  let light = light | (abs(strobe - 550e-9) lt 1e-9) | (abs(strobe - 850e-9) lt 1e-9)
  let light = light | (abs(strobe - 950e-9) lt 1e-9) | (abs(strobe - 1250e-9) lt 1e-9)
  let wrong = (light & (decision lt 0.5)) | ((light eq 0) & (decision gt 0.5))
  if wrong
    echo "wrong decision at the strobe at $&strobe s"
  end
  let wrong_decisions = wrong_decisions + wrong
  let strobe = strobe + 100e-9
end

* recovery
* The dark level is the mean of out over the 30 ns that end 5 ns before the
* first overload pulse, and holds for all three because the code is fixed.
* The recovery time runs from the end of each pulse until out is back for good
* within band of that level. The band, 5 mV or 0.5 uA at the input, is half the
* step from the dark level to the threshold tap. Out still outside the band
* when the 2 uA pulse starts reads as the whole 250 ns.
let overload_start = 150e-9 - lead
let level_start = overload_start - 35e-9
let level_end = overload_start - 5e-9
meas tran dark_level avg v(xdut.out) from=$&level_start to=$&level_end
let deviation = abs(v(xdut.out) - dark_level)
let recovery_ns = 0
let k = 0
while k lt 3
  let pulse_end = overload_start + 50e-9
  let window_end = overload_start + 300e-9
  meas tran end_deviation find deviation at=$&window_end
  let return_time = -1
  meas tran return_time when deviation=$&band fall=last from=$&pulse_end to=$&window_end
  let recovery = (return_time - pulse_end) * 1e9
  if return_time lt 0
    let recovery = 0
  end
  if end_deviation gt band
    echo "out outside the band when the 2 uA pulse starts, overload pulse $&k"
    let recovery = 250
  end
  if k eq 0
    let recovery_50ua_ns = recovery
  end
  if k eq 1
    let recovery_100ua_ns = recovery
  end
  if k eq 2
    let recovery_200ua_ns = recovery
  end
  if recovery gt recovery_ns
    let recovery_ns = recovery
  end
  let overload_start = overload_start + 400e-9
  let k = k + 1
end

* state of the amplifier through the 200 uA pulse
* The least gate drives of m1 (pd - tail) and of mz (n1 - rg) from the pulse
* edge to 20 ns after it ends show whether the input pair and the nulling device
* stay on. pd_drop_v is how far pd sits below the zero tap at the end of the
* pulse, and out_headroom_v how far the peak of out stays below vdd.
let pulse_start = 950e-9 - lead
let pulse_last = pulse_start + 48e-9
let release = pulse_start + 70e-9
let window_end = pulse_start + 300e-9
meas tran out_high_v max v(xdut.out) from=$&pulse_start to=$&window_end
meas tran pd_low_v min v(pd) from=$&pulse_start to=$&window_end
meas tran pd_high_v max v(pd) from=$&pulse_start to=$&window_end
let pd_below_zero = v(xdut.zero) - v(pd)
meas tran pd_drop_v find pd_below_zero at=$&pulse_last
let out_headroom_v = supply - out_high_v
let m1_drive = v(pd) - v(xdut.xtia.tail)
let mz_drive = v(xdut.xtia.n1) - v(xdut.xtia.rg)
meas tran m1_vgs_min_v min m1_drive from=$&pulse_start to=$&release
meas tran mz_vsg_min_v min mz_drive from=$&pulse_start to=$&release
meas tran m1_vgs_dark_v find m1_drive at=$&pulse_start
meas tran mz_vsg_dark_v find mz_drive at=$&pulse_start

* out against the selected tap
* quiet_excess_mv is read at the dark strobe before the first pulse, and
* dark_excess_mv is the highest of the two dark strobes after each overload.
let excess = v(xdut.out) - v(xdut.ref)
meas tran quiet_excess find excess at=50n
let quiet_excess_mv = quiet_excess * 1e3
let dark_excess_mv = -1000
foreach dark_strobe 250e-9 350e-9 650e-9 750e-9 1050e-9 1150e-9
  meas tran strobe_excess find excess at=$dark_strobe
  if strobe_excess * 1e3 gt dark_excess_mv
    let dark_excess_mv = strobe_excess * 1e3
  end
end

echo "op_ok = $&op_ok"
echo "code_held = $&code_held"
echo "wrong_decisions = $&wrong_decisions"
echo "dark_level_v = $&dark_level"
echo "recovery_50ua_ns = $&recovery_50ua_ns"
echo "recovery_100ua_ns = $&recovery_100ua_ns"
echo "recovery_200ua_ns = $&recovery_200ua_ns"
echo "recovery_ns = $&recovery_ns"
echo "out_high_v = $&out_high_v"
echo "pd_low_v = $&pd_low_v"
echo "pd_high_v = $&pd_high_v"
echo "pd_drop_v = $&pd_drop_v"
echo "out_headroom_v = $&out_headroom_v"
echo "m1_vgs_dark_v = $&m1_vgs_dark_v"
echo "m1_vgs_min_v = $&m1_vgs_min_v"
echo "mz_vsg_dark_v = $&mz_vsg_dark_v"
echo "mz_vsg_min_v = $&mz_vsg_min_v"
echo "quiet_excess_mv = $&quiet_excess_mv"
echo "dark_excess_mv = $&dark_excess_mv"
.endc
.end
