latch_history: preamp and latch alone, the input changing sign 49 ns before every strobe, decisions that repeat the last one counted
.option num_threads=1
.param amplitude=0.1m start_delay=0

vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
xbias iref ib_tia ib_dac ib_pre ib_ref vdd 0 ib_dump bias
rload_tia ib_tia 0 50k
rload_dac ib_dac 0 50k
rload_dump ib_dump 0 50k
rload_ref vdd ib_ref 50k

* input about the zero tap level
vzero zero 0 dc 0.9
vin inp zero pulse({-amplitude} {amplitude} 0 1n 1n 99n 200n)
xpre inp zero outp outn ib_pre vdd 0 preamp

* strobes at 50 ns + k x 100 ns
vclk clk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clk_source clk 50
.include "$ROOT/benches/step_grid.inc"
xlatch outp outn clk dec vdd 0 latch

.control
save v(dec)
tran 0.05n 2.02u

* the decision is read 40 ns after each strobe, from the second one
meas tran previous find v(dec) at=90n
let half_supply = 0.9
let repeats = 0
let strobe = 150e-9
while strobe lt 2.0e-6
  let sample_time = strobe + 40e-9
  meas tran decision find v(dec) at=$&sample_time
  let repeats = repeats + ((decision gt half_supply) eq (previous gt half_supply))
  let previous = decision
  let strobe = strobe + 100e-9
end
echo "repeats = $&repeats"
.endc
.end
