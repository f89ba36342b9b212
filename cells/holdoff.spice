.subckt holdoff start vbp ready vdda vssa

* reset drive
xresetp reset start vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetn reset start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* charge leg
* the leg is switched off while start is low and once the timer has fired, so it
* draws its 0.5 uA only while the ramp is charging
xleg leg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bias diode, 0.5 uA
xstop stop fired leg vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold ramp reset stop vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp
xclear ramp reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap ramp vssa sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1 mf=1 $ 212 fF, 320 ns to a trip near 0.72 V

* threshold inverter
* both inputs are long and in weak inversion at the trip, and their thresholds
* move together, so the trip stays within 0.72 to 0.75 V over the corners
xstarve starved vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ caps the crossing current at 0.5 uA
xcut cut fired starved vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensep sense ramp cut vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak inversion at the trip
xsensen sense ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak inversion at the trip

* positive feedback
* fired pulls sense low and cuts the inverter's supply, so sense snaps through
* the first stage's conduction band instead of following the ramp
xpreset sense start vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch sense fired latched vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchen latched start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage
xfirep fired sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits current while sense is slow
xfiren fired sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits current while sense is slow

* output
xbufferp fired_n fired vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuffern fired_n fired vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutp ready fired_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn ready fired_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends holdoff
