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

Decisions set by the time step
------------------------------

The channel and offset benches ran ``tran 0.5n`` with no maximum step, while the StrongARM
regenerates about 0.2 ns after the clock edge. A trapezoidal step longer than about twice the
regeneration time constant integrates the imbalance with the wrong sign, and a scratch run with a
0.2 ns step gave decisions of 1 against -8 mV at the latch input, which a 20 ps step turned to 0
(design review, J1). Every clocked deck now includes benches/step_grid.inc, a source of no effect
whose corners are breakpoints 50 ps apart from the start of each rising clk edge to 2.5 ns after
it, so the step stays at 20 ps or less while the latch regenerates. The channel bench went from
72 s to 111 s of CPU at tt (signoff sim of channel, tia extracted). ``make reference`` runs the
channel and offset benches once with the bound and once with a 5 ps maximum step throughout, and
compares every decision. The model's first comparator deck, whose strobed decisions came out
erratic from a continuous ramp (above), ran with a 0.2 ns step and may have met the same cause.
It was not rerun.

Reference runs at a 5 ps step
-----------------------------

The first reference runs of ``make reference`` stopped with "timestep too small" (a step of 6e-24
s): the channel runs at the logic-clock edge of the fourth search bit, and the offset runs at the
rising clk edge where the step grid's first corner fell on the clock's own corner. With a 5 ps
maximum step ngspice merges breakpoints only within 0.25 fs, so two sources' breakpoints at one
time, or an event of the logic bridges, could leave such a step. The grid's corners now sit 25 ps
off those of clk, and the reference decks merge breakpoints within 10 fs (a trial with 10 fs passed
the point where the default and 25 fs had stopped; the cause at the logic-clock edge was not
found). With the final circuit the channel runs still stopped there at 5 ps, and ran through with
the maximum step set to 4.9993 ps, which keeps the time points off the 1 ps grid of the
co-simulated logic's events. That the grid is the cause is a guess that fits, not a finding. The
offset reference runs were also killed for memory, because the offset bench saved every node at 1.1
million time points (about 10 GB each). The bench now saves the nodes that it measures.
``make reference`` now asks for 4.9993 ps, and its runs of both benches at tt and ff_hot went
through (design review, J1). The first run of the changed script stopped at once with a shell
syntax error, because an apostrophe in a comment inside its single-quoted awk program ended the
quote. The comment was reworded.

Latch buffers after the step bound
----------------------------------

The buf_1 cells between the StrongARM's regeneration nodes and the NAND SR latch were added when
the comparator repeated its last decision at 1 mV (above), at a time when the step was not bound.
The recorded run ``make latch_history`` (preamp and latch alone, schematic, tt) flips the preamp
input between +0.1 and -0.1 mV before every strobe. With the buffers no decision of 19 repeats the
last one, with the bound and with a 5 ps maximum step. Wired straight to the NANDs, all 19
repeat with both steps, so the memory is the circuit's and not the time step's, and the buffers
stay.

Trim DAC dump node at vdd
-------------------------

Each bit's dump switch took its current from vdd, while its switch to pd sat near the zero tap.
The shared drain of a bit's units therefore moved between pd and about vdd - VGS when the bit was
steered, by 0.11 V on bit 5 at tt and 0.43 V at ff_hot (an operating-point deck of the channel
schematic, not kept), and that charge went through pd. As a bit left pd, its dump switch also turned on one
inverter ahead of its pd switch turning off, so vdd fed pd for that time. The net glitch charge
into pd reached 3.67 fC at tt and 13.6 fC at ff_hot, both as bit 5 joined pd (trim_glitch at every
corner before the change, tia extracted). Each step still settled within 1 mV in 47.5 ns at most.

