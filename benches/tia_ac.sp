tia_ac: closed-loop transimpedance from the photodiode node with the preamp and latch as load
.include "circuits/bias.spice"
.include "circuits/ref_string.spice"
.include "circuits/tia.spice"
.include "circuits/trim_dac.spice"
.include "circuits/tap_mux.spice"
.include "circuits/preamp.spice"
.include "circuits/latch.spice"
.include "circuits/drivers.spice"
.include "circuits/supply_filter.spice"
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
ac dec 50 10k 1g
let z = vdb(xdut.out)
meas ac transimpedance_dbohm find z at=10k
let edge = transimpedance_dbohm - 3
meas ac bandwidth_hz when z=edge fall=last
let bandwidth_mhz = bandwidth_hz / 1e6
meas ac peak_dbohm max z
let peaking_db = peak_dbohm - transimpedance_dbohm
echo "peaking_db = $&peaking_db"
echo "bandwidth_mhz = $&bandwidth_mhz"

* response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata tia_ac.dat z
.endc
.end
