* Second simulation of the Liberty items that signoff's arcs check does not simulate
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@

* A0 toggles, the other inputs are tied low
Xdut A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X VDD 0 @CELL@
Vsupply VDD 0 {vdd}
Cload X 0 {cl}

* straight ramps, whose 20% to 80% time is 0.6 of their length
.param cl=15f clkramp=250p tclk=0.3n tfall=2.3n
.param arise=0.5n afall=1.8n aramp=100p
Vclk CLK 0 pwl(0 0 {tclk} 0 {tclk+83.3p} {vdd} {tfall} {vdd} {tfall+clkramp} 0)
Va0 A0 0 pwl(0 0 {arise} 0 {arise+aramp} {vdd} {afall} {vdd} {afall+aramp} 0)

.control
set num_threads=1

* precharge after A0 has risen and fallen, CLK falling with a 150 ps slew, 15 fF
tran 1p 3.5n 0 2p
meas tran xfall trig v(clk) val=@HALF@ fall=1 targ v(x) val=@HALF@ fall=1
meas tran xfallslew trig v(x) val=@HIGH@ fall=1 targ v(x) val=@LOW@ fall=1
let idraw = -i(vsupply)
meas tran qfall integ idraw from=2.3n to=3.5n
meas tran ibase avg idraw from=2.1n to=2.3n
let efall = @VDD@*(qfall - ibase*1.2e-9)
echo "clock_fall_s = $&xfall"
echo "clock_fall_slew_s = $&xfallslew"
echo "clock_fall_j = $&efall"

* evaluation, A0 rising with a 60 ps slew, 5 fF
alterparam cl = 5f
reset
tran 1p 3.5n 0 2p
meas tran xrise trig v(a0) val=@HALF@ rise=1 targ v(x) val=@HALF@ rise=1
let idraw = -i(vsupply)
meas tran qrise integ idraw from=0.5n to=1.8n
meas tran ibase avg idraw from=0.4n to=0.5n
let erise = @VDD@*(qrise - ibase*1.3e-9) - 5e-15*@VDD@*@VDD@
echo "data_rise_s = $&xrise"
echo "data_rise_j = $&erise"
.endc
.end
