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
| en | input | low holds the logic in reset; a rising edge starts calibration, at least 10 us after vdd and iref are valid |
| det | output | decision of the last strobe, 1 when the input exceeds 1 uA, valid after done |
| done | output | calibration complete |
| trim[5:0] | output | calibration code, for test; 0 or 63 means the search ended at the DAC limit |

A 50 ns pulse is detected when its leading edge comes 20 to 45 ns before a rising clk edge. An
edge closer to the strobe leaves the amplifier unsettled, and a later one leaves the pulse ended
before the strobe. The logic registers each decision on clk_logic, 9.9 to 22 ns after the rising clk edge over
the corners (14.4 ns at tt, schematic of the drivers block alone), and det follows one strobe later.

## Results

The tia cell (amplifier, feedback network and nulling device) is drawn and extracted. Every figure
below comes from `signoff run signoff/baklava_rx.toml`, in which the tia is simulated from its
extracted layout and every other block from its schematic. The transimpedance of the drawn cell
alone, from `signoff run signoff/tia.toml`, has the same values. The worst figure is taken
over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot; noise at the three process corners at
105 C). Each names its bench.

| Parameter | Limit | Typical (tt) | Worst | Bench |
|---|---|---|---|---|
| transimpedance at DC, extracted | 78 to 82 dBohm | 80.09 dBohm | 78.62 (ff_cold), 81.44 (ss_hot) | tia_ac |
| -3 dB bandwidth, extracted | at least 20 MHz (30 MHz stretch at tt) | 32.9 MHz | 25.3 MHz (ss_hot) | tia_ac |
| phase margin, extracted | at least 50 deg | 70.5 deg | 53.7 deg (ff_hot) | tia_loop |
| input-referred noise, 1 kHz to 20 MHz, 105 C, extracted | at most 20 nA | 17.3 nA | 17.7 nA (ff_hot) | tia_noise |
| residual offset after trim, extracted | at most 0.25 uA | 0.08 uA | 0.10 uA (ss_cold) | offset |
| residual offset, 10 mismatch samples at tt, extracted | at most 0.25 uA | | 0.10 uA | offset |
| offset before trim (trip at mid-code), extracted | printed | 0.03 uA | -0.27 uA (ff_hot), sigma 0.25 uA over 10 samples | offset |
| calibration time from en, extracted | at most 1.5 us | 1.16 us | 1.17 us (ss_cold) | channel |
| supply current, extracted | at most 0.8 mA at tt | 0.56 mA | | channel |
| function (calibrates, detects 2 uA pulses, rejects dark input), extracted | 1 | 1 | 1 at every corner | channel |
| detection delay from the pulse edge, extracted | printed | 35.5 ns | 35.9 ns (ss_hot) | channel |

The noise row is an estimate from .noise at the preamp's differential output with the threshold
tap selected, with the shot noise of the dark and threshold currents. ngspice has no periodic noise
analysis, so tia_noise also prints the comparator's sampled noise as an estimate from its devices
(4.5 to 7.7 nA at the photodiode) and the root sum of both (17.7 to 19.3 nA); neither is a row.

Every transistor row is met at every corner with the tia extracted. The model, the logic bench,
the logic flow and two of the planted faults are not built yet. Two design aims are not met: the
nulling resistance does not track 1/gm6 within 15 % over the corners (Rz gm6 from 7.2 to 16.1),
and at the slow-PMOS skew corner (sf, -40 C, 1.62 V), which is outside the sign-off corners, its
replica runs out of headroom and the loop can fall below 50 deg under mismatch. They stand in
[signoff/pending](signoff/pending) with their reasons, and the run of the channel's configuration
ends in SIGNOFF OPEN. The tia configuration ends in SIGNOFF PASS.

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

The design review is in [doc/design_review.rst](doc/design_review.rst) and the design failures
met on the way are in [doc/design_notes.rst](doc/design_notes.rst).

## Use

```
make          # builds the logic for co-simulation and runs the whole channel at tt
make gds      # draws the tia cell with Magic into build/gds/tia.gds
make check    # Python tests and signoff run on every configuration in signoff/
```

signoff/baklava_rx.toml holds the whole channel with the tia extracted from its layout, and
signoff/tia.toml the drawn tia alone (drc, lvs, extraction and its transimpedance). Planted faults
(tests/faults/) are patches that signoff applies to a copy of the project: Rf drawn with five units,
the gate of Mz on the wrong node of its replica stack, and a via left out of the layout.

`make sizing` prints the square-law fits and the predicted against the simulated operating point
of every TIA device. `make review` repeats the recorded runs of the design review outside the
sign-off corners, and `make mismatch` the phase margin of the extracted loop over fixed-seed
mismatch draws at ss_cold, sf cold and ff_hot.

The project needs ngspice (with d_cosim and the Icarus interface), Icarus Verilog, Magic, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. CI runs `.ci/run`, which installs what it uses and runs `make check`.
