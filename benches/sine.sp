Bootick sine bench: one period of a full-scale 5 kHz sine on the whole circuit
.include cells/bootick.spice
.include benches/loop_harness.spice
.include benches/input_noise.spice
.model bootick_logic d_cosim simulation="$ROOT/build/logic/bootick_cosim.so"

* 62.5 LSB about T(64), so each peak lies half an LSB from the nearest trip
.param center={vrefl_level + 64*lsb} amplitude={62.5*lsb} frequency=5k
.param tbegin=3u tperiod={1/frequency}
vsignal signal 0 sin({center} {amplitude} {frequency} {tbegin})
vack_select ack_select_unit 0 0

* rst_n high for the first instant, then low for 2 us from the operating point
vreset reset_source 0 pwl(0 {vddd} 5n {vddd} 6n 0 2u 0 2.001u {vddd})
rreset reset_source rst_n 100

* the window closes a quarter LSB of slope before the sine returns to T(64),
* midway between two crossings
.csparam begin={tbegin}
.csparam end={tbegin + tperiod - 0.25u}
.csparam stop={tbegin + tperiod + 0.5u}
.csparam code=64

.control
save v(signal) v(xdut.vbot) v(change) v(direction) v(ack) v(rst_n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) v(vdda)
* ngspice cuts trtol to 1 once an A device is present; the analog part is
* plain devices, so the usual 7 is restored (the delay bench moved by 1.5 %)
set xtrtol=7
tran 5n $&stop 0 20n
meas tran supply_current avg i(vdda) from=$&begin to=$&end
meas tran supply_voltage avg v(vdda) from=$&begin to=$&end
let p_analog = -supply_current * supply_voltage * 1e6
echo "p_analog_uw = $&p_analog"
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
