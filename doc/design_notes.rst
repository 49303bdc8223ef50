Design notes
============

Each entry records a design failure met while the blocks were built, with its cause and the fix.
Every figure is from schematic simulation at the corner named. A figure marked (block deck) came
from a scratch deck of that block alone, run while the block was built and not kept in the
project. Other figures name their bench in ``signoff run`` or their recorded run in ``make
review``.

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

At ff_hot the loop gain at 10 kHz is 35 dB against 58 dB at tt (tia_loop), and the offset
before trim is -2.9 uA (offset bench). M6 (w=140 l=0.35, lvt) needs a VSG of only 0.16 V
there (an operating-point deck of the channel at ff_hot, not kept), which is also the VSD of M4, against a Vdsat of 0.29 V. M4 is in triode, so the mirror
is unbalanced by 11 uA and the gain of the first stage collapses. Every row still holds at
ff_hot (phase margin 50.9 deg and residual offset 0.14 uA in signoff run), and the offset is within the DAC
range. The fix belongs with the corner work on M6 and the Mz replica stack, which is open.

Bench CPU time
--------------

Each whole-channel bench was timed at tt with one ngspice thread before CI took it. The channel
bench (3.02 us) takes 81 s (signoff sim of channel) of CPU against its 3 minutes and the offset bench (4.02 us) 117 s
against its 4 minutes (its tt deck from signoff sim, rerun alone under time). A whole ``signoff run`` of the configuration took 7.3 minutes of wall
time and 49 minutes of CPU on 8 cores.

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
