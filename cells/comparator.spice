.subckt comparator inp inn start out vbn vbp vcas vdda vssa

* local bias
xrbn vbn vbn_local vssa sky130_fd_pr__res_high_po_0p35 l=200 $ filtered per comparator, a tail gate shared on ibias resonated near 1 MHz
xcbn vbn_local vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbp vbp vbp_local vssa sky130_fd_pr__res_high_po_0p35 l=200
xcbp vbp_local vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail
xtail0 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA in all
xtail1 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 tail vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xctail tail vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ holds the tail through an input step to cut the kick on the other tap

* input pair, common centroid
xpair_p0 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58 $ 720 um2 a side for the offset row
xpair_n0 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n1 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p1 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p2 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n2 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n3 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p3 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p4 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n4 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n5 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p5 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p6 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n6 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_n7 dn inn tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_p7 dp inp tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
xpair_dummy0 tail vssa tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58 $ row ends
xpair_dummy1 tail vssa tail vssa sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58

* neutralization
* a step on one input moves the cascode sources by several mV in weak inversion, and the pair's
* gate-drain capacitance carried that onto the other tap behind the string; each cap crosses it back
xcn_p inp dn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ top plate on the input, about 50 fF; 110 fF decided sooner but slowed the taps' settling
xcn_n inn dp sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* native cascodes
xcas_p o_p vcas dp vssa sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_n o_n vcas dn vssa sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* lvt mirror load
xload_p0 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long to keep their mismatch small against the pair's gm
xload_p1 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p2 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p3 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p4 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p5 o_p vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n0 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n1 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n2 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n3 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n4 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n5 o_n vbp_local vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gain resistors and common-mode diode
xrgain_p o_p cm vssa sky130_fd_pr__res_high_po_0p35 l=100 $ first-stage gain near 12
xrgain_n o_n cm vssa sky130_fd_pr__res_high_po_0p35 l=100
xdiode cm cm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion keeps the outputs high enough for the stack at 1.62 V
xoclamp_p o_p o_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular threshold, off at rest; after a large input step it feeds the pair the current that lifts the 10 pF tail, which otherwise crept for 250 ns and held the far tap an LSB off. An lvt diode conducted at rest, cost a tenth of the gain and added offset
xoclamp_n o_n o_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equalizer
xstartb_p startb start vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstartb_n startb start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq o_p startb o_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a lone pfet injects alike into both outputs

* second stage
xtail2_0 tail2 vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.75 uA, the output slews on this
xtail2_1 tail2 vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail2_2 tail2 vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail2_3 tail2 vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail2_4 tail2 vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2_p rd o_p tail2 vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate load on the first-stage output, area for the offset row
xin2_n cs o_n tail2 vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2_d rd rd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2_m cs rd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclamp cs startb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds cs deasserted while xin2_n keeps its current and tail2 stays put

* starved inverter
xinv_p x cs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, so the second stage must pass balance: trip 0.07 mV at ff_hot against 0.17 with l=2, whose early crossings gave extra tokens; about 20 ns slower
xinv_n x cs starve vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_starve starve vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=3 to w=6 also cut the trip, but the output then rang with the taps near the trip

* weak positive feedback
xfb cs x fb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_starve fb vbn_local vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.12 uA and on only once asserted, which moves the release trip alone

* output
xbuf_p y x vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_n y x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p out y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n out y vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
