unset_dont_touch [get_cells {u_clkb u_clkd0 u_clkd}]
