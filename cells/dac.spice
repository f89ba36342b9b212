.subckt dac_msb_unit a b sub
xbar0 a b sub sky130_fd_pr__res_high_po_5p73 l=12
xbar1 a b sub sky130_fd_pr__res_high_po_5p73 l=12
.ends dac_msb_unit

.subckt dac_sub_unit a b sub
xbar0 a b sub sky130_fd_pr__res_high_po_0p69 l=24.45
xbar1 a b sub sky130_fd_pr__res_high_po_0p69 l=24.45
.ends dac_sub_unit

.subckt dac vrefh vrefl vtop vbot vguard msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 vssa

* msb units
xrm0 vrefl m1 vssa dac_msb_unit $ 375 ohm, two 750 ohm bars of 69 um2 each, so taps behind half the resistance settle in time with 1.2 pF comparators
xrm1 m1 m2 vssa dac_msb_unit
xrm2 m2 m3 vssa dac_msb_unit
xrm3 m3 m4 vssa dac_msb_unit
xrm4 m4 m5 vssa dac_msb_unit
xrm5 m5 m6 vssa dac_msb_unit
xrm6 m6 m7 vssa dac_msb_unit
xrm7 m7 vrefh vssa dac_msb_unit

* substring
xrs0 s0 s1 vssa dac_sub_unit $ 6k, 256 msb units in all
xrs1 s1 s2 vssa dac_sub_unit
xrs2 s2 s3 vssa dac_sub_unit
xrs3 s3 s4 vssa dac_sub_unit
xrs4 s4 s5 vssa dac_sub_unit
xrs5 s5 s6 vssa dac_sub_unit
xrs6 s6 s7 vssa dac_sub_unit
xrs7 s7 s8 vssa dac_sub_unit
xrs8 s8 s9 vssa dac_sub_unit
xrs9 s9 s10 vssa dac_sub_unit
xrs10 s10 s11 vssa dac_sub_unit
xrs11 s11 s12 vssa dac_sub_unit
xrs12 s12 s13 vssa dac_sub_unit
xrs13 s13 s14 vssa dac_sub_unit
xrs14 s14 s15 vssa dac_sub_unit
xrs15 s15 s16 vssa dac_sub_unit

* guard divider across msb unit 0
xrd0_0 vrefl d0_1 vssa dac_sub_unit $ every unit carries one, so the unit ratios are kept
xrd0_1 d0_1 d0_2 vssa dac_sub_unit
xrd0_2 d0_2 d0_3 vssa dac_sub_unit
xrd0_3 d0_3 d0_4 vssa dac_sub_unit
xrd0_4 d0_4 d0_5 vssa dac_sub_unit
xrd0_5 d0_5 d0_6 vssa dac_sub_unit
xrd0_6 d0_6 d0_7 vssa dac_sub_unit
xrd0_7 d0_7 d0_8 vssa dac_sub_unit
xrd0_8 d0_8 d0_9 vssa dac_sub_unit
xrd0_9 d0_9 d0_10 vssa dac_sub_unit
xrd0_10 d0_10 d0_11 vssa dac_sub_unit
xrd0_11 d0_11 d0_12 vssa dac_sub_unit
xrd0_12 d0_12 d0_13 vssa dac_sub_unit
xrd0_13 d0_13 d0_14 vssa dac_sub_unit
xrd0_14 d0_14 g1 vssa dac_sub_unit
xrd0_15 g1 m1 vssa dac_sub_unit

* guard divider across msb unit 1
xrd1_0 m1 d1_1 vssa dac_sub_unit
xrd1_1 d1_1 d1_2 vssa dac_sub_unit
xrd1_2 d1_2 d1_3 vssa dac_sub_unit
xrd1_3 d1_3 d1_4 vssa dac_sub_unit
xrd1_4 d1_4 d1_5 vssa dac_sub_unit
xrd1_5 d1_5 d1_6 vssa dac_sub_unit
xrd1_6 d1_6 d1_7 vssa dac_sub_unit
xrd1_7 d1_7 d1_8 vssa dac_sub_unit
xrd1_8 d1_8 d1_9 vssa dac_sub_unit
xrd1_9 d1_9 d1_10 vssa dac_sub_unit
xrd1_10 d1_10 d1_11 vssa dac_sub_unit
xrd1_11 d1_11 d1_12 vssa dac_sub_unit
xrd1_12 d1_12 d1_13 vssa dac_sub_unit
xrd1_13 d1_13 d1_14 vssa dac_sub_unit
xrd1_14 d1_14 g2 vssa dac_sub_unit
xrd1_15 g2 m2 vssa dac_sub_unit

