.subckt rx_channel vdd vss iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in

xfilter vdd vdd_filtered vss supply_filter
xbias iref ib_tia ib_dac ib_pre ib_ref vdd_filtered vss ib_dump bias
xref zero threshold ib_ref vdd vss ref_string
xtia pd zero out out ib_tia vdd_filtered vss tia
xdac pd t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib_dac zero ib_dump dump dump vdd_filtered vss trim_dac
xmux zero threshold ref sel selb vdd vss tap_mux
xpre out ref outp outn ib_pre vdd vss preamp
xlatch outp outn clk_latch dec vdd vss latch
xdrv clk clk_latch clk_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb sel selb dec dec_logic vdd vss vdd_filtered drivers

* wire estimates
* These stand for the routing between the blocks, which no layout draws. The
* blocks' own files carry only the wiring inside each block.
cwpd pd vss 20f
cwout out vss 30f
cwzero zero vss 20f
cwthreshold threshold vss 10f
cwref ref vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends rx_channel
