bootick dac linearity over all codes, guard and tap settling
.include cells/comparator_core.spice
.include cells/comparator.spice
.include cells/bias.spice

* tap levels must be good to a few microvolts, so reltol is tightened from its default
.option reltol=1e-4
.param slot=1u edge=1n
.csparam slot={slot}
.csparam edge={edge}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}

* references
vrefh_source refh 0 0.6
rrefh refh vrefh 5
vrefl_source refl 0 0.2
rrefl refl vrefl 5

* select drivers
xbm0 am0 0 0 vddd vddd msb0 sky130_fd_sc_hd__buf_2
xbm1 am1 0 0 vddd vddd msb1 sky130_fd_sc_hd__buf_2
xbm2 am2 0 0 vddd vddd msb2 sky130_fd_sc_hd__buf_2
xbm3 am3 0 0 vddd vddd msb3 sky130_fd_sc_hd__buf_2
xbm4 am4 0 0 vddd vddd msb4 sky130_fd_sc_hd__buf_2
xbm5 am5 0 0 vddd vddd msb5 sky130_fd_sc_hd__buf_2
xbm6 am6 0 0 vddd vddd msb6 sky130_fd_sc_hd__buf_2
xbm7 am7 0 0 vddd vddd msb7 sky130_fd_sc_hd__buf_2
xbl0 al0 0 0 vddd vddd lsb0 sky130_fd_sc_hd__buf_2
xbl1 al1 0 0 vddd vddd lsb1 sky130_fd_sc_hd__buf_2
xbl2 al2 0 0 vddd vddd lsb2 sky130_fd_sc_hd__buf_2
xbl3 al3 0 0 vddd vddd lsb3 sky130_fd_sc_hd__buf_2
xbl4 al4 0 0 vddd vddd lsb4 sky130_fd_sc_hd__buf_2
xbl5 al5 0 0 vddd vddd lsb5 sky130_fd_sc_hd__buf_2
xbl6 al6 0 0 vddd vddd lsb6 sky130_fd_sc_hd__buf_2
xbl7 al7 0 0 vddd vddd lsb7 sky130_fd_sc_hd__buf_2
xbl8 al8 0 0 vddd vddd lsb8 sky130_fd_sc_hd__buf_2
xbl9 al9 0 0 vddd vddd lsb9 sky130_fd_sc_hd__buf_2
xbl10 al10 0 0 vddd vddd lsb10 sky130_fd_sc_hd__buf_2
xbl11 al11 0 0 vddd vddd lsb11 sky130_fd_sc_hd__buf_2
xbl12 al12 0 0 vddd vddd lsb12 sky130_fd_sc_hd__buf_2
xbl13 al13 0 0 vddd vddd lsb13 sky130_fd_sc_hd__buf_2
xbl14 al14 0 0 vddd vddd lsb14 sky130_fd_sc_hd__buf_2
xbl15 al15 0 0 vddd vddd lsb15 sky130_fd_sc_hd__buf_2

