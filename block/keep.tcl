# The clock shaping's buffer and delay cell must outlive the placer's buffer removal. Clock tree
# synthesis has to reconnect their inputs, so the mark is dropped before it (release.tcl) and set
# again after the tree is built.
set_dont_touch [get_cells {u_clkb u_clkd0 u_clkd}]
set_dont_touch [get_nets {kbias vref}]
