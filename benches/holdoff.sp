* holdoff timer testbench

* supplies
vtimer vdda 0 {vdd}
vbias vddb 0 {vdd}
vlogic vddd 0 {vddd}

* bias stand-in
ibias vbp 0 0.5u
xdiode vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start requests
* four fixed cycles of 600 ns high and 200 ns low, then a handshake cycle, then a fixed one
vfixed fixed 0 pwl(0 0 200n 0 201n {vddd} 800n {vddd} 801n 0
+ 1000n 0 1001n {vddd} 1600n {vddd} 1601n 0
+ 1800n 0 1801n {vddd} 2400n {vddd} 2401n 0
+ 2600n 0 2601n {vddd} 3200n {vddd} 3201n 0
+ 3925n 0 3926n {vddd} 4525n {vddd} 4526n 0)
vhandshake handshake 0 pwl(0 0 3400n 0 3401n {vddd} 3800n {vddd} 3801n 0)

* controller stand-in
* the handshake request drops as soon as ready is seen, and is held low until the next request
xdone ready_n done_n vssd vssd vddd vddd done sky130_fd_sc_hd__nand2_1
xdonen handshake done vssd vssd vddd vddd done_n sky130_fd_sc_hd__nand2_1
xrequest handshake done_n fixed vssd vssd vddd vddd request sky130_fd_sc_hd__a21o_1
xbuffer request vssd vssd vddd vddd start sky130_fd_sc_hd__buf_2
vground vssd 0 0

* timer and its loads
xdut start vbp ready vdda 0 holdoff
xload ready vssd vssd vddd vddd ready_n sky130_fd_sc_hd__inv_1
cstart start 0 10f $ estimated wire load, route to both comparators
cready ready 0 5f $ estimated wire load, route to the logic
cbias vbp 0 5f $ estimated wire load, route from the bias bank

* the step is capped at 0.1 ns because a coarser step let the controller's nand
* latch flip on a solver jump when the timer snaps
.tran 0.1n 4800n 0 0.1n

* holdoff per cycle
.meas tran holdoff1_s trig v(start) val={vddd/2} rise=1 targ v(ready) val={vdd/2} rise=1
.meas tran holdoff2_s trig v(start) val={vddd/2} rise=2 targ v(ready) val={vdd/2} rise=2
.meas tran holdoff3_s trig v(start) val={vddd/2} rise=3 targ v(ready) val={vdd/2} rise=3
.meas tran holdoff4_s trig v(start) val={vddd/2} rise=4 targ v(ready) val={vdd/2} rise=4
.meas tran holdoff5_s trig v(start) val={vddd/2} rise=5 targ v(ready) val={vdd/2} rise=5
.meas tran holdoff6_s trig v(start) val={vddd/2} rise=6 targ v(ready) val={vdd/2} rise=6

* reset per cycle
.meas tran reset1_s trig v(start) val={vddd/2} fall=1 targ v(ready) val={vdd/2} fall=1
.meas tran reset2_s trig v(start) val={vddd/2} fall=2 targ v(ready) val={vdd/2} fall=2
.meas tran reset3_s trig v(start) val={vddd/2} fall=3 targ v(ready) val={vdd/2} fall=3
.meas tran reset4_s trig v(start) val={vddd/2} fall=4 targ v(ready) val={vdd/2} fall=4
.meas tran reset5_s trig v(start) val={vddd/2} fall=5 targ v(ready) val={vdd/2} fall=5
.meas tran reset6_s trig v(start) val={vddd/2} fall=6 targ v(ready) val={vdd/2} fall=6

* timer current over the third cycle
.meas tran supply_a avg i(vtimer) from=1800n to=2600n

* figures
.meas tran holdoff_ns param='holdoff2_s*1e9'
.meas tran spread_ns param='(max(max(max(holdoff1_s,holdoff2_s),max(holdoff3_s,holdoff4_s)),max(holdoff5_s,holdoff6_s)) - min(min(min(holdoff1_s,holdoff2_s),min(holdoff3_s,holdoff4_s)),min(holdoff5_s,holdoff6_s)))*1e9'
.meas tran reset_ns param='max(max(max(reset1_s,reset2_s),max(reset3_s,reset4_s)),max(reset5_s,reset6_s))*1e9'
.meas tran i_avg_ua param='-supply_a*1e6'

.end
