.subckt bootick vin vrefh vrefl ibias ack rst_n change direction
+ code6 code5 code4 code3 code2 code1 code0 vdda vssa vddd vssd

* analog
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda vssa comparator_core
xdac vrefh vrefl vtop vbot vguard msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 vssa dac
xholdoff start vbp_holdoff ready vdda vssa holdoff

* logic inputs
xin_inc inc vssd vssd vddd vddd inc_cell sky130_fd_sc_hd__buf_1
xin_dec dec vssd vssd vddd vddd dec_cell sky130_fd_sc_hd__buf_1
xin_ready ready vssd vssd vddd vddd ready_cell sky130_fd_sc_hd__buf_1
xin_ack ack vssd vssd vddd vddd ack_cell sky130_fd_sc_hd__buf_1
xin_reset rst_n vssd vssd vddd vddd reset_cell sky130_fd_sc_hd__buf_1

* logic in d_cosim; the bridges' 1 ns stands for the gate delay that the
* zero-delay RTL lacks
.model logic_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
ain [reset_cell ready_cell ack_cell dec_cell inc_cell] [reset_d ready_d ack_d dec_d inc_d] logic_in
alogic [reset_d ready_d ack_d dec_d inc_d]
+ [code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ lsb_d15 lsb_d14 lsb_d13 lsb_d12 lsb_d11 lsb_d10 lsb_d9 lsb_d8
+ lsb_d7 lsb_d6 lsb_d5 lsb_d4 lsb_d3 lsb_d2 lsb_d1 lsb_d0
+ msb_d7 msb_d6 msb_d5 msb_d4 msb_d3 msb_d2 msb_d1 msb_d0
+ start_d direction_d shift_d] bootick_logic
aout [code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ lsb_d15 lsb_d14 lsb_d13 lsb_d12 lsb_d11 lsb_d10 lsb_d9 lsb_d8
+ lsb_d7 lsb_d6 lsb_d5 lsb_d4 lsb_d3 lsb_d2 lsb_d1 lsb_d0
+ msb_d7 msb_d6 msb_d5 msb_d4 msb_d3 msb_d2 msb_d1 msb_d0
+ start_d direction_d shift_d]
+ [code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ lsb_l15 lsb_l14 lsb_l13 lsb_l12 lsb_l11 lsb_l10 lsb_l9 lsb_l8
+ lsb_l7 lsb_l6 lsb_l5 lsb_l4 lsb_l3 lsb_l2 lsb_l1 lsb_l0
+ msb_l7 msb_l6 msb_l5 msb_l4 msb_l3 msb_l2 msb_l1 msb_l0
+ start_l direction_l shift_l] logic_out

* logic output resistance, about a kit gate's; an ideal bridge straight onto
* a gate stopped the transient with "timestep too small"
rgate_msb0 msb_l0 msb_g0 1k
rgate_msb1 msb_l1 msb_g1 1k
rgate_msb2 msb_l2 msb_g2 1k
rgate_msb3 msb_l3 msb_g3 1k
rgate_msb4 msb_l4 msb_g4 1k
rgate_msb5 msb_l5 msb_g5 1k
rgate_msb6 msb_l6 msb_g6 1k
rgate_msb7 msb_l7 msb_g7 1k
rgate_lsb0 lsb_l0 lsb_g0 1k
rgate_lsb1 lsb_l1 lsb_g1 1k
rgate_lsb2 lsb_l2 lsb_g2 1k
rgate_lsb3 lsb_l3 lsb_g3 1k
rgate_lsb4 lsb_l4 lsb_g4 1k
rgate_lsb5 lsb_l5 lsb_g5 1k
rgate_lsb6 lsb_l6 lsb_g6 1k
rgate_lsb7 lsb_l7 lsb_g7 1k
rgate_lsb8 lsb_l8 lsb_g8 1k
rgate_lsb9 lsb_l9 lsb_g9 1k
rgate_lsb10 lsb_l10 lsb_g10 1k
rgate_lsb11 lsb_l11 lsb_g11 1k
rgate_lsb12 lsb_l12 lsb_g12 1k
rgate_lsb13 lsb_l13 lsb_g13 1k
rgate_lsb14 lsb_l14 lsb_g14 1k
rgate_lsb15 lsb_l15 lsb_g15 1k
rgate_start start_l start_g 1k
rgate_shift shift_l shift_g 1k
rgate_direction direction_l direction_g 1k
rgate_code6 code_l6 code_g6 1k
rgate_code5 code_l5 code_g5 1k
rgate_code4 code_l4 code_g4 1k
rgate_code3 code_l3 code_g3 1k
rgate_code2 code_l2 code_g2 1k
rgate_code1 code_l1 code_g1 1k
rgate_code0 code_l0 code_g0 1k

