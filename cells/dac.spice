.subckt dac vrefh vrefl vtop vbot msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 vssa

* msb units
xrm0 vrefl m1 vssa sky130_fd_pr__res_high_po_5p73 l=16.5 $ 1 kohm, 95 um2 against unit mismatch
xrm1 m1 m2 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm2 m2 m3 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm3 m3 m4 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm4 m4 m5 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm5 m5 m6 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm6 m6 m7 vssa sky130_fd_pr__res_high_po_5p73 l=16.5
xrm7 m7 vrefh vssa sky130_fd_pr__res_high_po_5p73 l=16.5

* substring
xrs0 s0 s1 vssa sky130_fd_pr__res_high_po_0p69 l=31.75 $ 16 kohm, 256 msb units in all to hold the loading step near 0.06 lsb
xrs1 s1 s2 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs2 s2 s3 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs3 s3 s4 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs4 s4 s5 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs5 s5 s6 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs6 s6 s7 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs7 s7 s8 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs8 s8 s9 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs9 s9 s10 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs10 s10 s11 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs11 s11 s12 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs12 s12 s13 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs13 s13 s14 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs14 s14 s15 vssa sky130_fd_pr__res_high_po_0p69 l=31.75
xrs15 s15 s16 vssa sky130_fd_pr__res_high_po_0p69 l=31.75

* msb switches
xsl0 s0 msb0 vrefl vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 206 ohm at ss_cold on vrefh, since its drop lands in the boundary step
xsh0 s16 msb0 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl1 s0 msb1 m1 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh1 s16 msb1 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl2 s0 msb2 m2 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh2 s16 msb2 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl3 s0 msb3 m3 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh3 s16 msb3 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl4 s0 msb4 m4 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh4 s16 msb4 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl5 s0 msb5 m5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh5 s16 msb5 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl6 s0 msb6 m6 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh6 s16 msb6 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsl7 s0 msb7 m7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsh7 s16 msb7 vrefh vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* tap switches
xtb0 vbot lsb0 s0 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 kohm against the 64 kohm tap, small to limit charge injection
xtt0 vtop lsb0 s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb1 vbot lsb1 s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt1 vtop lsb1 s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb2 vbot lsb2 s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt2 vtop lsb2 s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb3 vbot lsb3 s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt3 vtop lsb3 s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb4 vbot lsb4 s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt4 vtop lsb4 s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb5 vbot lsb5 s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt5 vtop lsb5 s6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb6 vbot lsb6 s6 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt6 vtop lsb6 s7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb7 vbot lsb7 s7 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt7 vtop lsb7 s8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb8 vbot lsb8 s8 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt8 vtop lsb8 s9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb9 vbot lsb9 s9 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt9 vtop lsb9 s10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb10 vbot lsb10 s10 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt10 vtop lsb10 s11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb11 vbot lsb11 s11 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt11 vtop lsb11 s12 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb12 vbot lsb12 s12 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt12 vtop lsb12 s13 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb13 vbot lsb13 s13 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt13 vtop lsb13 s14 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb14 vbot lsb14 s14 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt14 vtop lsb14 s15 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb15 vbot lsb15 s15 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt15 vtop lsb15 s16 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cws0 s0 vssa 10f $ estimated wire load, bus past eight msb switch pairs
cws16 s16 vssa 10f $ estimated wire load, bus past eight msb switch pairs
cwbot vbot vssa 20f $ estimated wire load, tap bus and route to the comparator
cwtop vtop vssa 20f $ estimated wire load, tap bus and route to the comparator

.ends dac
