# the first delay cell loads the token net, and the tree builder must be
# free to move it onto a leaf; keep_delay.tcl locks it again after the tree
unset_dont_touch [get_cells delay_change0]
