Bootick step bench on the whole circuit
.include cells/bootick.spice
.include benches/loop_harness.spice
.include benches/input_noise.spice
.include benches/stimuli/step.spice
.model bootick_logic d_cosim simulation="$ROOT/build/logic/bootick_cosim.so"
vack_select ack_select_unit 0 0

.control
save v(signal) v(xdut.vbot) v(change) v(direction) v(ack) v(rst_n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.start)
* ngspice cuts trtol to 1 once an A device is present; the analog part is
* plain devices, so the usual 7 is restored (the delay bench moved by 1.5 %)
set xtrtol=7
tran 5n $&stop 0 10n
let vsrc = v(signal)
let vbot = v(xdut.vbot)
let change = v(change)
let direction = v(direction)
let ack = v(ack)
let rst_n = v(rst_n)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vsrc vbot change direction ack rst_n code6 code5 code4 code3 code2 code1 code0
echo "vrefl $&vrefl" > bench.txt
echo "vddd $&vddd_level" >> bench.txt
echo "begin $&begin" >> bench.txt
echo "end $&end" >> bench.txt
echo "code $&code" >> bench.txt

* rst_n in the middle of a run of tokens
let high = vddd_level/2
let bits = (v(code6) gt high)*64 + (v(code5) gt high)*32 + (v(code4) gt high)*16 + (v(code3) gt high)*8 + (v(code2) gt high)*4 + (v(code1) gt high)*2 + (v(code0) gt high)
meas tran reset_code find bits at=$&reset_sample
meas tran reset_change_v find v(change) at=$&reset_sample
let reset_change = reset_change_v gt high
let reset_at = reset_sample - 0.5u - 1n
meas tran start_before_reset find v(xdut.start) at=$&reset_at
let reset_in_cycle = start_before_reset gt high
echo "reset_in_cycle = $&reset_in_cycle"
echo "reset_code = $&reset_code"
echo "reset_change = $&reset_change"
.endc
.end
