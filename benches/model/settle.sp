model bench: tap settling with both comparators as the load, and the token delay chain
.include @HEADER@
.include @NETLIST@
.param lsb=3.125m slot=1u edge=1n

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
vrefh_source refh 0 0.6
rrefh refh vrefh 5
vrefl_source refl 0 0.2
rrefl refl vrefl 5

* select drivers
xmsb0 msb_in0 0 0 vddd vddd msb0 sky130_fd_sc_hd__buf_2
xmsb1 msb_in1 0 0 vddd vddd msb1 sky130_fd_sc_hd__buf_2
xmsb2 msb_in2 0 0 vddd vddd msb2 sky130_fd_sc_hd__buf_2
xmsb3 msb_in3 0 0 vddd vddd msb3 sky130_fd_sc_hd__buf_2
xmsb4 msb_in4 0 0 vddd vddd msb4 sky130_fd_sc_hd__buf_2
xmsb5 msb_in5 0 0 vddd vddd msb5 sky130_fd_sc_hd__buf_2
xmsb6 msb_in6 0 0 vddd vddd msb6 sky130_fd_sc_hd__buf_2
xmsb7 msb_in7 0 0 vddd vddd msb7 sky130_fd_sc_hd__buf_2
xlsb0 lsb_in0 0 0 vddd vddd lsb0 sky130_fd_sc_hd__buf_2
xlsb1 lsb_in1 0 0 vddd vddd lsb1 sky130_fd_sc_hd__buf_2
xlsb2 lsb_in2 0 0 vddd vddd lsb2 sky130_fd_sc_hd__buf_2
xlsb3 lsb_in3 0 0 vddd vddd lsb3 sky130_fd_sc_hd__buf_2
xlsb4 lsb_in4 0 0 vddd vddd lsb4 sky130_fd_sc_hd__buf_2
xlsb5 lsb_in5 0 0 vddd vddd lsb5 sky130_fd_sc_hd__buf_2
xlsb6 lsb_in6 0 0 vddd vddd lsb6 sky130_fd_sc_hd__buf_2
xlsb7 lsb_in7 0 0 vddd vddd lsb7 sky130_fd_sc_hd__buf_2
xlsb8 lsb_in8 0 0 vddd vddd lsb8 sky130_fd_sc_hd__buf_2
xlsb9 lsb_in9 0 0 vddd vddd lsb9 sky130_fd_sc_hd__buf_2
xlsb10 lsb_in10 0 0 vddd vddd lsb10 sky130_fd_sc_hd__buf_2
xlsb11 lsb_in11 0 0 vddd vddd lsb11 sky130_fd_sc_hd__buf_2
xlsb12 lsb_in12 0 0 vddd vddd lsb12 sky130_fd_sc_hd__buf_2
xlsb13 lsb_in13 0 0 vddd vddd lsb13 sky130_fd_sc_hd__buf_2
xlsb14 lsb_in14 0 0 vddd vddd lsb14 sky130_fd_sc_hd__buf_2
xlsb15 lsb_in15 0 0 vddd vddd lsb15 sky130_fd_sc_hd__buf_2

* codes 72, 71, 80, 79, 71, 72, 79 and 80, a slot each; the timed moves are the
* second, fourth, sixth and eighth, two of them across the msb boundary at 80
vmsb0 msb_in0 0 0
vmsb1 msb_in1 0 0
vmsb2 msb_in2 0 0
vmsb3 msb_in3 0 0
vmsb4 msb_in4 0 pwl(0 {vddd} {2*slot} {vddd} {2*slot+edge} 0 {3*slot} 0 {3*slot+edge} {vddd} {7*slot} {vddd} {7*slot+edge} 0)
vmsb5 msb_in5 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vddd} {3*slot} {vddd} {3*slot+edge} 0 {7*slot} 0 {7*slot+edge} {vddd})
vmsb6 msb_in6 0 0
vmsb7 msb_in7 0 0
vlsb0 lsb_in0 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vddd} {3*slot} {vddd} {3*slot+edge} 0 {7*slot} 0 {7*slot+edge} {vddd})
vlsb1 lsb_in1 0 0
vlsb2 lsb_in2 0 0
vlsb3 lsb_in3 0 0
vlsb4 lsb_in4 0 0
vlsb5 lsb_in5 0 0
vlsb6 lsb_in6 0 0
vlsb7 lsb_in7 0 pwl(0 0 {slot} 0 {slot+edge} {vddd} {2*slot} {vddd} {2*slot+edge} 0 {4*slot} 0 {4*slot+edge} {vddd} {5*slot} {vddd} {5*slot+edge} 0)
vlsb8 lsb_in8 0 pwl(0 {vddd} {slot} {vddd} {slot+edge} 0 {5*slot} 0 {5*slot+edge} {vddd} {6*slot} {vddd} {6*slot+edge} 0)
vlsb9 lsb_in9 0 0
vlsb10 lsb_in10 0 0
vlsb11 lsb_in11 0 0
vlsb12 lsb_in12 0 0
vlsb13 lsb_in13 0 0
vlsb14 lsb_in14 0 0
vlsb15 lsb_in15 0 pwl(0 0 {3*slot} 0 {3*slot+edge} {vddd} {4*slot} {vddd} {4*slot+edge} 0 {6*slot} 0 {6*slot+edge} {vddd} {7*slot} {vddd} {7*slot+edge} 0)

* string
xdac vrefh vrefl vtop vbot vguard msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3
+ lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 0 dac

* tap loads: both comparators with their bias bank; the input sits on the new vbot of
* each timed move, as after a token
ibias vbench ibias 1u
vinput input_source 0 pwl(0 0.421875 {2*slot} 0.421875 {2*slot+edge} 0.446875 {4*slot} 0.446875 {4*slot+edge} 0.425
+ {6*slot} 0.425 {6*slot+edge} 0.45)
rinput input_source vin 10k
vstart start_in 0 0
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_load sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_load sky130_fd_sc_hd__buf_1

* token delay: shift from the logic's output resistance through the ten delay cells and the
* change buffer of the top level, into a logic input at the port
vshift shift_l 0 pwl(0 0 {0.5*slot} 0 {0.5*slot+0.1n} {vddd} {0.6*slot} {vddd} {0.6*slot+0.1n} 0)
rshift shift_l shift_g 1k
xdelay0 shift_g 0 0 vddd vddd shift_late0 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1 shift_late0 0 0 vddd vddd shift_late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 shift_late1 0 0 vddd vddd shift_late2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 shift_late2 0 0 vddd vddd shift_late3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 shift_late3 0 0 vddd vddd shift_late4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 shift_late4 0 0 vddd vddd shift_late5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 shift_late5 0 0 vddd vddd shift_late6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay7 shift_late6 0 0 vddd vddd shift_late7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay8 shift_late7 0 0 vddd vddd shift_late8 sky130_fd_sc_hd__dlygate4sd3_1
xdelay9 shift_late8 0 0 vddd vddd shift_late9 sky130_fd_sc_hd__dlygate4sd3_1
xchange shift_late9 0 0 vddd vddd change sky130_fd_sc_hd__buf_2
xchange_load change 0 0 vddd vddd change_load sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vtop) v(vbot) v(vguard) v(shift_l) v(change)
tran 0.2n 8u 0 2n
wrdata settle.txt v(vtop) v(vbot) v(vguard) v(shift_l) v(change)
echo "settle written"
.endc

.end
