bootick comparator decision time, input capacitance and equalize
.include cells/bias.spice
.include cells/comparator.spice
.include cells/comparator_core.spice
.param lsb=3.125m od=2m rtap=47k
.param vlow=0.2 vhigh=0.6 vmid=0.4
.csparam rtap_ohm={rtap}

* supplies, bias from its own bench supply
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* eight steps, each 2 us after its rest point is set and with 1 us to decide;
* upper from 1 and 2 lsb below vtop, lower from 1 and 2 lsb above vguard, at both ends of the span.
* the moves across the span and back to mid-span are 2 us ramps, so the taps behind the string keep up
* with vin and no comparator fires on the move
vsrc_in src_in 0 pwl(0 {vlow+lsb}
+ 2u {vlow+lsb} 2.001u {vlow+2*lsb+od} 3u {vlow+2*lsb+od} 3.001u {vlow}
+ 5u {vlow} 5.001u {vlow+2*lsb+od} 6u {vlow+2*lsb+od} 6.001u {vlow+lsb}
+ 8u {vlow+lsb} 8.001u {vlow-od} 9u {vlow-od} 9.001u {vlow+2*lsb}
+ 11u {vlow+2*lsb} 11.001u {vlow-od} 12u {vlow-od} 14u {vhigh-lsb}
+ 17u {vhigh-lsb} 17.001u {vhigh+od} 18u {vhigh+od} 18.001u {vhigh-2*lsb}
+ 20u {vhigh-2*lsb} 20.001u {vhigh+od} 21u {vhigh+od} 21.001u {vhigh-lsb}
+ 23u {vhigh-lsb} 23.001u {vhigh-2*lsb-od} 24u {vhigh-2*lsb-od} 24.001u {vhigh}
+ 26u {vhigh} 26.001u {vhigh-2*lsb-od} 27u {vhigh-2*lsb-od} 29u {vmid}
+ 30.02u {vmid} 30.021u {vmid+3*lsb} 31.5u {vmid+3*lsb} 31.501u {vmid})
rsrc_in src_in vin 10k
vsrc_top src_top 0 pwl(0 {vlow+2*lsb} 12u {vlow+2*lsb} 14u {vhigh} 27u {vhigh} 29u {vmid+lsb})
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 pwl(0 {vlow} 12u {vlow} 14u {vhigh-2*lsb} 27u {vhigh-2*lsb} 29u {vmid-lsb})
rguard src_guard vguard {rtap}

* power-up pulse, pulse a (input moves 3 lsb up during it), pulse b (input already past)
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.62u {vdd} 0.621u 0
+ 30u 0 30.001u {vdd} 30.32u {vdd} 30.321u 0 31u 0 31.001u {vdd} 31.32u {vdd} 31.321u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* circuit, each output into the logic's input buffer and 5 fF of wire
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_buf sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_buf sky130_fd_sc_hd__buf_1
cw_inc inc 0 5f
cw_dec dec 0 5f

.control
save v(inc) v(dec) v(start) v(vdda) v(src_in)
tran 0.5n 32u
let half = v(vdda)[0] / 2

* decision from the middle of each 1 ns source edge
meas tran t_up_1lsb_low when v(inc)=$&half rise=1 from=2u
meas tran t_up_2lsb_low when v(inc)=$&half rise=1 from=5u
meas tran t_lo_1lsb_low when v(dec)=$&half rise=1 from=8u
meas tran t_lo_2lsb_low when v(dec)=$&half rise=1 from=11u
meas tran t_up_1lsb_high when v(inc)=$&half rise=1 from=17u
meas tran t_up_2lsb_high when v(inc)=$&half rise=1 from=20u
meas tran t_lo_1lsb_high when v(dec)=$&half rise=1 from=23u
meas tran t_lo_2lsb_high when v(dec)=$&half rise=1 from=26u
let upper_1lsb_low_ns = (t_up_1lsb_low - 2.0005u) * 1e9
let upper_2lsb_low_ns = (t_up_2lsb_low - 5.0005u) * 1e9
let lower_1lsb_low_ns = (t_lo_1lsb_low - 8.0005u) * 1e9
let lower_2lsb_low_ns = (t_lo_2lsb_low - 11.0005u) * 1e9
let upper_1lsb_high_ns = (t_up_1lsb_high - 17.0005u) * 1e9
let upper_2lsb_high_ns = (t_up_2lsb_high - 20.0005u) * 1e9
let lower_1lsb_high_ns = (t_lo_1lsb_high - 23.0005u) * 1e9
let lower_2lsb_high_ns = (t_lo_2lsb_high - 26.0005u) * 1e9
let times = vector(8)
let times[0] = upper_1lsb_low_ns
let times[1] = upper_2lsb_low_ns
let times[2] = lower_1lsb_low_ns
let times[3] = lower_2lsb_low_ns
let times[4] = upper_1lsb_high_ns
let times[5] = upper_2lsb_high_ns
let times[6] = lower_1lsb_high_ns
let times[7] = lower_2lsb_high_ns
let decision_ns = vecmax(times)

