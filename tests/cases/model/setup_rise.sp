* Second simulation of the rise setup of A0 against the falling CLK
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@

Xdut A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X VDD 0 @CELL@
Vsupply VDD 0 {vdd}
Cload X 0 5f

* CLK's 50% fall lies at 2.0 ns; A0's ramps are 100 ps long (60 ps from 20% to 80%)
Vclk CLK 0 pwl(0 0 0.2n 0 0.2833n {vdd} 1.9583n {vdd} 2.0417n 0)
Va0 A0 0 pwl(0 0 {@RISE@-50p} 0 {@RISE@+50p} {vdd} {@FALL@-50p} {vdd} {@FALL@+50p} 0)

.control
set num_threads=1
tran 1p 3n 0 5p
meas tran xmax max v(x) from=0.3n to=3n

echo "xmax = $&xmax"

.endc
.end