The dump node is now held at the zero tap by a two-stage buffer inside the trim DAC, an NMOS pair
with a PMOS output stage and Miller compensation, fed with 10 uA from a new bias output. Its loop
has 65 to 74 dB of gain, crosses at 11 to 20 MHz and keeps 61 to 89 deg of margin over the corners
and dump loads of 0 to 12.7 uA (a scratch deck of the buffer alone, schematic, with 60 fF on the
dump node). The dump node sits 0.2 to 2.2 mV below pd at code 32 (trim_glitch). The largest glitch
is now 0.42 fC at tt and 0.80 fC at ff_hot, and 1.74 fC at ss_cold (trim_glitch, extracted). At
ss_cold the switches run saturated, so the drain does not move with the dump level, and the turn-
off glitch there is the same as before (1.76 fC). It rises with the bit current at one switch size
(0.18 to 0.47 fC on bits 0 to 3). With the ideal step placed where the DAC's current crosses the
middle of its step, 33 ps after the drive, bit 5 still gives 1.53 fC (a scratch copy of the bench
at ss_cold, extracted), so it is charge and not a late handover. Its cause was not found. The
channel draws 0.582 mA at tt, against 0.566 mA before (signoff sim of channel, extracted). The
channel still calibrates and detects at tt and ff_hot, the residual offset there is 0.08 and 0.00
uA, and the noise row is 17.1 and 17.6 nA at ss_hot and ff_hot, 105 C, as before (signoff sim of
channel, offset and tia_noise, extracted).

Full break-before-make drive
----------------------------

The drivers were first rebuilt as cross-coupled nor2 pairs, so that each switch turned on only
after its partner's drive had fallen. With the dump node at the zero tap, bit 5 turning off then
gave 0.89 fC at tt and 1.50 fC at ff_hot, against 0.42 and 0.44 fC with the original order (a
scratch copy of the project, trim_glitch at tt and ff_hot, extracted). The likely cause is that
the unit's drain floats in the gap, so the pd switch's channel charge can only go to pd. The drivers keep their
original cells, in which the complement leads the true output by one inverter. A bit therefore
leaves the dump before it joins pd, and joins the dump before it leaves pd. The gap as a bit joins
pd lets the drain of bit 5 fall by 24 to 71 mV over the corners (trim_glitch), and pd returns
that charge well within the settling time.

Glitch bench measures
---------------------

The first glitch bench ended its transient 200 ns after the last edge and failed at that last
point with a time step too small, although every measure had its data. The run now ends 10 ns
later. Its settling search first started at the input edge, and with the half cell's step of 1.08 mV
at ff_hot, only just above the 1 mV band, the crossing fell at the very start of the search and
the measure failed. The search now starts 1 ns before the edge.

Supply noise at the strobe
--------------------------

Above a few MHz Cc and Mz tie the gate of M6 to its drain, so out follows vdd while the taps are
referred to vss. With vdd fed through 1 nH and 0.5 ohm, a 20 mV dip of the board supply moved the
threshold by 1.38 uA at tt when its edge came 2 ns before the strobe, 0.48 uA at 5 ns and 0.21 uA
at 20 ns (signoff sim of supply at tt, extracted, before the filter), and by 1.13 to 1.66 uA over
the corners (signoff run of supply, fault supply_filter_bypassed). The chip carries no
decoupling on vdd, and its own strobe and logic currents ring vdd by 8 to 24 mV peak to peak
behind the package (signoff run of supply, quiet_bounce_mv). That ringing is the same at every
strobe, calibration included, so it is trimmed out with the offset.

The bias, the tia, the trim DAC and the switch drivers now run from a filtered supply, 101 ohm
from vdd with 1 nF of NMOS capacitors to vss (supply_filter). The threshold moves by 0.049 to
0.073 uA over the corners (signoff run of supply, extracted), and the input-referred rejection at
30 MHz is 4.7 to 6.3 uA/V against 67 to 105 uA/V before (supply_rejection, extracted). The
capacitors take 0.128 mm2 of gate area, sixteen times the tia cell, and are not drawn yet.

Replica reference too noisy
---------------------------

A replica of the amplifier driving the comparator reference would carry out's supply coupling to
both preamp inputs. Its noise reaches the comparator uncorrelated with the main amplifier's. A
copy of the drawn tia at full current, with 1.6 pF on its input, raised the noise row to 23.1 nA at
ff_hot and 105 C (a scratch copy of tia_noise, extracted), and a quarter-current replica has twice
its noise density. The full-current copy would also take the supply current to about 0.88 mA. The
replica was not adopted.

Filter time constant and the other supply paths
-----------------------------------------------