* each step must land inside its own 1 us slot, or a stale edge was measured
let late = (vecmin(times) lt 0) or (decision_ns gt 1000)

* equalize: no output high during pulse a, none left high at the end of pulse b
meas tran eq_a_rise when v(start)=$&half rise=2
meas tran eq_a_fall when v(start)=$&half fall=2
meas tran eq_b_rise when v(start)=$&half rise=3
meas tran eq_b_fall when v(start)=$&half fall=3
meas tran peak_inc_a max v(inc) from=$&eq_a_rise to=$&eq_a_fall
meas tran peak_dec_a max v(dec) from=$&eq_a_rise to=$&eq_a_fall
let end_b = eq_b_fall - 20n
meas tran inc_end_b find v(inc) at=$&end_b
meas tran dec_end_b find v(dec) at=$&end_b
let out_during_eq = (peak_inc_a gt half) + (peak_dec_a gt half) + (inc_end_b gt half) + (dec_end_b gt half)

* fresh decision after pulse a, release after the start of pulse b
meas tran t_fresh when v(inc)=$&half rise=1 from=$&eq_a_fall
meas tran t_release when v(inc)=$&half fall=1 from=$&eq_b_rise
let eq_fresh_ns = (t_fresh - eq_a_fall) * 1e9
let eq_release_ns = (t_release - eq_b_rise) * 1e9

* keep the transient figures, the ac runs open new plots
set upper_1lsb_low_ns = $&upper_1lsb_low_ns
set upper_2lsb_low_ns = $&upper_2lsb_low_ns
set lower_1lsb_low_ns = $&lower_1lsb_low_ns
set lower_2lsb_low_ns = $&lower_2lsb_low_ns
set upper_1lsb_high_ns = $&upper_1lsb_high_ns
set upper_2lsb_high_ns = $&upper_2lsb_high_ns
set lower_1lsb_high_ns = $&lower_1lsb_high_ns
set lower_2lsb_high_ns = $&lower_2lsb_high_ns
set decision_ns = $&decision_ns
set decision_stale = $&late
set out_during_eq = $&out_during_eq
set eq_fresh_ns = $&eq_fresh_ns
set eq_release_ns = $&eq_release_ns

* input capacitance at 1 MHz, one pin at a time, at the rest point mid-window
alter @vsrc_in[pwl] = [ 0 0.4 1 0.4 ]
alter @vsrc_top[pwl] = [ 0 0.403125 1 0.403125 ]
alter @vsrc_guard[pwl] = [ 0 0.396875 1 0.396875 ]
alter @vstart_in[pwl] = [ 0 0 1 0 ]
save all
alter vsrc_in acmag=1
ac lin 1 1e6 1e6
let cin = imag((v(src_in) - v(vin)) / 1e4 / v(vin)) / (2 * pi * 1e6) * 1e12
set cin_vin_pf = $&cin
alter vsrc_in acmag=0
alter vsrc_top acmag=1
ac lin 1 1e6 1e6
let cin = imag((v(src_top) - v(vtop)) / $&rtap_ohm / v(vtop)) / (2 * pi * 1e6) * 1e12
set cin_vtop_pf = $&cin
alter vsrc_top acmag=0
alter vsrc_guard acmag=1
ac lin 1 1e6 1e6
let cin = imag((v(src_guard) - v(vguard)) / $&rtap_ohm / v(vguard)) / (2 * pi * 1e6) * 1e12
set cin_vguard_pf = $&cin
* vin carries both comparators' inputs, so its figure is halved for the per-input row
let cin_pf = $cin_vin_pf / 2
if $cin_vtop_pf > cin_pf
  let cin_pf = $cin_vtop_pf
end
if $cin_vguard_pf > cin_pf
  let cin_pf = $cin_vguard_pf
end

echo "upper_1lsb_low_ns = $upper_1lsb_low_ns"
echo "upper_2lsb_low_ns = $upper_2lsb_low_ns"
echo "lower_1lsb_low_ns = $lower_1lsb_low_ns"
echo "lower_2lsb_low_ns = $lower_2lsb_low_ns"
echo "upper_1lsb_high_ns = $upper_1lsb_high_ns"
echo "upper_2lsb_high_ns = $upper_2lsb_high_ns"
echo "lower_1lsb_high_ns = $lower_1lsb_high_ns"
echo "lower_2lsb_high_ns = $lower_2lsb_high_ns"
echo "decision_ns = $decision_ns"
echo "decision_stale = $decision_stale"
echo "out_during_eq = $out_during_eq"
echo "eq_fresh_ns = $eq_fresh_ns"
echo "eq_release_ns = $eq_release_ns"
echo "cin_vin_pf = $cin_vin_pf"
echo "cin_vtop_pf = $cin_vtop_pf"
echo "cin_vguard_pf = $cin_vguard_pf"
echo "cin_pf = $&cin_pf"
.endc

.end
