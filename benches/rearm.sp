bootick comparator re-arm after the equalizer's release
.include cells/bias.spice
.include cells/comparator.spice
.include cells/comparator_core.spice
.param lsb=3.125m rtap=47k span=3m
.param vtop_dc={0.4+lsb} vguard_dc={0.4-lsb}

* supplies, bias from its own bench supply
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* taps behind the string's resistance, vin from 10k
vsrc_top src_top 0 {vtop_dc}
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 {vguard_dc}
rguard src_guard vguard {rtap}
vsrc_in src_in 0 pwl(0 {vtop_dc-span} 1u {vtop_dc-span} 61u {vtop_dc+span} 61.5u {vguard_dc+span}
+ 62u {vguard_dc+span} 122u {vguard_dc-span})
rsrc_in src_in vin 10k

* power-up equalize, then start low while the trips are found
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vddd} 0.62u {vddd} 0.621u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* circuit, each output into the logic's input buffer and 5 fF of wire
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_buf sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_buf sky130_fd_sc_hd__buf_1
cw_inc inc 0 5f
cw_dec dec 0 5f

.control
save v(vin) v(inc) v(dec) v(start) v(vdda) v(xcore.xupper.o_p) v(xcore.xupper.o_n) v(xcore.xlower.o_p) v(xcore.xlower.o_n)

* assert trips from ramps at 0.1 mV/us wide enough for 5 sigma of offset, and each first stage's gain and output at its trip
tran 50n 122u
let half = v(vdda)[0] / 2
let d_upper = v(xcore.xupper.o_p) - v(xcore.xupper.o_n)
let d_lower = v(xcore.xlower.o_p) - v(xcore.xlower.o_n)
meas tran t_up when v(inc)=$&half rise=1 from=1u to=61u
meas tran t_lo when v(dec)=$&half rise=1 from=62u to=122u
meas tran up_trip find v(vin) at=$&t_up
meas tran lo_trip find v(vin) at=$&t_lo
meas tran d_up_trip find d_upper at=$&t_up
meas tran d_lo_trip find d_lower at=$&t_lo
meas tran d_up_a find d_upper at=2u
meas tran d_up_b find d_upper at=5u
meas tran in_up_a find v(vin) at=2u
meas tran in_up_b find v(vin) at=5u
meas tran d_lo_a find d_lower at=63u
meas tran d_lo_b find d_lower at=66u
meas tran in_lo_a find v(vin) at=63u
meas tran in_lo_b find v(vin) at=66u
let gain_up = (d_up_a - d_up_b) / (in_up_b - in_up_a)
let gain_lo = (d_lo_a - d_lo_b) / (in_lo_a - in_lo_b)
set up_trip = $&up_trip
set lo_trip = $&lo_trip
set d_up_trip = $&d_up_trip
set d_lo_trip = $&d_lo_trip
set gain_up = $&gain_up
set gain_lo = $&gain_lo
let high = v(vdda)[0]

* four releases as at a token: the input moves while start is high, then sits
* 0.5 and 0.1 lsb inside the window from each assert trip
let hold_a = up_trip - 0.5 * 3.125e-3
let hold_b = up_trip - 0.1 * 3.125e-3
let hold_c = lo_trip + 0.5 * 3.125e-3
let hold_d = lo_trip + 0.1 * 3.125e-3
alter @vsrc_in[pwl] = [ 0 $&hold_a 2.5e-6 $&hold_a 2.55e-6 $&hold_b 4.5e-6 $&hold_b 4.55e-6 $&hold_c 6.5e-6 $&hold_c 6.55e-6 $&hold_d 1 $&hold_d ]
alter @vstart_in[pwl] = [ 0 $&high 1e-6 $&high 1.001e-6 0 2.5e-6 0 2.501e-6 $&high 2.82e-6 $&high 2.821e-6 0 4.5e-6 0 4.501e-6 $&high 4.82e-6 $&high 4.821e-6 0 6.5e-6 0 6.501e-6 $&high 6.82e-6 $&high 6.821e-6 0 ]
tran 5n 8.5u
let half = v(vdda)[0] / 2
let d_upper = v(xcore.xupper.o_p) - v(xcore.xupper.o_n)
let d_lower = v(xcore.xlower.o_p) - v(xcore.xlower.o_n)

* release times, then the worst first-stage excursion toward the trip after each;
* the window opens 30 ns after the release, once the first stage has left its equalized point
meas tran rel_a when v(start)=$&half fall=1
meas tran rel_b when v(start)=$&half fall=2
meas tran rel_c when v(start)=$&half fall=3
meas tran rel_d when v(start)=$&half fall=4
let from_a = rel_a + 30e-9
let from_b = rel_b + 30e-9
let from_c = rel_c + 30e-9
let from_d = rel_d + 30e-9
let end_a = rel_a + 1.4e-6
let end_b = rel_b + 1.4e-6
let end_c = rel_c + 1.4e-6
let end_d = 8.5e-6
meas tran dmin_a min d_upper from=$&from_a to=$&end_a
meas tran dmin_b min d_upper from=$&from_b to=$&end_b
meas tran dmin_c min d_lower from=$&from_c to=$&end_c
meas tran dmin_d min d_lower from=$&from_d to=$&end_d

* margin: the first stage's least distance from its own trip output after the release,
* over its gain, in mV at the input; positive is on the deasserted side
let margin_a_mv = (dmin_a - $d_up_trip) / $gain_up * 1e3
let margin_b_mv = (dmin_b - $d_up_trip) / $gain_up * 1e3
let margin_c_mv = (dmin_c - $d_lo_trip) / $gain_lo * 1e3
let margin_d_mv = (dmin_d - $d_lo_trip) / $gain_lo * 1e3
let margins = vector(4)
let margins[0] = margin_a_mv
let margins[1] = margin_b_mv
let margins[2] = margin_c_mv
let margins[3] = margin_d_mv
let rearm_margin_mv = vecmin(margins)

* false assertions: either output high anywhere after a release
meas tran inc_a max v(inc) from=$&rel_a to=$&end_a
meas tran dec_a max v(dec) from=$&rel_a to=$&end_a
meas tran inc_b max v(inc) from=$&rel_b to=$&end_b
meas tran dec_b max v(dec) from=$&rel_b to=$&end_b
meas tran inc_c max v(inc) from=$&rel_c to=$&end_c
meas tran dec_c max v(dec) from=$&rel_c to=$&end_c
meas tran inc_d max v(inc) from=$&rel_d to=$&end_d
meas tran dec_d max v(dec) from=$&rel_d to=$&end_d
let false_assertions = (inc_a gt half) + (dec_a gt half) + (inc_b gt half) + (dec_b gt half) + (inc_c gt half) + (dec_c gt half) + (inc_d gt half) + (dec_d gt half)


echo "gain_upper = $gain_up"
echo "gain_lower = $gain_lo"
echo "margin_upper_half_lsb_mv = $&margin_a_mv"
echo "margin_upper_tenth_lsb_mv = $&margin_b_mv"
echo "margin_lower_half_lsb_mv = $&margin_c_mv"
echo "margin_lower_tenth_lsb_mv = $&margin_d_mv"
echo "rearm_margin_mv = $&rearm_margin_mv"
echo "false_assertions = $&false_assertions"
.endc

.end
