supply_clock: logic-clock delay against the decision time under 20 mV supply dips around the strobe, vdd through a package
.include "circuits/rx_channel.spice"
.param disturbance=20m start_delay=0
.option num_threads=1

* board supply and package
* From the strobe at 350 ns each strobe has a 50 ns dip whose falling edge
* comes 50, 20, 10 or 5 ns before it, on it, or 2 to 20 ns after it, while
* the logic-clock delay line ramps.
vboard board 0 pwl(0 {vdd}
+ 300n {vdd} 301n {vdd - disturbance} 350n {vdd - disturbance} 351n {vdd}
+ 430n {vdd} 431n {vdd - disturbance} 480n {vdd - disturbance} 481n {vdd}
+ 540n {vdd} 541n {vdd - disturbance} 590n {vdd - disturbance} 591n {vdd}
+ 645n {vdd} 646n {vdd - disturbance} 695n {vdd - disturbance} 696n {vdd}
+ 750n {vdd} 751n {vdd - disturbance} 800n {vdd - disturbance} 801n {vdd}
+ 852n {vdd} 853n {vdd - disturbance} 902n {vdd - disturbance} 903n {vdd}
+ 955n {vdd} 956n {vdd - disturbance} 1005n {vdd - disturbance} 1006n {vdd}
+ 1058n {vdd} 1059n {vdd - disturbance} 1108n {vdd - disturbance} 1109n {vdd}
+ 1160n {vdd} 1161n {vdd - disturbance} 1210n {vdd - disturbance} 1211n {vdd}
+ 1262n {vdd} 1263n {vdd - disturbance} 1312n {vdd - disturbance} 1313n {vdd}
+ 1365n {vdd} 1366n {vdd - disturbance} 1415n {vdd - disturbance} 1416n {vdd}
+ 1470n {vdd} 1471n {vdd - disturbance} 1520n {vdd - disturbance} 1521n {vdd})
rpackage board package 0.5
lpackage package vdd 1n
iref board iref 10u
rref board iref 100meg

* clock and input
* The strobes are the rising clk edges at 50 ns + k x 100 ns. The input steps
* 50 ns before each strobe, between 0.4 uA drawn out of pd and 0.4 uA into it.
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50
ipd pd 0 pulse(-0.4u 0.4u 0 1n 1n 99n 200n)

.include "$ROOT/benches/step_grid.inc"

* photodiode
cpd pd 0 1.5p
bdark pd 0 i=1n*pow(2, (temper - 27) / 10)

* static logic inputs, trim code 32 on the zero tap
vt0 trim_in0 0 0
vt1 trim_in1 0 0
vt2 trim_in2 0 0
vt3 trim_in3 0 0
vt4 trim_in4 0 0
vt5 trim_in5 0 {vdd}
vhalf half_in 0 0
vsel sel_in 0 0

xdut vdd 0 iref pd clk clk_logic dec_logic trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 half_in sel_in rx_channel
cbridge clk_logic 0 10f

.control
save v(clk) v(clk_logic) v(xdut.dec) v(vdd)
tran 0.1n 1580n

* every strobe with a dip, and two before them
* A dip can hold the decision where it was, so only the strobes whose decision
* toggles give a decision time.
let half_supply = v(clk)[length(v(clk)) - 1] / 2
let lag_least = 1
let lag_most = 0
let decision_most = 0
let toggles = 0
let strobe = 150e-9
while strobe lt 1560e-9
  let search_start = strobe - 5e-9
  meas tran clk_edge when v(clk)=$&half_supply rise=1 from=$&search_start
  meas tran logic_edge when v(clk_logic)=$&half_supply rise=1 from=$&clk_edge
  meas tran decision_edge when v(xdut.dec)=$&half_supply cross=1 from=$&clk_edge
  let lag = logic_edge - clk_edge
  let decision = decision_edge - clk_edge
  let toggled = decision lt 50e-9
  let toggles = toggles + toggled
  let lag_least = (lag lt lag_least) ? lag : lag_least
  let lag_most = (lag gt lag_most) ? lag : lag_most
  let decision_most = (toggled & (decision gt decision_most)) ? decision : decision_most
  let strobe = strobe + 100e-9
end

* extra clock edges
* A dip on a slow rc node must not give clk_logic a second edge, so its
* rising crossings are counted against those of clk.
let logic_high = v(clk_logic) gt half_supply
let clk_high = v(clk) gt half_supply
let points = length(logic_high)
let logic_rises = mean(logic_high[1, points - 1] gt logic_high[0, points - 2]) * (points - 1)
let clk_rises = mean(clk_high[1, points - 1] gt clk_high[0, points - 2]) * (points - 1)
let extra_logic_edges = abs(logic_rises - clk_rises)

let logic_lag_ns = lag_least * 1e9
let logic_lag_spread_ns = (lag_most - lag_least) * 1e9
let decision_ns = decision_most * 1e9
let margin_ns = logic_lag_ns - decision_ns
echo "toggles = $&toggles"
echo "logic_lag_ns = $&logic_lag_ns"
echo "logic_lag_spread_ns = $&logic_lag_spread_ns"
echo "decision_ns = $&decision_ns"
* the margin needs decisions to time
if toggles ge 10
  echo "margin_ns = $&margin_ns"
end
echo "extra_logic_edges = $&extra_logic_edges"
.endc
.end
