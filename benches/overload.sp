overload: whole receiver with the calibration logic co-simulated, 50, 100 and 200 uA pulses of 50 ns, each followed by dark strobes and a 2 uA pulse
.include "circuits/rx_channel.spice"
.param start_delay=0 lead=35n band=5m
.csparam lead={lead}
.csparam band={band}
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* pulses
* Calibration ends near 1260 ns. The overload pulses lead the strobes at 1450,
* 1950 and 2450 ns by lead (35 ns), so each ends 85 ns before the next strobe.
* The two strobes after it are dark, a 2 uA pulse leads the third and the
* fourth is dark again.
ipd pd 0 pwl(0 0
+ {1449.5n - lead} 0 {1450.5n - lead} 50u {1499.5n - lead} 50u {1500.5n - lead} 0
+ {1749.5n - lead} 0 {1750.5n - lead} 2u {1799.5n - lead} 2u {1800.5n - lead} 0
+ {1949.5n - lead} 0 {1950.5n - lead} 100u {1999.5n - lead} 100u {2000.5n - lead} 0
+ {2249.5n - lead} 0 {2250.5n - lead} 2u {2299.5n - lead} 2u {2300.5n - lead} 0
+ {2449.5n - lead} 0 {2450.5n - lead} 200u {2499.5n - lead} 200u {2500.5n - lead} 0
+ {2749.5n - lead} 0 {2750.5n - lead} 2u {2799.5n - lead} 2u {2800.5n - lead} 0)

.control
save v(vdd) v(en) v(done) v(det) v(xdut.out) v(xdut.ref) v(xdut.zero) v(pd) v(xdut.xtia.n1) v(xdut.xtia.rg)
+ v(xdut.xtia.tail)
tran 0.5n 2.92u

let supply = v(vdd)[0]
let done_level = v(done) / supply
let det_level = v(det) / supply

* operating point and calibration
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)
meas tran done_time when done_level=0.5 rise=1
let calibrated = op_ok & (done_time lt 1340e-9)

* decisions
* det holds each strobe's decision from 10 to 25 ns after the edge, so it is
* read 60 ns after every strobe from 1350 to 2850 ns. A channel that has not
* calibrated by 1340 ns counts as one more wrong decision.
let wrong_decisions = 1 - calibrated
let strobe = 1350e-9
while strobe lt 2860e-9
  let sample_time = strobe + 60e-9
  meas tran det_sample find det_level at=$&sample_time
  let light = (abs(strobe - 1450e-9) lt 1e-9) | (abs(strobe - 1750e-9) lt 1e-9)
  let light = light | (abs(strobe - 1950e-9) lt 1e-9) | (abs(strobe - 2250e-9) lt 1e-9)
  let light = light | (abs(strobe - 2450e-9) lt 1e-9) | (abs(strobe - 2750e-9) lt 1e-9)
  let wrong = (light & (det_sample lt 0.5)) | ((light eq 0) & (det_sample gt 0.5))
  if wrong
    echo "wrong decision at the strobe at $&strobe s"
  end
  let wrong_decisions = wrong_decisions + wrong
  let strobe = strobe + 100e-9
end

* recovery
* The dark level is the mean of out over the 30 ns that end 5 ns before each
* overload pulse. The recovery time runs from the end of the pulse until out
* is back for good within band of that level. The band, 5 mV or 0.5 uA at the
* input, is half the step from the dark level to the threshold tap. Out still
* outside the band when the 2 uA pulse starts reads as the whole 250 ns.
let overload_start = 1450e-9 - lead
let recovery_ns = 0
let k = 0
while k lt 3
  let level_start = overload_start - 35e-9
  let level_end = overload_start - 5e-9
  meas tran dark_level avg v(xdut.out) from=$&level_start to=$&level_end
  let deviation = abs(v(xdut.out) - dark_level)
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
  let overload_start = overload_start + 500e-9
  let k = k + 1
end

* state of the amplifier through the 200 uA pulse
* The least gate drives of m1 (pd - tail) and of mz (n1 - rg) from the pulse
* edge to 20 ns after it ends show whether the input pair and the nulling device
* stay on. pd_drop_v is how far pd sits below the zero tap at the end of the
* pulse, and out_headroom_v how far the peak of out stays below vdd.
let pulse_start = 2450e-9 - lead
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

* out against the selected tap at the dark strobes after each overload
let excess = v(xdut.out) - v(xdut.ref)
let dark_excess_mv = -1000
let strobe = 1550e-9
while strobe lt 2700e-9
  meas tran strobe_excess find excess at=$&strobe
  if strobe_excess * 1e3 gt dark_excess_mv
    let dark_excess_mv = strobe_excess * 1e3
  end
  let strobe = strobe + 100e-9
  if abs(strobe - 1750e-9) lt 1e-9
    let strobe = 2050e-9
  end
  if abs(strobe - 2250e-9) lt 1e-9
    let strobe = 2550e-9
  end
end

echo "op_ok = $&op_ok"
echo "calibrated = $&calibrated"
echo "wrong_decisions = $&wrong_decisions"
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
echo "dark_excess_mv = $&dark_excess_mv"
.endc
.end
