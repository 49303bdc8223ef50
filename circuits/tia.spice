.subckt tia pd zero out fb ib vdd vss

* bias mirror
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA reference diode, l=1 for ratio accuracy
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 6x, 60 uA tail at vds 0.3 V
xm7 out ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ 20x, 200 uA second stage sink
xmrs rg ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1x, 10 uA replica sink

* input pair
xm1a d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units of 10/1: 80 um2 for flicker, gm 0.6 mS at 30 uA
xm1b d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1e d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1f d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1g d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1h d1 pd tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units of 10/1: 80 um2 for flicker, gm 0.6 mS at 30 uA
xm2b n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2e n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2f n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2g n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2h n1 zero tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=1 for flicker and matching
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.6 ps=280.6 $ l=0.35 has the lowest lvt threshold, gm6 2 mS at 200 uA

* nulling device
xmz n1 rg cc n1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ triode, rz near 8 / gm6 at tt, l equal to mzr so thresholds match
xcc cc out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF sets gbw near 160 MHz

* replica stack
xm6r rs rs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ m6 / 20 at its current density, rs follows n1
xmzr rg rg rs rs sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow diode copy of mz sets its overdrive, own well on rs

* feedback
xrf0 pd rf1 vss sky130_fd_pr__res_high_po w=2 l=5 $ 10 units of 1012 ohm, the string's unit
xrf1 rf1 rf2 vss sky130_fd_pr__res_high_po w=2 l=5
xrf2 rf2 rf3 vss sky130_fd_pr__res_high_po w=2 l=5
xrf3 rf3 rf4 vss sky130_fd_pr__res_high_po w=2 l=5
xrf4 rf4 rf5 vss sky130_fd_pr__res_high_po w=2 l=5
xrf5 rf5 rf6 vss sky130_fd_pr__res_high_po w=2 l=5
xrf6 rf6 rf7 vss sky130_fd_pr__res_high_po w=2 l=5
xrf7 rf7 rf8 vss sky130_fd_pr__res_high_po w=2 l=5
xrf8 rf8 rf9 vss sky130_fd_pr__res_high_po w=2 l=5
xrf9 rf9 fb vss sky130_fd_pr__res_high_po w=2 l=5
xcf pd fb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF, feedback zero near 30 MHz

* wire estimates
cwn1 n1 vss 10f
cwout out vss 20f
cwtail tail vss 10f
.ends tia
