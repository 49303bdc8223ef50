tia_noise: input-referred current noise from 1 kHz to 20 MHz, estimated from .noise
.include "circuits/rx_channel.spice"
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
ipd pd 0 dc 0 ac 1
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs, trim code 32 on the zero tap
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
noise v(xdut.out, xdut.zero) ipd dec 20 1k 20meg 1
setplot noise2
let noise_na = inoise_total * 1e9
echo "noise_na = $&noise_na"
.endc
.end
