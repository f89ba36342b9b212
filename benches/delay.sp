Bootick delay bench: 2 mV overdrive steps on the whole circuit
.include cells/bootick.spice
.include benches/loop_harness.spice
.include benches/stimuli/delay.spice
.model bootick_logic d_cosim simulation="$ROOT/build/logic/bootick_cosim.so"

.control
save v(signal) v(xdut.vbot) v(change) v(direction)
* ngspice cuts trtol to 1 once an A device is present; the analog part is
* plain devices, so the usual 7 is restored (the delay bench moved by 1.5 %)
set xtrtol=7
tran 1n $&end 0 2n
let vsrc = v(signal)
let vbot = v(xdut.vbot)
let change = v(change)
let direction = v(direction)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vsrc vbot change direction
echo "vrefl $&vrefl" > bench.txt
echo "vddd $&vddd_level" >> bench.txt
echo "begin $&begin" >> bench.txt
echo "end $&end" >> bench.txt
echo "code $&code" >> bench.txt
.endc
.end