With only the tia behind the filter, a 20 mV step with a 1 ns edge on an ideal supply moved the
threshold by 0.176, 0.128 and 0.106 uA with 300, 500 and 700 pF behind 100 ohm, against 1.36 uA
unfiltered (scratch step decks at tt, extracted). The error fell only as the time constant to the
power 0.6, because the other blocks kept a floor of 0.064 uA at tt and 0.075 uA at ss_hot even
behind 10 nF. The switch drivers set most of that floor. A switch gate held at vdd couples vdd into
pd and the taps through the switch capacitances. With the bias, the trim DAC and the switch
drivers behind the filter as well, 1 nF gives 0.058 uA at tt and 0.063 uA at ss_hot in the same
decks. The latch clock buffer and the logic-clock delay stay on vdd, because their switching
currents would ring the filtered supply.

A capacitor from the mirror node d1 to vss lets M4 supply the current that Cc needs when n1
follows vdd, and it cancelled the error after the first 2 ns. It also places a mirror pole near
the loop crossing, and 0.4 pF cut the margin at ff_hot from 53.7 to 45.9 deg (a scratch copy of
tia_loop, extracted), so it was not kept.

Replica sink headroom behind the filter
---------------------------------------

The filter drops 37 mV at tt. The replica sink of Mz follows the supply of M6 and its VDS falls
from 0.146 to 0.114 V at ss_cold, with the phase margin there at 98.3 deg (signoff sim of
tia_loop, extracted). A larger resistor would take less area for the same time constant, but at
150 ohm the margin at ss_cold began to fall (94.5 deg, a scratch copy of tia_loop), so the
resistor was held near 100 ohm.

At the sf skew, -40 C, 1.62 V, outside the sign-off corners, the replica sink was already in
triode, and the drop takes its VDS from 0.081 to 0.063 V and the phase margin from 38.2 to
21.5 deg. With 50 ohm the margin there is 29.5 deg (make review's mz_drawn deck at sf_cold, run
by hand with and without the filter, schematic with wire estimates). A resistor of 50 ohm needs
2 nF for the same time constant.

Logic-clock delay under supply dips
-----------------------------------

The two RC sections of the logic-clock delay ramp for tens of ns, and a buffer's threshold moves
with vdd, so a dip during the ramp shifts clk_logic. Under 20 mV dips from 50 ns before to 20 ns
after the strobe, with vdd through 1 nH and 0.5 ohm, the delay moves by at most 0.47 ns at ss_cold
and 0.07 ns at ff_cold, and no dip gives a second edge (signoff run of supply, supply_clock). The
least delay is 9.86 ns at ff_cold, 0.04 ns under the 9.9 ns that the logic's constraints take,
while the decision is valid 0.36 ns after the strobe there. The constraints were left as they
are, because the 7.5 ns that they allow the decision covers that shortfall many times over.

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

Review decks read the supply from the clock
-------------------------------------------

The first window and held_code decks took half the supply from the last point of v(clk), as
logic_clock does. Their runs end with clk low, so the threshold was 0 V and every decision read
as 1 (window, ss_hot: 28 of 28 leads detected and every following strobe as well). Both decks now
take it from v(vdd) at the first point, and the recorded runs were repeated.

Vectors of one analysis in the next
-----------------------------------

The first decision_noise deck divided each .noise total by a gain vector made in the ac
analysis. ngspice keeps vectors in the plot that made them, so after the first ``noise`` the gain
was gone and no figure was printed. The gain now passes between analyses in a variable.

Sign-off beside other runs
--------------------------

The first clean-clone run of .ci/run shared the cores with reference and recorded runs, and the
supply and overload benches passed their 10-minute limits at every corner without a figure. The
clocked benches now have 20 to 40 minutes. The same run found the supply-filter fault's patch no
longer applying, because the trim DAC's dump buffer had changed the wiring that it edits, and the
patch was written again on the merged wiring.

Sign-off over its time
----------------------

.ci/run on a clean clone of commit 0b5b804 took 3196 s against the 30 minutes aimed at, and a
repeat of that run 2843 s with 237 CPU-minutes of user time. The time went where the benches did work that their cases did not need.
The supply and overload benches spent their first 1.26 us in a calibration that neither tests.
The offset bench ran 15 times (five corners and ten mismatch samples) for 5.57 us each, 2.5 us of
it a staircase of 25 strobes. The faults supply_filter_bypassed, overload_clamp_missing and
dump_at_vdd reran 2 to 4 us transients at every corner. The supply filter's 64 decoupling
transistors were 64 instances in every transient, and the trim switching configuration ran its
five glitch runs on one core.

