bootick comparator decision time and equalize
.param vlow=0.21 vhigh=0.59 vmid=0.4 lsb=3.125m od=2m

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* steps at the low and high ends of the span, then the equalize checks at mid-span
vsrc_upper src_upper 0 pwl(0 {vlow-1*lsb} 4u {vlow-1*lsb} 4.001u {vlow+od} 6u {vlow+od} 6.001u {vlow-2*lsb} 9u {vlow-2*lsb} 9.001u {vlow+od} 11u {vlow+od} 11.001u {vhigh-1*lsb} 14u {vhigh-1*lsb} 14.001u {vhigh+od} 16u {vhigh+od} 16.001u {vhigh-2*lsb} 19u {vhigh-2*lsb} 19.001u {vhigh+od} 21u {vhigh+od} 21.001u {vmid-lsb} 22.02u {vmid-lsb} 22.021u {vmid+2*lsb})
rsrc_upper src_upper vin_upper 10k
vtap_upper tap_upper 0 pwl(0 {vlow} 6u {vlow} 6.001u {vlow} 11u {vlow} 11.001u {vhigh} 16u {vhigh} 16.001u {vhigh} 21u {vhigh} 21.001u {vmid})
rtap_upper tap_upper vtop 100
vsrc_lower src_lower 0 pwl(0 {vlow-lsb+1*lsb} 4u {vlow-lsb+1*lsb} 4.001u {vlow-lsb-od} 6u {vlow-lsb-od} 6.001u {vlow-lsb+2*lsb} 9u {vlow-lsb+2*lsb} 9.001u {vlow-lsb-od} 11u {vlow-lsb-od} 11.001u {vhigh-lsb+1*lsb} 14u {vhigh-lsb+1*lsb} 14.001u {vhigh-lsb-od} 16u {vhigh-lsb-od} 16.001u {vhigh-lsb+2*lsb} 19u {vhigh-lsb+2*lsb} 19.001u {vhigh-lsb-od} 21u {vhigh-lsb-od} 21.001u {vmid} 22.02u {vmid} 22.021u {vmid-3*lsb})
rsrc_lower src_lower vin_lower 10k
vtap_lower tap_lower 0 pwl(0 {vlow} 6u {vlow} 6.001u {vlow} 11u {vlow} 11.001u {vhigh} 16u {vhigh} 16.001u {vhigh} 21u {vhigh} 21.001u {vmid})
rtap_lower tap_lower vbot 100

* power-up pulse, pulse a (input moves 2 lsb past during it), pulse b (input already past)
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vddd} 0.62u {vddd} 0.621u 0 22u 0 22.001u {vddd} 22.32u {vddd} 22.321u 0 23.5u 0 23.501u {vddd} 23.82u {vddd} 23.821u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* circuit
xbias ibias vbp vcas tail_upper tail_lower vdda 0 bias
xup vin_upper vtop start out_upper tail_upper vcas vbp ibias vdda 0 comparator_upper
xlo vin_lower vbot start out_lower tail_lower vcas vbp ibias vdda 0 comparator_lower
xload_upper out_upper 0 0 vddd vddd inc_b sky130_fd_sc_hd__inv_1
xload_lower out_lower 0 0 vddd vddd dec_b sky130_fd_sc_hd__inv_1

.control
save v(out_upper) v(out_lower) v(start) v(vdda)
tran 0.5n 24.5u
let half = v(vdda)[0] / 2

