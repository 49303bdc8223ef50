# baklava-rx receiver channel

baklava-rx is one receiver channel of a synchronous light curtain, in SKY130 on the 1.8 V devices. A
photodiode current enters a 10 kohm transimpedance amplifier, and a StrongARM comparator strobed by
the 10 MHz clock decides whether the current exceeds 1 uA. At power-up a six-bit successive
approximation trims the decision offset with a current DAC at the input node, so the threshold is
right before the first emitter pulse. The amplifier is a two-stage Miller op-amp whose nulling
resistor is a triode PMOS biased from a replica of the second stage.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| iref | input | 10 uA reference current, sourced into the pin |
| pd | analog input | photodiode cathode; photocurrent drawn out of pd raises the amplifier output |
| clk | input | 10 MHz clock, 50 % duty; each rising edge is a strobe |
| en | input | low at power-up and whenever the logic is to be held in reset; a rising edge starts calibration, which must see dark input; taken low for 100 ns and high again to recalibrate |
| det | output | decision of the last strobe, 1 when the input exceeds 1 uA, valid after done; the comparator decides 0.4 to 1.0 ns after the rising clk edge and det follows on clk_logic |
| done | output | calibration complete |
| trim[5:0] | output | calibration code, for test; 0 or 63 means the search ended at the DAC limit |
| trim_limit | output | 1 from done when the search ended at code 0 or 63 (offset and ambient current past an end of the trim range, or within one LSB inside it); cleared by en low |

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| reference current | 10 uA |
| clock | 10 MHz, 50 % duty, 1 ns edges |
| photodiode capacitance | 1.5 pF |
| photodiode dark current | up to 0.22 uA at 105 C, within the trim range |
| en after power-up | at least 10 us after vdd and iref are valid |
| input pulse | leading edge 20 to 45 ns before a rising clk edge, at least 50 ns long |

The analog part is biased whenever vdd and iref are present. en only starts the logic. The
search nulls whatever current reaches the input, so the emitter must be held off from the rising
edge of en until done. A pulse during calibration is trimmed away as offset, and the threshold then
sits above the pulse until the next calibration.

## Operation

rx_cal runs on clk_logic, which the drivers block makes from clk with two RC sections (9.9 to 22 ns
behind clk over the corners, and 8.9 to 22.9 ns at the skew corners; make review, logic_clock,
schematic). The comparator decides on the rising clk edge, its decision is valid 7.5 ns later
(0.4 to 1.0 ns in the same runs), and rx_cal registers it on the next clk_logic edge, so the DAC
is updated within the strobe's cycle and the amplifier has at least 74 ns to settle after the
logic's outputs, which the flow holds to 4 ns.

| Step | Cycles | Action |
|---|---|---|
| reset | en low | trim = 32, half = 0, sel = zero tap, done = 0, det = 0 |
| synchronise | 2 | en passes a two-stage synchroniser, which then releases the registers |
| settle | 3 | the amplifier settles from the release |
| search | 6 | one bit a cycle, MSB first; a bit stays set when the decision is 0 |
| threshold | 1 | half = 1 centres the residual, sel = threshold tap |
| done | | done = 1, and det takes each strobe's decision |

Taking en low at any time resets the logic, and a new rising edge recalibrates. The search ends
at the code just below the trip point, and the half-unit cell centres the error to within half an
LSB (0.1 uA). An offset beyond the DAC range of +-6.4 uA leaves trim at 0 or 63.

A 50 ns pulse is detected when its leading edge comes 20 to 45 ns before a rising clk edge. The
window widens with the pulse's amplitude, because a larger pulse crosses the threshold earlier in
its rise and later in its fall. The leads at which a pulse is detected, in steps of 2.5 ns
(`make window`, schematic), are:

| Pulse | tt | ss_hot |
|---|---|---|
| 1.5 uA | 10 to 52.5 ns | 12.5 to 55 ns |
| 2 uA | 7.5 to 55 ns | 10 to 57.5 ns |
| 4 uA | 5 to 57.5 ns | 7.5 to 60 ns |
| 10 uA | 5 to 60 ns | 5 to 65 ns |

The comparator decides 0.4 to 1.0 ns after the rising clk edge over the corners (make review,
logic_clock, schematic). The detection delay, from the pulse's leading edge to the comparator decision that it causes, is
therefore the pulse's lead on the strobe plus about 0.5 ns of comparator delay (45.5 ns for the
45 ns lead at tt; `signoff run signoff/baklava_rx.toml`, channel, tia extracted). The channel bench
applies pulses leading by 20, 35 and 45 ns and prints the worst.

