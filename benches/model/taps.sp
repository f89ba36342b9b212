model bench: tap levels of all 128 codes from operating points
.include @HEADER@
.include @NETLIST@

* the taps draw no current at dc, so the string runs without the comparators here;
* levels must be good to a microvolt, hence the tight tolerance
.option reltol=1e-6
.csparam logic_high={vddd}

* supplies and references
vddd vddd 0 {vddd}
vrefh_source refh 0 0.6
rrefh refh vrefh 5
vrefl_source refl 0 0.2
rrefl refl vrefl 5

* select drivers
xmsb0 msb_in0 0 0 vddd vddd msb0 sky130_fd_sc_hd__buf_2
xmsb1 msb_in1 0 0 vddd vddd msb1 sky130_fd_sc_hd__buf_2
xmsb2 msb_in2 0 0 vddd vddd msb2 sky130_fd_sc_hd__buf_2
xmsb3 msb_in3 0 0 vddd vddd msb3 sky130_fd_sc_hd__buf_2
xmsb4 msb_in4 0 0 vddd vddd msb4 sky130_fd_sc_hd__buf_2
xmsb5 msb_in5 0 0 vddd vddd msb5 sky130_fd_sc_hd__buf_2
xmsb6 msb_in6 0 0 vddd vddd msb6 sky130_fd_sc_hd__buf_2
xmsb7 msb_in7 0 0 vddd vddd msb7 sky130_fd_sc_hd__buf_2
xlsb0 lsb_in0 0 0 vddd vddd lsb0 sky130_fd_sc_hd__buf_2
xlsb1 lsb_in1 0 0 vddd vddd lsb1 sky130_fd_sc_hd__buf_2
xlsb2 lsb_in2 0 0 vddd vddd lsb2 sky130_fd_sc_hd__buf_2
xlsb3 lsb_in3 0 0 vddd vddd lsb3 sky130_fd_sc_hd__buf_2
xlsb4 lsb_in4 0 0 vddd vddd lsb4 sky130_fd_sc_hd__buf_2
xlsb5 lsb_in5 0 0 vddd vddd lsb5 sky130_fd_sc_hd__buf_2
xlsb6 lsb_in6 0 0 vddd vddd lsb6 sky130_fd_sc_hd__buf_2
xlsb7 lsb_in7 0 0 vddd vddd lsb7 sky130_fd_sc_hd__buf_2
xlsb8 lsb_in8 0 0 vddd vddd lsb8 sky130_fd_sc_hd__buf_2
xlsb9 lsb_in9 0 0 vddd vddd lsb9 sky130_fd_sc_hd__buf_2
xlsb10 lsb_in10 0 0 vddd vddd lsb10 sky130_fd_sc_hd__buf_2
xlsb11 lsb_in11 0 0 vddd vddd lsb11 sky130_fd_sc_hd__buf_2
xlsb12 lsb_in12 0 0 vddd vddd lsb12 sky130_fd_sc_hd__buf_2
xlsb13 lsb_in13 0 0 vddd vddd lsb13 sky130_fd_sc_hd__buf_2
xlsb14 lsb_in14 0 0 vddd vddd lsb14 sky130_fd_sc_hd__buf_2
xlsb15 lsb_in15 0 0 vddd vddd lsb15 sky130_fd_sc_hd__buf_2

* select levels, all low until the loop sets one of each
vmsb0 msb_in0 0 0
vmsb1 msb_in1 0 0
vmsb2 msb_in2 0 0
vmsb3 msb_in3 0 0
vmsb4 msb_in4 0 0
vmsb5 msb_in5 0 0
vmsb6 msb_in6 0 0
vmsb7 msb_in7 0 0
vlsb0 lsb_in0 0 0
vlsb1 lsb_in1 0 0
vlsb2 lsb_in2 0 0
vlsb3 lsb_in3 0 0
vlsb4 lsb_in4 0 0
vlsb5 lsb_in5 0 0
vlsb6 lsb_in6 0 0
vlsb7 lsb_in7 0 0
vlsb8 lsb_in8 0 0
vlsb9 lsb_in9 0 0
vlsb10 lsb_in10 0 0
vlsb11 lsb_in11 0 0
vlsb12 lsb_in12 0 0
vlsb13 lsb_in13 0 0
vlsb14 lsb_in14 0 0
vlsb15 lsb_in15 0 0

* string
xdac vrefh vrefl vtop vbot vguard msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3
+ lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15 0 dac

.control
let code = 0
repeat 128
  let msb = floor(code / 16)
  let lsb = code - 16 * msb
  alter vmsb$&msb dc = $&logic_high
  alter vlsb$&lsb dc = $&logic_high
  op
  let top = v(vtop)
  let bottom = v(vbot)
  let guard = v(vguard)
  print code top bottom guard
  destroy
  alter vmsb$&msb dc = 0
  alter vlsb$&lsb dc = 0
  let code = code + 1
end
.endc

.end
