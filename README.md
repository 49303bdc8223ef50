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
        trim_dac <-- trim, half     |       |        clk_logic -->| on clk + 10 ns |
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
| en | input | low holds the logic in reset; a rising edge starts calibration, at least 10 us after vdd and iref are valid |
| det | output | decision of the last strobe, 1 when the input exceeds 1 uA, valid after done |
| done | output | calibration complete |
| trim[5:0] | output | calibration code, for test; 0 or 63 means the search ended at the DAC limit |

A 50 ns pulse is detected when its leading edge comes 20 to 45 ns before a rising clk edge. An
edge closer to the strobe leaves the amplifier unsettled, and a later one leaves the pulse ended
before the strobe. The logic registers each decision about 10 ns after the rising clk edge (7.8 to
17 ns over the corners, from a schematic simulation of the delay sections alone), and det follows one strobe later.

## Results at the typical corner

All figures are from the schematic, simulated by `signoff run signoff/baklava_rx.toml` at tt
(1.8 V, 27 C, noise at 105 C). Each names its bench.

| Parameter | Limit | Result | Bench |
|---|---|---|---|
| transimpedance at DC | 78 to 82 dBohm | 80.09 dBohm | tia_ac |
| -3 dB bandwidth | at least 20 MHz (30 MHz stretch) | 36.3 MHz | tia_ac |
| phase margin | at least 50 deg | 63.7 deg | tia_loop |
| input-referred noise, 1 kHz to 20 MHz, 105 C | at most 20 nA | 15.7 nA (estimate from .noise) | tia_noise |
| residual offset after trim | at most 0.25 uA | 0.06 uA | offset |
| residual offset, 10 mismatch samples | at most 0.25 uA | 0.12 uA worst | offset |
| offset before trim | printed | -0.3 uA, sigma 0.33 uA over 10 samples | offset |
| calibration time from en | at most 1.5 us | 1.16 us | channel |
| supply current | at most 0.8 mA | 0.55 mA | channel |
| function (calibrates, detects 2 uA pulses, rejects dark input) | 1 | 1 | channel |
| detection delay from the pulse edge | printed | 35.4 ns | channel |

The same run meets every transistor row at ss_cold, ss_hot, ff_cold and ff_hot. The model, the
logic bench, the logic flow, the tia layout and the planted faults are not built yet. They stand
in [signoff/pending](signoff/pending) with their reasons, and the run ends in SIGNOFF OPEN.

## Blocks

| File | Contents |
|---|---|
| circuits/bias.spice | NMOS diode for iref, degenerated NMOS mirror, cascoded PMOS sources of 10 uA to tia, trim_dac and preamp, cascoded sink for ref_string |
| circuits/tia.spice | two-stage Miller op-amp, Mz nulling device and its replica stack, Rf of ten res_high_po units, Cf and Cc of cap_mim_m3_1 |
| circuits/ref_string.spice | 100 uA filtered PMOS source, threshold and zero taps, M1 replica diode, 20 pF decoupling on zero |
| circuits/trim_dac.spice | binary NMOS sinks of 1 to 32 units of 0.2 uA, half-unit cell, steering switches, fixed 6.4 uA cascoded PMOS source |
| circuits/tap_mux.spice | two transmission gates selecting zero or threshold |
| circuits/preamp.spice | resistively loaded NMOS pair, gain about 8 |
| circuits/latch.spice | StrongARM comparator and NAND SR latch |
| circuits/drivers.spice | standard-cell switch drivers, latch clock buffer, logic-clock delay |
| circuits/rx_channel.spice | top level wiring, included by the benches |
| rtl/rx_cal.sv | calibration state machine |
| rtl/rx_cal_cosim.sv | one-vector wrapper of rx_cal for ngspice d_cosim with Icarus |
| baklava_rx/sizing.py | square-law first sizing of the op-amp, fitted to ngspice sweeps of kit devices |

The design review is in [doc/design_review.rst](doc/design_review.rst) and the design failures
met on the way are in [doc/design_notes.rst](doc/design_notes.rst).

## Use

```
make          # builds the logic for co-simulation and runs the whole channel at tt
make check    # Python tests and signoff run on every configuration in signoff/
```

`make sizing` prints the square-law fits and the predicted against the simulated operating point
of every TIA device. `make review` repeats the recorded runs of the design review outside the
sign-off corners.

The project needs ngspice (with d_cosim and the Icarus interface), Icarus Verilog, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. CI runs `.ci/run`, which installs what it uses and runs `make check`.
