logic_clock: logic-clock delay against the comparator's decision time, input toggling by 2 LSB either side each strobe
.option num_threads=1

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* clock and input
* The strobes are the rising clk edges at 50 ns + k x 100 ns. The input steps
* 50 ns before each strobe, between 0.4 uA drawn out of pd and 0.4 uA into it.
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50
.param start_delay=0 band_cap=0
.include "$ROOT/benches/step_grid.inc"
ipd pd 0 pulse(-0.4u 0.4u 0 1n 1n 99n 200n)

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

* band limit ahead of the latch, none unless a run sets it
cband xdut.outp xdut.outn {band_cap}
cbridge clk_logic 0 10f

.control
save v(clk) v(clk_logic) v(xdut.dec)
tran 0.05n 880n

* strobes 3 to 8, after the amplifier has settled from the operating point
let half_supply = v(clk)[length(v(clk)) - 1] / 2
let lag_least = 1
let decision_most = 0
let toggles = 0
let strobe = 350e-9
while strobe lt 860e-9
  let search_start = strobe - 5e-9
  meas tran clk_edge when v(clk)=$&half_supply rise=1 from=$&search_start
  meas tran logic_edge when v(clk_logic)=$&half_supply rise=1 from=$&clk_edge
  meas tran decision_edge when v(xdut.dec)=$&half_supply cross=1 from=$&clk_edge
  let lag = logic_edge - clk_edge
  let decision = decision_edge - clk_edge
  let toggles = toggles + (decision lt 50e-9)
  let lag_least = (lag lt lag_least) ? lag : lag_least
  let decision_most = (decision gt decision_most) ? decision : decision_most
  let strobe = strobe + 100e-9
end

let logic_lag_ns = lag_least * 1e9
let decision_ns = decision_most * 1e9
let margin_ns = logic_lag_ns - decision_ns
echo "toggles = $&toggles"
echo "logic_lag_ns = $&logic_lag_ns"
echo "decision_ns = $&decision_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
