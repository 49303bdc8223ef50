.subckt supply_filter vdd filtered vss

* series resistor
xr0 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19 $ 10 rf units in parallel, 101 ohm, 37 mV at the 0.37 mA it feeds
xr1 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr2 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr3 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr4 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr5 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr6 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr7 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr8 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19
xr9 vdd filtered vss sky130_fd_pr__res_high_po_1p41 l=3.19

* decoupling
* One instance with m=64 stands for the 64 units. Their mismatch does not
* matter here, and each instance costs simulation time.
xc0 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 m=64 $ 64 nmos 100/20 caps, about 1 nF, pole near 1.6 MHz with the resistor
.ends supply_filter
