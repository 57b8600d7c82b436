* Second simulation of the fall setup of A0 against the falling CLK
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@

Xdut A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X @BIAS@ VDD 0 @CELL@
@FIXTURE@
Vsupply VDD 0 {vdd}
Cload X 0 5f

* CLK rises at 0.1 ns, falls at CLKFALL and rises again at NEXT for an evaluation with every
* input low, each ramp 83.3 ps; A0's ramps are 100 ps long, centred on RISE and FALL
Vclk CLK 0 pwl(0 0 0.1n 0 0.1833n {vdd} @CLKFALL@ {vdd} {@CLKFALL@+83.3p} 0 @NEXT@ 0 {@NEXT@+83.3p} {vdd})
Va0 A0 0 pwl(0 0 {@RISE@-50p} 0 {@RISE@+50p} {vdd} {@FALL@-50p} {vdd} {@FALL@+50p} 0)

.control
set num_threads=1
tran 1p @STOP@ 0 5p
meas tran xfall trig v(clk) val=@HALF@ fall=1 targ v(x) val=@HALF@ fall=1
meas tran dmin min v(xdut.d) from=@CHECK@ to=@STOP@
echo "xfall_s = $&xfall"
echo "dmin = $&dmin"
.endc
.end
