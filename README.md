# baklava-rx

baklava-rx is one receiver channel of a synchronous light curtain in SKY130, on the 1.8 V devices. A
photodiode current enters a 10 kohm transimpedance amplifier, and a StrongARM comparator strobed by
the 10 MHz clock decides whether the current exceeds 1 uA. At power-up a six-bit successive-approximation
loop trims the decision offset to zero with a current DAC at the input node, so the threshold is right
before the first emitter pulse. The amplifier is a two-stage Miller op-amp whose nulling resistor is a
triode PMOS biased from a replica of the second stage, so the compensation zero tracks the output pole
over process, supply and temperature.

## Block diagram

```
                 iref (10 uA from the bench)
                   |
               +--------+  bias currents to every block, always on
               |  bias  |---------------------------------------------+
               +--------+                                             |
                        Rf || Cf                                      |
              +-------/\/\/--||--------+                              |
              |                        |                              |
 pd ----------+----(-) tia  out -------+---> preamp (+) --> latch --> dec
 (1.5 pF,     |    (+)                                 (-)     ^      |
  dark        |     |                                   |     clk     v
  current)    |     +---- zero -----+---- tap_mux ------+      |  +----------------+
              |                     |       ^  sel             +->| rx_cal (SAR)   |<-- en
        trim_dac <-- trim, half     |       |        clk_logic -->| clk delayed    |
              ^         ref_string -+- threshold                  +----------------+
              |                                                            |
              +--------------------------------------- trim[5:0], half, sel, done, det, trim_limit
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| iref | input | 10 uA reference current, sourced into the pin by the bench |
| pd | analog input | photodiode cathode; photocurrent drawn out of pd raises the amplifier output |
| clk | input | 10 MHz clock, 50 % duty; each rising edge is a strobe |
| en | input | low at power-up, and low holds the logic in reset; a rising edge starts calibration, at least 10 us after vdd and iref are valid and with dark input; taken low for 100 ns and high again to recalibrate (see below) |
| det | output | decision of the last strobe, 1 when the input exceeds 1 uA, valid after done; the comparator decides 0.4 to 1.0 ns after the rising clk edge and det follows on clk_logic |
| done | output | calibration complete |
| trim[5:0] | output | calibration code, for test; 0 or 63 means the search ended at the DAC limit |
| trim_limit | output | 1 from done when the search ended at code 0 or 63, so the offset with the ambient current lies past an end of the +-6.4 uA trim range or within one LSB inside it; cleared by en low |

A 50 ns pulse is detected when its leading edge comes 20 to 45 ns before a rising clk edge, a
window that widens with the pulse's amplitude (the datasheet gives it for 1.5 to 10 uA). An
edge closer to the strobe leaves the amplifier unsettled, and a later one leaves the pulse ended
before the strobe. The logic registers each decision on clk_logic, 9.9 to 22 ns after the rising clk edge over
the corners (14.4 ns at tt; make review, logic_clock, schematic), and det follows one strobe later.

The search nulls the dark current and any ambient light present while it runs, so the host
recalibrates (en low for 100 ns, then high, in an emitter-off gap of at least 1.3 us) before the
current at pd can drift by 0.15 uA, and never less often than once a millisecond, and at once
after any emitter-off strobe that decides 1. The datasheet's section on the threshold in the field
gives the rule and what the channel does past the trim range.

## Results

The tia cell (amplifier, feedback network and nulling device) is drawn, and every transistor
figure comes from a simulation with the tia extracted from its layout and the other blocks from
their schematics. The worst figure is taken over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot), and noise over the three process corners at 105 C. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has the same table with the operating conditions and curves.

<!-- results table, written by python3 -m baklava_rx.datasheet from the values of signoff run; not edited by hand -->
From `signoff run signoff/baklava_rx.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| transimpedance: transimpedance at DC, photodiode node to amplifier output | 78 to 82 dBohm | 80.1 | 81.4 (ss_hot) | dBohm | tia extracted, other blocks schematic |
| bandwidth: -3 dB bandwidth with the 1.5 pF photodiode and the comparator load | at least 20 MHz | 30.8 | 23.7 (ss_cold) | MHz | tia extracted, other blocks schematic |
| bandwidth_typical: bandwidth typical | at least 30 MHz (stretch) | 30.8 | 30.8 (tt) | MHz | tia extracted, other blocks schematic |
| phase_margin: phase margin of the transimpedance loop | at least 50 deg | 72.6 | 55.6 (ff_hot) | deg | tia extracted, other blocks schematic |
| noise: input-referred rms current noise from 1 kHz to 20 MHz, estimated from .noise | at most 20 nA | 17.7 | 18 (ff_hot temp=105) | nA | tia extracted, other blocks schematic |
| residual_offset: magnitude of the decision threshold error after calibration, input-referred, whole channel | at most 0.25 uA | 0.0806 | 0.0968 (ss_cold) | uA | tia extracted, other blocks schematic |
| residual_offset_mismatch: residual_offset over fixed-seed mismatch samples at the typical corner | at most 0.25 uA |  | 0.0968 (tt sample 5) | uA | tia extracted, other blocks schematic |
| offset_before_trim: decision offset with the trim DAC at mid-scale, printed only | printed only | 0.0337 | -0.267 (ff_hot) to 0.0558 (ss_cold) | uA | tia extracted, other blocks schematic |
| offset_before_trim_sigma: spread of the offset before trim over mismatch, printed only | printed only |  | 0.285 (tt, sigma of 10 samples) | uA | tia extracted, other blocks schematic |
| calibration_time: from enable rising to the done flag, whole channel with the logic co-simulated | at most 1.5 us | 1.16 | 1.17 (ss_cold) | us | tia extracted, other blocks schematic |
| supply_current: mean supply current of the analog channel after calibration, from a transient | at most 0.8 mA | 0.582 | 0.582 (tt) | mA | tia extracted, other blocks schematic |
| function_typical: 1 when the channel calibrates, detects a 2 uA 50 ns pulse and makes no decision on dark input | at least 1 | 1 | 1 (tt) |  | tia extracted, other blocks schematic |
| function: function_typical at every corner | at least 1 | 1 | 1 (tt) |  | tia extracted, other blocks schematic |
| detection_delay: from the input pulse edge to the comparator decision, printed only | printed only | 45.5 | 45.3 (ff_cold) to 45.9 (ss_hot) | ns | tia extracted, other blocks schematic |
| model_bandwidth: magnitude of the model's bandwidth error against the transistors at the same corner | at most 10 % | 4.39 | 5.03 (ff_cold) | % | model, parameters from block simulations with the tia extracted |
| calibration_yield: share of 500 model draws whose residual offset is within 0.25 uA | at least 99 % (stretch) | 100 | 99.2 (ff_hot) | % | model, parameters from block simulations with the tia extracted |
| logic_bench: logic bench | at most 0 |  | 0 (one run) |  | RTL in Icarus |
| logic_reset: outputs that are unknown after reset in Icarus | at most 0 |  | 0 (one run) |  | RTL in Icarus |
| flow_slack_slow: worst setup or hold slack at the slow Liberty corner after routing | at least 0 ns |  | 0.707 (one run) | ns | routed logic, OpenSTA at the Liberty corners |
| flow_slack_fast: worst setup or hold slack at the fast Liberty corner after routing | at least 0 ns |  | 0.212 (one run) | ns | routed logic, OpenSTA at the Liberty corners |
| flow_violations: detailed-routing violations in the routed logic | at most 0 |  | 0 (one run) |  | routed logic, OpenSTA at the Liberty corners |

