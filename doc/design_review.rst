Design review
=============

The plan of the channel was read against the specification before any circuit existed, by hand
calculation with the kit's model files (cases R1 to R8). Two more cases, C1 and C2, came from a
second reading of the plan, with no simulation. When the first circuits changed the plan (the
logic-clock delay, the Mz replica current and the lower zero tap), the changed plan was checked
again against the specification by hand calculation and simulations of single devices and small
circuits (cases D1 to D4). The landed first cut was then read as a designer would, by reading the
netlists, benches and logic only (cases E1 to E5), and its cases were checked with simulations of
the channel before they were entered. The changes made to close them were checked once more, by a
reading of the specification and the changed plan alone with scratch simulations of a reduced copy
of the amplifier (cases F1 to F4, and G1 to G4 on the nulling device that F2 led to). Every case
below was worked with its numbers. The limits of the specification were not touched.

Figures in the failing-case column are hand calculations on the plan, except those of D1, D2, D4
and E1 to E5, which also come from simulations of the schematic, and those of F1 to G4, which come
from scratch simulations of the reduced copy made in that reading (schematic). Figures in the last column
name their run. "signoff run" is ``signoff run signoff/baklava_rx.toml``, in which the tia is
simulated extracted from its layout and the other blocks from their schematics, and "tia run" is
``signoff run signoff/tia.toml``. "make review" is the recorded set of runs outside the sign-off,
whose decks are in benches/review and whose logs are written to build/review. It simulates every
block from its schematic, with the tia's wire estimates (20 fF on n1, 40 fF on out, 10 fF on
tail). "make mismatch" runs tia_loop with the extracted tia over fixed-seed draws of the kit's
mismatch.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The Mz replica stack (copy of M6, diode copy of Mz, sink) needs about 1.75 V at ss_cold
       against 1.62 V. The sink collapses, Rz grows to hundreds of kohm and the phase margin
       fails at ss_cold.
     - serious
     - Mz and its replica diode are pfet_01v8_lvt, each in its own n-well tied to its source.
       M3, M4 and M6 are lvt. M6, its replica and the Mz pair use l=0.35, where the lvt threshold
       is lowest. p2 is placed above 200 MHz at tt.
     - phase_margin at every corner: 53.7 to 98.4 deg (signoff run, extracted, lowest at
       ff_hot). The replica sink keeps 0.049 V above Vdsat at ss_cold (make review,
       tia_op_ss_cold), less than the 0.15 V it had before M6r moved to l=0.5 (E1). With Mz
       shorted the margin is 31.9 to 46.4 deg over the corners (make review, mz_shorted). This
       is below the 45 deg that p2 alone should keep, and stays on the pending list.
   * - R2
     - With the zero tap hung from the resistor string alone, the tap follows the resistor corner
       and the tail M5 keeps 0.07 V against 0.15 V at ss, -40 C, 1.62 V with res low.
     - serious
     - The string stands on a diode-connected replica of M1 at its current density, so the tap is
       VGS1 + 0.3 V.
     - At ss, -40 C, 1.62 V with res low the zero tap is 0.908 V, M5 keeps 0.107 V above Vdsat,
       the preamp tail 0.118 V and the phase margin is 82.7 deg (make review,
       headroom_ss_cold_res_low and tia_loop_ss_cold_res_low). At ff, 105 C, 1.62 V with res low
       the tap is 0.806 V, M5 keeps 0.079 V, the preamp tail 0.112 V and the margin is 57.2 deg
       (make review, headroom_ff_hot_vdd_low and tia_loop_ff_hot_vdd_low).
   * - R3
     - The current noise of the string source and its 10:1 mirror reaches the input through Cin
       and gives 26 to 32 nA in all, against 20 nA.
     - serious
     - The source gate is RC-filtered, the tap is decoupled by 20 pF and the string and DAC get
       6 nA each of the noise budget.
     - noise at tt, ss_hot and ff_hot at 105 C: 17.2 to 17.7 nA, read at the comparator input
       since E4 (signoff run, tia_noise, extracted).
   * - R4
     - With en powering the bias up, the string and the DAC bias were still settling at the MSB
       strobe, and every dark strobe detected.
     - serious
     - The analog part is biased whenever vdd and iref are present, en rises at least 10 us
       after power-up, and the whole-channel benches start from the operating point with en low.
     - function and residual_offset at every corner (signoff run). Power-up with the supply
       ramped in 1 us: at 10 us the zero tap is 3.6 mV (tt) and 4.5 mV (ss_cold) from its final
       value, its movement reads as 4 to 5 nA at the input, and the whole input error is
       0.011 to 0.012 uA (make review, power_up). At ss_hot, with the trip placed 0.05 uA above code 32,
       calibration ends at trim 32 (make review, trip_calibration_32).
   * - R5
     - With the DAC updated on the falling edge, the TIA had 45 ns to settle, and a 16 LSB step
       at ss_hot left the residual at 0.25 to 0.28 uA.
     - serious
     - rx_cal runs on clk delayed by about 10 ns and updates the DAC in the cycle of its strobe.
     - residual_offset at every corner (signoff run). At ss_hot, with the trip placed 0.04 uA
       above code 48, calibration ends at trim 48 (make review, trip_calibration_48).
   * - R6
     - The feedback zero lies below the loop crossing, so the feedback factor there is 0.3 and
       the margin rested on the Mz zero landing on p2 at every corner.
     - serious
     - GBW of 150 to 180 MHz with Cf near 0.5 pF, and p2 above 200 MHz at tt.
     - phase_margin at every corner and the Mz shorted run, as for R1.
   * - R7
     - Trim codes 0 and 63 were called out of range, but an offset near the end of the range is
       correctly trimmed there.
     - minor
     - The pin table says that 0 and 63 mean the search ended at the DAC limit.
     - The logic bench with cases at both ends of the range is not built yet (pending).
   * - R8
     - The CPU estimate left out the reruns of the faults and costed the offset bench too low.
     - minor
     - The threshold is searched over 0.75 to 1.25 uA, each whole-channel bench is held to its
       minutes at tt before CI takes it, and the CPU table counts the reruns.
     - .ci/run prints its wall time and each sign-off configuration's wall and CPU time. The
       offset bench now finds the threshold by a binary search of the input in five strobes,
       in 2.5 us and about 100 s of CPU at tt (design notes, sign-off over its time).
   * - C1
     - A threshold that calibrates too low (0.60 uA) already trips at the first ramp step of
       0.75 uA, and the bench reads it as an error of 0.24 uA, which passes.
     - serious
     - The offset bench holds 0.75 uA for two strobes and requires det = 0 at the strobe at
       1450 ns before the threshold search starts. Otherwise it prints no figure, so the row
       fails.
     - residual_offset and residual_offset_mismatch (signoff run). With 0.4 uA added to the
       input after calibration, so that the threshold sits at 0.6 uA, det is 1 at the held
       level and the bench prints no figure (make review, offset_low_threshold).
   * - C2
     - The pin table gave no pulse phase. A pulse fired on the rising clk edge has decayed by
       the next strobe and is never seen, while the bench only placed the edge 35 ns ahead.
     - serious
     - The pin table gives the window: the leading edge of a 50 ns pulse must come 20 to 45 ns
       before a rising clk edge.
     - The channel bench fires pulses 20, 35 and 45 ns ahead of a strobe, and function requires
       all three detected (signoff run, every corner). A pulse whose edge falls on the strobe
       is missed at tt (make review, channel_pulse_on_edge).
   * - D1
     - At l=0.35 the triode conductance of Mz no longer scales with gm6, and drain-induced
       barrier lowering moves VSG6 away from its replica at ff_hot, 1.98 V. Rz gm6 spreads from
       1.2 to 2.1 over the corners, and the zero moves away from p2 where p2 is lowest.
     - serious
     - See E2. M6 and M6r are now at l=0.5, and Mz is sized for margin at both ends of the
       corners. Tracking within 15 % is out of reach within 1.62 V (pending, with three recorded
       attempts).
     - tia_op prints Rz gm6 at every corner: 7.2 (ff_hot) to 16.1 (ss_cold) against 9.7 at tt
       (make review). phase_margin at every corner, lowest 53.7 deg at ff_hot (signoff run,
       extracted).
   * - D2
     - The RC logic-clock delay spreads from 7.8 ns (ff_cold) to 17 ns (ss_cold). The decision
       must be valid 7.5 ns after the edge, not 10 ns, and the DAC step has about 80 ns to settle
       instead of 88 ns.
     - minor
     - The timing exception for the logic's constraints is 7.5 ns. The latch decides within
       1 ns of the clock at every corner, and a 20 MHz loop settles to 0.5 % in about 51 ns.
     - calibration_time, function and residual_offset at every corner (signoff run).
   * - D3
     - A gate-filter capacitor of the string source tied to vss would turn a 10 mV supply step
       into a 26 mV tap step, read as about 0.7 uA at the input.
     - serious
     - The filter capacitors are tied to vdd.
     - A 10 mV supply step with a 1 ns edge moves the zero tap by 0.075 mV at tt and 0.131 mV at
       ss_cold (make review, supply_step). The input error peaks at 0.74 uA (tt) and 0.64 uA
       (ss_cold) through another supply path, not the tap, and is under 10 nA after 34 to 39 ns.
   * - D4
     - A falling logic net coupled onto the second RC node of the clock delay by 12 fF or more
       gives a second clock edge.
     - minor
     - Logic wiring is kept off the RC nodes of the delay.
     - The drivers stay schematic, so the rule waits for their layout.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - M3/M4 (lvt 20/1 at 30 uA) and M6 (lvt 140/0.35 at 200 uA) differed three times in density
       and in length, so VSG6 sat 0.2 V below VSG3. At ff_hot M4 was in triode, the loop gain fell
       from 58 to 35 dB and the offset before trim was -2.9 uA.
     - serious
     - M3/M4 are six units of 3.5 um at M6's density (1.43 uA/um) and length. At l=0.35 the
       drain-induced shift of M6 at 1.98 V still left VSD4 77 mV below VSG3 (design notes), so
       M3, M4, M6 and M6r are at l=0.5.
     - tia_op at every corner (make review): open-loop gain 51.0 dB (ff_hot) to 58.2 dB, and
       VSD - Vdsat of M4 0.10 to 0.64 V, M5 0.083 to 0.17 V, M6 0.51 to 0.98 V, M7 0.67 to
       0.89 V and the replica sink 0.049 to 1.09 V. Offset before trim -0.27 to 0.05 uA (signoff
       run, offset, extracted).
   * - E2
     - Phase margin 50.9 deg at ff_hot on the schematic, a 0.5 uA step overshooting by 18 %. Rz
       gm6 spread widely, so the zero did not track, and extraction adds capacitance on n1 and
       out.
     - serious
     - Mz (w=7.8) puts Rz near 10 / gm6 at tt, with about 20 % left below the loop-gain plateau
       that a larger Rz raises at ss_cold, and the replica is four units (F1, design notes). The
       tia schematic carried 20 fF on n1 (routing and the Mz well) and 40 fF on out (routing and
       both MIM bottom plates) until it was drawn. Rz gm6 within 15 % was not reached in three
       recorded attempts and stays on the pending list.
     - Phase margin 55.5 deg (ff_hot) to 102.7 deg on the schematic with wire estimates (make
       review, mz_drawn) and 53.7 to 98.4 deg extracted (signoff run, tia_loop). Rz gm6 7.2 to 16.1
       (make review, tia_op). The margins with Mz as drawn, shorted and replaced by a fixed poly
       resistor are in the table below.
   * - E3
     - 35 resistors had w=2 or w=1, which Magic's generators cannot draw, so the tia could not be
       drawn. Transimpedance sat 0.52 dB (ss_hot) and 0.58 dB (ff_cold) inside its limits.
     - serious
     - Every poly resistor in every block is one of the kit's fixed-width devices (res_high_po
       0p35, 0p69 and 1p41). Rf is ten res_high_po_1p41 units of l=3.19 (1012 ohm at tt), and the
       string's step and level shift use the same unit.
     - lvs of the drawn tia: 100 devices and 7 ports match (tia run). Transimpedance extracted
       78.62 dBohm (ff_cold) to 81.44 dBohm (ss_hot), 0.62 dB and 0.56 dB inside the limits
       (tia run and signoff run, tia_ac).
   * - E4
     - tia_noise read v(out, zero) with the zero tap selected, which leaves out the tap switch,
       the preamp and the dark current's shot noise. Read at the preamp output with the threshold
       tap selected it was 20.03 nA at ff_hot, over the limit.
     - serious
     - tia_noise reads .noise at the preamp's differential output with the threshold tap
       selected and adds the shot noise of the dark and threshold currents, and prints the
       comparator's sampled noise as an estimate beside it. The tap gates are ten times the
       minimum size, the preamp pair is lvt, and the comparator has 40 fF integration capacitors.
     - noise 17.3 nA (tt), 17.2 nA (ss_hot) and 17.7 nA (ff_hot) at 105 C (signoff run,
       tia_noise, extracted). The comparator's estimate is 4.5 to 7.7 nA, and the root sum of
       squares 17.7 to 19.3 nA.
   * - E5
     - The offset before trim was inferred from the final code as if the DAC were ideal and
       unclipped.
     - minor
     - The offset bench measures the trip at mid-code. With the clock held off the logic keeps
       code 32 on the zero tap while the photocurrent sweeps from -6 to +6 uA and back, and the
       mean of the two zero crossings of the preamp output is printed.
     - offset_before_trim at every corner: -0.27 to 0.05 uA, sigma 0.25 uA over 10 samples
       (signoff run, offset, extracted). At tt the bench gives 0.0303 uA and the DC sweep of
       trip_sweep 0.0301 uA (make review).

