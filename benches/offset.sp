bootick comparator offset, guard, noise and idle current
.param vref_mid=0.4 ramp_low=-6m ramp_high=3m
.param t_ramp_start=2u t_ramp_top=20u t_ramp_end=38u t_stop=40u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* bias current from its own bench supply, so it stays out of i(vdda)
ibias vbench ibias 1u

* references and inputs, each comparator with its own 10k source
vref_top top_src 0 {vref_mid}
rref_top top_src vtop 100 noisy=0
vref_bot bot_src 0 {vref_mid}
rref_bot bot_src vbot 100 noisy=0
vsrc_upper src_upper 0 ac 1 pwl(0 {vref_mid+ramp_low} {t_ramp_start} {vref_mid+ramp_low} {t_ramp_top} {vref_mid+ramp_high} {t_ramp_end} {vref_mid+ramp_low})
rsrc_upper src_upper vin_upper 10k noisy=0
vsrc_lower src_lower 0 ac 1 pwl(0 {vref_mid+ramp_low} {t_ramp_start} {vref_mid+ramp_low} {t_ramp_top} {vref_mid+ramp_high} {t_ramp_end} {vref_mid+ramp_low})
rsrc_lower src_lower vin_lower 10k noisy=0

* one equalize pulse, then start held low
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vddd} 0.62u {vddd} 0.621u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* circuit
xbias ibias vbp vcas tail_upper tail_lower vdda 0 bias
xup vin_upper vtop start out_upper tail_upper vcas vbp ibias vdda 0 comparator_upper
xlo vin_lower vbot start out_lower tail_lower vcas vbp ibias vdda 0 comparator_lower
xload_upper out_upper 0 0 vddd vddd inc_b sky130_fd_sc_hd__inv_1
xload_lower out_lower 0 0 vddd vddd dec_b sky130_fd_sc_hd__inv_1

.control
save v(vtop) v(vbot) v(vin_upper) v(vin_lower) v(out_upper) v(out_lower) v(vdda) i(vdda)

* trips from a slow ramp up and down, mean of the two crossings
tran 2n 40u
let half = v(vdda)[0] / 2
meas tran up_rise find v(vin_upper) when v(out_upper)=$&half rise=1 from=1u
meas tran up_fall find v(vin_upper) when v(out_upper)=$&half fall=1 from=1u
meas tran lo_fall find v(vin_lower) when v(out_lower)=$&half fall=1 from=1u
meas tran lo_rise find v(vin_lower) when v(out_lower)=$&half rise=1 from=1u
let trip_upper = (up_rise + up_fall) / 2
let trip_lower = (lo_fall + lo_rise) / 2
let vos_upper_mv = (trip_upper - v(vtop)[0]) * 1000
let guard_mv = (v(vbot)[0] - trip_lower) * 1000
let vos_lower_mv = guard_mv - 3.125
let hyst_upper_uv = (up_rise - up_fall) * 1e6
let hyst_lower_uv = (lo_rise - lo_fall) * 1e6

* idle current with each input 50 uV inside the window from its trip
let hold_upper = trip_upper - 50u
let hold_lower = trip_lower + 50u
set trip_upper = $&trip_upper
set trip_lower = $&trip_lower
set vos_upper_mv = $&vos_upper_mv
set vos_lower_mv = $&vos_lower_mv
set guard_mv = $&guard_mv
set hyst_upper_uv = $&hyst_upper_uv
set hyst_lower_uv = $&hyst_lower_uv
alter @vsrc_upper[pwl] = [ 0 $&hold_upper 1 $&hold_upper ]
alter @vsrc_lower[pwl] = [ 0 $&hold_lower 1 $&hold_lower ]
tran 5n 30u
meas tran idle avg i(vdda) from=25u to=30u
let i_vdda_ua = -idle * 1e6
meas tran out_upper_hold avg v(out_upper) from=25u to=30u
meas tran out_lower_hold avg v(out_lower) from=25u to=30u
set i_vdda_ua = $&i_vdda_ua
set out_upper_hold = $&out_upper_hold
set out_lower_hold = $&out_lower_hold

* input noise estimate at the upper trip, first-stage output noise over its dc gain
save all
let nudge = $trip_upper + 20u
alter @vsrc_upper[pwl] = [ 0 $&nudge 1 $&nudge ]
alter @vsrc_lower[pwl] = [ 0 $trip_lower 1 $trip_lower ]
op
let split_high = v(xup.nm) - v(xup.o1)
set split_high = $&split_high
alter @vsrc_upper[pwl] = [ 0 $trip_upper 1 $trip_upper ]
op
let gain_dc = ($split_high - (v(xup.nm) - v(xup.o1))) / 20u
set gain_dc = $&gain_dc
noise v(xup.o1, xup.nm) vsrc_upper dec 20 100 1g 1
let noise_uv = onoise_total / $gain_dc * 1e6
let noise_gain_res_uv = onoise_total_r.xup.xrgain.x0.rbody / $gain_dc * 1e6
let noise_mirror_res_uv = onoise_total_r.xup.xrmir0.x0.rbody / $gain_dc * 1e6

echo "vos_upper_mv = $vos_upper_mv"
echo "vos_lower_mv = $vos_lower_mv"
echo "guard_mv = $guard_mv"
echo "hyst_upper_uv = $hyst_upper_uv"
echo "hyst_lower_uv = $hyst_lower_uv"
echo "noise_uv = $&noise_uv"
echo "noise_gain_res_uv = $&noise_gain_res_uv"
echo "noise_mirror_res_uv = $&noise_mirror_res_uv"
echo "first_stage_gain = $gain_dc"
echo "i_vdda_ua = $i_vdda_ua"
echo "out_upper_hold_v = $out_upper_hold"
echo "out_lower_hold_v = $out_lower_hold"
.endc

.end
