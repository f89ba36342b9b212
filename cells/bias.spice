.subckt bias ibias vbp vcas itail_upper itail_lower vdda vssa

* reference diode
xref0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA units, long for current matching
xref1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper tail, 4 uA
xtu0 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu1 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu2 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu3 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu4 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu5 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu6 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtu7 itail_upper ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower tail, 4 uA
xtl0 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl1 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl2 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl3 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl4 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl5 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl6 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtl7 itail_lower ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* holdoff pfet bias, 0.5 uA
xpsink vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the holdoff leg

* cascode bias, 0.5 uA
xcsource vcas vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdiode vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 0.85 V, inside the stack's window at every corner

* decoupling
xcvcas vcas vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ the cascode gates couple vcas into the high-impedance o1
xcvbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cw_vbp vbp vssa 10f
cw_vcas vcas vssa 10f
cw_vbn ibias vssa 10f
cw_tu itail_upper vssa 10f
cw_tl itail_lower vssa 10f

.ends bias