Review of the changed plan
--------------------------

The changes above were read with only the specification and the changed plan at hand, and checked
with scratch simulations of a reduced copy of the amplifier built from the plan's sizes (cases F1
to F4). The nulling device that F2 led to was read again the same way (cases G1 to G4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - At ss_cold the loop gain sits 0.7 to 1.3 dB below 0 dB from 100 to 200 MHz. The single
       2/0.35 diode of the replica has 13 mV of threshold spread, Rz spreads by 10.3 %, and in 100
       mismatch draws 17 crossed at 150 to 230 MHz and 2 fell below 50 deg (44.3 and 49.7). The
       mismatch rows run at tt only, where no draw shows it.
     - serious
     - The replica is four units (M6r, Mzr and the sink, 40 uA at the same densities), which halves
       the spread of Mzr, and Mz is w=7.8, which leaves about 20 % between the nominal Rz and a
       margin of 50 deg at ss_cold.
     - make mismatch, tia_loop with the extracted tia over fixed seeds: at ss_cold 80 draws, least
       56.3 deg, none below 50; at ff_hot 30 draws, least 52.4 deg.
   * - F2
     - Rz does not track 1/gm6 (7.2 to 22.6 over process, temperature and supply, skews included).
       At sf (slow PMOS), -40 C, 1.62 V, res high the replica sink is 15 mV inside triode, Rz gm6
       reaches 22.6 and the loop crosses at 218 to 231 MHz with 35 to 45 deg.
     - serious
     - Not fixed. M6 in strong inversion or longer replica devices would track, but the stack
       does not fit in 1.62 V at -40 C. A poly clamp across Mz was tried and not adopted (G1).
       The skew corners are outside the sign-off corners. The tracking and the sf cold case stay
       on the pending list.
     - make mismatch at sf cold: 25 of 40 draws below 50 deg, least 28.3 deg (extracted). make
       review: mz_drawn at sf_cold and sf_cold_res_nom, tia_op there.
   * - F3
     - The offset before trim is read at the preamp output, so it leaves out the latch's offset
       (6.1 mV at the latch, 0.08 uA at the input at tt and 0.12 uA at ff_hot).
     - minor
     - Not changed. The figure is printed only, and the bench's comment says that it is the trip
       of the amplifier and preamp at mid-code. The residual offset after trim is measured
       through the latch.
     - residual_offset and residual_offset_mismatch (signoff run).
   * - F4
     - No whole-channel run starts calibration from power-up. The 20 pF zero tap needs 0.2 to
       0.8 us to settle, so a calibration started with the supply could decide on an unsettled
       tap.
     - minor
     - Not changed. The pin table requires en to rise at least 10 us after vdd and iref are
       valid, and the power-up run shows the tap and amplifier settled by then.
     - make review, power_up: input error 0.011 uA (tt) and 0.012 uA (ss_cold) at 10 us.
   * - G1
     - With a poly clamp of 8.4 kohm across a narrower Mz (w=3.2), Mz carries 43 % of the
       conductance and tracks 1/gm6 worse than a resistor alone: from ss_hot to ss_cold Rz gm6
       rises 66 % with the MOS and 31 % with a poly resistor. M6 runs in moderate inversion while
       the triode Mz follows the square law. The nulling device would no longer be the technique
       that the specification defines.
     - serious
     - The clamp is not adopted. The nulling device stays the replica-biased triode Mz, and its
       tracking is listed as out of reach.
     - make review: mz_drawn, mz_poly and mz_clamp at every corner and at sf cold.
   * - G2
     - The replica still runs out of headroom at sf cold with the clamp (the sink 15 to 26 mV
       inside triode), within about 1 dB of a crossing near 250 MHz with 46 deg.
     - serious
     - As F2.
     - As F2.
   * - G3
     - The lowest-margin corner is fs (fast PMOS, slow NMOS) at 105 C, 55.7 deg at 1.98 V against
       58.2 deg at ff_hot in the reduced copy, and it is not run.
     - minor
     - fs at 105 C, 1.98 V and 1.62 V is added to the recorded crossings.
     - make review: mz_drawn at fs_hot 53.8 deg and at fs_hot_vdd_low 55.3 deg (schematic with
       wire estimates), above the limit and below the 55 deg aimed at on the schematic.
   * - G4
     - The clamped plan said that the stack's threshold spread is halved, but Mz's own spread was
       left out (10.3 mV for w=3.2).
     - minor
     - Only the replica's spread is halved. Without the clamp Mz is w=7.8 (6.6 mV), and the
       spread of Mz gate drive falls from about 15 to 9 mV.
     - make mismatch (F1).

Review of the logic clock and the reset
---------------------------------------

The logic-clock delay was lengthened and rx_cal's registers now leave reset on the synchronised
enable (design notes, logic clock ahead of the decision and calibration registers released by the
raw enable). The changed plan was read with only the specification, the plan and the kit's files
at hand, and checked with scratch simulations of the delay line built from the plan's values and
OpenSTA runs of a minimal decision path (cases H1 to H3). No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - H1
     - The flow's constraint takes 7.5 ns for the decision and 9.9 ns for the least logic-clock
       delay, and neither is measured by a bench. At the kit's sf section (fast NMOS, slow PMOS),
       low passives, -40 C, 1.98 V the delay line gives 8.7 ns, which leaves 1.2 ns for the
       decision path where the constraint assumes 2.4 ns, and a slow decision path would miss it.
     - minor
     - A recorded run measures the logic-clock delay and the decision time of the whole channel
       at every corner and at both skews. The decision takes at most 1.0 ns, so the margin is
       at least 8.5 ns against the 2.4 ns that the constraint keeps.
     - make review, logic_clock (below); flow_slack_slow and flow_slack_fast (signoff run).
   * - H2
     - The residual-offset budget has no term for decision noise. 17 to 18 nA rms at the decision
       is 0.054 uA at 3 sigma, which widens the quantisation term from 0.10 to 0.154 uA and the
       linear total to 0.274 uA against 0.25 uA. The transient benches have silent devices, so
       residual_offset cannot show it.
     - minor
     - The model's yield record draws decision noise at every strobe, with its rms from .noise
       of the channel at that corner.
     - calibration_yield (signoff run, model).
   * - H3
     - en raised while emitter pulses reach the strobes makes the search null the pulse current
       as offset. Trim ends about 10 LSB low, the threshold sits about 3 uA above dark, and det
       stays 0 until the next calibration in the dark.
     - minor
     - The pin table states that en must rise with dark input, for example with the emitter held
       off until done.
     - None. The datasheet's pin table and operating conditions state the rule.

Review of the signed-off channel
--------------------------------

The signed-off channel was read as a designer would, from its netlists, benches and documents,
with scratch decks at tt and ss_hot, and the supply and overload cases were rerun with the tia
extracted before they were entered (cases J1 to J5). No limit was eased. "threshold run",
"supply run" and "ambient run" are ``signoff run`` of signoff/threshold.toml,
signoff/supply.toml and signoff/ambient.toml. Their rows are the project's own, and they simulate
the same netlists as the signoff run (tia extracted, other blocks schematic), the supply run with
vdd fed through 1 nH and 0.5 ohm. Figures for the channel before a change come from the same
bench run on the design as signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - J1
     - The clocked benches ran ``tran 0.5n`` with no maximum step while the StrongARM
       regenerates in about 0.2 ns. A step longer than about twice the regeneration time
       constant integrates the imbalance with the wrong sign: a 0.2 ns step gave four decisions
       of 1 against -8 mV at the latch input, 0.8 uA below the threshold, where a 20 ps step
       gave 0.
     - serious
     - Every clocked deck includes the step grid, breakpoints 50 ps apart from the start of each
       rising clk edge to 2.5 ns after it, so the step is 20 ps or less through each
       regeneration window. The latch keeps its output buffers (design notes).
     - ``make reference`` (tia extracted) runs channel and offset at tt and ff_hot as they stand
       and with a maximum step of 4.9993 ps throughout (5 ps stopped at a logic-clock edge with a
       time step too small, design notes). Channel: all 30 decisions, the trim codes (31 and
       30), misses (0) and function (1) equal the bounded runs at tt and ff_hot, which took 140
       and 132 s against 3201 and 3217 s at the fine step. Offset: all 20 decisions, the trim
       codes (31 and 30), the held level, the levels of the bench's search, the trip (1.0887 and
       1.0081 uA) and the residual offset (0.081 and 0.000 uA) equal, 111 and 110 s against 2989
       and 2993 s. Both pairs ran before the trim DAC's sense pin was brought out (design notes,
       glitch charge and the time step), which joins the same node, and the channel at tt gives
       the same code, calibration time, supply current and detection delay on the final netlist
       (signoff sim of channel). With the buffers taken out, the latch repeats 19 of 19
       decisions at 0.1 mV, at the bound and at 5 ps alike (make latch_history, schematic).
   * - J2
     - A 200 uA, 50 ns photocurrent pulse, as a near target or a retro-reflector gives, rails out
       at 1.79 V and pulls pd to 0.02 V at tt (below vss at ss), which cuts M1 and Mz off and
       winds n1 down to vss. When the pulse ends, pd overshoots to 1.21 V and out rings through
       its dark level. The dark strobe 85 ns after the pulse decides 1 at tt and ff_hot, a 1 with
       no light (out 4.7 and 43 mV above the threshold tap), and out takes 74 to 183 ns over the
       corners to return within 5 mV of its dark level (threshold run's overload bench on the
       design as signed off). Diode clamps across Rf alone, with their bodies at vss, turn on
       close to the ceiling of out at ss and 1.62 V and leave the second stage saturated (design
       notes).
     - serious
     - Eight nfet_01v8_lvt diodes of 5/0.15 each way across Rf, and one from out to n1 that holds
       n1 within a threshold of out, so the second stage cannot wind n1 down to vss. The
       clamp passes under 1 nA at 50 mV at ff_hot, so it does not conduct at the threshold. It
       is drawn in the tia cell.
     - overload_decisions and overload_recovery at every corner (threshold run, with the bench
       holding code 32 on the threshold tap since the sign-off was brought inside its time,
       design notes): no wrong decision, and out is back within 5 mV of its dark level 41.4
       (tt), 66.0 (ss_cold), 56.4 (ss_hot), 41.8 (ff_cold) and 51.3 ns (ff_hot) after the worst
       pulse, against the 70 ns that a pulse at the early end of the window leaves to the next
       strobe. With the pulses leading
       by 20 or 45 ns instead of 35 ns, no decision is wrong at any corner (signoff sim of
       overload with lead=20n and lead=45n). Through the 200 uA pulse the peak of out stays 0.07
       to 0.52 V below vdd, and pd ends the pulse 0.24 V below the zero tap at ss_cold and within
       0.09 V of it elsewhere. At the pulse edge pd dips to 0.54 to 0.69 V before the clamp takes
       the current, and the gate drive of M1 falls to 0.35 to 0.45 V. The gate drive of Mz falls
       from 0.43 to 0.71 V at dark to 0.25 to 0.55 V, so at ss, where out still comes within
       0.08 V of vdd, the loop is held rather than linear. The planted fault
       overload_clamp_missing, the clamp left out of the schematic and the layout, fails
       overload_decisions at tt and ff_hot, where the dark strobe after the 200 uA pulse
       decides 1 (signoff run of threshold with --only faults on the short bench). With the clamp drawn (signoff sim, extracted): transimpedance 78.62
       to 81.44 dBohm, bandwidth at least 23.9 MHz (ss_hot) and 30.9 MHz at tt, phase margin at
       least 55.5 deg (ff_hot), noise at most 18.0 nA (ff_hot, 105 C). At tt and ff_hot the
       channel calibrates in 1.17 us and detects every pulse, the supply current is 0.566 mA at
       tt, and the residual offset is 0.08 and 0.00 uA.
   * - J3
     - Above a few MHz Cc and Mz tie the gate of M6 to its drain, so out follows vdd while the
       taps are referred to vss. out - ref moves 0.13 V/V at 10 MHz and 0.66 to 0.85 V/V at
       30 MHz. With vdd fed through 1 nH and 0.5 ohm, a 20 mV dip on the board moved the
       threshold by 1.13 (ss_cold) to 1.66 uA (ff_cold), 1.37 uA at tt, the worst edge 2 ns
       before the strobe (supply run, fault supply_filter_bypassed, extracted).
     - serious
     - The bias, the tia, the trim DAC and the switch drivers run from a filtered supply
       (101 ohm and 1 nF, 37 mV of drop at tt). A replica amplifier as the comparator
       reference raised the noise row to 23.1 nA at full current, and taps coupled to vdd
       cannot follow the spread of out's supply gain over the corners (design notes). The
       drop takes 32 mV from the replica sink of Mz at ss_cold. At the sf skew, -40 C, 1.62 V,
       outside the sign-off corners, the margin falls from 38.2 to 21.5 deg (schematic with
       wire estimates), which widens the pending sf cold case.
     - supply_threshold at every corner: 0.052 (tt), 0.049 (ss_cold), 0.055 (ss_hot), 0.062
       (ff_cold) and 0.073 uA (ff_hot) against 0.1 uA, edges swept from 50 ns before the strobe
       to the strobe (supply run, extracted, before the bench held its code; the held code gives
       0.0535, 0.0496, 0.0562, 0.0614 and 0.0755 uA). supply_rejection is a row of the
       project's own, at most 10 uA/V at 30 MHz: 4.95 (ss_cold) to 6.81 uA/V (ff_hot). The fault
       supply_filter_bypassed puts the blocks back on vdd and fails it at every corner, 72.5 to
       112.9 uA/V, on the ac bench.
       Under dips from 50 ns before to 20 ns after the strobe the logic-clock delay moves by at
       most 0.47 ns (ss_cold), clk_logic keeps one edge a strobe, and the decision leads it by
       at least 9.5 ns (ff_cold, least delay 9.86 ns against the 9.9 ns that the logic's
       constraints take) (supply run, supply_clock). phase_margin, bandwidth, transimpedance
       and noise hold at every corner, and channel and offset at tt and ff_hot (signoff sim,
       extracted).
   * - J4
     - The search ran once, at power-up. The dark current is 0.22 uA at 105 C, and 3 uA of
       ambient light arriving after calibration made every dark strobe decide 1 (13 of 13 at tt
       and ss_hot).
     - serious
     - The host recalibrates by en in an emitter-off gap, at an interval set by the steepest
       drift of the current at pd (0.15 uA between calibrations, at most 1 ms) and at once after
       an emitter-off strobe that decides 1. A new output, trim_limit, is 1 when the search ends
       at code 0 or 63. The datasheet gives the rule and the behaviour past the trim range.
     - ambient_function, ambient_seen, trim_limit_in_range, trim_limit_past_range and
       past_range_det at every corner (ambient run, tia extracted).
       Threshold at 105 C (tt, 1.8 V) 0.86 uA with the codes found at -40 C and 27 C, 1.06 uA
       after recalibration at 105 C (make drift, schematic). rx_cal's bench and reset test
       check trim_limit (logic_bench, logic_reset), and the flow routes it (flow rows).

   * - J5
     - Each bit's dump switch took its current from vdd, and its drive led that of the switch to
       pd by one inverter. The shared drain of the bit's units moved by up to 0.43 V (bit 5,
       ff_hot) when the bit was steered, and vdd fed pd while both switches conducted as the bit
       left pd. The glitch into pd reached 3.67 fC at tt and 13.6 fC at ff_hot (27 mV at out) as
       bit 5 joined pd. Out still settled within 1 mV in 47.5 ns at most.
     - minor
     - A two-stage buffer in the trim DAC holds the dump node at the zero tap, within 2.2 mV of pd.
       The drivers keep their order, so a bit leaves the dump before it joins pd and joins the
       dump before it leaves pd. A full break-before-make pair raised the turn-off glitch two to
       three times and was not adopted (design notes, full break-before-make drive).
     - trim_glitch_charge (at most 3 fC) and trim_settling (at most 76 ns) at every corner:
       largest glitch 0.42, 1.74, 0.82, 0.70 and 0.80 fC and settling 35.0, 41.3, 45.1, 27.1 and
       45.4 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot (signoff run of the trim switching
       configuration, extracted), and 0.53, 1.97, 0.86, 0.62 and 0.74 fC and 36.6, 43.1, 47.0,
       28.4 and 45.3 ns on the shorter bench with the dump buffer's sense pin. The dump buffer's
       own bench (dump_buffer, ac) gives a loop margin of 63.5 (ff_hot, code 63) to 89.1 deg
       (ss_cold, code 0) against 50 deg, and the units' drains move by 0.11 to 3.67 mV between
       the dump and pd against 10 mV (dump_level). The planted fault with the dump switches back
       at vdd fails dump_level at every corner, 31.4 (ss_cold) to 510.7 mV (ff_hot).

