supply_rejection: supply to decision rejection, referred to the input, threshold tap selected, trim code 32
.include "circuits/rx_channel.spice"
.option num_threads=1

vsupply vdd 0 dc {vdd} ac 0
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
ipd pd 0 dc 0 ac 0
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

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
alter vsupply acmag=1
ac dec 50 100k 300meg
alter vsupply acmag=0
alter ipd acmag=1
ac dec 50 100k 300meg

* input-referred rejection
* Both runs are read at the comparator input. The supply's response divided
* by the photocurrent's is the current at pd that moves the decision as much
* as 1 V of vdd.
let supply_response = ac1.v(xdut.outp) - ac1.v(xdut.outn)
let input_response = ac2.v(xdut.outp) - ac2.v(xdut.outn)
let rejection = mag(supply_response / input_response) * 1e6
let rejection_db = db(supply_response / input_response)
meas ac rejection_1mhz_ua_per_v find rejection at=1meg
meas ac rejection_10mhz_ua_per_v find rejection at=10meg
meas ac rejection_30mhz_ua_per_v find rejection at=30meg
meas ac rejection_100mhz_ua_per_v find rejection at=100meg
meas ac rejection_peak_ua_per_v max rejection
echo "rejection_1mhz_ua_per_v = $&rejection_1mhz_ua_per_v"
echo "rejection_10mhz_ua_per_v = $&rejection_10mhz_ua_per_v"
echo "rejection_30mhz_ua_per_v = $&rejection_30mhz_ua_per_v"
echo "rejection_100mhz_ua_per_v = $&rejection_100mhz_ua_per_v"
echo "rejection_peak_ua_per_v = $&rejection_peak_ua_per_v"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata supply_rejection.dat rejection
.endc
.end
