* whole-circuit harness shared by the loop benches: supplies, references,
* bias current, source impedance, acknowledge responder and loads; each bench
* adds its input at node noisy (benches/input_noise.spice adds the seeded
* noise to a source at node signal), its reset and its acknowledge select

.param lsb=3.125m vrefl_level=0.2 vrefh_level=0.6
.param tack_fast=1n tack_slow=50n

.csparam vrefl={vrefl_level}
.csparam vddd_level={vddd}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh_source 0 {vrefh_level}
rrefh refh_source vrefh 5
vrefl refl_source 0 {vrefl_level}
rrefl refl_source vrefl 5

* bias current, 100 MOhm output resistance
ibias vdda ibias 1u
rbias_out vdda ibias 100meg

* sensor through 10 kOhm
rsource noisy vin 10k

* acknowledge responder, four-phase, 1 ns or 50 ns as ack_select_unit says
.model responder_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model select_in adc_bridge(in_low=0.3 in_high=0.7 rise_delay=10p fall_delay=10p)
.model delay_fast d_buffer(rise_delay={tack_fast} fall_delay={tack_fast})
.model delay_slow d_buffer(rise_delay={tack_slow} fall_delay={tack_slow})
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model gate_not d_inverter(rise_delay=10p fall_delay=10p)
.model responder_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
aresponder_in [change] [change_digital] responder_in
aselect [ack_select_unit] [select_digital] select_in
aresponder_fast change_digital ack_fast delay_fast
aresponder_slow change_digital ack_slow delay_slow
aselect_not select_digital fast_selected gate_not
aand_fast [ack_fast fast_selected] ack_fast_gated gate_and
aand_slow [ack_slow select_digital] ack_slow_gated gate_and
aor [ack_fast_gated ack_slow_gated] ack_digital gate_or
aresponder_out [ack_digital] [ack_drive] responder_out
rack ack_drive ack 100

xdut vin vrefh vrefl ibias ack rst_n change direction code6 code5 code4 code3 code2 code1 code0
+ vdda 0 vddd 0 bootick

* downstream loads
xload_change change 0 0 vddd vddd change_load sky130_fd_sc_hd__inv_1
xload_direction direction 0 0 vddd vddd direction_load sky130_fd_sc_hd__inv_1
