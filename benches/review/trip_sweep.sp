trip_sweep: photocurrent at which the settled channel decides at trim codes 32 and 48 on the zero tap
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
ipd pd 0 dc 0
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs
vclk clk 0 0
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 0

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

.control
dc ipd -1u 1u 1n
let difference = v(xdut.outp) - v(xdut.outn)
meas dc trip_code32 when difference=0 cross=1
let trip_code32_ua = trip_code32 * 1e6
echo "trip_code32_ua = $&trip_code32_ua"
let supply = v(vdd)[0]
alter vt4 dc = $&supply
dc ipd -4.5u -2u 1n
let difference = v(xdut.outp) - v(xdut.outn)
meas dc trip_code48 when difference=0 cross=1
let trip_code48_ua = trip_code48 * 1e6
echo "trip_code48_ua = $&trip_code48_ua"
.endc
.end
