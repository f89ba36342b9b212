model bench: comparator input noise and input capacitance at rest
.include @HEADER@
.include @NETLIST@

* klu gives wrong .noise results, so this deck keeps the sparse solver
.option sparse
.param rtap=47k vmid=0.4
.param upper_rest=@UPPER_REST@ lower_rest=@LOWER_REST@

* supplies, bias from its own bench supply
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
ibias vbench ibias 1u

* each comparator 100 uV below its release trip, outside the hysteresis so that the
* operating point cannot land on an asserted output; the sensor's resistor is kept
* quiet, the taps' resistance is the string's and makes its noise
vsrc_in src_in 0 {vmid}
rsrc_in src_in vin 10k noisy=0
vsrc_top src_top 0 {vmid-upper_rest}
rtop src_top vtop {rtap}
vsrc_guard src_guard 0 {vmid-lower_rest}
rguard src_guard vguard {rtap}
vstart_in start_in 0 0
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* core and its loads
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xholdoff_leg vdda vbp_holdoff vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inc inc 0 0 vddd vddd inc_buf sky130_fd_sc_hd__buf_1
xload_dec dec 0 0 vddd vddd dec_buf sky130_fd_sc_hd__buf_1
cw_inc inc 0 5f
cw_dec dec 0 5f

.control
save all
op
let inc_rest = v(inc)
let dec_rest = v(dec)
print inc_rest dec_rest
alter vsrc_in acmag=1

* first-stage gain at 100 Hz, then output noise over that gain
ac lin 1 100 100
let upper_gain = mag(v(@UPPER_N@) - v(@UPPER_P@))
let lower_gain = mag(v(@LOWER_N@) - v(@LOWER_P@))
print upper_gain lower_gain
noise v(@UPPER_N@, @UPPER_P@) vsrc_in dec 20 100 1e9 1
let upper_output = onoise_total
print upper_output
noise v(@LOWER_N@, @LOWER_P@) vsrc_in dec 20 100 1e9 1
let lower_output = onoise_total
print lower_output

* capacitance at vin, both comparators, at 1 MHz
ac lin 1 1e6 1e6
let vin_cap = imag((v(src_in) - v(vin)) / 1e4 / v(vin)) / (2 * pi * 1e6)
print vin_cap
.endc

.end