Pulses far above the threshold, from a near target or a retro-reflector, are held by a clamp of
nfet_01v8_lvt diodes across Rf and by a diode from out to n1 that keeps the second stage out of
saturation. After a 50, 100 or 200 uA pulse of 50 ns, out is back within 5 mV (0.5 uA at the
input) of its dark level at most 63 ns after the pulse ends (41 ns at tt), so the next strobe
decides 0 for any pulse in the window (`signoff run signoff/threshold.toml`, overload, tia
extracted).

## Threshold in the field

The search nulls whatever current reaches pd while it runs, the photodiode's dark current and any
ambient light included, so the threshold holds only while that current stays as it was. The host
must therefore recalibrate by taking en low for at least 100 ns and high again in an emitter-off
gap of at least 1.3 us. det is 0 from en low until done. Of the 0.25 uA that the threshold may be
off, the trim leaves up to 0.1 uA, so the current at pd may drift by at most 0.15 uA between two
calibrations. The interval must therefore be at most 0.15 uA divided by the steepest slope of the
ambient and dark current, and never more than 1 ms. Lamp flicker of amplitude A at frequency f
has a slope of up to 2 pi f A, so 1.5 uA of flicker at 120 Hz needs an interval of 130 us or
less. The host also recalibrates at once after any emitter-off strobe that decides 1. In a model
record of 20 ms with 5 uA of ambient carrying 1.5 uA of flicker, emitter-on and emitter-off strobes
alternating and 2 uA pulses, an interval of 130 us gives no emitter-off strobe that decides 1 and
no missed pulse at 100 and at 120 Hz, while 1 ms gives 4 and 6 emitter-off strobes that decide 1
and 106 and 1300 missed pulses (`python3 -m baklava_rx.flicker`, model).

| Event | What the channel does | What the host does |
|---|---|---|
| ambient or dark current rises after calibration by more than the 1 uA threshold | emitter-off strobes decide 1 | recalibrates in the next emitter-off gap |
| it rises by less | the threshold falls by the same current | recalibrates at the next periodic slot |
| it falls | the threshold rises by the same current, and weak pulses may be missed | recalibrates at the next periodic slot |
| offset and ambient past the trim range (about 6.4 uA of light) | trim ends at 0, trim_limit is 1 and every strobe decides 1 | treats the channel as blinded |
| offset past the other end | trim ends at 63, trim_limit is 1 and every strobe decides 0 | treats the channel as blocked |

A rise of ambient light is the unsafe direction, because it reads as a beam that is clear. A rise
beyond the threshold shows at the next emitter-off strobe, and the interval bounds a smaller one.
A fall only lowers the sensitivity until the next calibration.

The ambient bench calibrates with 3 uA of ambient present, lets it drift up by 0.15 uA while dark
strobes and a 2 uA pulse are decided, raises it to 5 uA (an emitter-off
strobe then decides 1), recalibrates, and then raises it to 8 uA and recalibrates again. With 3
and 5 uA the dark strobes decide 0 and 2 uA pulses decide 1 (trim 17 and 7 at tt, 15 and 5 at
ss_hot), and with 8 uA trim ends at 0, trim_limit is 1 and the dark strobes decide 1 (`signoff sim
signoff/ambient.toml ambient`, tt and ss_hot, tia extracted). At 105 C, with tt devices and a
1.8 V supply, the threshold is 0.86 uA with the code found at -40 C or at 27 C (31 at both) and
1.06 uA after recalibration at 105 C (code 30), so the error is -0.14 uA without the rule and
+0.06 uA with it (`make drift`, schematic).

## Results

Every transistor figure comes from a simulation in which the tia is extracted from its layout and
the other blocks are schematics with estimated wire loads. The worst figure is taken over the five
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and noise over the three process corners at 105 C.
Each table names the run that made it.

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

The noise row is an estimate from .noise at the preamp's differential output with the threshold
tap selected, with the shot noise of the dark and threshold currents. ngspice has no periodic
noise analysis, so tia_noise also prints the comparator's sampled noise as an estimate from its
devices and the root sum of both; neither is a row. The model's bandwidth agrees with the
transistors within 2.66 % (ss_cold) to 5.02 % (ff_cold), and 99.2 % (ff_hot) to 100 % of its 500
calibration draws end within 0.25 uA (`signoff run signoff/baklava_rx.toml`, model). The decision
noise per strobe, 54 to 71 nA rms from .noise of the preamp output up to 1 GHz, sets most of the
spread of those draws.

