dump_buffer: loop gain of the trim DAC's dump buffer by Tian's two-injection method, and the dump level, at codes 0 and 63
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* trim inputs
* Every bit and the half cell follow vcode, so code 0 steers all units to the
* dump and code 63 none. The clock is off.
vclk clk 0 0
vcode code 0 0
vsel sel_in 0 0

* channel
* The blocks are wired as in the channel's top level, and must follow it,
* except that the buffer's sense pin is joined to dump through the probe.
xfilter vdd vdd_filtered 0 supply_filter
xbias iref ib_tia ib_dac ib_pre ib_ref vdd_filtered 0 ib_dump bias
xref zero threshold ib_ref vdd 0 ref_string
xtia pd zero out out ib_tia vdd_filtered 0 tia
xdac pd t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib_dac zero ib_dump dump dump_sense vdd_filtered 0 trim_dac
xmux zero threshold ref sel selb vdd 0 tap_mux
xpre out ref outp outn ib_pre vdd 0 preamp
xlatch outp outn clk_latch dec vdd 0 latch
xdrv clk clk_latch clk_logic code code code code code code code sel_in
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb sel selb dec dec_logic vdd 0 vdd_filtered drivers
cwpd pd 0 20f
cwout out 0 30f
cwzero zero 0 20f
cwthreshold threshold 0 10f
cwref ref 0 10f
cwoutp outp 0 10f
cwoutn outn 0 10f

* probe between the buffer output and its sense input
vprobe dump_sense dump dc 0 ac 0
iprobe 0 dump_sense dc 0 ac 0

.control
op
let supply = v(vdd)
set supply_v = $&supply

* dump level at both codes
* The dump is read where the units see it: each bit's drain with the bit on
* the dump (code 0) less the same drain with the bit on pd (code 63), both
* against pd. A switch passes the same current either way, so its drop cancels
* and what is left is the step that the drain takes when the bit steers.
dc vcode 0 $supply_v $supply_v
let dump_offset_mv_code0 = (v(dump)[0] - v(pd)[0]) * 1e3
let dump_offset_mv_code63 = (v(dump)[1] - v(pd)[1]) * 1e3
let dump_zero_mv_code0 = (v(dump)[0] - v(zero)[0]) * 1e3
let dump_zero_mv_code63 = (v(dump)[1] - v(zero)[1]) * 1e3
echo "dump_offset_mv_code0 = $&dump_offset_mv_code0"
echo "dump_offset_mv_code63 = $&dump_offset_mv_code63"
echo "dump_zero_mv_code0 = $&dump_zero_mv_code0"
echo "dump_zero_mv_code63 = $&dump_zero_mv_code63"
let dump_level_mv = 0
foreach drain c0 c1 c2 c3 c4 c5 ch
  let drain_step_mv = ((v(xdac.$drain)[0] - v(pd)[0]) - (v(xdac.$drain)[1] - v(pd)[1])) * 1e3
  echo "drain_step_mv_{$drain} = $&drain_step_mv"
  let dump_level_mv = (abs(drain_step_mv) gt dump_level_mv) ? abs(drain_step_mv) : dump_level_mv
end
echo "dump_level_mv = $&dump_level_mv"

* loop gain at both codes
foreach code 0 63
  if $code eq 0
    alter vcode dc = 0
  else
    alter vcode dc = $supply_v
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 50 10k 2g
  set plot_voltage = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 10k 2g
  set plot_current = $curplot
  alter iprobe acmag=0

  let va = {$plot_voltage}.v(dump_sense)
  let ia = {$plot_voltage}.i(vprobe)
  let vb = v(dump_sense)
  let ib = i(vprobe)
  let loop = -1/(1 - 1/(2*(ia*vb - va*ib) + va + ib))
  let loop_mag = mag(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac loop_dc_db find vdb(loop) at=10k
  meas ac crossing_hz when loop_mag=1 fall=last
  meas ac crossing_deg find loop_deg when loop_mag=1 fall=last
  let phase_margin_deg = 180 + crossing_deg
  echo "loop_dc_db_code{$code} = $&loop_dc_db"
  echo "crossing_hz_code{$code} = $&crossing_hz"
  echo "phase_margin_deg_code{$code} = $&phase_margin_deg"
  set margin_{$code} = $&phase_margin_deg
end

* worst of the two codes
let phase_margin_deg = ($margin_0 lt $margin_63) ? $margin_0 : $margin_63
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
