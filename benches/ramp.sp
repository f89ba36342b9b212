Bootick ramp bench on the whole circuit
.include cells/bootick.spice
.include benches/loop_harness.spice
.include benches/input_noise.spice
.include benches/stimuli/ramp.spice
.model bootick_logic d_cosim simulation="$ROOT/build/logic/bootick_cosim.so"

.control
save v(signal) v(xdut.vbot) v(change) v(direction) v(ack) v(rst_n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* ngspice cuts trtol to 1 once an A device is present; the analog part is
* plain devices, so the usual 7 is restored (the delay bench moved by 1.5 %)
set xtrtol=7
tran 5n $&end 0 10n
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
.endc
.end