From `signoff run signoff/tia.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| transimpedance: transimpedance at DC of the drawn amplifier with its feedback network and nulling device, photodiode node to output, extracted | 78 to 82 dBohm | 80.1 | 81.4 (ss_hot) | dBohm | extracted layout of the tia alone |

From `signoff run signoff/threshold.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| overload_decisions: wrong decisions around 50, 100 and 200 uA pulses of 50 ns leading their strobes by 35 ns: that strobe decides 1, the next two dark strobes 0 and a following 2 uA pulse 1 | at most 0 | 0 | 0 (tt) |  | tia extracted, other blocks schematic, code 32 held by the bench |
| overload_recovery: from the end of a 50, 100 or 200 uA pulse until out stays within 5 mV (0.5 uA) of its dark level, worst of the three, against the 70 ns that a pulse leading by 20 ns leaves to the next strobe | at most 70 ns | 41.4 | 66 (ss_cold) | ns | tia extracted, other blocks schematic, code 32 held by the bench |

From `signoff run signoff/ambient.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| ambient_function: wrong decisions with 3 and 5 uA of ambient photocurrent, after calibration and recalibration: dark strobes 0, 2 uA pulses 1 | at most 0 decisions | 0 | 0 (tt) | decisions | tia extracted, other blocks schematic, co-simulated logic |
| trim_limit_in_range: trim_limit raised after a calibration with 3 or 5 uA of ambient, inside the trim range | at most 0 flags | 0 | 0 (tt) | flags | tia extracted, other blocks schematic, co-simulated logic |
| trim_limit_past_range: trim_limit raised after a calibration with 8 uA of ambient, past the trim range | at least 1 flag | 1 | 1 (tt) | flag | tia extracted, other blocks schematic, co-simulated logic |
| past_range_det: dark strobes that decide 1 with 8 uA of ambient past the trim range, so that an emitter-off strobe shows it | at least 2 decisions | 2 | 2 (tt) | decisions | tia extracted, other blocks schematic, co-simulated logic |
| ambient_seen: an emitter-off strobe decides 1 once the ambient rises by 2 uA after calibration, the event on which the host recalibrates | at least 1 decision | 1 | 1 (tt) | decision | tia extracted, other blocks schematic, co-simulated logic |

From `signoff run signoff/supply.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| supply_rejection: input-referred shift of the decision per volt of vdd at 30 MHz with the threshold tap selected, bounded so that 10 mV of vdd ripple at 30 MHz moves the threshold by no more than the 0.1 uA of supply_threshold | at most 10 uA/V | 5.77 | 6.81 (ff_hot) | uA/V | tia extracted, other blocks schematic, ac at the vdd pin |
| supply_threshold: largest input-referred threshold shift at a strobe under a 20 mV board supply dip through 1 nH and 0.5 ohm, edges 0 to 50 ns before the strobe | at most 0.1 uA | 0.0535 | 0.0755 (ff_hot) | uA | tia extracted, other blocks schematic, vdd through 1 nH and 0.5 ohm, code 32 held by the bench |
| supply_clock_margin: least logic-clock delay less the longest decision time, under 20 mV supply dips from 50 ns before to 20 ns after the strobe; the logic's constraints keep 2.4 ns | at least 2.4 ns | 13.8 | 9.49 (ff_cold) | ns | tia extracted, other blocks schematic, vdd through 1 nH and 0.5 ohm |
| supply_clock_edges: clk_logic rising edges other than one for each strobe, under the same dips | at most 0 | 0 | 0 (tt) |  | tia extracted, other blocks schematic, vdd through 1 nH and 0.5 ohm |