* codes 72, 71, 80, 79, 71, 72, 79 and 80, code 0 for two slots, then 1 to 127, one slot each
* the opening codes come from a second source in series with msb0, msb4, msb5, lsb0, lsb7, lsb8 and lsb15
vam0 am0 xm0 pulse(0 {vddd} {9*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam1 am1 0 pulse(0 {vddd} {25*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam2 am2 0 pulse(0 {vddd} {41*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam3 am3 0 pulse(0 {vddd} {57*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam4 am4 xm4 pulse(0 {vddd} {73*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam5 am5 xm5 pulse(0 {vddd} {89*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam6 am6 0 pulse(0 {vddd} {105*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam7 am7 0 pulse(0 {vddd} {121*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vxm0 xm0 0 pwl(0 0 {8*slot} 0 {8*slot+edge} {vddd} {9*slot} {vddd} {9*slot+edge} 0)
vxm4 xm4 0 pwl(0 {vddd} {2*slot} {vddd} {2*slot+edge} 0 {3*slot} 0 {3*slot+edge} {vddd} {7*slot} {vddd} {7*slot+edge} 0)
vxm5 xm5 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vddd} {3*slot} {vddd} {3*slot+edge} 0 {7*slot} 0 {7*slot+edge} {vddd} {8*slot} {vddd} {8*slot+edge} 0)
val0 al0 xl0 pulse(0 {vddd} {9*slot} {edge} {edge} {slot-edge} {16*slot})
val1 al1 0 pulse(0 {vddd} {10*slot} {edge} {edge} {slot-edge} {16*slot})
val2 al2 0 pulse(0 {vddd} {11*slot} {edge} {edge} {slot-edge} {16*slot})
val3 al3 0 pulse(0 {vddd} {12*slot} {edge} {edge} {slot-edge} {16*slot})
val4 al4 0 pulse(0 {vddd} {13*slot} {edge} {edge} {slot-edge} {16*slot})
val5 al5 0 pulse(0 {vddd} {14*slot} {edge} {edge} {slot-edge} {16*slot})
val6 al6 0 pulse(0 {vddd} {15*slot} {edge} {edge} {slot-edge} {16*slot})
val7 al7 xl7 pulse(0 {vddd} {16*slot} {edge} {edge} {slot-edge} {16*slot})
val8 al8 xl8 pulse(0 {vddd} {17*slot} {edge} {edge} {slot-edge} {16*slot})
val9 al9 0 pulse(0 {vddd} {18*slot} {edge} {edge} {slot-edge} {16*slot})
val10 al10 0 pulse(0 {vddd} {19*slot} {edge} {edge} {slot-edge} {16*slot})
val11 al11 0 pulse(0 {vddd} {20*slot} {edge} {edge} {slot-edge} {16*slot})
val12 al12 0 pulse(0 {vddd} {21*slot} {edge} {edge} {slot-edge} {16*slot})
val13 al13 0 pulse(0 {vddd} {22*slot} {edge} {edge} {slot-edge} {16*slot})
val14 al14 0 pulse(0 {vddd} {23*slot} {edge} {edge} {slot-edge} {16*slot})
val15 al15 xl15 pulse(0 {vddd} {24*slot} {edge} {edge} {slot-edge} {16*slot})
vxl0 xl0 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {vddd} {3*slot} {vddd} {3*slot+edge} 0 {7*slot} 0 {7*slot+edge} {vddd} {9*slot} {vddd} {9*slot+edge} 0)
vxl7 xl7 0 pwl(0 0 {1*slot} 0 {1*slot+edge} {vddd} {2*slot} {vddd} {2*slot+edge} 0 {4*slot} 0 {4*slot+edge} {vddd} {5*slot} {vddd} {5*slot+edge} 0)
vxl8 xl8 0 pwl(0 {vddd} {1*slot} {vddd} {1*slot+edge} 0 {5*slot} 0 {5*slot+edge} {vddd} {6*slot} {vddd} {6*slot+edge} 0)
vxl15 xl15 0 pwl(0 0 {3*slot} 0 {3*slot+edge} {vddd} {4*slot} {vddd} {4*slot+edge} 0 {6*slot} 0 {6*slot+edge} {vddd} {7*slot} {vddd} {7*slot+edge} 0)

* tap loads: both comparators with their bias bank
* each timed move has the input on its new vbot, as after a token, and the sweep keeps it half an lsb off every level
ibias vbench ibias 1u
vinput input_source 0 pwl(0 0.421875 {2*slot} 0.421875 {2*slot+edge} 0.446875 {4*slot} 0.446875 {4*slot+edge} 0.425
+ {6*slot} 0.425 {6*slot+edge} 0.45 {8*slot} 0.45 {8*slot+edge} 0.4265625)
rinput input_source vin 10k
vstart start_in 0 0
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2
xcore vin vtop vguard start inc dec ibias vbp_holdoff vdda 0 comparator_core
xload_inc inc 0 0 vddd vddd inc_load sky130_fd_sc_hd__inv_1
xload_dec dec 0 0 vddd vddd dec_load sky130_fd_sc_hd__inv_1

* string
xdac vrefh vrefl vtop vbot vguard msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 0 dac

.control
save v(vtop) v(vbot) v(vguard) i(vrefh_source)
let stop = 137*slot
tran 1n $&stop 0 10n
let index = vector(length(time))
let lsb = 3.125m

* reference current
let iref_ua = -i(vrefh_source)[length(time) - 1]*1e6
print iref_ua

* tap levels at the end of each slot
let vbots = vector(128)
let vtops = vector(128)
let vguards = vector(128)
let code = 0
repeat 128
  let sample = vecmax(index*(time le (10 + code)*slot - 50n))
  let vbots[code] = v(vbot)[sample]
  let vtops[code] = v(vtop)[sample]
  let vguards[code] = v(vguard)[sample]
  let code = code + 1
end

* settling after 72 to 71, 80 to 79, 71 to 72 and 79 to 80
let starts = vector(4)
let starts[0] = slot
let starts[1] = 3*slot
let starts[2] = 5*slot
let starts[3] = 7*slot
let moves = 0*vector(4)
let event = 0
repeat 4
  let edge50 = starts[event] + edge/2
  let final = vecmax(index*(time le starts[event] + slot - 50n))
  let window = (time ge edge50)*(index lt final)
  foreach tap vtop vguard
    let error = abs(v($tap) - v($tap)[final])
    let last = vecmax(index*window*(error gt lsb/2))
    if last eq 0
      echo "Error: $tap never left half an lsb of its final value after the edge at $&edge50 s"
    else
      let fraction = (error[last] - lsb/2)/(error[last] - error[last + 1])
      let moment = time[last] + fraction*(time[last + 1] - time[last]) - edge50
      if moment gt moves[event]
        let moves[event] = moment
      end
    end
  end
  let event = event + 1
end
let settle_mid_down_ns = moves[0]*1e9
let settle_boundary_down_ns = moves[1]*1e9
let settle_mid_up_ns = moves[2]*1e9
let settle_boundary_up_ns = moves[3]*1e9
let settle_ns = vecmax(moves)*1e9
print settle_mid_down_ns settle_boundary_down_ns settle_mid_up_ns settle_boundary_up_ns
print settle_ns

* taps.txt, one line per code
set sweep = $curplot
setplot new
let code = vector(128)
let vbot = {$sweep}.vbots
let vtop = {$sweep}.vtops
let vguard = {$sweep}.vguards
set wr_singlescale
wrdata taps.txt vbot vtop vguard
.endc

.end
