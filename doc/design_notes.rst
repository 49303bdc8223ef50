Design notes
============

Each entry records a design failure met while the blocks were built, with its cause and the fix.
A figure marked (block deck) came from a scratch deck of that block alone, run while the block was
built and not kept in the project, and is from the schematic. Other figures name their bench in
``signoff run`` or their recorded run in ``make review``. Since the tia cell was drawn, ``signoff
run`` simulates it extracted inside the schematic of the other blocks, and those figures say
(extracted). ``make review`` runs the schematic of every block, with the tia's wire estimates put
back (20 fF on n1, 40 fF on out, 10 fF on tail).

Replica sink in triode at ss_cold
---------------------------------

The first TIA had M6 and its replica at l=0.5 and a diode copy of Mz of w=2 l=1 carrying 20 uA. At
ss_cold the replica sink had VDS - Vdsat of -0.09 V, Rz rose to 30 / gm6 and the phase margin fell to
16 degrees (block deck), which is the failing case R1 of the design review. The lvt threshold at ss_cold is about
0.65 V at l=0.5 and l=1, but only about 0.5 V at l=0.35. M6, its replica and the Mz pair were moved to
l=0.35 and the replica current was halved to 10 uA. The sink now keeps 0.15 V above Vdsat at ss_cold
(block deck, loop gain with an ideal zero tap). In the whole channel it keeps 0.15 V
(make review, headroom_ss_cold).

Nulling device with a longer channel than its replica
-----------------------------------------------------

With Mz at l=1 and its diode copy at l=0.35, Rz came out at several hundred times 1 / gm6 and the
loop had no margin at any corner (block deck). The two devices had different thresholds, so the replica no
longer set the overdrive of Mz. Both now use l=0.35, and Rz is set by the width of Mz alone.

Regular PMOS in the bias mirrors
--------------------------------

The first bias block used pfet_01v8 for its PMOS master and sources. At ss_cold a unit of w=8 l=1
needed a VSG of 1.24 V at 5 uA (block deck), which left no room for a cascoded source within 1.62 V. The
threshold of that device is near 1.0 V at l=1. Every PMOS in bias and ref_string is now
pfet_01v8_lvt, with a VSG of about 0.79 V at ss_cold.

Bias outputs 6 % low
--------------------

The first outputs gave 9.39 uA at tt (block deck). The NMOS mirror was l=1 with the diode at 0.7 V and the
mirror devices at 0.3 V, and the master cascode ran at half the current density of the output
cascodes. The NMOS units are now w=10 l=4 with 0.15 V of source degeneration, and the master
cascode (w=8 l=1 at 5 uA) matches the density of the output cascodes (w=16 l=1 at 10 uA). The
outputs are 10.04 to 10.21 uA at tt, ss_cold and ff_hot (block deck).

Slow bias start through leakage
-------------------------------

In the first bias block the NMOS cascode gate came from a PMOS source on the master gate line,
which was itself pulled down through that cascode. The loop started only through leakage, 2 us
after the supply (block deck). The cascode gate is now the iref pin, lifted 0.3 V above the NMOS diode by a
30 kohm resistor, so the NMOS side no longer depends on the PMOS side, and the bias is up within
1 us of the supply ramp (block deck).

Reference string noise
----------------------

With the bias block driving it, the string gave 9.5 nA rms at 105 C (6.0 nA with an ideal sink,
block deck).
The kT/C noise of a 200 kohm gate filter on 7 pF and the flicker noise of the bias NMOS mirror,
multiplied by the 10:1 source, reached the zero tap. The NMOS mirror is now degenerated, the gate
filter is 120 kohm with 11 pF (pole 76 to 98 kHz over the corners) and the zero tap has 20 pF.
The string now gives 5.2 nA (block deck), and the whole noise row is 15.7 nA at tt (tia_noise).

Trim DAC MSB step 3.5 % low
---------------------------

The step from code 31 to 32 was 0.193 uA at tt (block deck). The bit 5 switch carries 32 times the current
of the bit 0 switch, so the drains of the long sinks of the two groups sat 0.15 V apart. The
switches of bits 4 and 5 were widened to w=1 and w=2, and the step is now 0.2002 uA at tt and
0.2005 uA at ss_cold (block deck).

