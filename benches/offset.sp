bootick comparator offset, hysteresis, noise and idle current
.include cells/bias.spice
.include cells/comparator.spice
.include cells/comparator_core.spice
.param lsb=3.125m rtap=47k span=3m
* the ramps reach 3 mV each side of a tap, six offset sigmas, because a sample 1.46 mV off once
* left a ramp of 1.5 mV without a release; they still run at 20 uV/us, since the decision lag
* at a faster ramp moved the trips
.param vtop_dc={0.4+lsb} vguard_dc={0.4-lsb}
.param t0=5u tramp=300u

* supplies, bias from its own bench supply so it stays out of i(vdda)
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* taps behind the string's resistance
vsrc_top src_top 0 {vtop_dc}
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 pwl(0 {vguard_dc} 1 {vguard_dc})
rguard src_guard vguard {rtap}

* slow ramps through the upper trip and back, then through the lower trip and back;
* at 20 uV/us the lag of the decision stays within a few tens of uV
vsrc_in src_in 0 ac 1 pwl(0 {vtop_dc-span} {t0} {vtop_dc-span} {t0+tramp} {vtop_dc+span}
+ {t0+2*tramp} {vtop_dc-span} {t0+2*tramp+2u} {vguard_dc+span}
+ {t0+2*tramp+5u} {vguard_dc+span} {t0+3*tramp+5u} {vguard_dc-span} {t0+4*tramp+5u} {vguard_dc+span})
rsrc_in src_in vin 10k noisy=0

* one equalize pulse from a kit buffer, then start held low
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.62u {vdd} 0.621u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* circuit, each output into the logic's input buffer and 5 fF of wire
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_buf sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_buf sky130_fd_sc_hd__buf_1
cw_inc inc 0 5f
cw_dec dec 0 5f

.control
save v(vin) v(vtop) v(vguard) v(inc) v(dec) v(vdda) i(vdda)
tran 100n 1210u
let half = v(vdda)[0] / 2
let vtop_dc = v(vtop)[0]
let vguard_dc = v(vguard)[0]

* trips: the upper asserts rising, the lower asserts falling
meas tran up_assert find v(vin) when v(inc)=$&half rise=1 from=1u
meas tran up_release find v(vin) when v(inc)=$&half fall=1 from=1u
meas tran lo_assert find v(vin) when v(dec)=$&half rise=1 from=1u
meas tran lo_release find v(vin) when v(dec)=$&half fall=1 from=1u
let vos_upper_mv = ((up_assert + up_release) / 2 - vtop_dc) * 1e3
let vos_lower_mv = ((lo_assert + lo_release) / 2 - vguard_dc) * 1e3
let hyst_upper_uv = (up_assert - up_release) * 1e6
let hyst_lower_uv = (lo_release - lo_assert) * 1e6
let trip_upper_mv = (up_assert - vtop_dc) * 1e3
let trip_lower_mv = (vguard_dc - lo_assert) * 1e3
let trip_mv = (abs(trip_upper_mv) + abs(trip_lower_mv) + abs(abs(trip_upper_mv) - abs(trip_lower_mv))) / 2

* each input 50 uV inside the window from its own assert trip, reached from the window side;
* the guard tap moves so that both holds fit one vin, and approaches from below
let hold_in = up_assert - 50e-6
let hold_guard = vguard_dc + (hold_in - 50e-6 - lo_assert)
let approach = hold_in - 2e-3
let guard_start = hold_guard - 2e-3
set up_assert = $&up_assert
set lo_assert = $&lo_assert
set vos_upper_mv = $&vos_upper_mv
set vos_lower_mv = $&vos_lower_mv
set hyst_upper_uv = $&hyst_upper_uv
set hyst_lower_uv = $&hyst_lower_uv
set trip_upper_mv = $&trip_upper_mv
set trip_lower_mv = $&trip_lower_mv
set trip_mv = $&trip_mv
set vguard_dc = $&vguard_dc
alter @vsrc_in[pwl] = [ 0 $&approach 2e-6 $&approach 12e-6 $&hold_in 1 $&hold_in ]
alter @vsrc_guard[pwl] = [ 0 $&guard_start 2e-6 $&guard_start 12e-6 $&hold_guard 1 $&hold_guard ]
tran 50n 40u
let half = v(vdda)[0] / 2
meas tran idle avg i(vdda) from=30u to=40u
meas tran inc_hold max v(inc) from=30u to=40u
meas tran dec_hold max v(dec) from=30u to=40u
let i_vdda_ua = -idle * 1e6
let hold_asserted = (inc_hold gt half) + (dec_hold gt half)
set i_vdda_ua = $&i_vdda_ua
set hold_asserted = $&hold_asserted

* input noise at the upper trip: first-stage output noise over its dc gain
save all
alter @vsrc_guard[pwl] = [ 0 $vguard_dc 1 $vguard_dc ]
let nudge = $up_assert + 20e-6
alter @vsrc_in[pwl] = [ 0 $&nudge 1 $&nudge ]
op
let split_high = v(xcore.xupper.o_n) - v(xcore.xupper.o_p)
set split_high = $&split_high
alter @vsrc_in[pwl] = [ 0 $up_assert 1 $up_assert ]
op
let gain_dc = ($split_high - (v(xcore.xupper.o_n) - v(xcore.xupper.o_p))) / 20e-6
set gain_dc = $&gain_dc
noise v(xcore.xupper.o_n, xcore.xupper.o_p) vsrc_in dec 20 100 1e9 1
let noise_uv = onoise_total / $gain_dc * 1e6

echo "vos_upper_mv = $vos_upper_mv"
echo "vos_lower_mv = $vos_lower_mv"
echo "hyst_upper_uv = $hyst_upper_uv"
echo "hyst_lower_uv = $hyst_lower_uv"
echo "trip_upper_mv = $trip_upper_mv"
echo "trip_lower_mv = $trip_lower_mv"
echo "trip_mv = $trip_mv"
echo "noise_uv = $&noise_uv"
echo "first_stage_gain = $gain_dc"
echo "i_vdda_ua = $i_vdda_ua"
echo "hold_asserted = $hold_asserted"
.endc

.end
