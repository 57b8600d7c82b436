ARDOM diode OR16, an evaluation with every input low straight after a late read

* supply, clock and the read of A0, falling with CLK
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vread in_read 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)

Xdiode in_read 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_diode vdd 0 ardom_or16_diode_1
Cdiode out_diode 0 5f

.control
set num_threads=1
tran 5p 4.2n
let supply = v(vdd)[0]
let high = 0.9 * supply
let low = 0.1 * supply

* precharge before the read and before the idle evaluation
meas tran dread find v(xdiode.d) at=1n
meas tran xread find v(out_diode) at=1n
meas tran didle find v(xdiode.d) at=3n
meas tran xidle find v(out_diode) at=3n

* X and D over the idle evaluation
meas tran xtop max v(out_diode) from=3n to=4n
meas tran dlow min v(xdiode.d) from=3n to=4n
let late_x = 1000 * xtop
let late_dloss = 1000 * (supply - dlow)
if dread gt high and xread lt low and didle gt high and xidle lt low
  echo "diode_late_x_mV = $&late_x"
  echo "diode_late_dloss_mV = $&late_dloss"
end
rusage all
.endc
.end