Trim DAC PMOS source starved at ss_cold
---------------------------------------

With pfet_01v8 units the fixed source gave 6.04 uA instead of 6.4 uA at ss_cold (block deck). Their threshold
of about 1.1 V pulled the PMOS bias lines below the saturation voltage of the NMOS bias sinks on
those lines. The source, its replica and the cascode cells are now pfet_01v8_lvt.

Trim DAC reference ratio
------------------------

A diode of 25 single w=0.5 l=20 cells set the sink current 5 % off (block deck), because single cells do not
match the stacked sink cells at the same gate voltage. The diode is now 50 copies of the exact
sink unit (three w=0.5 l=20 cells in series, the longest channel that the models accept).

Trim DAC noise above its share
------------------------------

The DAC gives 7.8 nA rms at 105 C and code 32 (block deck), against the 6 nA that the noise budget gives it.
The filtered reference and bias lines give less than 1 nA. The rest is the channel noise of the
32 sink and 32 source units, which rises above 1 MHz where the stacked cells lose their
degeneration. Stacks of three cells brought it down from 9.7 nA (block deck). The total noise row is met
(15.7 nA at tt, tia_noise at 105 C), so the DAC is left as it is.

Comparator hysteresis
---------------------

With the StrongARM outputs wired straight to the NAND SR latch, the comparator repeated its last
decision for 1 mV at the preamp input (block deck). A NAND input loads its driver according to the state of
the other input, so the held state unbalanced the regeneration nodes by more than the signal. A
buf_1 on each StrongARM output now gives both nodes the same load, and 0.1 mV decides correctly
at tt (block deck).

Preamp tail headroom
--------------------

An input pair of w=10 l=1 needed 0.75 to 0.8 V of VGS at 40 uA with body effect, which left the
tail mirror almost no VDS at ss_cold with the inputs at 0.95 V (block deck). The pair is now two w=10 l=0.25
devices a side over a w=40 l=1 tail, whose drain sits at 0.26 V at tt and 0.16 V at ss_cold (block deck). In the whole channel
the tail keeps 0.026 V above Vdsat at ss, -40 C, 1.62 V with res low (make review,
headroom_ss_cold_res_low).

Logic-clock delay too slow to simulate
--------------------------------------

The first drivers block made the 10 ns logic-clock delay from 28 clkdlybuf4s50_1 cells. The
channel bench then took 400 s of CPU at tt against its 3 minutes, and a run without the chain
took 52 s, so the chain cost seven times the rest of the channel. The delay is now two RC
sections of res_high_po (about 70 kohm) and cap_mim_m3_1 (about 100 fF), each followed by a
buffer cell. The channel bench takes 81 s at tt (signoff sim of channel). The delay spreads from 7.8 ns
to 17 ns over the corners (a scratch deck of the two RC sections, not kept).

Trim DAC source bias slew at power-up
-------------------------------------

The power-up run (make review, power_up) showed an input error of 4.4 uA at tt and 5.9 uA at ss_cold 10 us after the
supply ramp, enough to spoil the calibration. The gate line of the fixed PMOS source (about
8 pF) was biased by a branch of 0.4 uA, which slewed it at 0.05 V/us and then settled it with
a time constant of several us. The branch is now 16 units (3.2 uA), and the gate filters are
50 kohm on the sink line and 100 kohm on the source line. The input error at 10 us is now
0.011 uA at tt and ss_cold (make review, power_up), and the noise row is unchanged (15.7 nA
at tt and 105 C, tia_noise).

Mirror load in triode at ff_hot
-------------------------------

At ff_hot the loop gain at 10 kHz was 35 dB against 58 dB at tt (tia_loop), and the offset
before trim was -2.9 uA (offset bench). M6 (w=140 l=0.35, lvt) needed a VSG of only 0.16 V
there (an operating-point deck of the channel at ff_hot, not kept), which is also the VSD of M4,
against a Vdsat of 0.29 V. M4 was in triode, so the mirror was unbalanced by 11 uA and the gain
of the first stage collapsed.

