Design review
=============

The plan of the channel was read against the specification before any circuit existed, by hand
calculation with the kit's model files (cases R1 to R8). Two more cases, C1 and C2, came from a
second reading of the plan, with no simulation. When the first circuits changed the plan (the
logic-clock delay, the Mz replica current and the lower zero tap), the changed plan was checked
again against the specification by hand calculation and simulations of single devices and small
circuits (cases D1 to D4). Every case below was worked with its numbers. The limits of the
specification were not touched.

Figures in the failing-case column are hand calculations on the plan, except those of D1, D2
and D4, which also come from scratch simulations of single devices and small circuits (schematic,
not kept). Figures in the last column are from the schematic and name their run. "signoff run" is ``signoff run signoff/baklava_rx.toml`` and
"make review" is the recorded set of runs outside the sign-off corners, whose decks are in
benches/review and whose logs are written to build/review.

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
     - phase_margin at every corner: 50.9 to 90.1 deg (signoff run, lowest at ff_hot). The
       replica sink keeps 0.15 V above Vdsat at ss_cold (make review, headroom_ss_cold). With Mz
       shorted the margin is 38.5 deg at tt and 35.1 to 46.5 deg over the corners (make review,
       mz_shorted). This is below the 45 deg that p2 alone should keep, and stays on the pending
       list.
   * - R2
     - With the zero tap hung from the resistor string alone, the tap follows the resistor corner
       and the tail M5 keeps 0.07 V against 0.15 V at ss, -40 C, 1.62 V with res low.
     - serious
     - The string stands on a diode-connected replica of M1 at its current density, so the tap is
       VGS1 + 0.3 V.
     - At ss, -40 C, 1.62 V with res low the zero tap is 0.908 V, M5 keeps 0.097 V above Vdsat,
       the preamp tail 0.026 V and the phase margin is 72 deg (make review,
       headroom_ss_cold_res_low and tia_loop_ss_cold_res_low). Both tails stay in saturation.
   * - R3
     - The current noise of the string source and its 10:1 mirror reaches the input through Cin
       and gives 26 to 32 nA in all, against 20 nA.
     - serious
     - The source gate is RC-filtered, the tap is decoupled by 20 pF and the string and DAC get
       6 nA each of the noise budget.
     - noise at tt, ss_hot and ff_hot at 105 C: 15.4 to 16.8 nA (signoff run).
   * - R4
     - With en powering the bias up, the string and the DAC bias were still settling at the MSB
       strobe, and every dark strobe detected.
     - serious
     - The analog part is biased whenever vdd and iref are present, en rises at least 10 us
       after power-up, and the whole-channel benches start from the operating point with en low.
     - function and residual_offset at every corner (signoff run). Power-up with the supply
       ramped in 1 us: at 10 us the zero tap is 3.6 mV (tt) and 4.5 mV (ss_cold) from its final
       value, its movement reads as 4 to 5 nA at the input, and the whole input error is
       0.011 uA (make review, power_up). At ss_hot, with the trip placed 0.05 uA above code 32,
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
     - The ramp runs from 0.75 to 1.25 uA, each whole-channel bench is held to its minutes at tt
       before CI takes it, and the CPU table counts the reruns.
     - .ci/run prints its wall time. At tt the channel bench takes 81 s of CPU against 3
       minutes and the offset bench 117 s against 4 minutes (design notes).
   * - C1
     - A threshold that calibrates too low (0.60 uA) already trips at the first ramp step of
       0.75 uA, and the bench reads it as an error of 0.24 uA, which passes.
     - serious
     - The offset bench holds 0.75 uA for two strobes and requires det = 0 at the strobe at
       1450 ns before the ramp starts. Otherwise it prints no figure, so the row fails.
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
     - Not fixed in this cut. The margin holds at every corner with the present sizes.
     - phase_margin at every corner, lowest 50.9 deg at ff_hot (signoff run). A replica-only
       bench that holds Rz gm6 within 10 % is not built yet (pending).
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
     - ref_string ties them to vdd. No supply-step run is made yet.
   * - D4
     - A falling logic net coupled onto the second RC node of the clock delay by 12 fF or more
       gives a second clock edge.
     - minor
     - Logic wiring is kept off the RC nodes of the delay.
     - The drivers stay schematic, so the rule waits for their layout.

Recorded runs
-------------

``make review`` runs the decks below with ngspice at the corners named. Its results, from the
schematic, are:

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - mz_shorted (tia_loop with Mz replaced by a short)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - phase margin 38.5, 46.5, 41.8, 35.1 and 37.5 deg, not met against 45 deg
   * - headroom
     - ss, -40 C, 1.62 V, res low
     - M5 0.097 V and preamp tail 0.026 V above Vdsat, Mz replica sink 0.153 V, met
   * - tia_loop
     - ss, -40 C, 1.62 V, res low
     - phase margin 72.1 deg, met
   * - trip_calibration_32
     - ss_hot
     - trip placed 0.05 uA above code 32, calibration ends at 32, met
   * - trip_calibration_48
     - ss_hot
     - trip placed 0.04 uA above code 48, calibration ends at 48, met
   * - power_up
     - tt, ss_cold
     - input error 0.011 uA at 10 us after the supply ramp starts, met
   * - offset_low_threshold (offset bench with 0.4 uA added after calibration)
     - tt
     - det is 1 at the held 0.75 uA and no residual offset is printed, as required
   * - channel_pulse_on_edge (channel bench with the first pulse edge on the strobe)
     - tt
     - that pulse is missed (one miss, function 0), which the pulse window excludes