From `signoff run signoff/trim_switching.toml`:

| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |
|---|---|---|---|---|---|
| trim_glitch_charge: largest net glitch charge into pd when one trim bit or the half cell turns on or off around mid-code | at most 3 fC | 0.535 | 1.97 (ss_cold) | fC | tia extracted, other blocks schematic |
| trim_settling: longest time from a trim input edge until out stays within 1 mV of its final value | at most 76 ns | 36.6 | 47 (ss_hot) | ns | tia extracted, other blocks schematic |
| dump_buffer_margin: phase margin of the trim DAC's dump buffer loop in the channel, worse of codes 0 and 63 | at least 50 deg | 67.8 | 63.5 (ff_hot) | deg | tia extracted, other blocks schematic, ac |
| dump_level: largest move of a unit's drain between the dump (code 0) and pd (code 63) at the operating point, which sends its charge through pd as the bit steers. 10 mV is under three times the widest spread over the corners (3.7 mV at ff_hot) | at most 10 mV | 1.27 | 3.67 (ff_hot) | mV | tia extracted, other blocks schematic, ac |
<!-- end of results table -->

Every row of the specification and every row of the project's own is met at every corner, and
`signoff run` ends in SIGNOFF PASS on all six configurations (`.ci/run` on a clean clone). Three aims of the design are not met after three recorded attempts each, and
stand in [signoff/pending](signoff/pending) with their best figures, all from the recorded runs of
`make review` on the schematic with wire estimates: the nulling resistance does
not track 1/gm6 within 15 % (Rz gm6 from 7.2 to 16.1), the loop keeps only 31.9 to 46.4 deg with
Mz shorted against the 45 deg aimed at (35.0 deg at best with twice the second-stage current),
and at the sf skew, -40 C, 1.62 V, outside the sign-off corners, the replica runs out of headroom
and the loop has 38.2 deg, or 21.5 deg behind the supply filter (a hand run of the same deck). The
datasheet lists them under open items. signoff/pending also lists the blocks not drawn yet
(preamp, latch, trim_dac and the supply filter) and the time-step error of the trim DAC's glitch
charge (a few tenths of a fC, inside its 3 fC limit at every step tried). Every decision of the
channel and offset benches equals a run at a 4.9993 ps maximum step at tt and ff_hot (`make
reference`, design review J1).

