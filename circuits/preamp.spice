.subckt preamp inp inn outp outn ib vdd vss

* bias mirror
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA reference diode, l=1 for ratio accuracy
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8x, 80 uA tail, 0.19 V above vdsat at ss_cold

* input pair
* The pair is lvt because the kit's regular nfet at l=0.25 has about five
* times the flicker noise at 1 kHz, which made the preamp the largest noise
* source after the amplifier. Its lower threshold also lifts the tail node to
* about 0.29 V at ss_cold with the inputs at the zero tap.
xm1a outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units of 10/0.25: 5 um2, and more width costs amplifier phase margin at ff_hot
xm1b outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of xm1, drives outp so outp rises with inp
xm2b outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load
xrpa vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=14.55 $ 3 units of 3.6 kohm at the 1p41 width: gain near 8, output common mode 1.35 V at 40 uA
xrpb rp1 rp2 vss sky130_fd_pr__res_high_po_1p41 l=14.55
xrpc rp2 outp vss sky130_fd_pr__res_high_po_1p41 l=14.55
xrna vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=14.55 $ matches the outp load
xrnb rn1 rn2 vss sky130_fd_pr__res_high_po_1p41 l=14.55
xrnc rn2 outn vss sky130_fd_pr__res_high_po_1p41 l=14.55

* wire estimates
cwtail tail vss 10f
.ends preamp
