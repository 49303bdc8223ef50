tia_loop: loop gain of the transimpedance amplifier by Tian's two-injection method
.include "circuits/rx_channel.spice"
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static switch drives, trim code 32 on the zero tap
vhigh high 0 {vdd}
xfilter vdd vdd_filtered 0 supply_filter
xbias iref ib_tia ib_dac ib_pre ib_ref vdd_filtered 0 ib_dump bias
xref zero threshold ib_ref vdd 0 ref_string
xtia pd zero out fb ib_tia vdd_filtered 0 tia
xdac pd 0 0 0 0 0 high high high high high high 0 0 high ib_dac zero ib_dump dump dump vdd_filtered 0 trim_dac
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
let mz_vsg_v = v(xtia.n1) - v(xtia.rg)
let replica_sink_vds_v = v(xtia.rg)
let tail_vds_v = v(xtia.tail)
echo "mz_vsg_v = $&mz_vsg_v"
echo "replica_sink_vds_v = $&replica_sink_vds_v"
echo "tail_vds_v = $&tail_vds_v"

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10k 2g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10k 2g

let va = ac1.v(fb)
let ia = ac1.i(vprobe)
let vb = ac2.v(fb)
let ib = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(ia*vb - va*ib) + va + ib))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find vdb(loop) at=10k
meas ac crossing_hz when loop_mag=1 fall=last
meas ac crossing_deg find loop_deg when loop_mag=1 fall=last
let phase_margin_deg = 180 + crossing_deg
echo "phase_margin_deg = $&phase_margin_deg"

* loop gain for the datasheet
let loop_db = vdb(loop)
set wr_singlescale
set wr_vecnames
wrdata tia_loop.dat loop_db loop_deg
.endc
.end