The benches now do only what their cases need.

* The supply filter's capacitors are one instance of the kit's nfet_01v8 with m=64. Their
  mismatch does not matter, and the channel bench at tt went from 144 to 106 CPU seconds with the
  same figures (signoff sim of channel, tia extracted). The kit's mult parameter on that device only scales its mismatch (a test deck
  drew a quarter of the current with mult=4 against m=4), and the kit's res_high_po subcircuits
  reject m, so the filter's ten resistor units stay separate. With 63 instances fewer the kit
  draws its mismatch in another order, so the ten fixed-seed samples of the offset rows are new
  draws: the worst residual offset is 0.097 uA (sample 5) against 0.08 uA before, and the sigma
  of the offset before trim 0.285 against 0.255 uA (signoff run of baklava_rx).
* The offset bench sweeps the mid-code trip over 3 uA in 150 ns each way, and finds the threshold
  after calibration by a binary search of the input current over 0.75 to 1.25 uA in steps of
  0.016 uA. A bench source adds a fixed charge to a capacitor after each strobe, up or down by
  det, and the deck checks every level against the decisions (search_ok). The run is 2.5 us.
  The figures move by less than a step of either grid: residual offset 0.081, 0.097 and 0.000 uA
  against 0.08, 0.1 and 0.00 uA at tt, ss_cold and ff_hot, offset before trim within 0.6 nA
  (signoff sim of offset before and after, tia extracted). A
  second Icarus simulation in the same ngspice process, for a search in logic, stopped with "This
  VVP simulation has already run and can not be reused", because the d_cosim shim loads libvvp
  once a process, and whole_channel.inc fixes rx_cal's ports, so the search is a bench source.
* The supply and overload benches hold code 32 on the threshold tap through the real drivers and
  read the comparator directly. The supply bench keeps all twelve dips and runs 3.06 us, the
  overload bench keeps the three amplitudes, the two dark strobes and the 2 uA pulse after each,
  and runs 1.29 us.
* supply_rejection is a binding row, at most 10 uA/V at 30 MHz, so that 10 mV of ripple there
  moves the threshold by no more than the 0.1 uA of supply_threshold. The fault
  supply_filter_bypassed now fails it on the ac bench (72.5 to 112.9 uA/V, signoff run of supply
  with --only faults, tia extracted).
* trim_glitch toggles its bits every 140 ns from 40 ns, reads each level 120 to 135 ns after its
  edge, 44 ns past the settling limit, and runs 2.0 us. A new ac bench, dump_buffer, shows the
  dump buffer's loop and the drains' move between dump and pd, and the fault dump_at_vdd fails
  its dump_level row instead of the glitch row.
* The configurations run side by side with cores by their work, and GNU time prints each one's
  wall and CPU time. The first sum named a variable system, which is a function in mawk, so
  the line failed to parse; it is now sys.

CPU seconds of one run at tt (signoff sim, tia extracted), each measured while other runs shared
the machine, so that a row compares better within itself than with another row:

.. list-table::
   :header-rows: 1

   * - Bench
     - Transient before
     - Transient now
     - CPU before
     - CPU now
   * - channel
     - 3.02 us
     - 3.02 us
     - 144 s
     - 106 s
   * - offset
     - 5.57 us
     - 2.50 us
     - 186 s
     - 101 s
   * - supply
     - 4.26 us
     - 3.06 us
     - 217 s
     - 120 s
   * - overload
     - 2.92 us
     - 1.29 us
     - 133 s
     - 48 s
   * - trim_glitch
     - 2.91 us
     - 2.00 us
     - 146 s
     - 107 s
   * - supply_clock
     - 1.58 us
     - 1.58 us
     -
     - 113 s
   * - ambient
     - 5.22 us
     - 5.22 us
     -
     - 234 s
   * - model
     -
     -
     -
     - 108 s
   * - dump_buffer (ac)
     -
     -
     -
     - 10 s

