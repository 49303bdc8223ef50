tia_op: operating point of the amplifier in its loop, saturation margins, nulling resistance and open-loop gain
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static switch drives, trim code 32 on the zero tap
vhigh high 0 {vdd}
xbias iref ib_tia ib_dac ib_pre ib_ref vdd 0 ib_dump bias
xref zero threshold ib_ref vdd 0 ref_string
xtia pd zero out fb ib_tia vdd 0 tia
xdac pd 0 0 0 0 0 high high high high high high 0 0 high ib_dac zero ib_dump dump dump vdd 0 trim_dac
xmux zero threshold ref 0 high vdd 0 tap_mux
xpre out ref outp outn ib_pre vdd 0 preamp
xlatch outp outn 0 dec vdd 0 latch
cwpd pd 0 20f
cwout out 0 30f
cwzero zero 0 20f
cwref ref 0 10f

* probe between the amplifier output and the feedback network
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
op

* saturation margins, vsd - vdsat
let m4_margin_v = v(vdd) - v(xtia.n1) - abs(@m.xtia.xm4_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m5_margin_v = v(xtia.tail) - @m.xtia.xm5_0.msky130_fd_pr__nfet_01v8[vdsat]
let m6_margin_v = v(vdd) - v(out) - abs(@m.xtia.xm6_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m7_margin_v = v(out) - @m.xtia.xm7_0.msky130_fd_pr__nfet_01v8[vdsat]
let replica_sink_margin_v = v(xtia.rg) - @m.xtia.xmrs_0.msky130_fd_pr__nfet_01v8[vdsat]
let vsd4_minus_vsg3_v = v(xtia.d1) - v(xtia.n1)

* nulling device against the second stage
* Both are sums of unit devices, 20 units of m6 and one mz.
let gm6 = 20 * @m.xtia.xm6_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let rz = 1 / @m.xtia.xmz.msky130_fd_pr__pfet_01v8_lvt[gds]
let rz_kohm = rz / 1e3
let rz_gm6 = rz * gm6
let mz_overdrive_v = v(xtia.n1) - v(xtia.rg) - abs(@m.xtia.xmz.msky130_fd_pr__pfet_01v8_lvt[vth])
let replica_error_v = v(xtia.n1) - v(xtia.rs)

echo "m4_margin_v = $&m4_margin_v"
echo "m5_margin_v = $&m5_margin_v"
echo "m6_margin_v = $&m6_margin_v"
echo "m7_margin_v = $&m7_margin_v"
echo "replica_sink_margin_v = $&replica_sink_margin_v"
echo "vsd4_minus_vsg3_v = $&vsd4_minus_vsg3_v"
echo "rz_kohm = $&rz_kohm"
echo "rz_gm6 = $&rz_gm6"
echo "mz_overdrive_v = $&mz_overdrive_v"
echo "replica_error_v = $&replica_error_v"

* open-loop gain at 10 kHz, where the feedback factor is 1
alter vprobe acmag=1
ac dec 10 10k 100k
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 10k 100k
let va = ac1.v(fb)
let ia = ac1.i(vprobe)
let vb = ac2.v(fb)
let ib = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(ia*vb - va*ib) + va + ib))
meas ac open_loop_gain_db find vdb(loop) at=10k
echo "open_loop_gain_db = $&open_loop_gain_db"
.endc
.end
