model bench: comparator decisions against overdrive, and trips from slow tap ramps
.include @HEADER@
.include @NETLIST@
.param lsb=3.125m rtap=47k vmid=0.4
.param od1=@OD1@ od2=@OD2@ od3=@OD3@
.param span=3m tramp=@TRAMP@
.csparam vmid={vmid}
.csparam span={span}
.csparam tramp={tramp}

* supplies, bias from its own bench supply
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* decisions: rest on vbot, one lsb from either tap, then 1 us past vtop by od1 to od3,
* then 1 us past vguard by the same; each step follows 2 us of rest
vsrc_in src_in 0 pwl(0 {vmid}
+ 2u {vmid} 2.001u {vmid+lsb+od1} 3u {vmid+lsb+od1} 3.001u {vmid}
+ 5u {vmid} 5.001u {vmid+lsb+od2} 6u {vmid+lsb+od2} 6.001u {vmid}
+ 8u {vmid} 8.001u {vmid+lsb+od3} 9u {vmid+lsb+od3} 9.001u {vmid}
+ 11u {vmid} 11.001u {vmid-lsb-od1} 12u {vmid-lsb-od1} 12.001u {vmid}
+ 14u {vmid} 14.001u {vmid-lsb-od2} 15u {vmid-lsb-od2} 15.001u {vmid}
+ 17u {vmid} 17.001u {vmid-lsb-od3} 18u {vmid-lsb-od3} 18.001u {vmid})
rsrc_in src_in vin 10k

* taps behind the string's resistance
vsrc_top src_top 0 pwl(0 {vmid+lsb} 1 {vmid+lsb})
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 pwl(0 {vmid-lsb} 1 {vmid-lsb})
rguard src_guard vguard {rtap}

* one equalize pulse at power-up, then start held low
vstart_in start_in 0 pwl(0 0 0.3u 0 0.301u {vddd} 0.62u {vddd} 0.621u 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* core, each output into the logic's input buffer and 5 fF of wire
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_buf sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_buf sky130_fd_sc_hd__buf_1
cw_inc inc 0 5f
cw_dec dec 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vtop) v(vguard) v(inc) v(dec)
tran 1n 20u
wrdata steps.txt v(vin) v(vtop) v(vguard) v(inc) v(dec)
echo "steps written"

* trips: vin still, vtop falls through it and back while vguard rises through it and back;
* each tap crosses a third of the span from its rest, so the two decisions fall apart in time
let top_rest = vmid + span / 3
let top_far = top_rest - span
let guard_rest = vmid - 2 * span / 3
let guard_far = guard_rest + span
let begin = 2e-6
let turn = begin + tramp
let finish = turn + tramp
alter @vsrc_in[pwl] = [ 0 $&vmid 1 $&vmid ]
alter @vsrc_top[pwl] = [ 0 $&top_rest $&begin $&top_rest $&turn $&top_far $&finish $&top_rest ]
alter @vsrc_guard[pwl] = [ 0 $&guard_rest $&begin $&guard_rest $&turn $&guard_far $&finish $&guard_rest ]
let stop = finish + 2e-6
let step = tramp / 1000
tran $&step $&stop
wrdata ramps.txt v(vin) v(vtop) v(vguard) v(inc) v(dec)
echo "ramps written"
.endc

.end
