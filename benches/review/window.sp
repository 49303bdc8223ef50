window: detection window of a 50 ns pulse against its lead on the strobe, one amplitude a run
.param start_delay=0 band_cap=0 amplitude=2u
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* band limit ahead of the latch, none unless a run sets it
cband xdut.outp xdut.outn {band_cap}

* pulses
* After calibration every other strobe, from 1550 ns, gets a pulse. The pulses
* repeat every 202.5 ns against 200 ns of strobes, so the first leads its
* strobe by 70 ns and each later one by 2.5 ns less, down to 2.5 ns.
ipd pd 0 pulse(0 {amplitude} 1479.5n 1n 1n 49n 202.5n)

.control
save v(vdd) v(clk) v(det) v(xdut.dec) @ipd[current]
tran 0.5n 7.12u

let half_supply = v(vdd)[0] / 2
let lead_min_ns = 1000
let lead_max_ns = 0
let detected = 0
let late = 0
let pulse = 0
while pulse lt 28
  let strobe = 1550e-9 + 200e-9 * pulse
  let lead_ns = 70 - 2.5 * pulse
  let sample_time = strobe + 40e-9
  meas tran decision find v(xdut.dec) at=$&sample_time
  let next_time = sample_time + 100e-9
  meas tran next_decision find v(xdut.dec) at=$&next_time
  if decision gt half_supply
    let detected = detected + 1
    let lead_min_ns = (lead_ns lt lead_min_ns) ? lead_ns : lead_min_ns
    let lead_max_ns = (lead_ns gt lead_max_ns) ? lead_ns : lead_max_ns
  end
  let late = late + (next_decision gt half_supply)
  let pulse = pulse + 1
end

* a window with a gap would count fewer pulses than its span holds
let span = (lead_max_ns - lead_min_ns) / 2.5 + 1
let contiguous = detected eq span
echo "detected = $&detected"
echo "contiguous = $&contiguous"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "detected_next_strobe = $&late"
.endc
.end
