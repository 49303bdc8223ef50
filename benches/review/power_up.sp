power_up: settling of the zero tap and the amplifier after the supply ramps with the reference present
.option num_threads=1

vsupply vdd 0 pwl(0 0 1u {vdd})
vreference reference 0 {vdd}
iref reference iref 10u
rref reference iref 100meg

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
tran 10n 30u 0 10n
let zero = v(xdut.zero)
let offset = v(xdut.out) - v(xdut.zero)
meas tran zero_final find zero at=30u
meas tran offset_final find offset at=30u
meas tran zero_10us find zero at=10u
meas tran offset_10us find offset at=10u
meas tran zero_9us find zero at=9.9u

* A moving tap drives Cin dV/dt through Rf, read as an input current.
let tap_current_10us_na = 2e-12 * (zero_10us - zero_9us) / 100e-9 * 1e9
let zero_error_10us_mv = (zero_10us - zero_final) * 1e3
let input_error_10us_ua = (offset_10us - offset_final) / 10.1e3 * 1e6
echo "zero_error_10us_mv = $&zero_error_10us_mv"
echo "tap_current_10us_na = $&tap_current_10us_na"
echo "input_error_10us_ua = $&input_error_10us_ua"
.endc
.end