## Blocks

| File | Contents |
|---|---|
| circuits/bias.spice | NMOS diode for iref, degenerated NMOS mirror, cascoded PMOS sources of 10 uA to tia, trim_dac, preamp and the DAC's dump buffer, cascoded sink for ref_string |
| circuits/tia.spice | two-stage Miller op-amp, Mz nulling device and its replica stack, Rf of ten res_high_po_1p41 units, Cf and Cc of cap_mim_m3_1, overload clamp of nfet_01v8_lvt diodes across Rf and an anti-saturation diode from out to n1 |
| layout/tia.tcl | Magic script that draws the tia cell with the kit's device generators: common-centroid input pair and mirror with end dummies, Rf units with end dummies, Mz beside its replica diode, the clamp row, guard rings |
| circuits/ref_string.spice | 100 uA filtered PMOS source, threshold and zero taps, M1 replica diode, 20 pF decoupling on zero |
| circuits/trim_dac.spice | binary NMOS sinks of 1 to 32 units of 0.2 uA, half-unit cell, steering switches to pd or a dump node, two-stage buffer holding the dump node at the zero tap, fixed 6.4 uA cascoded PMOS source; written by circuits/trim_dac.py |
| circuits/tap_mux.spice | two transmission gates selecting zero or threshold |
| circuits/preamp.spice | resistively loaded lvt NMOS pair, gain about 8 |
| circuits/latch.spice | StrongARM comparator with integration capacitors and NAND SR latch |
| circuits/drivers.spice | standard-cell switch drivers, latch clock buffer, logic-clock delay |
| circuits/supply_filter.spice | 101 ohm and 1 nF filter that feeds the bias, tia, trim_dac and switch drivers |
| circuits/rx_channel.spice | top level wiring, included by the benches |
| rtl/rx_cal.sv | calibration state machine |
| rtl/rx_cal_cosim.sv | one-vector wrapper of rx_cal for ngspice d_cosim with Icarus |
| baklava_rx/sizing.py | square-law first sizing of the op-amp, fitted to ngspice sweeps of kit devices |
| baklava_rx/model.py | model of the channel: closed-loop transimpedance, trim DAC, comparator and the six-bit search |
| baklava_rx/model_bench.py | command bench of the model: block decks at the corner, the closed loop on transistors, the 500-draw yield record |
| baklava_rx/detection.py | detection delay from the channel bench's waveforms, the bench's post script |
| baklava_rx/datasheet.py, baklava_rx/plots.py | results table and curves of the datasheet, from the run folders of signoff run |
| tb/rx_cal_tb.sv, tb/rx_cal_reset_tb.sv, tb/logic.sh | self-checking bench and reset test of rx_cal in Icarus |
| flow/ | OpenROAD flow of rx_cal on sky130hd (config.mk, constraints, timing at the slow and fast Liberty corners) |