M3 and M4 were first given M6's density and length (units of 3.5/0.35 against M6's 7/0.35). That
was not enough at 1.98 V. M6 sits at a VSD of 1.05 V and the diode M3 at 0.24 V, and the
drain-induced shift of the threshold at l=0.35 left VSD4 77 mV below VSG3, with 34.7 dB of loop
gain at ff_hot (a scratch run of the tia_op deck). M3, M4, M6 and M6r are now at l=0.5. At ff_hot
VSD4 is 15 mV below VSG3, M4 keeps 0.10 V above Vdsat and the open-loop gain is 51.0 dB (make
review, tia_op_ff_hot). The offset before trim at ff_hot is -0.27 uA (signoff run, offset,
extracted). The longer M6r costs headroom in the replica stack, whose sink now keeps 0.049 V
above Vdsat at ss_cold (make review, tia_op_ss_cold), against 0.15 V before.

Loop gain plateau at ss_cold
----------------------------

With the nulling resistance near 10 / gm6 the zero lies below the loop crossing and gives phase
lead, and a larger Rz gives more margin at ff_hot. At ss_cold a larger Rz does the opposite. With
Mz at w=6 (Rz gm6 of 21 at ss_cold) the loop gain flattened at +1.6 dB from 60 to 150 MHz and
crossed unity at 200 MHz, where the phase margin was 45 deg (scratch runs of tia_loop with Mz at
w=5 to 8). Above the zero the first stage drives Rz instead of Cc, so the plateau is about the
feedback factor times gm1 Rz, and both gm1 and Rz are highest when cold. With Mz at w=7.5 the
nominal ss_cold point was about 7 % from the plateau, and the kit's mismatch (13 mV of threshold
spread on the single 2/0.35 diode of the replica) took 2 of 100 draws of a reduced copy of the
amplifier below 50 deg (design review, F1). The replica is now four units (M6r, Mzr and the
sink, 40 uA), which halves the spread of Mzr, and Mz is w=7.8, which leaves about 20 % between
the nominal Rz and a margin of 50 deg at ss_cold (scratch runs of tia_loop with Mz narrowed).
Over 80 fixed-seed draws at ss_cold the extracted loop keeps at least 56.3 deg (make mismatch).

Nulling resistance does not follow 1/gm6
----------------------------------------

Over the corners Rz gm6 runs from 7.2 at ff_hot to 16.1 at ss_cold against 9.7 at tt (make
review, tia_op). Alone, with an ideal 10 uA in Mzr and its source held, the pair Mzr and Mz gives
5.5 to 5.8 kohm at every process and temperature (a scratch deck of the two devices), because
the diode-connected Mzr at l=0.35 is velocity-saturated and its overdrive no longer scales with
the mobility. M6 runs in moderate inversion (gm/Id near 10 /V), so gm6 changes by a factor of 1.47
from ff_hot to ss_cold. In the amplifier the replica error n1 - rs (-14 mV at ss_cold, +42 mV at
ff_hot, from the drain-induced shift of M6 against its diode replica) and the squeezed replica
sink at ss_cold widen the spread. Three changes were recorded (make review, mz_long,
mz_long_replica and mz_narrow_replica, tia_op at every corner): Mz and Mzr at l=0.5, Mzr alone at
l=0.5, and Mzr at w=1 with Mz at half its width. Each takes the replica sink out of saturation at
ss_cold and leaves the spread well outside 15 % (design review, recorded runs). Longer devices, or
M6 in strong inversion, would track, but VSG6 + VSGzr + the sink does not fit in 1.62 V at -40 C.
The phase margin holds at every sign-off corner, and the row stays on the pending list with its
figures.

