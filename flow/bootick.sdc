set token_pin [get_pins {logic_core.control.shift$*/Q}]
set fire_pin [get_pins {logic_core.control.shift$*/CLK}]
set direction_pin [get_pins {logic_core.control.direction$*/Q}]

# shift feeds its own clock back through armed and fire, and the timer cuts
# that loop at whichever gate it meets first, which can leave the shift
# register and both latches without the token; clock each at its own
# enable instead, at the token's period, since each opens once a token
create_clock -name token -period 100 $token_pin
create_clock -name fire -period 100 $fire_pin
create_clock -name direction_enable -period 100 [get_pins {logic_core.control.direction$*/GATE}]
create_clock -name start_enable -period 100 [get_pins {logic_core.control.start$*/GATE}]

# comparator and handshake inputs answer the token
set_input_delay 0 -clock token [all_inputs]
set_max_delay 10 -from [get_ports {inc dec ack ready}]

# reset is released while start holds the handshake, long before a token
set_false_path -hold -from [get_ports rst_n]

set_output_delay 0 -clock token [all_outputs]

# direction settles before fire and holds until the next re-arm, and fire
# is the request itself, so neither takes hold repair
set_false_path -hold -through $direction_pin
set_false_path -hold -through [get_nets -of_objects $fire_pin]
