# The wordline clock buffer and the delay cell are the clock shaping, so the placer's buffer
# removal must leave them. Clock tree synthesis has to reconnect their inputs, so cts.tcl drops
# the mark first (release.tcl) and it is set again after the tree is built.
set_dont_touch [get_cells {u_wck u_clkd}]
set_dont_touch [get_nets {kbias vref}]
