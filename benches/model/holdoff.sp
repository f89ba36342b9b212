model bench: holdoff time and ready's reset, timer biased from the core's bank
.include @HEADER@
.include @NETLIST@
.param lsb=3.125m rtap=47k vmid=0.4
.param request=2u width=@WIDTH@
.csparam stop={request+width+1u}

* supplies, bias from its own bench supply
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* core at rest, one lsb from either tap
vsrc_in src_in 0 {vmid}
rsrc_in src_in vin 10k
vsrc_top src_top 0 {vmid+lsb}
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 {vmid-lsb}
rguard src_guard vguard {rtap}
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xload_inc inc 0 0 vddd vddd inc_load sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_load sky130_fd_sc_hd__buf_1

* start from the controller's buffer, held high for a set width; the timer must fire within it
vstart_in start_in 0 pwl(0 0 {request} 0 {request+1n} {vddd} {request+width} {vddd} {request+width+1n} 0)
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* timer, loaded as in the top level
xholdoff start vbp_holdoff ready vdda 0 holdoff
xready_load ready 0 0 vddd vddd ready_n sky130_fd_sc_hd__inv_1
cwire_start start 0 40f
cwire_ready ready 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(start) v(ready)
tran 1n $&stop
wrdata holdoff.txt v(start) v(ready)
echo "holdoff written"
.endc

.end
