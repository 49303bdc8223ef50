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

* shot noise
* bdark is noiseless, so rshot stands for the shot noise of the dark current
* and the 1 uA threshold current. The control section sets it to 2kT / (q I)
* at the run's temperature, where its thermal noise 4kT / R equals 2qI, and
* fshot copies its noise current into pd. A resistor from pd to ground would
* load the input and raise the amplifier's noise gain below 8 MHz (0.65 nA at
* ff_hot), and one written as an expression of temper becomes a noiseless
* b-source in ngspice.
rshot shot 0 50k
vshot shot 0 0
fshot pd 0 vshot 1

* static logic inputs, trim code 32 on the threshold tap
vclk clk 0 0
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 {vdd}

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

.control
* shot noise resistor
op
let kelvin = @rshot[temp] + 273.15
let shot_current = 1u + @bdark[i]
alter rshot resistance = 2 * 1.380649e-23 * kelvin / (1.602176634e-19 * shot_current)

* noise at the comparator input
noise v(xdut.outp, xdut.outn) ipd dec 20 1k 20meg 1
let noise_na = inoise_total * 1e9
echo "noise_na = $&noise_na"
set noise_value = $&noise_na

* latch sampled noise
* ngspice has no periodic noise analysis, so the latch's sampled noise is an
* estimate from its devices at tt and 105 C, not a simulation. The pair
* integrates its noise on the drain nodes until they fall by the threshold of
* xm3, and precharge leaves kT/C on both nodes:
*   sigma^2 = 4kT gamma / (gm/Id cp vth) + 2kT / (cp (gm/Id vth)^2)
* with gamma 1, gm/Id 3.7 /V as evaluation starts (470 uA a side), cp 45 fF
* (4.6 fF of devices and a 40 fF gate capacitor) and vth 0.88 V, about 0.4 mV
* rms at the latch input. It is referred to the photodiode through the gain
* from ipd to the preamp output at 1 kHz.
setplot previous
let decision_gain = onoise_spectrum[0] / inoise_spectrum[0]
let kelvin = @rshot[temp] + 273.15
let latch_variance = 4 * 1.380649e-23 * kelvin / (3.7 * 45f * 0.88) + 2 * 1.380649e-23 * kelvin / (45f * (3.7 * 0.88)^2)
let latch_noise_na = sqrt(latch_variance) / decision_gain * 1e9
let decision_noise_na = sqrt($noise_value^2 + latch_noise_na^2)
echo "latch_noise_na = $&latch_noise_na"
echo "decision_noise_na = $&decision_noise_na"

* input-referred density for the datasheet
set wr_singlescale
set wr_vecnames
wrdata tia_noise.dat inoise_spectrum
.endc
.end