At the slow-PMOS skew corner (sf, -40 C, 1.62 V, res high) the replica sink is 15 mV inside
triode and Rz gm6 reaches 22.6, and the loop crosses near 200 MHz (make review, mz_drawn_sf_cold;
make mismatch, sf_cold). A poly resistor of 8.4 kohm in parallel with a narrower Mz (w=3.2) bounds
Rz there and gives at least 71.9 deg over 40 draws of the extracted loop at sf cold (a scratch
layout with the resistor drawn). Its review (design review, G1) found that Mz then carries 43 % of
the conductance and tracks 1/gm6 no better than the resistor alone, so the nulling device would
no longer be the replica-biased triode MOS that the specification asks for. It was not adopted.
The skew corners are outside the sign-off corners, and the case stays on the pending list.

Generator guard rings and gate contacts fail DRC
------------------------------------------------

The first tia layout had 52 mcon spacing and 64 m1 width faults (KLayout deck) at the ring
corners, and 39 m1 area faults on the bottom gate contacts. The guard ring of the kit's Magic
generator puts mcon strips on all four sides, and at each corner the strips meet. At l=0.35 a
single gate contact has 0.071 um2 of m1, under the 0.083 um2 minimum. The rings now have mcon only
on their left and right sides and are joined by li on the others, and each unused bottom gate
contact gets a 0.31 x 0.315 um m1 patch. Turning the contact off (botc 0) was not used, because
the generator then moves the device off its origin. drc passes in both decks (signoff run of
the tia configuration).

Preamp flicker noise and tap switch
-----------------------------------

Read at the preamp output with the threshold tap selected and shot noise added, the noise was
20.2 nA at ff_hot, 105 C (tia_noise). The regular nfet pair of the preamp gave 10.2 nA, mostly
flicker noise, and the minimum tap gates (16 kohm at ss_hot) 3.7 nA. At l=0.25 the kit's
nfet_01v8_lvt has about a fifth of the flicker noise at 1 kHz (block deck). The pair is now lvt
at the same size and the gates are ten times wider, which gives 17.7 nA at ff_hot (signoff run,
tia_noise, extracted).

Shot noise resistor loading the input
-------------------------------------

A 2kT/(qI) resistor from pd to ground, with a series capacitor, made the right noise current, but
its 53 kohm raised the amplifier's noise gain below 8 MHz and added 0.65 nA at ff_hot
(tia_noise). The resistor now sits across a 0 V source whose current is copied into pd.

Comparator sampled noise
------------------------

The estimate of the StrongARM's sampled noise beside the .noise figure came to 1.2 mV rms at its
input, 13 to 23 nA at the photodiode at 105 C, against 3 to 5 nA in the noise budget (signoff
run, tia_noise). The pair integrated on about 5 fF of device capacitance. A 40 fF gate capacitor
on each of its drain nodes brings the estimate to 4.5 to 7.7 nA, and the root sum of squares with
the .noise figure to 17.7 to 19.3 nA (tia_noise at tt, ss_hot and ff_hot, 105 C, extracted). The
integration takes about 80 ps longer, and the channel still calibrates and detects at ss_cold
(signoff sim of channel).

Mid-code sweep at the operating point
-------------------------------------

The first offset bench with the mid-code sweep held -6 uA at the operating point, so the
amplifier output sat 0.12 V from the zero tap and the bench printed op_ok = 0 at tt (signoff sim
of offset). The sweep now starts from zero current at the operating point and reaches -6 uA within
100 ns, so the operating-point check sees the same circuit as before the sweep was added.

Bench CPU time
--------------

Each whole-channel bench was timed at tt with one ngspice thread before CI took it. The channel
bench (3.02 us) takes 75 s of CPU (signoff sim of channel) against its 3 minutes, and the offset
bench (5.57 us with the mid-code sweep) 111 s (signoff sim of offset with no samples) against its 4
minutes. A whole ``signoff run`` of the channel's configuration took 6.4 minutes of wall time and
40 minutes of CPU on 8 cores, and that of the tia configuration 18 s (make check).

Operating-point check on the latch
----------------------------------

The first channel run at tt printed function_ok = 0 with every decision right, because the bench
required the SR latch output at a rail at time zero. The latch is symmetric and clk is low at
the operating point, so the operating point rests at its balance point, and a .nodeset on its
output did not hold once gmin stepping ran. The check now looks at the zero tap and at the
amplifier output against the tap, and the latch resolves at the first strobe at 50 ns.

