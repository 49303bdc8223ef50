* written by circuits/trim_dac.py

* sink unit
* Three cells in series give 30 um2 of gate for the msb step. Each unit is an
* instance of its own, so every cell keeps its own mismatch draw.
.subckt trim_dac_sink drain gate vss
xa drain gate a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=20 is the longest that the models accept, low gm for noise
xb a gate b vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc b gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac_sink

.subckt trim_dac pd t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib zero ib_dump dump dump_sense vdd vss

* reference diode
xmd0 ib ib vss trim_dac_sink $ 50 sink units in parallel take the 10 uA
xmd1 ib ib vss trim_dac_sink
xmd2 ib ib vss trim_dac_sink
xmd3 ib ib vss trim_dac_sink
xmd4 ib ib vss trim_dac_sink
xmd5 ib ib vss trim_dac_sink
xmd6 ib ib vss trim_dac_sink
xmd7 ib ib vss trim_dac_sink
xmd8 ib ib vss trim_dac_sink
xmd9 ib ib vss trim_dac_sink
xmd10 ib ib vss trim_dac_sink
xmd11 ib ib vss trim_dac_sink
xmd12 ib ib vss trim_dac_sink
xmd13 ib ib vss trim_dac_sink
xmd14 ib ib vss trim_dac_sink
xmd15 ib ib vss trim_dac_sink
xmd16 ib ib vss trim_dac_sink
xmd17 ib ib vss trim_dac_sink
xmd18 ib ib vss trim_dac_sink
xmd19 ib ib vss trim_dac_sink
xmd20 ib ib vss trim_dac_sink
xmd21 ib ib vss trim_dac_sink
xmd22 ib ib vss trim_dac_sink
xmd23 ib ib vss trim_dac_sink
xmd24 ib ib vss trim_dac_sink
xmd25 ib ib vss trim_dac_sink
xmd26 ib ib vss trim_dac_sink
xmd27 ib ib vss trim_dac_sink
xmd28 ib ib vss trim_dac_sink
xmd29 ib ib vss trim_dac_sink
xmd30 ib ib vss trim_dac_sink
xmd31 ib ib vss trim_dac_sink
xmd32 ib ib vss trim_dac_sink
xmd33 ib ib vss trim_dac_sink
xmd34 ib ib vss trim_dac_sink
xmd35 ib ib vss trim_dac_sink
xmd36 ib ib vss trim_dac_sink
xmd37 ib ib vss trim_dac_sink
xmd38 ib ib vss trim_dac_sink
xmd39 ib ib vss trim_dac_sink
xmd40 ib ib vss trim_dac_sink
xmd41 ib ib vss trim_dac_sink
xmd42 ib ib vss trim_dac_sink
xmd43 ib ib vss trim_dac_sink
xmd44 ib ib vss trim_dac_sink
xmd45 ib ib vss trim_dac_sink
xmd46 ib ib vss trim_dac_sink
xmd47 ib ib vss trim_dac_sink
xmd48 ib ib vss trim_dac_sink
xmd49 ib ib vss trim_dac_sink

* gate filter
xrn ib ng vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm against about 29 pF of sink gates, corner near 110 kHz and settled 10 us after power-up

* binary sinks
xm0_0 c0 ng vss trim_dac_sink $ one unit, 0.2 uA
xm1_0 c1 ng vss trim_dac_sink
xm1_1 c1 ng vss trim_dac_sink
xm2_0 c2 ng vss trim_dac_sink
xm2_1 c2 ng vss trim_dac_sink
xm2_2 c2 ng vss trim_dac_sink
xm2_3 c2 ng vss trim_dac_sink
xm3_0 c3 ng vss trim_dac_sink
xm3_1 c3 ng vss trim_dac_sink
xm3_2 c3 ng vss trim_dac_sink
xm3_3 c3 ng vss trim_dac_sink
xm3_4 c3 ng vss trim_dac_sink
xm3_5 c3 ng vss trim_dac_sink
xm3_6 c3 ng vss trim_dac_sink
xm3_7 c3 ng vss trim_dac_sink
xm4_0 c4 ng vss trim_dac_sink
xm4_1 c4 ng vss trim_dac_sink
xm4_2 c4 ng vss trim_dac_sink
xm4_3 c4 ng vss trim_dac_sink
xm4_4 c4 ng vss trim_dac_sink
xm4_5 c4 ng vss trim_dac_sink
xm4_6 c4 ng vss trim_dac_sink
xm4_7 c4 ng vss trim_dac_sink
xm4_8 c4 ng vss trim_dac_sink
xm4_9 c4 ng vss trim_dac_sink
xm4_10 c4 ng vss trim_dac_sink
xm4_11 c4 ng vss trim_dac_sink
xm4_12 c4 ng vss trim_dac_sink
xm4_13 c4 ng vss trim_dac_sink
xm4_14 c4 ng vss trim_dac_sink
xm4_15 c4 ng vss trim_dac_sink
xm5_0 c5 ng vss trim_dac_sink
xm5_1 c5 ng vss trim_dac_sink
xm5_2 c5 ng vss trim_dac_sink
xm5_3 c5 ng vss trim_dac_sink
xm5_4 c5 ng vss trim_dac_sink
xm5_5 c5 ng vss trim_dac_sink
xm5_6 c5 ng vss trim_dac_sink
xm5_7 c5 ng vss trim_dac_sink
xm5_8 c5 ng vss trim_dac_sink
xm5_9 c5 ng vss trim_dac_sink
xm5_10 c5 ng vss trim_dac_sink
xm5_11 c5 ng vss trim_dac_sink
xm5_12 c5 ng vss trim_dac_sink
xm5_13 c5 ng vss trim_dac_sink
xm5_14 c5 ng vss trim_dac_sink
xm5_15 c5 ng vss trim_dac_sink
xm5_16 c5 ng vss trim_dac_sink
xm5_17 c5 ng vss trim_dac_sink
xm5_18 c5 ng vss trim_dac_sink
xm5_19 c5 ng vss trim_dac_sink
xm5_20 c5 ng vss trim_dac_sink
xm5_21 c5 ng vss trim_dac_sink
xm5_22 c5 ng vss trim_dac_sink
xm5_23 c5 ng vss trim_dac_sink
xm5_24 c5 ng vss trim_dac_sink
xm5_25 c5 ng vss trim_dac_sink
xm5_26 c5 ng vss trim_dac_sink
xm5_27 c5 ng vss trim_dac_sink
xm5_28 c5 ng vss trim_dac_sink
xm5_29 c5 ng vss trim_dac_sink
xm5_30 c5 ng vss trim_dac_sink
xm5_31 c5 ng vss trim_dac_sink

