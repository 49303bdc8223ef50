.subckt drivers clk clk_latch clk_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb sel selb dec dec_logic vdd vss vdd_filtered

* latch clock
xclk_latch clk vss vss vdd vdd clk_latch sky130_fd_sc_hd__clkbuf_4 $ _4 for tens of fF of strongarm clock

* logic clock delay
* Two rc sections of kit passives make the delay (9.9 to 22 ns over the
* corners), because a chain of delay cells cost most of the channel's
* simulation time. The decision is valid 7.5 ns after the strobe, so the
* shortest delay must stay above that. Keep logic wiring off the rc nodes,
* which slew for tens of ns.
xdelay_in clk vss vss vdd vdd delay_drive sky130_fd_sc_hd__buf_1 $ isolates clk from the rc load
xrdelay1 delay_drive delay1 vss sky130_fd_pr__res_high_po_0p69 l=146.6 $ about 70 kohm
xcdelay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ about 140 fF, keeps clk_logic 9.8 ns or more behind clk
xdelay_mid delay1 vss vss vdd vdd delay_restore sky130_fd_sc_hd__buf_1 $ restores the edge
xrdelay2 delay_restore delay2 vss sky130_fd_pr__res_high_po_0p69 l=146.6
xcdelay2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xdelay_out delay2 vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2 $ _2 drives the bridge and wiring

* switch drive pairs
* The true output passes one more inverter than the complement, so a bit
* leaves the dump before it joins pd and joins the dump before it leaves pd.
* Keep that order. The dump sits at the level of pd, and a gap as a bit leaves
* pd would float the unit's drain and send the switch charge into pd. The
* pairs run from the filtered supply, because a gate held at a rail couples
* that rail into pd and the taps through the switches.
xtrue_t0 trim_in0 vss vss vdd_filtered vdd_filtered t0 sky130_fd_sc_hd__buf_2 $ _2 for switch gates and wiring
xcomp_t0 trim_in0 vss vss vdd_filtered vdd_filtered t0b sky130_fd_sc_hd__inv_2
xtrue_t1 trim_in1 vss vss vdd_filtered vdd_filtered t1 sky130_fd_sc_hd__buf_2
xcomp_t1 trim_in1 vss vss vdd_filtered vdd_filtered t1b sky130_fd_sc_hd__inv_2
xtrue_t2 trim_in2 vss vss vdd_filtered vdd_filtered t2 sky130_fd_sc_hd__buf_2
xcomp_t2 trim_in2 vss vss vdd_filtered vdd_filtered t2b sky130_fd_sc_hd__inv_2
xtrue_t3 trim_in3 vss vss vdd_filtered vdd_filtered t3 sky130_fd_sc_hd__buf_2
xcomp_t3 trim_in3 vss vss vdd_filtered vdd_filtered t3b sky130_fd_sc_hd__inv_2
xtrue_t4 trim_in4 vss vss vdd_filtered vdd_filtered t4 sky130_fd_sc_hd__buf_2
xcomp_t4 trim_in4 vss vss vdd_filtered vdd_filtered t4b sky130_fd_sc_hd__inv_2
xtrue_t5 trim_in5 vss vss vdd_filtered vdd_filtered t5 sky130_fd_sc_hd__buf_2
xcomp_t5 trim_in5 vss vss vdd_filtered vdd_filtered t5b sky130_fd_sc_hd__inv_2
xtrue_half half_in vss vss vdd_filtered vdd_filtered half sky130_fd_sc_hd__buf_2
xcomp_half half_in vss vss vdd_filtered vdd_filtered halfb sky130_fd_sc_hd__inv_2
xtrue_sel sel_in vss vss vdd_filtered vdd_filtered sel sky130_fd_sc_hd__buf_2
xcomp_sel sel_in vss vss vdd_filtered vdd_filtered selb sky130_fd_sc_hd__inv_2

* decision to logic
xdec dec vss vss vdd vdd dec_logic sky130_fd_sc_hd__buf_1 $ _1 keeps the latch output load small

.ends drivers
