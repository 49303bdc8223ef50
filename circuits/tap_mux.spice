.subckt tap_mux zero threshold ref sel selb vdd vss

* threshold gate
xnt threshold sel ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, little charge into the taps
xpt threshold selb ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, carries the gate at ss_cold where the nfet is nearly off

* zero gate
xnz zero selb ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpz zero sel ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_mux
