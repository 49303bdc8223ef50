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
xc0 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 64 nmos 100/20 caps, about 1 nF, pole near 1.6 MHz with the resistor
xc1 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc2 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc3 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc4 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc5 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc6 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc7 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc8 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc9 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc10 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc11 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc12 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc13 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc14 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc15 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc16 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc17 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc18 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc19 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc20 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc21 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc22 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc23 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc24 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc25 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc26 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc27 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc28 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc29 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc30 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc31 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc32 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc33 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc34 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc35 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc36 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc37 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc38 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc39 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc40 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc41 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc42 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc43 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc44 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc45 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc46 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc47 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc48 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc49 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc50 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc51 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc52 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc53 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc54 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc55 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc56 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc57 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc58 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc59 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc60 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc61 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc62 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xc63 vss filtered vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
.ends supply_filter
