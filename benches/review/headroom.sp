headroom: drain-source margin of the current sinks that the zero tap and the resistor corner squeeze
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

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
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 0

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel

.control
op
let zero_v = v(xdut.zero)
let tail_margin_v = v(xdut.xtia.tail) - @m.xdut.xtia.xm5_0.msky130_fd_pr__nfet_01v8[vdsat]
let preamp_tail_margin_v = v(xdut.xpre.tail) - @m.xdut.xpre.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let replica_sink_margin_v = v(xdut.xtia.rg) - @m.xdut.xtia.xmrs_0.msky130_fd_pr__nfet_01v8[vdsat]
echo "zero_v = $&zero_v"
echo "tail_margin_v = $&tail_margin_v"
echo "preamp_tail_margin_v = $&preamp_tail_margin_v"
echo "replica_sink_margin_v = $&replica_sink_margin_v"
.endc
.end
