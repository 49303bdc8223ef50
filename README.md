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
              +--------------------------------------- trim[5:0], half, sel, done, det
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| iref | input | 10 uA reference current, sourced into the pin by the bench |
| pd | analog input | photodiode cathode; photocurrent drawn out of pd raises the amplifier output |
| clk | input | 10 MHz clock, 50 % duty; each rising edge is a strobe |
| en | input | low at power-up, and low holds the logic in reset; a rising edge starts calibration, at least 10 us after vdd and iref are valid and with dark input |
| det | output | decision of the last strobe, 1 when the input exceeds 1 uA, valid after done |
| done | output | calibration complete |
| trim[5:0] | output | calibration code, for test; 0 or 63 means the search ended at the DAC limit |

A 50 ns pulse is detected when its leading edge comes 20 to 45 ns before a rising clk edge. An
edge closer to the strobe leaves the amplifier unsettled, and a later one leaves the pulse ended
before the strobe. The logic registers each decision on clk_logic, 9.9 to 22 ns after the rising clk edge over
the corners (14.4 ns at tt, schematic of the drivers block alone), and det follows one strobe later.

## Results

The tia cell (amplifier, feedback network and nulling device) is drawn, and every transistor
figure comes from a simulation with the tia extracted from its layout and the other blocks from
their schematics. The worst figure is taken over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot), and noise over the three process corners at 105 C. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has the same table with the operating conditions and curves.

<!-- results table, written by python3 -m baklava_rx.datasheet from the values of signoff run; not edited by hand -->
<!-- end of results table -->

## Blocks

| File | Contents |
|---|---|
| circuits/bias.spice | NMOS diode for iref, degenerated NMOS mirror, cascoded PMOS sources of 10 uA to tia, trim_dac and preamp, cascoded sink for ref_string |
| circuits/tia.spice | two-stage Miller op-amp, Mz nulling device and its replica stack, Rf of ten res_high_po_1p41 units, Cf and Cc of cap_mim_m3_1 |
| layout/tia.tcl | Magic script that draws the tia cell with the kit's device generators: common-centroid input pair and mirror with end dummies, Rf units with end dummies, Mz beside its replica diode, guard rings |
| circuits/ref_string.spice | 100 uA filtered PMOS source, threshold and zero taps, M1 replica diode, 20 pF decoupling on zero |
| circuits/trim_dac.spice | binary NMOS sinks of 1 to 32 units of 0.2 uA, half-unit cell, steering switches, fixed 6.4 uA cascoded PMOS source; written by circuits/trim_dac.py |
| circuits/tap_mux.spice | two transmission gates selecting zero or threshold |
| circuits/preamp.spice | resistively loaded lvt NMOS pair, gain about 8 |
| circuits/latch.spice | StrongARM comparator with integration capacitors and NAND SR latch |
| circuits/drivers.spice | standard-cell switch drivers, latch clock buffer, logic-clock delay |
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
make          # builds the logic for co-simulation and runs the whole channel at tt
make gds      # draws the tia cell with Magic into build/gds/tia.gds
make model    # the model bench at the five corners
make logic    # rx_cal's self-checking bench and reset test in Icarus
make flow     # rx_cal placed and routed by the stock OpenROAD flow, and timed
make check    # Python tests and signoff run on every configuration in signoff/
```

signoff/baklava_rx.toml holds the whole channel with the tia extracted from its layout, and
signoff/tia.toml the drawn tia alone (drc, lvs, extraction and its transimpedance). Planted faults
(tests/faults/) are patches that signoff applies to a copy of the project: Rf drawn with five units
(caught by transimpedance), the gate of Mz on the wrong node of its replica stack (caught by
phase_margin and, in a second entry, by model_bandwidth), a via left out of the layout (lvs), and
a search that drops its last decision (logic_bench). `make datasheet` writes the results table
and the curves of the datasheet from the run folders that `make check` leaves.

`make sizing` prints the square-law fits and the predicted against the simulated operating point
of every TIA device. `make review` repeats the recorded runs of the design review outside the
sign-off corners, and `make mismatch` the phase margin of the extracted loop over fixed-seed
mismatch draws at ss_cold, sf cold and ff_hot.

The project needs ngspice (with d_cosim and the Icarus interface), Icarus Verilog, Magic, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. CI runs `.ci/run`, which installs what it uses and runs `make check`.
