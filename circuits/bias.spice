.subckt bias iref ib_tia ib_dac ib_pre ib_ref vdd vss ib_dump

* reference diode
xrshift iref nbias vss sky130_fd_pr__res_high_po_0p35 l=30 $ 30 kohm, lifts iref 0.3 V above the diode to serve as the nmos cascode gate
xmn0a nbias nbias deg0 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two 10/4 units at 5 uA each, l=4 for a small vds error
xmn0b nbias nbias deg0 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrd0 deg0 vss vss sky130_fd_pr__res_high_po_0p69 l=30.73 $ 15 kohm, 0.15 V at 10 uA

* pmos master sink
xmn1 nmaster nbias deg1 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 5 uA into the pmos master
xrd1 deg1 vss vss sky130_fd_pr__res_high_po_0p69 l=61.76 $ twice xrd0 at half the current
xmn1c pgate iref nmaster vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xmn2c at half the current

* ib_ref sink
xmn2a ref_mid nbias deg2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units, 10 uA
xmn2b ref_mid nbias deg2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrd2 deg2 vss vss sky130_fd_pr__res_high_po_0p69 l=30.73 $ as xrd0
xmn2c ib_ref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide cascode, the pin sits near 0.6 V at ss_cold

* pmos cascode gate
xmn3 pcasc nbias deg3 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half a unit, 2.5 uA
xrd3 deg3 vss vss sky130_fd_pr__res_high_po_0p69 l=123.8 $ four times xrd0
xmp3 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, vsg about 0.3 V above the cascodes

* pmos master
xmp0 pmaster pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt unit 8/1 at 5 uA, a regular pfet needs 1.24 V at ss_cold
xmp0c pgate pcasc pmaster vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the output cascode at half the current, so the main vds match

* ib_tia source
xmp1a tia_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 10 uA
xmp1b tia_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1c ib_tia pcasc tia_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide cascode for headroom, consumer up to 1.0 V at 1.62 V

* ib_dac source
xmp2a dac_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 10 uA
xmp2b dac_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2c ib_dac pcasc dac_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmp1c

* ib_pre source
xmp5a pre_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 10 uA
xmp5b pre_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5c ib_pre pcasc pre_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmp1c

* ib_dump source
xmp6a dump_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 10 uA
xmp6b dump_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6c ib_dump pcasc dump_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmp1c

* wire estimates
cwiref iref vss 20f
cwnbias nbias vss 20f
cwpgate pgate vss 20f
cwpcasc pcasc vss 20f
.ends bias
