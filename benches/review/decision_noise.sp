decision_noise: noise at the latch input referred to the photodiode, in three bands, with an optional band-limit capacitor across the preamp outputs
.option num_threads=1
.param band_cap=0

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)
ipd pd 0 dc 0 ac 1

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
cband xdut.outp xdut.outn {band_cap}

.control
ac dec 20 1k 1g
let gain = abs(v(xdut.outp, xdut.outn))
let gain_dc = gain[0]
meas ac bandwidth_hz when gain=$&gain_dc*0.7071 fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* rms noise at the latch input over 1 kHz to 20 MHz, 100 MHz and 1 GHz
* Vectors belong to the plot that made them, so the gain is carried in a variable.
set gain_dc = "$&gain_dc"
noise v(xdut.outp, xdut.outn) ipd dec 20 1k 20meg 1
let noise_20mhz_na = onoise_total / $gain_dc * 1e9
echo "noise_20mhz_na = $&noise_20mhz_na"
noise v(xdut.outp, xdut.outn) ipd dec 20 1k 100meg 1
let noise_100mhz_na = onoise_total / $gain_dc * 1e9
echo "noise_100mhz_na = $&noise_100mhz_na"
noise v(xdut.outp, xdut.outn) ipd dec 20 1k 1g 1
let noise_1ghz_na = onoise_total / $gain_dc * 1e9
echo "noise_1ghz_na = $&noise_1ghz_na"
.endc
.end
