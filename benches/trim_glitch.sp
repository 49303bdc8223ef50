trim_glitch: glitch charge into pd and settling of out when each trim bit and the half cell switch around mid-code
* reltol is a tenth of the default, because each glitch is a small difference of
* two large integrals.
.option num_threads=1 reltol=1e-4

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* trim inputs
* Code 32 is held on the zero tap with the clock off, so no strobe falls in the
* run. Each bit and then the half cell toggle away from mid-code at
* 40 + 280 k ns and back 140 ns later, with the 0.5 ns edges of the logic's
* bridges.
vclk clk 0 0
vt0 trim_in0 0 pwl(0 0 39.75n 0 40.25n {vdd} 179.75n {vdd} 180.25n 0)
vt1 trim_in1 0 pwl(0 0 319.75n 0 320.25n {vdd} 459.75n {vdd} 460.25n 0)
vt2 trim_in2 0 pwl(0 0 599.75n 0 600.25n {vdd} 739.75n {vdd} 740.25n 0)
vt3 trim_in3 0 pwl(0 0 879.75n 0 880.25n {vdd} 1019.75n {vdd} 1020.25n 0)
vt4 trim_in4 0 pwl(0 0 1159.75n 0 1160.25n {vdd} 1299.75n {vdd} 1300.25n 0)
vt5 trim_in5 0 pwl(0 {vdd} 1439.75n {vdd} 1440.25n 0 1579.75n 0 1580.25n {vdd})
vhalf half_in 0 pwl(0 0 1719.75n 0 1720.25n {vdd} 1859.75n {vdd} 1860.25n 0)
vsel sel_in 0 0

* channel
* The blocks are wired as in the channel's top level, and must follow it, with
* vdac between pd and the DAC output so that the DAC's current, displacement
* included, is read directly.
xfilter vdd vdd_filtered 0 supply_filter
xbias iref ib_tia ib_dac ib_pre ib_ref vdd_filtered 0 ib_dump bias
xref zero threshold ib_ref vdd 0 ref_string
xtia pd zero out out ib_tia vdd_filtered 0 tia
vdac pd dac 0
xdac dac t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib_dac zero ib_dump dump dump vdd_filtered 0 trim_dac
xmux zero threshold ref sel selb vdd 0 tap_mux
xpre out ref outp outn ib_pre vdd 0 preamp
xlatch outp outn clk_latch dec vdd 0 latch
xdrv clk clk_latch clk_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb sel selb dec dec_logic vdd 0 vdd_filtered drivers
cwpd pd 0 20f
cwout out 0 30f
cwzero zero 0 20f
cwthreshold threshold 0 10f
cwref ref 0 10f
cwoutp outp 0 10f
cwoutn outn 0 10f

.control
save v(vdd) v(pd) v(out) i(vdac) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(half) v(dump) v(xdac.c5)
tran 0.1n 2000n

* trim steps
* The glitch is the charge drawn out of pd by the DAC beyond an ideal step
* placed where the true switch drive crosses mid-supply. Settling is counted
* from the input edge, as the logic sets it, until out stays within 1 mV of
* its level 120 to 135 ns after the edge. That level is read well past the
* 76 ns allowed, so a slow settling still shows as one.
let half_supply = v(vdd)[0] / 2
let glitch_largest = 0
let settling_longest = 0
let item = 0
foreach name t0 t1 t2 t3 t4 t5 half
  let edge = 0
  while edge lt 2
    let input_edge = 40e-9 + 280e-9 * item + 140e-9 * edge
    let search_start = input_edge - 1e-9
    let before_start = input_edge - 10e-9
    let area_start = input_edge - 2e-9
    let level_start = input_edge + 120e-9
    let window_end = input_edge + 135e-9
    meas tran drive_edge when v($name)=$&half_supply cross=1 from=$&search_start
    meas tran current_before avg i(vdac) from=$&before_start to=$&search_start
    meas tran current_after avg i(vdac) from=$&level_start to=$&window_end
    meas tran charge integ i(vdac) from=$&area_start to=$&window_end
    let ideal = current_before * (drive_edge - area_start) + current_after * (window_end - drive_edge)
    let glitch_fc = (charge - ideal) * 1e15
    let step_ua = (current_after - current_before) * 1e6

    meas tran level_after avg v(out) from=$&level_start to=$&window_end
    let deviation = abs(v(out) - level_after)
    meas tran deviation_peak max deviation from=$&search_start to=$&window_end
    let settling_ns = 0
    if deviation_peak gt 1e-3
      meas tran settled when deviation=1e-3 fall=last from=$&search_start to=$&window_end
      let settling_ns = (settled - input_edge) * 1e9
    end

    let rising = (edge eq 0)
    if item eq 5
      let rising = (edge eq 1)
    end
    if rising
      set direction = on
    else
      set direction = off
    end
    echo "step_ua_{$name}_{$direction} = $&step_ua"
    echo "glitch_fc_{$name}_{$direction} = $&glitch_fc"
    echo "settling_ns_{$name}_{$direction} = $&settling_ns"
    let glitch_largest = (abs(glitch_fc) gt glitch_largest) ? abs(glitch_fc) : glitch_largest
    let settling_longest = (settling_ns gt settling_longest) ? settling_ns : settling_longest
    let edge = edge + 1
  end
  let item = item + 1
end

* dump level and msb drain
* The drain of bit 5 floats in the gap as the bit leaves the dump at 1580 ns.
let dump_offset_mv = (v(dump)[0] - v(pd)[0]) * 1e3
meas tran drain_before avg v(xdac.c5) from=1570n to=1579n
meas tran drain_least min v(xdac.c5) from=1579n to=1590n
let drain_droop_mv = (drain_before - drain_least) * 1e3
echo "dump_offset_mv = $&dump_offset_mv"
echo "drain_droop_mv = $&drain_droop_mv"

* largest glitch, also as a step of out across the 0.5 pF of Cf
let glitch_charge_fc = glitch_largest
let glitch_out_mv = glitch_largest / 0.5
let settling_ns = settling_longest
echo "glitch_charge_fc = $&glitch_charge_fc"
echo "glitch_out_mv = $&glitch_out_mv"
echo "settling_ns = $&settling_ns"
.endc
.end