* half cell
xmh0 ch ng h trim_dac_sink $ two units in series, 0.1 uA
xmh1 h ng vss trim_dac_sink

* steering switches
xs0 pd t0 c0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for low charge into pd
xd0 dump t0b c0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 pd t1 c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1 dump t1b c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 pd t2 c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2 dump t2b c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 pd t3 c3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3 dump t3b c3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 pd t4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider so c4 sits near c5
xd4 dump t4b c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 pd t5 c5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized so c5 sits near the small bits, keeps the msb step
xd5 dump t5b c5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh pd half ch vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdh dump halfb ch vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump buffer
* The dump node follows the zero tap, where pd sits, so the drain of a bit's
* units keeps its level when the bit is steered.
xbd ib_dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 uA from the bias block
xbt tail ib_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the diode, 2.5 uA tail
xb1 a1 dump_sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair near weak inversion for gain, sensing dump through a pin of its own that the channel ties to dump, so a bench can break the loop
xb2 a2 zero tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, a1 and a2 stay above the pair at ss_cold
xb4 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo dump a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources the dumped units, up to 12.7 uA, near the density of xb3
xbs dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode, 5 uA keeps xbo on at code 63
xbr dump bz vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm, puts the zero of xbc in the left half-plane
xbc bz a2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, loop crossing at 11 to 20 MHz

* pmos bias sinks
xmr0 vbp ng vss trim_dac_sink $ 16 units, 3.2 uA, so the source gate line settles within a few us of power-up
xmr1 vbp ng vss trim_dac_sink
xmr2 vbp ng vss trim_dac_sink
xmr3 vbp ng vss trim_dac_sink
xmr4 vbp ng vss trim_dac_sink
xmr5 vbp ng vss trim_dac_sink
xmr6 vbp ng vss trim_dac_sink
xmr7 vbp ng vss trim_dac_sink
xmr8 vbp ng vss trim_dac_sink
xmr9 vbp ng vss trim_dac_sink
xmr10 vbp ng vss trim_dac_sink
xmr11 vbp ng vss trim_dac_sink
xmr12 vbp ng vss trim_dac_sink
xmr13 vbp ng vss trim_dac_sink
xmr14 vbp ng vss trim_dac_sink
xmr15 vbp ng vss trim_dac_sink
xmb0 vbc ng vss trim_dac_sink $ one unit, 0.2 uA

* source replica
xpr0 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 source units, half the source
xpr1 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr4 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr5 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr6 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr7 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr8 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr9 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr10 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr11 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr12 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr13 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr14 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr15 xr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr vbp vbc xr vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ the source cascode scaled to 3.2 uA

* cascode bias
xpb0 vb1 vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four source cells in series put vbc about twice the unit overdrive below vbp
xpb1 vb2 vbc vb1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 vb3 vbc vb2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb3 vbc vbc vb3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ filters the bias sink noise on vbc

* source gate filter
xrp vbp pg vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm against the source gates and xcp, corner near 150 kHz
xcp vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor

* source units
xp0 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 28 um2 for matching, lvt keeps vbp above 0.7 V for the bias sinks at ss_cold
xp1 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp14 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp15 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp16 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp17 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp18 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp19 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp20 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp21 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp22 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp23 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp24 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp25 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp26 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp27 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp28 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp29 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp30 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp31 xs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode
xc pd vbc xs vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ weak inversion at 6.4 uA, l=1 so its vt tracks the bias cells

* wire estimates
cwc5 c5 vss 10f
cwdump dump vss 20f
cwxs xs vss 10f
cwng ng vss 20f
.ends trim_dac