* decision times from the middle of each 1 ns input edge
meas tran t_upper0 when v(out_upper)=$&half rise=1 from=4u
let upper_from_1lsb_low_ns = (t_upper0 - 4.0005e-6) * 1e9
meas tran t_lower0 when v(out_lower)=$&half rise=1 from=4u
let lower_from_1lsb_low_ns = (t_lower0 - 4.0005e-6) * 1e9
meas tran t_upper1 when v(out_upper)=$&half rise=1 from=9u
let upper_from_2lsb_low_ns = (t_upper1 - 9.0005e-6) * 1e9
meas tran t_lower1 when v(out_lower)=$&half rise=1 from=9u
let lower_from_2lsb_low_ns = (t_lower1 - 9.0005e-6) * 1e9
meas tran t_upper2 when v(out_upper)=$&half rise=1 from=14u
let upper_from_1lsb_high_ns = (t_upper2 - 14.0005e-6) * 1e9
meas tran t_lower2 when v(out_lower)=$&half rise=1 from=14u
let lower_from_1lsb_high_ns = (t_lower2 - 14.0005e-6) * 1e9
meas tran t_upper3 when v(out_upper)=$&half rise=1 from=19u
let upper_from_2lsb_high_ns = (t_upper3 - 19.0005e-6) * 1e9
meas tran t_lower3 when v(out_lower)=$&half rise=1 from=19u
let lower_from_2lsb_high_ns = (t_lower3 - 19.0005e-6) * 1e9
let decision_ns = upper_from_1lsb_low_ns
let decision_ns = (decision_ns + upper_from_2lsb_low_ns + abs(decision_ns - upper_from_2lsb_low_ns)) / 2
let decision_ns = (decision_ns + upper_from_1lsb_high_ns + abs(decision_ns - upper_from_1lsb_high_ns)) / 2
let decision_ns = (decision_ns + upper_from_2lsb_high_ns + abs(decision_ns - upper_from_2lsb_high_ns)) / 2
let decision_ns = (decision_ns + lower_from_1lsb_low_ns + abs(decision_ns - lower_from_1lsb_low_ns)) / 2
let decision_ns = (decision_ns + lower_from_2lsb_low_ns + abs(decision_ns - lower_from_2lsb_low_ns)) / 2
let decision_ns = (decision_ns + lower_from_1lsb_high_ns + abs(decision_ns - lower_from_1lsb_high_ns)) / 2
let decision_ns = (decision_ns + lower_from_2lsb_high_ns + abs(decision_ns - lower_from_2lsb_high_ns)) / 2

* equalize: no output may be high during pulse a, or left high at the end of pulse b
meas tran eq_a_rise when v(start)=$&half rise=2
meas tran eq_a_fall when v(start)=$&half fall=2
meas tran eq_b_rise when v(start)=$&half rise=3
meas tran eq_b_fall when v(start)=$&half fall=3
meas tran peak_upper_a max v(out_upper) from=$&eq_a_rise to=$&eq_a_fall
meas tran peak_lower_a max v(out_lower) from=$&eq_a_rise to=$&eq_a_fall
let end_b = eq_b_fall - 20n
meas tran upper_end_b find v(out_upper) at=$&end_b
meas tran lower_end_b find v(out_lower) at=$&end_b
let out_during_eq = (peak_upper_a gt half) or (peak_lower_a gt half) or (upper_end_b gt half) or (lower_end_b gt half)

* fresh decision after pulse a, release after the start of pulse b
meas tran t_fresh_upper when v(out_upper)=$&half rise=1 from=$&eq_a_fall
meas tran t_fresh_lower when v(out_lower)=$&half rise=1 from=$&eq_a_fall
let eq_fresh_upper_ns = (t_fresh_upper - eq_a_fall) * 1e9
let eq_fresh_lower_ns = (t_fresh_lower - eq_a_fall) * 1e9
meas tran t_release_upper when v(out_upper)=$&half fall=1 from=$&eq_b_rise
meas tran t_release_lower when v(out_lower)=$&half fall=1 from=$&eq_b_rise
let eq_release_upper_ns = (t_release_upper - eq_b_rise) * 1e9
let eq_release_lower_ns = (t_release_lower - eq_b_rise) * 1e9

echo "upper_from_1lsb_low_ns = $&upper_from_1lsb_low_ns"
echo "lower_from_1lsb_low_ns = $&lower_from_1lsb_low_ns"
echo "upper_from_2lsb_low_ns = $&upper_from_2lsb_low_ns"
echo "lower_from_2lsb_low_ns = $&lower_from_2lsb_low_ns"
echo "upper_from_1lsb_high_ns = $&upper_from_1lsb_high_ns"
echo "lower_from_1lsb_high_ns = $&lower_from_1lsb_high_ns"
echo "upper_from_2lsb_high_ns = $&upper_from_2lsb_high_ns"
echo "lower_from_2lsb_high_ns = $&lower_from_2lsb_high_ns"
echo "decision_ns = $&decision_ns"
echo "out_during_eq = $&out_during_eq"
echo "eq_fresh_upper_ns = $&eq_fresh_upper_ns"
echo "eq_fresh_lower_ns = $&eq_fresh_lower_ns"
echo "eq_release_upper_ns = $&eq_release_upper_ns"
echo "eq_release_lower_ns = $&eq_release_lower_ns"
.endc

.end