* switch drivers
xdrive_msb0 msb_g0 vssd vssd vddd vddd msb0 sky130_fd_sc_hd__buf_2
xdrive_msb1 msb_g1 vssd vssd vddd vddd msb1 sky130_fd_sc_hd__buf_2
xdrive_msb2 msb_g2 vssd vssd vddd vddd msb2 sky130_fd_sc_hd__buf_2
xdrive_msb3 msb_g3 vssd vssd vddd vddd msb3 sky130_fd_sc_hd__buf_2
xdrive_msb4 msb_g4 vssd vssd vddd vddd msb4 sky130_fd_sc_hd__buf_2
xdrive_msb5 msb_g5 vssd vssd vddd vddd msb5 sky130_fd_sc_hd__buf_2
xdrive_msb6 msb_g6 vssd vssd vddd vddd msb6 sky130_fd_sc_hd__buf_2
xdrive_msb7 msb_g7 vssd vssd vddd vddd msb7 sky130_fd_sc_hd__buf_2
xdrive_lsb0 lsb_g0 vssd vssd vddd vddd lsb0 sky130_fd_sc_hd__buf_2
xdrive_lsb1 lsb_g1 vssd vssd vddd vddd lsb1 sky130_fd_sc_hd__buf_2
xdrive_lsb2 lsb_g2 vssd vssd vddd vddd lsb2 sky130_fd_sc_hd__buf_2
xdrive_lsb3 lsb_g3 vssd vssd vddd vddd lsb3 sky130_fd_sc_hd__buf_2
xdrive_lsb4 lsb_g4 vssd vssd vddd vddd lsb4 sky130_fd_sc_hd__buf_2
xdrive_lsb5 lsb_g5 vssd vssd vddd vddd lsb5 sky130_fd_sc_hd__buf_2
xdrive_lsb6 lsb_g6 vssd vssd vddd vddd lsb6 sky130_fd_sc_hd__buf_2
xdrive_lsb7 lsb_g7 vssd vssd vddd vddd lsb7 sky130_fd_sc_hd__buf_2
xdrive_lsb8 lsb_g8 vssd vssd vddd vddd lsb8 sky130_fd_sc_hd__buf_2
xdrive_lsb9 lsb_g9 vssd vssd vddd vddd lsb9 sky130_fd_sc_hd__buf_2
xdrive_lsb10 lsb_g10 vssd vssd vddd vddd lsb10 sky130_fd_sc_hd__buf_2
xdrive_lsb11 lsb_g11 vssd vssd vddd vddd lsb11 sky130_fd_sc_hd__buf_2
xdrive_lsb12 lsb_g12 vssd vssd vddd vddd lsb12 sky130_fd_sc_hd__buf_2
xdrive_lsb13 lsb_g13 vssd vssd vddd vddd lsb13 sky130_fd_sc_hd__buf_2
xdrive_lsb14 lsb_g14 vssd vssd vddd vddd lsb14 sky130_fd_sc_hd__buf_2
xdrive_lsb15 lsb_g15 vssd vssd vddd vddd lsb15 sky130_fd_sc_hd__buf_2
xdrive_start start_g vssd vssd vddd vddd start sky130_fd_sc_hd__buf_2

* token delay
* change follows shift through ten delay cells, about 2.7 ns at ff_hot and
* longer than the registers, the encoder and the code buffers at every
* corner, so code and direction are valid at the ports before change rises
xdelay_change0 shift_g vssd vssd vddd vddd shift_late0 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change1 shift_late0 vssd vssd vddd vddd shift_late1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change2 shift_late1 vssd vssd vddd vddd shift_late2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change3 shift_late2 vssd vssd vddd vddd shift_late3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change4 shift_late3 vssd vssd vddd vddd shift_late4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change5 shift_late4 vssd vssd vddd vddd shift_late5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change6 shift_late5 vssd vssd vddd vddd shift_late6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change7 shift_late6 vssd vssd vddd vddd shift_late7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change8 shift_late7 vssd vssd vddd vddd shift_late8 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_change9 shift_late8 vssd vssd vddd vddd shift_late9 sky130_fd_sc_hd__dlygate4sd3_1

* token and code outputs
xout_change shift_late9 vssd vssd vddd vddd change sky130_fd_sc_hd__buf_2
xout_direction direction_g vssd vssd vddd vddd direction sky130_fd_sc_hd__buf_2
xout_code6 code_g6 vssd vssd vddd vddd code6 sky130_fd_sc_hd__buf_1
xout_code5 code_g5 vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_1
xout_code4 code_g4 vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_1
xout_code3 code_g3 vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_1
xout_code2 code_g2 vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_1
xout_code1 code_g1 vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_1
xout_code0 code_g0 vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_1

* estimated wire loads: 20 fF for each select and start line run from the
* logic to the string and comparators, 5 fF on each comparator output
cwire_msb0 msb0 vssd 20f
cwire_msb1 msb1 vssd 20f
cwire_msb2 msb2 vssd 20f
cwire_msb3 msb3 vssd 20f
cwire_msb4 msb4 vssd 20f
cwire_msb5 msb5 vssd 20f
cwire_msb6 msb6 vssd 20f
cwire_msb7 msb7 vssd 20f
cwire_lsb0 lsb0 vssd 20f
cwire_lsb1 lsb1 vssd 20f
cwire_lsb2 lsb2 vssd 20f
cwire_lsb3 lsb3 vssd 20f
cwire_lsb4 lsb4 vssd 20f
cwire_lsb5 lsb5 vssd 20f
cwire_lsb6 lsb6 vssd 20f
cwire_lsb7 lsb7 vssd 20f
cwire_lsb8 lsb8 vssd 20f
cwire_lsb9 lsb9 vssd 20f
cwire_lsb10 lsb10 vssd 20f
cwire_lsb11 lsb11 vssd 20f
cwire_lsb12 lsb12 vssd 20f
cwire_lsb13 lsb13 vssd 20f
cwire_lsb14 lsb14 vssd 20f
cwire_lsb15 lsb15 vssd 20f
cwire_start start vssd 40f
cwire_inc inc vssa 5f
cwire_dec dec vssa 5f
cwire_ready ready vssa 5f
.ends