Separate operating point breaks the co-simulation
-------------------------------------------------

An ``op`` before the ``tran`` in the control block left d_cosim with no inputs or outputs in the
second analysis, and the logic never ran. The whole-channel benches therefore run one ``tran``
and check its operating point at time zero.

Recorded run read and written as one file
-----------------------------------------

The first ``make review`` built the deck of offset_low_threshold from a file of the same name,
which it truncated, and the run failed. The patched copies now have their own names
(``*_deck.sp``).

Logic clock ahead of the decision at ff_cold
--------------------------------------------

The decision is valid 7.5 ns after the rising clk edge, and rx_cal registers it on clk_logic in
the same cycle. With 100 fF in each RC section of the logic-clock delay, clk_logic rose 7.49 ns
after clk at ff_cold (block deck of the drivers alone, 10 fF load), so the logic could take the
previous decision there. Each section now has a 8.2 by 8.2 um capacitor, and the delay is 9.9 ns
(ff_cold), 14.4 ns (tt) and 22.0 ns (ss_cold) in the same deck. The DAC step then has at least
76 ns to settle before the next strobe. calibration_time, function and residual_offset hold at
every corner (signoff run, extracted).

Calibration registers released by the raw enable
------------------------------------------------

rx_cal's state, trim and flag registers had en itself as their asynchronous reset. A rising en
close to a clk_logic edge then released them at an arbitrary point of the clock cycle, where a
recovery violation could leave the state register in an illegal code. They now take their reset
from the second stage of the enable synchroniser, which en low still clears at once, so the
release always follows a clk_logic edge. The search starts on the same cycle as before.

Square-law replica equation misses Rz
-------------------------------------

The model first took Rz from the replica's diode through the square law, Rz = (Wzr / Wz) / gm of
the diode copies. At these short channels that gave 3.61 kohm against 4.62 kohm at tt and 3.16
against 6.14 kohm at ss_cold (schematic). The model now evaluates Mz's triode conductance at the
replica's gate drive, v(n1) - v(rg), with beta and threshold fitted from a kit device of Mz's size
at the same corner, and lands within 2 to 3 % of the extracted Mz (signoff sim of model).

Decision noise much wider than the noise row
--------------------------------------------

The comparator samples the preamp output over its whole noise bandwidth, not the 20 MHz of the
noise row. Integrated from 1 kHz to 1 GHz at v(outp, outn) and referred to the input, it is 54 to
71 nA rms per strobe over the corners (signoff sim of model, estimate from .noise), three to four
times the noise row. The yield record draws it at every decision, and it sets the widest
residuals (0.39 uA in one of 500 draws at ff_hot).

Model DAC draws without a common reference
------------------------------------------

The first yield record drew the fixed source and every bit of the trim DAC independently, which
lost the common reference that they share in the circuit and showed an MSB step error of 0.22 uA
sigma (yield 96.2 % at tt). Each draw now takes one common unit current and draws the bit, half
cell and source weights around it in units, from the fixed-seed mismatch decks of the DAC (MSB
step sigma 0.004 to 0.016 uA over the corners).

Comparator trip from a continuous ramp
--------------------------------------

The model's first comparator deck ramped the input through the trip point with strobes every
40 ns, and its decisions came out erratic from one strobe to the next. The cause was not found.
The deck now finds the trip by an eight-step strobed search, one strobe a step, which repeats.

Enable held high from power-up
------------------------------

The logic testbench showed that rx_cal's registers are never reset if en is high when the supply
comes up, because only en low clears the synchroniser. In Icarus they stay unknown, and in silicon
done could come up set with an arbitrary code. The pin table requires en to be low at power-up,
so the logic is unchanged.

Unknown test on a concatenation in Icarus
-----------------------------------------

In Icarus 13.0, ``$isunknown({trim, half, sel})`` returned 1 with every bit known, while the same
test on a plain vector or on a concatenation of two one-bit signals worked. The logic testbench
would have counted false failures. Both testbenches test the outputs with a reduction XOR or bit
by bit instead.

Overload leaves a 1 with no light
---------------------------------