.ci/run on a clean clone with an empty HOME then took 1541 s, the sign-off 1537 s of wall time
and 127.8 CPU-minutes, with baklava_rx on five jobs (commit 4ab66fb). baklava_rx set the
critical path: its spec checks ended after 898 s, and signoff then ran its three faults side by
side with a fifth of its jobs each, so the model fault ran its five corners one after another for
another 638 s while the other configurations had ended. With nine jobs for baklava_rx, three for
ambient and supply and two for trim_switching (19 for 8 cores), .ci/run took 1244 s (commit
20ff053):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall
     - CPU
   * - baklava_rx
     - 1240 s
     - 4343 s
   * - supply
     - 1145 s
     - 1587 s
   * - threshold
     - 1126 s
     - 578 s
   * - ambient
     - 1102 s
     - 1438 s
   * - trim_switching
     - 1052 s
     - 910 s
   * - tia
     - 145 s
     - 59 s
   * - sign-off
     - 1241 s
     - 8915 s (148.6 CPU-minutes)

The configurations now end within 200 s of one another. The same work took 16 % more CPU time
with 19 runs on 8 cores than with 13, because runs that share a core also share its caches, so
the CPU figure of a run depends on how many ran beside it.

Faults on the supply and overload benches
-----------------------------------------

With code 32 held on the threshold tap the supply bench reproduces the calibrated bench within
about 1 nA at every lead (0.0535 uA at tt, 0.0496 uA at ss_cold, 0.0755 uA at ff_hot, against
0.0531, 0.0499 and 0.0745 uA; signoff sim of supply before and after, tia extracted). The zero tap
gave 0.0421 uA at ss_cold (a hand run of the generated deck with sel low), so the tap matters and
the threshold tap is the one held. The printed quiet_bounce_mv and bounce_mv come out 4 to 6 mV lower
on the short bench at tt and ff_hot (13.0 against 16.9 mV at tt), with their lowest point at a
falling clock edge where the step is not bounded. The cause was not found, and no row reads them.

The short overload bench takes the dark level once, before the first pulse, because a window
before the second and third pulses would begin 10 ns after the preceding 2 uA pulse. The recovery
times equal those of the calibrating bench within 0.07 ns (41.4, 66.0 and 51.3 ns at tt, ss_cold
and ff_hot; signoff sim of overload before and after, tia extracted). Without calibration the threshold sits at 1 uA plus the offset before trim, and a
dark strobe leaves out 6.7 mV (ff_hot) to 11.6 mV (ss_cold) below the threshold tap, against 9.0
to 11.3 mV after calibration. With the clamp left out, the dark strobe after the 200 uA pulse
decides 1 at tt and ff_hot (37.6 mV above the tap at ff_hot), and recovery stretches to 144, 189
and 73 ns at ss_cold, ss_hot and ff_cold (signoff run of threshold with --only faults, tia
extracted).

Glitch charge and the time step
-------------------------------

Bounding the step only around each DAC edge (0.2 ns breakpoints from 1 ns before to 9 or 40 ns
after, 1 ns elsewhere) cut trim_glitch to a third of its CPU but moved the per-bit glitches by up
to 0.3 fC (worst 1.97 against 1.65 fC at ss_cold), and so did a uniform 0.2 ns step (scratch
copies of trim_glitch, tia extracted). With no
bound the worst read 4.25 fC. The bench keeps its 0.1 ns step over the whole run. Finer steps
show that the 0.1 ns figures themselves carry a few tenths of a fC of step error: bit 5 turning
off reads 1.94 fC at 0.1 ns and 1.66 to 1.75 fC at 0.02 to 0.005 ns, and turning on -0.38
against -1.13 to -1.17 fC (bit 5 alone at ss_cold, tia extracted). The worst stays under 3 fC at
every step tried. This stands in the pending list (trim_glitch_step).

The dump buffer's loop runs only through nodes inside the trim DAC, so no bench could break it.
The buffer's sense input is now a pin of its own (dump_sense), joined to dump at every instance,
and dump_buffer breaks the loop there by Tian's two-injection method. A row on the dump node
itself would not catch the dump switches at vdd, because the buffer still holds its own node at
the zero tap then, so dump_level reads the units' drains between code 0 and code 63.
