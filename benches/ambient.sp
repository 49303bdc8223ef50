ambient: calibration with 3 uA of ambient photocurrent, recalibration after it rises to 5 uA and to 8 uA, past the trim range
.include "circuits/rx_channel.spice"
.param start_delay=0
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* recalibration
* en falls for 100 ns at 1900 and 3700 ns, in emitter-off strobes, after the
* ambient has risen.
.param recalibration_start=1900n recalibration_period=1800n

* ambient and pulses
* 3 uA is present from power-up and drifts up by 0.15 uA from 1300 to 1700 ns,
* the most that the recalibration rule allows between two calibrations. It is
* 5 uA from 1750 ns and 8 uA from 3650 ns. 2 uA pulses lead the strobes at
* 1550 and 3450 ns by 35 ns.
iambient pd 0 pwl(0 3u 1300n 3u 1699.5n 3.15u 1749.5n 5u 3599.5n 5u 3649.5n 8u)
ipd pd 0 pwl(0 0 1514.5n 0 1515.5n 2u 1564.5n 2u 1565.5n 0
+ 3414.5n 0 3415.5n 2u 3464.5n 2u 3465.5n 0)

.control
save v(vdd) v(en) v(done) v(det) v(trim_limit) v(trim_readout) v(xdut.zero) v(xdut.out)
tran 0.5n 5.22u

let supply = v(vdd)[0]
let det_level = v(det) / supply
let limit_level = v(trim_limit) / supply

* operating point with en low
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)

* decisions within the trim range
* det is read 60 ns after each strobe. Dark strobes must decide 0 and the
* pulses 1, with 3 uA and then 5 uA of ambient.
let misses = 0
let dark = vector(6)
let dark[0] = 1350e-9
let dark[1] = 1450e-9
let dark[2] = 1650e-9
let dark[3] = 3250e-9
let dark[4] = 3350e-9
let dark[5] = 3550e-9
let index = 0
while index lt 6
  let sample_time = dark[index] + 60e-9
  meas tran det_sample find det_level at=$&sample_time
  let misses = misses + (det_sample gt 0.5)
  let index = index + 1
end
meas tran pulse_3ua find det_level at=1610n
meas tran pulse_5ua find det_level at=3510n
let misses = misses + (pulse_3ua lt 0.5) + (pulse_5ua lt 0.5)

* ambient rising after calibration
* Before recalibration the dark strobe at 1850 ns decides 1, which is what
* makes the host recalibrate. det is read before en falls and clears it.
meas tran ambient_step_det find det_level at=1890n

* trim codes and the range flag
meas tran code_3ua find v(trim_readout) at=1690n
meas tran code_5ua find v(trim_readout) at=3590n
meas tran code_8ua find v(trim_readout) at=5200n
meas tran limit_3ua find limit_level at=1690n
meas tran limit_5ua find limit_level at=3590n
meas tran limit_8ua find limit_level at=5200n
let limit_in_range = (limit_3ua gt 0.5) + (limit_5ua gt 0.5)
let limit_past_range = limit_8ua gt 0.5

* past the range
* The dac can't null 8 uA, so the dark strobes at 5050 and 5150 ns decide 1.
meas tran past_range_det1 find det_level at=5110n
meas tran past_range_det2 find det_level at=5210n
let past_range_ones = (past_range_det1 gt 0.5) + (past_range_det2 gt 0.5)

echo "op_ok = $&op_ok"
echo "misses = $&misses"
echo "ambient_step_det = $&ambient_step_det"
echo "code_3ua = $&code_3ua"
echo "code_5ua = $&code_5ua"
echo "code_8ua = $&code_8ua"
echo "limit_in_range = $&limit_in_range"
echo "limit_past_range = $&limit_past_range"
echo "past_range_ones = $&past_range_ones"
.endc
.end