* guard divider across msb unit 2
xrd2_0 m2 d2_1 vssa dac_sub_unit
xrd2_1 d2_1 d2_2 vssa dac_sub_unit
xrd2_2 d2_2 d2_3 vssa dac_sub_unit
xrd2_3 d2_3 d2_4 vssa dac_sub_unit
xrd2_4 d2_4 d2_5 vssa dac_sub_unit
xrd2_5 d2_5 d2_6 vssa dac_sub_unit
xrd2_6 d2_6 d2_7 vssa dac_sub_unit
xrd2_7 d2_7 d2_8 vssa dac_sub_unit
xrd2_8 d2_8 d2_9 vssa dac_sub_unit
xrd2_9 d2_9 d2_10 vssa dac_sub_unit
xrd2_10 d2_10 d2_11 vssa dac_sub_unit
xrd2_11 d2_11 d2_12 vssa dac_sub_unit
xrd2_12 d2_12 d2_13 vssa dac_sub_unit
xrd2_13 d2_13 d2_14 vssa dac_sub_unit
xrd2_14 d2_14 g3 vssa dac_sub_unit
xrd2_15 g3 m3 vssa dac_sub_unit

* guard divider across msb unit 3
xrd3_0 m3 d3_1 vssa dac_sub_unit
xrd3_1 d3_1 d3_2 vssa dac_sub_unit
xrd3_2 d3_2 d3_3 vssa dac_sub_unit
xrd3_3 d3_3 d3_4 vssa dac_sub_unit
xrd3_4 d3_4 d3_5 vssa dac_sub_unit
xrd3_5 d3_5 d3_6 vssa dac_sub_unit
xrd3_6 d3_6 d3_7 vssa dac_sub_unit
xrd3_7 d3_7 d3_8 vssa dac_sub_unit
xrd3_8 d3_8 d3_9 vssa dac_sub_unit
xrd3_9 d3_9 d3_10 vssa dac_sub_unit
xrd3_10 d3_10 d3_11 vssa dac_sub_unit
xrd3_11 d3_11 d3_12 vssa dac_sub_unit
xrd3_12 d3_12 d3_13 vssa dac_sub_unit
xrd3_13 d3_13 d3_14 vssa dac_sub_unit
xrd3_14 d3_14 g4 vssa dac_sub_unit
xrd3_15 g4 m4 vssa dac_sub_unit

* guard divider across msb unit 4
xrd4_0 m4 d4_1 vssa dac_sub_unit
xrd4_1 d4_1 d4_2 vssa dac_sub_unit
xrd4_2 d4_2 d4_3 vssa dac_sub_unit
xrd4_3 d4_3 d4_4 vssa dac_sub_unit
xrd4_4 d4_4 d4_5 vssa dac_sub_unit
xrd4_5 d4_5 d4_6 vssa dac_sub_unit
xrd4_6 d4_6 d4_7 vssa dac_sub_unit
xrd4_7 d4_7 d4_8 vssa dac_sub_unit
xrd4_8 d4_8 d4_9 vssa dac_sub_unit
xrd4_9 d4_9 d4_10 vssa dac_sub_unit
xrd4_10 d4_10 d4_11 vssa dac_sub_unit
xrd4_11 d4_11 d4_12 vssa dac_sub_unit
xrd4_12 d4_12 d4_13 vssa dac_sub_unit
xrd4_13 d4_13 d4_14 vssa dac_sub_unit
xrd4_14 d4_14 g5 vssa dac_sub_unit
xrd4_15 g5 m5 vssa dac_sub_unit

