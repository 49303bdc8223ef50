supply: threshold shift under a 20 mV supply disturbance near the strobe, vdd through a package, logic supply current drawn at clk_logic
.include "circuits/rx_channel.spice"
.param start_delay=0 disturbance=20m logic_capacitance=0.4p
.csparam disturbance={disturbance}
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* board supply and package
* The board supply dips by disturbance for 100 ns, once every 200 ns from
* the strobe at 1850 ns. Both edges of the dip lead their strobes by the
* same time, from 50 ns down to 0.
vboard board 0 pwl(0 {vdd}
+ 1800n {vdd} 1801n {vdd - disturbance} 1900n {vdd - disturbance} 1901n {vdd}
+ 2010n {vdd} 2011n {vdd - disturbance} 2110n {vdd - disturbance} 2111n {vdd}
+ 2220n {vdd} 2221n {vdd - disturbance} 2320n {vdd - disturbance} 2321n {vdd}
+ 2430n {vdd} 2431n {vdd - disturbance} 2530n {vdd - disturbance} 2531n {vdd}
+ 2635n {vdd} 2636n {vdd - disturbance} 2735n {vdd - disturbance} 2736n {vdd}
+ 2840n {vdd} 2841n {vdd - disturbance} 2940n {vdd - disturbance} 2941n {vdd}
+ 3043n {vdd} 3044n {vdd - disturbance} 3143n {vdd - disturbance} 3144n {vdd}
+ 3245n {vdd} 3246n {vdd - disturbance} 3345n {vdd - disturbance} 3346n {vdd}
+ 3447n {vdd} 3448n {vdd - disturbance} 3547n {vdd - disturbance} 3548n {vdd}
+ 3648n {vdd} 3649n {vdd - disturbance} 3748n {vdd - disturbance} 3749n {vdd}
+ 3849n {vdd} 3850n {vdd - disturbance} 3949n {vdd - disturbance} 3950n {vdd}
+ 4050n {vdd} 4051n {vdd - disturbance} 4150n {vdd - disturbance} 4151n {vdd})
rpackage board package 0.5
lpackage package vdd 1n
iref board iref 10u
rref board iref 100meg

* logic supply current
* rx_cal runs as co-simulated logic and draws nothing from vdd here. The
* routed block's power report gives 9.2 uW (slow) and 13.8 uW (fast) at
* 10 MHz, 0.58 and 0.71 pC a cycle. A buffer charging logic_capacitance from
* vdd on each rising clk_logic edge draws 0.72 pC at 1.8 V over about 2 ns,
* as a clock tree would.
xlogic clk_logic 0 0 vdd vdd logic_load sky130_fd_sc_hd__buf_1 $ smallest buffer, spreads the charge like a clock tree
clogic logic_load 0 {logic_capacitance}

* gain step
* 0.8 uA is drawn out of pd for the strobe at 1550 ns, between the two
* undisturbed strobes at 1450 and 1650 ns.
ipd pd 0 pwl(0 0 1459.5n 0 1460.5n 0.8u 1579.5n 0.8u 1580.5n 0)

.control
save v(vdd) v(board) v(done) v(xdut.outp) v(xdut.outn) v(xdut.out) v(xdut.ref)
tran 0.5n 4.26u

let supply = v(board)[0]
let done_level = v(done) / supply
let difference = v(xdut.outp) - v(xdut.outn)

* operating point with en low
let op_zero = v(xdut.ref)[0]
let op_error = v(xdut.out)[0] - op_zero
let op_ok = (op_zero gt 0.6) & (op_zero lt 1.4) & (abs(op_error) lt 0.1)

* calibration
meas tran done_time when done_level=0.5 rise=1
let calibrated = op_ok & (done_time lt 1.4e-6)

* gain at the comparator input
* Each strobe is read at the mid-point of its clk edge, before the latch
* clock reaches the comparator.
meas tran reference_early find difference at=1450n
meas tran lit find difference at=1550n
meas tran reference_late find difference at=1650n
let reference = (reference_early + reference_late) / 2
let gain_v_per_ua = (lit - reference) / 0.8

* threshold shift
* Every strobe from 1750 ns is read, and each dip is named by the lead of its
* edges.
let shift_most = 0
let strobe = 1750e-9
while strobe lt 4255e-9
  meas tran disturbed find difference at=$&strobe
  let shift = abs(disturbed - reference) / gain_v_per_ua
  let shift_most = (shift gt shift_most) ? shift : shift_most
  let strobe = strobe + 100e-9
end
let event = 0
foreach lead 50 40 30 20 15 10 7 5 3 2 1 0
  let strobe = 1850e-9 + event * 200e-9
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
meas tran vdd_low min v(vdd) from=1700n to=4260n
meas tran vdd_high max v(vdd) from=1700n to=4260n
let bounce_mv = (vdd_high - vdd_low) * 1e3
meas tran quiet_low min v(vdd) from=1350n to=1750n
meas tran quiet_high max v(vdd) from=1350n to=1750n
let quiet_bounce_mv = (quiet_high - quiet_low) * 1e3

echo "calibrated = $&calibrated"
echo "gain_v_per_ua = $&gain_v_per_ua"
echo "quiet_bounce_mv = $&quiet_bounce_mv"
echo "bounce_mv = $&bounce_mv"
* a gain of the wrong sign would hide every shift
if calibrated & (gain_v_per_ua gt 0.01)
  echo "threshold_shift_ua = $&shift_most"
end

set wr_singlescale
set wr_vecnames
wrdata supply.dat v(board) v(vdd) difference
.endc
.end
