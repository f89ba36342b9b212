# global connection skips dont-touch cells, so tie the token delay's
# supplies before locking it
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$} -ground
global_connect

# the token delay is built from named kit cells that repair would size,
# buffer or remove as plain buffers
set_dont_touch [get_cells {delay_change* out_change}]
set_dont_touch [get_nets {shift_late*}]
