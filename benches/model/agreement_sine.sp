Bootick agreement bench: one sine period on the whole circuit, from the input file that the model reads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/bootick.spice
.include @ROOT@/benches/loop_harness.spice
.model bootick_logic d_cosim simulation="@ROOT@/build/logic/bootick_cosim.so"

* sensor with its seeded noise, from the file that the model reads too
asensor %vd([noisy 0]) sensor_file
.model sensor_file filesource (file="@INPUT@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 amplstep=false)
vack_select ack_select_unit 0 0

* rst_n high for the first instant, then low for 2 us from the operating point
vreset reset_source 0 pwl(0 {vddd} 0.1n {vddd} 1.1n 0 2u 0 2.001u {vddd})
rreset reset_source rst_n 100

.control
set num_threads=1
save v(noisy) v(xdut.vbot) v(change) v(direction) v(ack) v(rst_n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* ngspice cuts trtol to 1 once an A device is present; the analog part is
* plain devices, so the usual 7 is restored, as in the loop benches
set xtrtol=7
tran 5n @STOP@ 0 20n
let vsrc = v(noisy)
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
echo "wave written"
.endc
.end