* guard divider across msb unit 5
xrd5_0 m5 d5_1 vssa dac_sub_unit
xrd5_1 d5_1 d5_2 vssa dac_sub_unit
xrd5_2 d5_2 d5_3 vssa dac_sub_unit
xrd5_3 d5_3 d5_4 vssa dac_sub_unit
xrd5_4 d5_4 d5_5 vssa dac_sub_unit
xrd5_5 d5_5 d5_6 vssa dac_sub_unit
xrd5_6 d5_6 d5_7 vssa dac_sub_unit
xrd5_7 d5_7 d5_8 vssa dac_sub_unit
xrd5_8 d5_8 d5_9 vssa dac_sub_unit
xrd5_9 d5_9 d5_10 vssa dac_sub_unit
xrd5_10 d5_10 d5_11 vssa dac_sub_unit
xrd5_11 d5_11 d5_12 vssa dac_sub_unit
xrd5_12 d5_12 d5_13 vssa dac_sub_unit
xrd5_13 d5_13 d5_14 vssa dac_sub_unit
xrd5_14 d5_14 g6 vssa dac_sub_unit
xrd5_15 g6 m6 vssa dac_sub_unit

* guard divider across msb unit 6
xrd6_0 m6 d6_1 vssa dac_sub_unit
xrd6_1 d6_1 d6_2 vssa dac_sub_unit
xrd6_2 d6_2 d6_3 vssa dac_sub_unit
xrd6_3 d6_3 d6_4 vssa dac_sub_unit
xrd6_4 d6_4 d6_5 vssa dac_sub_unit
xrd6_5 d6_5 d6_6 vssa dac_sub_unit
xrd6_6 d6_6 d6_7 vssa dac_sub_unit
xrd6_7 d6_7 d6_8 vssa dac_sub_unit
xrd6_8 d6_8 d6_9 vssa dac_sub_unit
xrd6_9 d6_9 d6_10 vssa dac_sub_unit
xrd6_10 d6_10 d6_11 vssa dac_sub_unit
xrd6_11 d6_11 d6_12 vssa dac_sub_unit
xrd6_12 d6_12 d6_13 vssa dac_sub_unit
xrd6_13 d6_13 d6_14 vssa dac_sub_unit
xrd6_14 d6_14 g7 vssa dac_sub_unit
xrd6_15 g7 m7 vssa dac_sub_unit

* guard divider across msb unit 7
xrd7_0 m7 d7_1 vssa dac_sub_unit
xrd7_1 d7_1 d7_2 vssa dac_sub_unit
xrd7_2 d7_2 d7_3 vssa dac_sub_unit
xrd7_3 d7_3 d7_4 vssa dac_sub_unit
xrd7_4 d7_4 d7_5 vssa dac_sub_unit
xrd7_5 d7_5 d7_6 vssa dac_sub_unit
xrd7_6 d7_6 d7_7 vssa dac_sub_unit
xrd7_7 d7_7 d7_8 vssa dac_sub_unit
xrd7_8 d7_8 d7_9 vssa dac_sub_unit
xrd7_9 d7_9 d7_10 vssa dac_sub_unit
xrd7_10 d7_10 d7_11 vssa dac_sub_unit
xrd7_11 d7_11 d7_12 vssa dac_sub_unit
xrd7_12 d7_12 d7_13 vssa dac_sub_unit
xrd7_13 d7_13 d7_14 vssa dac_sub_unit
xrd7_14 d7_14 d7_15 vssa dac_sub_unit
xrd7_15 d7_15 vrefh vssa dac_sub_unit

