* Second simulation of the rise setup of A0 against the falling CLK
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@

Xdut A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X @BIAS@ VDD 0 @CELL@
@FIXTURE@
Vsupply VDD 0 {vdd}
Cload X 0 5f

* CLK rises at 0.1 ns and falls at CLKFALL, each ramp 83.3 ps (50 ps from 20% to 80%);
* A0's ramps are 100 ps long (60 ps), centred on RISE and FALL
Vclk CLK 0 pwl(0 0 0.1n 0 0.1833n {vdd} @CLKFALL@ {vdd} {@CLKFALL@+83.3p} 0)
Va0 A0 0 pwl(0 0 {@RISE@-50p} 0 {@RISE@+50p} {vdd} {@FALL@-50p} {vdd} {@FALL@+50p} 0)

.control
set num_threads=1
tran 1p @STOP@ 0 5p
meas tran xmax max v(x) from=0.2n to=@STOP@
echo "xmax = $&xmax"
.endc
.end
