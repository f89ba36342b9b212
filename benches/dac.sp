dac linearity over all codes and tap settling

* tap levels must be good to a few microvolts, so reltol is tightened from its default
.option reltol=1e-4
.param slot=1u edge=1n
.csparam slot={slot}
.csparam edge={edge}

* references
vrefh_source refh 0 0.6
rrefh refh vrefh 2
vrefl_source refl 0 0.2
rrefl refl vrefl 2

* logic supply
vddd vddd 0 {vddd}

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

* codes 72 and 71, then 0 to 127 one slot each
* the opening pair comes from a second source in series with lsb7, lsb8 and msb4
vam0 am0 0 pulse(0 {vddd} {2*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam1 am1 0 pulse(0 {vddd} {18*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam2 am2 0 pulse(0 {vddd} {34*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam3 am3 0 pulse(0 {vddd} {50*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam4 am4 xm4 pulse(0 {vddd} {66*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam5 am5 0 pulse(0 {vddd} {82*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam6 am6 0 pulse(0 {vddd} {98*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vam7 am7 0 pulse(0 {vddd} {114*slot} {edge} {edge} {16*slot-edge} {1000*slot})
vxm4 xm4 0 pulse({vddd} 0 {2*slot} {edge} {edge} {1000*slot} {2000*slot})
val0 al0 0 pulse(0 {vddd} {2*slot} {edge} {edge} {slot-edge} {16*slot})
val1 al1 0 pulse(0 {vddd} {3*slot} {edge} {edge} {slot-edge} {16*slot})
val2 al2 0 pulse(0 {vddd} {4*slot} {edge} {edge} {slot-edge} {16*slot})
val3 al3 0 pulse(0 {vddd} {5*slot} {edge} {edge} {slot-edge} {16*slot})
val4 al4 0 pulse(0 {vddd} {6*slot} {edge} {edge} {slot-edge} {16*slot})
val5 al5 0 pulse(0 {vddd} {7*slot} {edge} {edge} {slot-edge} {16*slot})
val6 al6 0 pulse(0 {vddd} {8*slot} {edge} {edge} {slot-edge} {16*slot})
val7 al7 xl7 pulse(0 {vddd} {9*slot} {edge} {edge} {slot-edge} {16*slot})
val8 al8 xl8 pulse(0 {vddd} {10*slot} {edge} {edge} {slot-edge} {16*slot})
val9 al9 0 pulse(0 {vddd} {11*slot} {edge} {edge} {slot-edge} {16*slot})
val10 al10 0 pulse(0 {vddd} {12*slot} {edge} {edge} {slot-edge} {16*slot})
val11 al11 0 pulse(0 {vddd} {13*slot} {edge} {edge} {slot-edge} {16*slot})
val12 al12 0 pulse(0 {vddd} {14*slot} {edge} {edge} {slot-edge} {16*slot})
val13 al13 0 pulse(0 {vddd} {15*slot} {edge} {edge} {slot-edge} {16*slot})
val14 al14 0 pulse(0 {vddd} {16*slot} {edge} {edge} {slot-edge} {16*slot})
val15 al15 0 pulse(0 {vddd} {17*slot} {edge} {edge} {slot-edge} {16*slot})
vxl7 xl7 0 pulse(0 {vddd} {slot} {edge} {edge} {slot-edge} {1000*slot})
vxl8 xl8 0 pulse({vddd} 0 {slot} {edge} {edge} {1000*slot} {2000*slot})

* tap loads: both comparators with their bias bank, the input resting at T(72)
vdda vdda 0 {vdd}
ibias vdda ibias 1u
rbias_out vdda ibias 100meg
vinput input_source 0 0.425
rinput input_source vin 10k
vstart start_in 0 0
xstart start_in 0 0 vddd vddd start sky130_fd_sc_hd__buf_2
xbias ibias vbp vcas itail_upper itail_lower vdda 0 bias
xupper vin vtop start inc itail_upper vcas vbp ibias vdda 0 comparator_upper
xlower vin vbot start dec itail_lower vcas vbp ibias vdda 0 comparator_lower
xload_inc inc 0 0 vddd vddd inc_load sky130_fd_sc_hd__inv_1
xload_dec dec 0 0 vddd vddd dec_load sky130_fd_sc_hd__inv_1

* string
xdac vrefh vrefl vtop vbot msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 0 dac

.control
save v(vtop) v(vbot) i(vrefh_source)
let stop = 130*slot
tran 1n $&stop 0 100n
let index = vector(length(time))
let lsb = 3.125m

* reference current
let iref_ua = -i(vrefh_source)[length(time) - 1]*1e6
print iref_ua

* tap levels at the end of each slot
let vbots = vector(128)
let vtops = vector(128)
let code = 0
repeat 128
  let sample = vecmax(index*(time le (3 + code)*slot - 50n))
  let vbots[code] = v(vbot)[sample]
  let vtops[code] = v(vtop)[sample]
  let code = code + 1
end

* settling after 72 to 71, 71 to 72 and 79 to 80
let starts = vector(3)
let starts[0] = slot
let starts[1] = 74*slot
let starts[2] = 82*slot
let settle = 0
let event = 0
repeat 3
  let edge50 = starts[event] + edge/2
  let final = vecmax(index*(time le starts[event] + slot - 50n))
  let window = (time ge edge50)*(index lt final)
  foreach tap vbot vtop
    let error = abs(v($tap) - v($tap)[final])
    let last = vecmax(index*window*(error gt lsb/2))
    if last eq 0
      echo "Error: $tap never left half an lsb of its final value after the edge at $&edge50 s"
    else
      let fraction = (error[last] - lsb/2)/(error[last] - error[last + 1])
      let moment = time[last] + fraction*(time[last + 1] - time[last]) - edge50
      if moment gt settle
        let settle = moment
      end
    end
  end
  let event = event + 1
end
let settle_ns = settle*1e9
print settle_ns

* taps.txt, one line per code
set sweep = $curplot
setplot new
let code = vector(128)
let vbot = {$sweep}.vbots
let vtop = {$sweep}.vtops
set wr_singlescale
wrdata taps.txt vbot vtop
.endc

.end
