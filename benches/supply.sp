supply: threshold shift under a 20 mV supply disturbance near the strobe, vdd through a package, logic supply current drawn at clk_logic
.include "circuits/rx_channel.spice"
.param start_delay=0 disturbance=20m logic_capacitance=0.4p
.csparam disturbance={disturbance}
.include "$ROOT/benches/step_grid.inc"

* board supply and package
* The board supply dips by disturbance for 100 ns, once every 200 ns from
* the strobe at 650 ns. Both edges of the dip lead their strobes by the
* same time, from 50 ns down to 0.
vboard board 0 pwl(0 {vdd}
+ 600n {vdd} 601n {vdd - disturbance} 700n {vdd - disturbance} 701n {vdd}
+ 810n {vdd} 811n {vdd - disturbance} 910n {vdd - disturbance} 911n {vdd}
+ 1020n {vdd} 1021n {vdd - disturbance} 1120n {vdd - disturbance} 1121n {vdd}
+ 1230n {vdd} 1231n {vdd - disturbance} 1330n {vdd - disturbance} 1331n {vdd}
+ 1435n {vdd} 1436n {vdd - disturbance} 1535n {vdd - disturbance} 1536n {vdd}
+ 1640n {vdd} 1641n {vdd - disturbance} 1740n {vdd - disturbance} 1741n {vdd}
+ 1843n {vdd} 1844n {vdd - disturbance} 1943n {vdd - disturbance} 1944n {vdd}
+ 2045n {vdd} 2046n {vdd - disturbance} 2145n {vdd - disturbance} 2146n {vdd}
+ 2247n {vdd} 2248n {vdd - disturbance} 2347n {vdd - disturbance} 2348n {vdd}
+ 2448n {vdd} 2449n {vdd - disturbance} 2548n {vdd - disturbance} 2549n {vdd}
+ 2649n {vdd} 2650n {vdd - disturbance} 2749n {vdd - disturbance} 2750n {vdd}
+ 2850n {vdd} 2851n {vdd - disturbance} 2950n {vdd - disturbance} 2951n {vdd})
rpackage board package 0.5
lpackage package vdd 1n
iref board iref 10u
rref board iref 100meg

.include "$ROOT/benches/held_code.inc"

* logic supply current
* rx_cal draws nothing from vdd in simulation. The routed block's power report
* gives 9.2 uW (slow) and 13.8 uW (fast) at 10 MHz, 0.58 and 0.71 pC a cycle.
* A buffer charging logic_capacitance from vdd on each rising clk_logic edge
* draws 0.72 pC at 1.8 V over about 2 ns, as a clock tree would.
xlogic clk_logic 0 0 vdd vdd logic_load sky130_fd_sc_hd__buf_1 $ smallest buffer, spreads the charge like a clock tree
clogic logic_load 0 {logic_capacitance}

* gain step
* 0.8 uA is drawn out of pd for the strobe at 350 ns, between the two
* undisturbed strobes at 250 and 450 ns.
ipd pd 0 pwl(0 0 259.5n 0 260.5n 0.8u 379.5n 0.8u 380.5n 0)

.control
save v(vdd) v(board) v(xdut.outp) v(xdut.outn) v(xdut.out) v(xdut.zero) v(trim_in5) v(sel_in)
tran 0.5n 3.06u

let supply = v(board)[0]
let difference = v(xdut.outp) - v(xdut.outn)

* operating point and held code
let op_zero = v(xdut.zero)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)
let code_held = (v(trim_in5)[0] gt supply / 2) & (v(sel_in)[0] gt supply / 2)

* gain at the comparator input
* Each strobe is read at the mid-point of its clk edge, before the latch
* clock reaches the comparator.
meas tran reference_early find difference at=250n
meas tran lit find difference at=350n
meas tran reference_late find difference at=450n
let reference = (reference_early + reference_late) / 2
let gain_v_per_ua = (lit - reference) / 0.8
let reference_drift_ua = (reference_late - reference_early) / gain_v_per_ua

* threshold shift
* Every strobe from 550 ns is read, and each dip is named by the lead of its
* edges.
let shift_most = 0
let strobe = 550e-9
while strobe lt 3055e-9
  meas tran disturbed find difference at=$&strobe
  let shift = abs(disturbed - reference) / gain_v_per_ua
  let shift_most = (shift gt shift_most) ? shift : shift_most
  let strobe = strobe + 100e-9
end
let event = 0
foreach lead 50 40 30 20 15 10 7 5 3 2 1 0
  let strobe = 650e-9 + event * 200e-9
  meas tran falling find difference at=$&strobe
  let strobe = strobe + 100e-9
  meas tran rising find difference at=$&strobe
  let shift_falling = (falling - reference) / gain_v_per_ua
  let shift_rising = (rising - reference) / gain_v_per_ua
  echo "falling_shift_ua_lead_$lead = $&shift_falling"
  echo "rising_shift_ua_lead_$lead = $&shift_rising"
  let event = event + 1
end

* supply bounce at the chip
meas tran vdd_low min v(vdd) from=500n to=3060n
meas tran vdd_high max v(vdd) from=500n to=3060n
let bounce_mv = (vdd_high - vdd_low) * 1e3
meas tran quiet_low min v(vdd) from=150n to=550n
meas tran quiet_high max v(vdd) from=150n to=550n
let quiet_bounce_mv = (quiet_high - quiet_low) * 1e3

echo "op_ok = $&op_ok"
echo "code_held = $&code_held"
echo "gain_v_per_ua = $&gain_v_per_ua"
echo "reference_drift_ua = $&reference_drift_ua"
echo "quiet_bounce_mv = $&quiet_bounce_mv"
echo "bounce_mv = $&bounce_mv"
* a gain of the wrong sign would hide every shift
if op_ok & code_held & (gain_v_per_ua gt 0.01)
  echo "threshold_shift_ua = $&shift_most"
end

set wr_singlescale
set wr_vecnames
wrdata supply.dat v(board) v(vdd) difference
.endc
.end