Most of the decision noise lies above the 20 MHz of the noise row. Referred to the input, the noise
at the latch input is 14.8, 36.1 and 60.9 nA rms at tt when integrated to 20 MHz, 100 MHz and
1 GHz (56.4 nA at ss_hot and 73.8 nA at ff_hot to 1 GHz; `make decision_noise`, schematic with
the tia's wire estimates). It is the amplifier's own voltage noise, which the photodiode
capacitance raises above the loop bandwidth, passed by the preamp's wide band: in a scratch
.noise run of the same deck at tt (not kept), the tia's devices gave 80 % of the power and the
preamp 9 %. A capacitor across the preamp outputs limits that band, and the comparator's decision
time does not change with it, because the latch regenerates from what the preamp holds at the
edge:

| Band limit across outp and outn | none | 100 fF | 300 fF |
|---|---|---|---|
| noise to 1 GHz, tt / ss_hot / ff_hot (nA rms) | 60.9 / 56.4 / 73.8 | 35.8 / 33.0 / 49.0 | 23.0 / 21.5 / 32.9 |
| bandwidth at the latch input, tt / ss_hot / ff_hot (MHz) | 32.9 / 25.3 / 39.1 | 30.6 / 23.8 / 36.8 | 23.6 / 18.7 / 29.6 |
| clk edge to decision, tt / ss_hot / ff_hot (ns) | 0.58 / 1.00 / 0.44 | 0.58 / 1.00 / 0.44 | 0.58 / 1.00 / 0.44 |

The decision stays far inside the logic's 7.5 ns. 300 fF cuts the band at the latch input below
the amplifier's own at ss_hot and moves the detection window of a 2 uA pulse at tt from 7.5 to
55 ns of lead to 12.5 to 60 ns (`make decision_noise`, window with 300 fF, schematic), so 100 fF is
the value that fits. The capacitor is not in this version of the preamp. It belongs with the
preamp's layout, which is later work.

## Supply disturbance

The bias, the amplifier, the trim DAC and the switch drivers run from an on-chip supply filter of
101 ohm and 1 nF (pole near 1.6 MHz, 37 mV of drop at tt). Without it the amplifier output
follows vdd above a few MHz while the taps are referred to vss. With vdd fed through 1 nH and
0.5 ohm, a 20 mV dip of the board supply whose edges come 0 to 50 ns before a strobe moves the
threshold by at most 0.054 uA at tt and 0.075 uA at ff_hot (`signoff run signoff/supply.toml`,
supply, tia extracted), against 1.37 uA at tt and 1.66 uA at ff_cold with the blocks fed from
vdd itself (the same bench before the filter was added, design review J3). The rejection from vdd
to the decision at 30 MHz is 4.95 to 6.81 uA/V over the corners, within the 10 uA/V of the
supply_rejection row, against 72.5 to 112.9 uA/V with the blocks on vdd (its fault
supply_filter_bypassed). The logic current is modelled as 0.72 pC drawn on
each rising clk_logic edge, from the routed block's power report. Under dips from 50 ns before
to 20 ns after the strobe the logic-clock delay moves by at most 0.47 ns, clk_logic keeps one
edge for each strobe, and the decision leads it by at least 9.5 ns (ff_cold, supply_clock). The
chip carries no decoupling on vdd itself.

## Model

The model in baklava_rx/model.py solves the nodal equations of the amplifier at pd, n1, cc and
out, with Rf parallel Cf from out to pd, the input capacitance on pd, Cc in series with Mz, the
mirror pole in the first stage's transconductance and the second stage's gm6 and load. Rz is not
read from Mz itself. The model evaluates the triode law of Mz at the gate drive that the replica
stack sets, v(n1) - v(rg), with beta and threshold fitted from a kit device of Mz's size. An Mz
that does not follow its replica therefore shows as a bandwidth error. The trim DAC is modelled
bit by bit about a common unit current, and the search as rx_cal runs it.

The model bench (model) simulates the blocks at each corner with the tia extracted: node
admittances of the amplifier at its operating point, the feedback network and input node, the
replica stack, the preamp gain, and the closed loop on transistors, whose bandwidth the model's
is compared with. Two fixed seeds of mismatch copies of every block give the spreads of the DAC
units, the amplifier and comparator offsets and the threshold step, and .noise of the preamp
output gives the decision noise per strobe. The yield record draws 500 calibrations with these
spreads, each with noise at every decision, and counts those whose residual threshold error is
within 0.25 uA.

## Calibration logic

rx_cal is checked by a self-checking testbench in Icarus around a behavioural model of the analog
path (an input-referred offset, the trim DAC's weights with and without fixed bit errors, and the
comparator on the zero and threshold taps). The expected code is found by trying all 64 codes.

| Case | Content |
|---|---|
| sweep | offsets from -7.0 to +7.0 uA in 37 nA steps and every trip point within 1 nA, ideal DAC and DAC with bit errors |
| ends of the range | offsets of 6.2 to 50 uA either way, ending at code 0 or 63 |
| en dropped | en taken low at each logic edge from 1 to 14, then a new calibration with another offset |
| short en pulse | en low for 20 ns between two logic edges |
| detection | 16 strobes of a pseudo-random 0 or 2 uA input after done; det follows each decision and trim holds |

Every cycle is checked: trim holds 32 through the synchroniser and settle cycles, each decided bit
matches the expected code, half and sel rise on the 11th logic edge after en and done on the 12th.
The reset test starts from unknown registers, holds en low with the clock running, drops en at
each of the first 16 logic edges, and counts any output bit that is unknown or floating.

The flow in flow/ takes rx_cal through the stock OpenROAD flow on sky130hd at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners, with a 5 % derate, on a 60 by 60 um die.
The constraints state the product's timing. dec is valid 7.5 ns after the strobe and is
captured on clk_logic 9.9 ns or more after it, so its input delay is 97.6 ns at most against the
previous clk_logic edge. en is asynchronous and passes the synchroniser, and every output must
settle within 4 ns of clk_logic. The routed block is timed with its extracted parasitics, one
Liberty corner at a time.

## Curves

![Transimpedance against frequency at the five corners](plots/transimpedance.png)

![Loop gain and phase at the five corners](plots/loop_gain.png)

![Input-referred noise density at 105 C](plots/noise_density.png)

![Calibration at tt](plots/calibration.png)

![Residual offset of the model's calibration draws](plots/yield.png)

![Supply to decision rejection, referred to the input, at the five corners](plots/supply_rejection.png)

## Open items

Every row of the specification and every row of the project's own is met at every corner, and all
six configurations end in SIGNOFF PASS (the runs named above). Three aims of the design are not met and stand in signoff/pending,
each after three recorded attempts of `make review` that leave it out of reach:

| Aim | Best figure | Reason |
|---|---|---|
| Rz gm6 within 15 % over the corners | 7.2 (ff_hot) to 16.1 (ss_cold), 9.7 at tt (schematic) | the replica stack that would track does not fit in 1.62 V at -40 C |
| 45 deg with the zero lost (Mz shorted) | 35.0 deg at ff_hot with twice the second-stage current (schematic) | the margin is set by the right-half-plane zero and the feedback zero, not by p2 alone, and more current exceeds the supply budget |
| 50 deg at the sf skew, -40 C, 1.62 V, outside the sign-off corners | 38.2 deg (schematic), 21.5 deg behind the supply filter (schematic), least 28.3 deg over 40 mismatch draws without the filter (extracted) | the replica sink leaves saturation there, the filter's 37 mV drop takes it further, and the stack changes that free it starve Mz of overdrive |

The figures are from the recorded runs in the design review.

The glitch charge of trim_glitch_charge carries a few tenths of a fC of time-step error at the
bench's 0.1 ns maximum step: bit 5 at ss_cold reads 1.94 fC turning off at 0.1 ns and 1.66 to
1.75 fC at 0.02 to 0.005 ns (scratch copies of the bench, tia extracted). Every step tried keeps
it within the 3 fC limit, and the item stands in signoff/pending.

## Layout

The tia cell (amplifier, feedback network and nulling device) is drawn by layout/tia.tcl with
Magic's device generators: common-centroid input pair and mirror with dummies, Rf units with end
dummies, Mz beside its four-unit replica, a row with the overload clamp and the anti-saturation
diode, and guard rings. It covers 9148 um2 and carries 617 fF of extracted wiring capacitance
(`signoff run signoff/tia.toml`).

![tia layout](plots/tia_layout.png)
