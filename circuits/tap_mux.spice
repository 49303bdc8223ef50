.subckt tap_mux zero threshold ref sel selb vdd vss

* threshold gate
* The selected gate's thermal noise reaches the comparator, so both gates are
* ten times the minimum size. At the switch to the threshold tap their charge
* pulls that tap down by 1 to 2 mV, which has settled long before the next
* strobe.
xnt threshold sel ref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10x minimum, 1.4 kohm with xpt at ss_hot against 16 kohm
xpt threshold selb ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, carries the gate at ss_cold where the nfet is nearly off

* zero gate
xnz zero selb ref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpz zero sel ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tap_mux
