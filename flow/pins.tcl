# Pins on the top and bottom edges only. On the left and right edges the
# horizontal pins run into the Metal1-to-TopMetal1 via stacks of the power
# ring, which costs the detailed router a dozen extra passes.
set_io_pin_constraint -region top:* -pin_names {csb web a[*] d[*] q[*]}
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n req we addr[*] wdata[*] rdata[*] rvalid bist_*}
