.subckt latch inp inn clk dec vdd vss

* clocked tail
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum l for speed, sized like the pair

* input pair
xm1 midp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small and fast, its offset is divided by the preamp gain
xm2 midn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration capacitors
* The pair integrates its noise on midp and midn until they fall by the
* threshold of xm3 and xm4. With the devices alone (about 5 fF) that left
* 1.2 mV rms at the latch input, 13 to 23 nA at the photodiode.
xcip vss midp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF gate capacitor, integrates for about 80 ps at 470 uA a side
xcin vss midn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled inverters
xm3 setb resetb midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pair width keeps the regeneration nodes light
xm4 resetb setb midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the nmos, speed set by the nmos side
xm6 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xm7 setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 50 ns of clk low to reset
xm8 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 midp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains of the last decision
xm10 midn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* buffer setb and resetb because a nand input loads its driver according to
* the held state, and driven directly the comparator repeated its last
* decision against 8 mV of input
xbufset setb vss vss vdd vdd setb_buf sky130_fd_sc_hd__buf_1 $ smallest buffer, equal load on both sides
xbufreset resetb vss vss vdd vdd resetb_buf sky130_fd_sc_hd__buf_1

* sr latch
xset setb_buf decb vss vss vdd vdd dec sky130_fd_sc_hd__nand2_1 $ _1 drives one buf_1 and the other nand
xreset resetb_buf dec vss vss vdd vdd decb sky130_fd_sc_hd__nand2_1

* wire estimates
cwsetb setb vss 2f
cwresetb resetb vss 2f
cwdecb decb vss 2f
.ends latch
