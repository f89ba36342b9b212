.subckt bias ibias vbp_holdoff vbp vcas vdda vssa

* reference diode
xref0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* holdoff pfet bias, 0.5 uA
xhsink vbp_holdoff ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhdiode vbp_holdoff vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the holdoff leg

* comparator pfet bias, 0.25 uA
xpsink vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, 1 uA
xcsource vcas vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA took 4 us to charge vcas and its cap at ss_cold, longer than the reset
xcdiode vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=4.52 ps=4.52

* decoupling
xcvcas vcas vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ both comparators' cascode gates couple their outputs onto vcas
xcvbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvbh vbp_holdoff vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