* msb switches
xsb0a s0 msb0 vrefl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two in parallel, about 105 ohm at vrefh at ss_cold, since both drops land in the boundary step
xsb0b s0 msb0 vrefl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst0a s16 msb0 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst0b s16 msb0 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb1a s0 msb1 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb1b s0 msb1 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst1a s16 msb1 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst1b s16 msb1 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb2a s0 msb2 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb2b s0 msb2 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst2a s16 msb2 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst2b s16 msb2 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb3a s0 msb3 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb3b s0 msb3 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst3a s16 msb3 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst3b s16 msb3 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb4a s0 msb4 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb4b s0 msb4 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst4a s16 msb4 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst4b s16 msb4 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb5a s0 msb5 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb5b s0 msb5 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst5a s16 msb5 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst5b s16 msb5 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb6a s0 msb6 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb6b s0 msb6 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst6a s16 msb6 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst6b s16 msb6 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb7a s0 msb7 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsb7b s0 msb7 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst7a s16 msb7 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xst7b s16 msb7 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* guard switches
xsg0 gbus msb0 vrefl vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code 0 leaves vguard on vrefl
xsg1 gbus msb1 g1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg2 gbus msb2 g2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg3 gbus msb3 g3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg4 gbus msb4 g4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg5 gbus msb5 g5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg6 gbus msb6 g6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg7 gbus msb7 g7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap switches
xtg0 vguard lsb0 gbus vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb0 vbot lsb0 s0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt0 vtop lsb0 s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg1 vguard lsb1 s0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb1 vbot lsb1 s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt1 vtop lsb1 s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg2 vguard lsb2 s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb2 vbot lsb2 s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt2 vtop lsb2 s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg3 vguard lsb3 s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb3 vbot lsb3 s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt3 vtop lsb3 s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg4 vguard lsb4 s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb4 vbot lsb4 s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt4 vtop lsb4 s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg5 vguard lsb5 s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb5 vbot lsb5 s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt5 vtop lsb5 s6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg6 vguard lsb6 s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb6 vbot lsb6 s6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt6 vtop lsb6 s7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg7 vguard lsb7 s6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb7 vbot lsb7 s7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt7 vtop lsb7 s8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg8 vguard lsb8 s7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb8 vbot lsb8 s8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt8 vtop lsb8 s9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg9 vguard lsb9 s8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb9 vbot lsb9 s9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt9 vtop lsb9 s10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg10 vguard lsb10 s9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb10 vbot lsb10 s10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt10 vtop lsb10 s11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg11 vguard lsb11 s10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb11 vbot lsb11 s11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt11 vtop lsb11 s12 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg12 vguard lsb12 s11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb12 vbot lsb12 s12 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt12 vtop lsb12 s13 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg13 vguard lsb13 s12 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb13 vbot lsb13 s13 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt13 vtop lsb13 s14 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg14 vguard lsb14 s13 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb14 vbot lsb14 s14 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt14 vtop lsb14 s15 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtg15 vguard lsb15 s14 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb15 vbot lsb15 s15 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt15 vtop lsb15 s16 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cws0 s0 vssa 15f $ bus past eight msb switch pairs
cws16 s16 vssa 15f
cwgbus gbus vssa 15f
cws1 s1 vssa 2f
cws2 s2 vssa 2f
cws3 s3 vssa 2f
cws4 s4 vssa 2f
cws5 s5 vssa 2f
cws6 s6 vssa 2f
cws7 s7 vssa 2f
cws8 s8 vssa 2f
cws9 s9 vssa 2f
cws10 s10 vssa 2f
cws11 s11 vssa 2f
cws12 s12 vssa 2f
cws13 s13 vssa 2f
cws14 s14 vssa 2f
cws15 s15 vssa 2f
cwm1 m1 vssa 5f
cwm2 m2 vssa 5f
cwm3 m3 vssa 5f
cwm4 m4 vssa 5f
cwm5 m5 vssa 5f
cwm6 m6 vssa 5f
cwm7 m7 vssa 5f
cwg1 g1 vssa 5f
cwg2 g2 vssa 5f
cwg3 g3 vssa 5f
cwg4 g4 vssa 5f
cwg5 g5 vssa 5f
cwg6 g6 vssa 5f
cwg7 g7 vssa 5f
cwbot vbot vssa 20f
cwtop vtop vssa 30f $ tap bus and route to its comparator
cwguard vguard vssa 30f

.ends dac