The design review is in [doc/design_review.rst](doc/design_review.rst) and the design failures
met on the way are in [doc/design_notes.rst](doc/design_notes.rst).

## Use

```
make          # builds the logic for co-simulation, draws the tia and runs the whole channel at tt
make gds      # draws the tia cell with Magic into build/gds/tia.gds
make model    # the model bench at the five corners
make logic    # rx_cal's self-checking bench and reset test in Icarus
make flow     # rx_cal placed and routed by the stock OpenROAD flow, and timed
make check    # Python tests and signoff run on every configuration in signoff/
make reference       # channel and offset at tt and ff_hot against a 4.9993 ps maximum step
make drift           # threshold at 105 C with codes found at -40 C and 27 C
make window          # detection window against pulse lead and amplitude
make latch_history   # latch with and without its output buffers, near-zero input
make decision_noise  # decision noise per strobe, with and without a band limit
```

signoff/baklava_rx.toml holds the whole channel with the tia extracted from its layout, and
signoff/tia.toml the drawn tia alone (drc, lvs, extraction and its transimpedance). Rows of the
project's own beyond the specification, with limits of their own, are in signoff/threshold.toml
(recovery from overload pulses), signoff/ambient.toml (calibration under ambient light,
recalibration and the trim range), signoff/supply.toml (the channel under a 20 mV supply
disturbance with vdd fed through a package, and its supply rejection) and
signoff/trim_switching.toml (glitch charge into pd and settling of out after each DAC step, and
the loop and level of the DAC's dump buffer). Planted faults (tests/faults/) are patches that signoff
applies to a copy of the project: Rf drawn with five units (caught by transimpedance), the gate of
Mz on the wrong node of its replica stack (caught by phase_margin and, in a second entry, by
model_bandwidth), a via left out of the layout (lvs), a search that drops its last decision
(logic_bench), the overload clamp left out (overload_decisions), the blocks fed from vdd past the
supply filter (supply_rejection) and the DAC's dump switches back at vdd (dump_level).
`make datasheet` writes the results table
and the curves of the datasheet from the run folders that `make check` leaves.

`make sizing` prints the square-law fits and the predicted against the simulated operating point
of every TIA device. `make review` repeats the recorded runs of the design review outside the
sign-off corners, and `make mismatch` the phase margin of the extracted loop over fixed-seed
mismatch draws at ss_cold, sf cold and ff_hot.

The project needs ngspice (with d_cosim and the Icarus interface), Icarus Verilog, Magic, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. CI runs `.ci/run`, which installs what it uses, runs `make check`, and runs `make` on
a clean copy of the commit beside it. It prints each sign-off configuration's wall and CPU time
and their sum. Its last run on a clean clone with an empty HOME took 1244 s on 8 cores, the
sign-off 1241 s of wall time and 148.6 CPU-minutes with the six configurations side by side
(baklava_rx 1240 s, supply 1145 s, threshold 1126 s, ambient 1102 s, trim_switching 1052 s, tia
145 s), inside the 30 minutes aimed at.
