unset_dont_touch [get_cells {u_wck u_clkd}]