The glitch of J5 is the net charge that the DAC draws out of pd beyond an ideal step placed
where the switch drive crosses mid-supply, read through a meter in series with the DAC's output.
Across the 0.5 pF of Cf, 1 fC is 2 mV at out, against the 10 mV threshold step.

Review of the plan for a threshold that holds
---------------------------------------------

The changes for J2 to J5 were read with only the specification and the changed plan at hand,
with ngspice runs of the overload clamp devices alone (cases K1 to K4). Figures marked as
estimates in the failing-case column are arithmetic on the plan. No serious fault was found in
the trim DAC's switching once the dump node sits at the level of pd. The reading put the fall of
bit 5's drain in the gap, as the bit joins pd, at about 20 mV, and trim_glitch measures 24 to
71 mV over the corners, made up well before the next strobe.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - A clamp of two diode-connected nfet_01v8_lvt across Rf has its body at vss and its source
       near the zero tap, so it conducts 150 uA only at 0.68 to 0.83 V (W of 20 to 100 um, tt
       and ss at -40 C, single-device runs). At ss, -40 C and 1.62 V out reaches its ceiling
       first, so the amplifier saturates again, and a W large enough would add tens of fF across
       Rf.
     - serious
     - The clamp stays across Rf, eight diodes of 5/0.15 each way, and a ninth diode from out to
       n1 keeps the second stage from winding n1 down to vss. Where out still nears its ceiling
       (ss), the loop is held through the pulse rather than linear, and recovers within the
       overload rows (J2).
     - overload_decisions and overload_recovery at every corner, with the peak of out, the least
       level of pd and the gate drives of M1 and Mz printed (threshold run, extracted). With the
       clamp drawn the bandwidth is at least 23.9 MHz (ss_hot) and the noise at most 18.0 nA
       (signoff sim, extracted).
   * - K2
     - A replica of the tia at a quarter of its current as the comparator reference adds its
       own noise uncorrelated, twice the main amplifier's density, so the noise at the decision
       grows by about 2.2 times (estimate), and a noise bench at out alone would not see it.
     - serious
     - The replica was not adopted. At full current it raised the noise row to 23.1 nA at ff_hot,
       105 C (a scratch copy of tia_noise with the replica as the reference, extracted), and the
       supply filter of J3 took its place.
     - noise at every corner with the filter, 17.15 to 17.66 nA (signoff sim of tia_noise,
       extracted).
   * - K3
     - Taps decoupled partly to vdd can't follow out's supply gain, which spreads from 0.66 to
       0.85 V/V at 30 MHz over the corners and rises sixfold from 10 to 30 MHz. The best fixed
       ratio leaves 0.19 uA for 20 mV (estimate), and vdd on the zero tap reaches out through
       the noise gain.
     - serious
     - That candidate was dropped.
     - None.
   * - K4
     - A fixed 1 ms interval does not hold under lamp flicker: 1.5 uA of flicker at 120 Hz moves
       the ambient by 1.1 uA within 1 ms, enough to take a dark strobe across the threshold or
       leave a 2 uA pulse below it.
     - serious
     - The interval is at most 0.15 uA over the steepest slope of the current at pd (130 us for
       1.5 uA at 120 Hz), and never more than 1 ms (datasheet, threshold in the field).
     - The model record of 20 ms with 5 uA of ambient and 1.5 uA of flicker: no emitter-off
       strobe that decides 1 and no missed pulse at 130 us, 4 and 6 and 106 and 1300 at 1 ms,
       100 and 120 Hz (python3 -m baklava_rx.flicker, model). The ambient bench lets the
       ambient drift by 0.15 uA after calibration (ambient_function, every corner).