A 200 uA, 50 ns pulse drove out to its ceiling (1.79 V at tt) and pulled pd to 0.02 V at tt and
below vss at ss (-0.15 V at ss_cold, -0.21 V at ss_hot), so M1 and Mz were cut off and the
second stage wound n1 down to vss. When the pulse ended, n1 took about 25 ns to return while out
stayed at its ceiling, Rf charged pd to 1.21 V, and out rang through its dark level. The dark
strobe 85 ns after the pulse decided 1 at tt and ff_hot (signoff sim of overload on the design as
signed off, tia extracted). The tia now carries an overload clamp across Rf and an
anti-saturation diode (below).

Clamp diodes turn on near the ceiling of out
--------------------------------------------

The clamp was first two anti-parallel diode-connected nfet_01v8_lvt across Rf. Their bodies are
at vss and their sources sit at pd, 0.8 to 1 V, so the body effect lifts the turn-on. A 5/0.15
unit with its source at 0.95 V passes 20 uA at 0.70 V at tt and 0.79 V at ss_cold (a DC sweep of
one device, not kept), while out has only about 0.6 V above pd at ss and 1.62 V. With 20 um a
side, out sat at its ceiling through a 200 uA pulse, n1 fell to 0.13 V at ss_cold and 0.28 V at
ss_hot, and out took 77 ns at ss_hot to return within 5 mV of its dark level (scratch copies of
the overload bench with the devices added to the extracted tia, not kept). Width gains little,
because each factor e of width lowers the turn-on by only n kT/q. An nfet_01v8_lvt diode from out
to n1 (mas) now holds n1 within a threshold of out, so the second stage keeps out just below its
ceiling and n1 has little to recover. With 40 um a side and mas, out is back within 5 mV 54 ns
after the pulse at ss_hot (signoff sim of overload in the threshold configuration, extracted).

Clamp from vdd into pd
----------------------

A clamp that does not draw on the swing of out was tried: an nfet_01v8_lvt from vdd into pd, its
gate set by a diode copy carrying 1 uA into the zero tap. It held pd 0.22 V below the zero tap at
ss_hot, but out still reached its ceiling, because Rf returns only about 70 uA within that swing,
n1 fell to 0.14 V and the recovery took 81 ns. It also put 1 uA into pd at dark (scratch copy of
the overload bench at ss_hot, ideal 1 uA source). It was not adopted.

PMOS switch driven from n1
--------------------------

A pfet_01v8_lvt from out to pd with its gate on n1, alone and with 2.5 kohm in series, turns on
when the second stage saturates and kept out below its ceiling. n1 and pd oscillated near 50 MHz
through the pulse, because the switch closes a second loop through n1 and pd that holds two
integrators, and the recovery at ss_hot was 69 to 72 ns (scratch copies of the overload bench).
It was not adopted.

Overload bench and the pulse phase
----------------------------------

Before the clamp, a 200 uA pulse leading its strobe by 20 ns was followed at tt by a dark strobe
that decided 0 (9.2 mV below the threshold tap), while the same pulse leading by 35 ns was
followed by a 1 (4.7 mV above), because that strobe falls on the overshoot of the ringing
(scratch runs of the overload bench, extracted). The bench therefore leads its pulses by 35 ns,
and the recovery row holds the whole window: out must be back within 5 mV of its dark level 70
ns after the pulse, when the next strobe comes for a pulse that leads by 20 ns. A band of 2 mV
was tried first, but at ss_hot even a 50 uA pulse, which the loop follows without saturating,
took 72 ns to settle that far. The first version of the bench also took the dark level 15 ns after
a 2 uA pulse, 1.8 mV off, and its pulses now come in blocks of 500 ns.

Shorted clamp dummies fail DRC
------------------------------

The first clamp row failed met1.2 in Magic (12 places) and m1.2 in KLayout (2) at its end
dummies. At l=0.15 the drain and source via1 pads of a unit are 0.44 um apart, and a dummy has
both on the vss track, so their m1 came closer than 0.14 um. The row procedure now joins the two
pads of a shorted unit with m1 where the channel is that short. drc passes (signoff run of
the tia configuration).
