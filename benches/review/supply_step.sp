supply_step: zero tap and input error after a 10 mV supply step with a 1 ns edge, trim code 32 on the zero tap
.option num_threads=1

* supply step, then 1 uA to read the transimpedance
vsupply vdd 0 pwl(0 {vdd} 100n {vdd} 101n {vdd + 10m})
iref vdd iref 10u
rref vdd iref 100meg
ical pd 0 pwl(0 0 6u 0 6.001u 1u)

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs, trim code 32 on the zero tap
vclk clk 0 0
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
rt5 vdd trim_in5 1k
vhalf half_in 0 0
vsel sel_in 0 0

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

.control
save xdut.zero xdut.out
tran 0.1n 7u 0 2n

let zero = v(xdut.zero)
let offset = v(xdut.out) - v(xdut.zero)
meas tran zero_before find zero at=100n
meas tran offset_before find offset at=100n
let zero_deviation = abs(zero - zero_before)
meas tran zero_peak max zero_deviation from=100n to=6u
meas tran zero_settled find zero at=6u
meas tran offset_settled find offset at=6u
let offset_deviation = abs(offset - offset_before)
meas tran offset_peak max offset_deviation from=100n to=6u
meas tran offset_strobe find offset at=201n
meas tran offset_lit find offset at=7u
let transimpedance = (offset_lit - offset_settled) / 1e-6

* A moving tap drives Cin dV/dt through Rf, read as an input current.
let tap_current = abs(2e-12 * deriv(zero))
meas tran tap_current_peak max tap_current from=100n to=6u

* settling of the whole input error to 10 nA
let unsettled_time = (offset_deviation gt 10e-9 * transimpedance) * time
meas tran last_unsettled max unsettled_time from=100n to=6u

let zero_step_mv = (zero_settled - zero_before) * 1e3
let zero_peak_mv = zero_peak * 1e3
let tap_current_peak_na = tap_current_peak * 1e9
let input_peak_na = offset_peak / transimpedance * 1e9
let input_settle_ns = (last_unsettled - 100e-9) * 1e9
let input_100ns_na = (offset_strobe - offset_before) / transimpedance * 1e9
let transimpedance_kohm = transimpedance / 1e3
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "zero_peak_mv = $&zero_peak_mv"
echo "zero_step_mv = $&zero_step_mv"
echo "tap_current_peak_na = $&tap_current_peak_na"
echo "input_peak_na = $&input_peak_na"
echo "input_settle_ns = $&input_settle_ns"
echo "input_100ns_na = $&input_100ns_na"
.endc
.end