Recorded runs
-------------

The figures of ``make review`` below predate the overload clamp, the supply filter and the trim
DAC's dump buffer, and were not rerun with them. ``make review`` runs the decks below with ngspice at the corners named, from the schematic of
every block with the tia's wire estimates. The corners are those of the sign-off and the crossings
ss_cold_res_low (ss, -40 C, 1.62 V, res and cap low), ff_hot_vdd_low (ff, 105 C, 1.62 V, low),
sf_cold (slow PMOS and fast NMOS, -40 C, 1.62 V, high), sf_cold_res_nom (the same with nominal
passives), fs_hot (fast PMOS and slow NMOS, 105 C, 1.98 V, low), fs_hot_vdd_low (the same at
1.62 V), sf_cold_vdd_high (slow PMOS and fast NMOS, -40 C, 1.98 V, low) and fs_cold (fast PMOS
and slow NMOS, -40 C, 1.62 V, high). ``make mismatch`` runs the extracted loop over fixed seeds. Their results are:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - mz_drawn, mz_shorted, mz_poly and mz_clamp (tia_loop with Mz as drawn, shorted, replaced
       by a res_high_po_0p69 of its tt value of 4.6 kohm, and narrowed to w=3.2 with an 8.4 kohm
       res_high_po_0p35 across it)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - phase margin as drawn 72.7, 102.7, 76.1, 68.7 and 55.5 deg; shorted 38.7, 46.4, 41.5, 35.8
       and 31.9 deg, not met against the 45 deg that p2 alone should keep; fixed resistor 72.1,
       91.9, 77.9, 65.9 and 55.9 deg; clamped 74.1, 96.9, 78.9, 68.8 and 57.5 deg. At these corners
       the replica bias gives no more margin than a fixed resistor, because Rz does not follow
       1/gm6 (E2, G1, design notes).
   * - mz_drawn and mz_clamp
     - sf_cold, sf_cold_res_nom, fs_hot, fs_hot_vdd_low
     - as drawn 38.2, 53.9, 53.8 and 55.3 deg, not met at sf_cold; clamped 104.9, 91.0, 55.5 and
       56.0 deg
   * - tia_op (operating point, saturation margins, Rz gm6, open-loop gain)
     - sign-off corners and the crossings
     - Rz gm6 9.7 (tt), 16.1 (ss_cold), 9.4 (ss_hot), 10.2 (ff_cold), 7.2 (ff_hot), 15.4, 7.8, 22.6,
       22.0, 6.9 and 7.4 at the crossings in the order above, not within 15 %; open-loop gain 47.9
       (fs_hot) to 58.5 dB; least margin above Vdsat 0.10 V (M4, ff_hot), 0.079 V (M5,
       ff_hot_vdd_low), 0.51 V (M6), 0.66 V (M7), and the replica sink 0.049 V at ss_cold and
       -0.015 V at sf_cold, where it is in triode
   * - mz_long, mz_long_replica and mz_narrow_replica (tia_op with Mz and Mzr at l=0.5, with Mzr
       alone at l=0.5, and with Mzr at w=1 and Mz at half its width)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - Rz gm6 8.7 to 19.4 (10.3 at tt), 4.8 to 9.0 (5.6 at tt) and 10.3 to 19.4 (12.1 at tt), not
       within 15 %; the replica sink is 0.027, 0.027 and 0.017 V inside triode at ss_cold
   * - shorted_m6_1p5, shorted_m6_2x and shorted_cc_1p5 (tia_loop with Mz shorted and the second
       stage, M6 and M7, at 1.5 and 2 times its width and current, or with Cc at 1.5 times its
       area)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - phase margin 41.1, 48.8, 43.9, 38.1 and 34.0 deg; 42.1, 49.7, 45.0, 39.0 and 35.0 deg; 37.2,
       44.2, 40.0, 34.5 and 31.5 deg. Not met at any attempt: twice the second-stage current
       (about 0.77 mA of supply, estimated) gains 3 deg at ff_hot, because the right-half-plane
       zero gm6 / Cc and the feedback zero set the margin with the zero lost, not p2 alone.
   * - mzr_wide and m6r_wide (tia_op and tia_loop with the replica diodes of Mz at w=4 and Mz at
       w=11, or with the replica of M6 at 1.5 times its width and Mz at w=5.5)
     - sf_cold, tt, ss_cold, ss_hot, ff_cold, ff_hot
     - phase margin 30.4, 77.7, 45.9, 80.8, 73.0 and 56.7 deg; 10.1, 95.7, 19.1, 98.4, 91.3 and
       71.1 deg. Both lift the replica sink out of triode at sf_cold (0.023 and 0.001 V above
       Vdsat) but leave Mz 39 and 66 mV of overdrive there, so Rz gm6 reaches 25 and 39 and the
       margin falls further. Not met at sf_cold, and ss_cold falls below 50 deg.
   * - make mismatch (tia_loop, tia extracted)
     - ss_cold (80 seeds), sf_cold (40), ff_hot (30)
     - least phase margin 56.3, 28.3 and 52.4 deg; below 50 deg 0, 25 and 0 draws, not met at
       sf_cold
   * - headroom and tia_loop (at ss_cold, tia_loop is mz_drawn_ss_cold)
     - ss_cold_res_low, ff_hot_vdd_low, ss_cold
     - zero tap 0.908, 0.806 and 0.989 V; M5 0.107, 0.079 and 0.173 V and the preamp tail 0.118,
       0.112 and 0.185 V above Vdsat; phase margin 82.7, 57.2 and 102.7 deg, met
   * - trip_sweep (DC sweep of the photocurrent at codes 32 and 48)
     - tt, ss_hot
     - trip 0.030 and -3.179 uA at tt, -0.185 and -3.381 uA at ss_hot
   * - trip_calibration_32
     - ss_hot
     - trip placed 0.05 uA above code 32, calibration ends at 32, met
   * - trip_calibration_48
     - ss_hot
     - trip placed 0.04 uA above code 48, calibration ends at 48, met
   * - power_up
     - tt, ss_cold
     - input error 0.011 and 0.012 uA at 10 us after the supply ramp starts, met
   * - supply_step (10 mV step of vdd with a 1 ns edge)
     - tt, ss_cold
     - zero tap moves 0.075 and 0.131 mV; input error peaks at 0.74 and 0.64 uA and is under
       10 nA after 39 and 34 ns
   * - offset_low_threshold (offset bench with 0.4 uA added after calibration)
     - tt
     - det is 1 at the held 0.75 uA and no residual offset is printed, as required
   * - channel_pulse_on_edge (channel bench with the first pulse edge on the strobe)
     - tt
     - that pulse is missed (one miss, function 0), which the pulse window excludes
   * - logic_clock (clk to clk_logic against clk to the decision, input toggling by 2 LSB either
       side of mid-code each strobe)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot, sf_cold_vdd_high, fs_cold
     - logic-clock delay 14.4, 22.0, 20.8, 9.9, 11.0, 8.9 and 22.9 ns; decision 0.59, 1.00,
       1.01, 0.37, 0.44, 0.41 and 0.90 ns; least margin 8.5 ns (sf_cold_vdd_high) against the
       2.4 ns that the logic's constraint keeps
   * - drift (make drift: trip_calibration at -40 C, 27 C and 105 C, then held_code at 105 C
       with each code held on the threshold tap and a photocurrent ramp of 0.02 uA a strobe)
     - tt_cold, tt, tt_hot (tt devices, 1.8 V, at -40, 27 and 105 C)
     - codes 31, 31 and 30; threshold at 105 C 0.86 uA with the codes found at -40 C and 27 C
       (error -0.14 uA) and 1.06 uA with the code found at 105 C (+0.06 uA)
   * - window (make window: after calibration, 50 ns pulses leading their strobes by 70 ns down
       to 2.5 ns in steps of 2.5 ns)
     - tt, ss_hot
     - leads detected 10 to 52.5 and 12.5 to 55 ns at 1.5 uA, 7.5 to 55 and 10 to 57.5 ns at
       2 uA, 5 to 57.5 and 7.5 to 60 ns at 4 uA, 5 to 60 and 5 to 65 ns at 10 uA, each range
       without a gap
   * - latch_history (make latch_history: preamp and latch alone, the input changing sign
       before every strobe, with the step bound and with a 5 ps maximum step)
     - tt
     - with the output buffers 0 of 19 decisions repeat the last one at 0.1 and 1 mV; wired
       straight to the NANDs 19 of 19 repeat at 0.1 mV and 0 at 1 mV, at both steps
   * - decision_noise (make decision_noise: noise at the latch input referred to pd, to 20 MHz,
       100 MHz and 1 GHz, with 0, 100 and 300 fF across the preamp outputs, and logic_clock
       with the same capacitor)
     - tt, ss_hot, ff_hot
     - to 1 GHz 60.9, 56.4 and 73.8 nA without, 35.8, 33.0 and 49.0 nA with 100 fF, 23.0, 21.5
       and 32.9 nA with 300 fF; decision 0.58, 1.00 and 0.44 ns after the clk edge in every
       case; with 300 fF the 2 uA window at tt is 12.5 to 60 ns
