.subckt comparator_upper vin vref start out itail vcas vbp vbn vdda vssa

* input pair, common centroid
xpair_vin0 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 800 um a side at the longest native bin, 0.43 mV sigma
xpair_vref0 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref1 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin1 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin2 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref2 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref3 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin3 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin4 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref4 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref5 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin5 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin6 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref6 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref7 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin7 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin8 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref8 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vref9 dmir vref itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpair_vin9 dout vin itail vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.58 ps=160.58

* native cascodes
xcas_mir nm vcas dmir vssa sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ keeps the pair drains still, no miller on the taps
xcas_out o1 vcas dout vssa sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degenerated lvt mirror
xrmir0 vdda smir0 vssa sky130_fd_pr__res_high_po_0p69 l=424 $ 0.1 V drop cuts the mirror's share of the offset
xmir0 nm nm smir0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ area for offset, nm carries no signal
xrmir1 vdda smir1 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmir1 nm nm smir1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmir2 vdda smir2 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmir2 nm nm smir2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmir3 vdda smir3 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmir3 nm nm smir3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrout0 vdda sout0 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmout0 o1 nm sout0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrout1 vdda sout1 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmout1 o1 nm sout1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrout2 vdda sout2 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmout2 o1 nm sout2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrout3 vdda sout3 vssa sky130_fd_pr__res_high_po_0p69 l=424
xmout3 o1 nm sout3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first-stage gain
xrgain o1 nm vssa sky130_fd_pr__res_high_po_0p35 l=700 $ about 650k, gain near 20 and bounded swing

* equalizer
xstartinv_p startb start vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstartinv_n startb start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq_n o1 start nm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet for the slow corner, where o1 sits low
xeq_p o1 startb nm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsreset cs start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reads deasserted while start is high, whatever the mismatch

* second stage
xrtail vdda sr vssa sky130_fd_pr__res_high_po_0p69 l=570 $ about 1 uA from the lvt gate difference
xrd_out pout o1 sr vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrd_ref pref nm sr vdda sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 3 % wider, an equalized stage reads deasserted
xrd_outcas cs rd pout vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, cs swing kicked o1 into oscillation
xrd_refcas rd rd pref vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrd_diode rd rd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_sink cs rd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local pfet bias
xrvbp vbp vbpl vssa sky130_fd_pr__res_high_po_0p35 l=100 $ keeps output edges off the shared vbp and vcas
xcvbp vbpl vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* starved inverter
xinv_starve ps vbpl vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, the only path while cs sits mid-rail
xinv_p x cs ps vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n x cs vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak positive feedback
xfb_pstarve fp vbpl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 20 nA, hysteresis a few tenths of a mV, more than the kickback
xfb_p cs x fp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_n cs x fn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_nstarve0 fn vbn fm0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, about 20 nA; l=20 gives nan near zero vds at ss 85 C
xfb_nstarve1 fm0 vbn fm1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_nstarve2 fm1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xout_p out x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n out x vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw_vin vin vssa 10f
cw_vref vref vssa 10f
cw_tail itail vssa 5f
cw_o1 o1 vssa 3f
cw_nm nm vssa 3f
cw_cs cs vssa 2f
cw_out out vssa 5f

.ends comparator_upper
