* Second simulation of the Liberty items that signoff's arcs check does not simulate
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.temp @TEMP@
.param vdd=@VDD@

* A0 toggles, the other inputs are tied low
Xdut A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X @BIAS@ VDD 0 @CELL@
@FIXTURE@
Vsupply VDD 0 {vdd}
Cload X 0 {cl}

* straight ramps, whose 20% to 80% time is 0.6 of their length; CLK falls at EDGE over
* 250 ps (150 ps from 80% to 20%), and A0 rises at 0.3 ns and falls 0.2 ns before CLK; CLK
* rises again at NEXT and A0 at SECOND, which the first run leaves past its end
.param cl=15f edge=@EDGE@ arise=0.3n next=1 second=2
Vclk CLK 0 pwl(0 0 0.1n 0 0.1833n {vdd} {edge} {vdd} {edge+250p} 0 {next} 0 {next+83.3p} {vdd})
Va0 A0 0 pwl(0 0 {arise} 0 {arise+100p} {vdd} {edge-200p} {vdd} {edge-100p} 0 {second} 0 {second+100p} {vdd})

.control
set num_threads=1

* precharge after A0 has risen and fallen, 15 fF
tran 1p @STOP@ 0 10p
meas tran xfall trig v(clk) val=@HALF@ fall=1 targ v(x) val=@HALF@ fall=1
meas tran xfallslew trig v(x) val=@HIGH@ fall=1 targ v(x) val=@LOW@ fall=1
let idraw = -i(vsupply)
meas tran qfall integ idraw from=@EDGE@ to=@STOP@
meas tran ibase avg idraw from=@QUIET@ to=@EDGE@
let efall = @VDD@*(qfall - ibase*(@STOP@ - @EDGE@))
echo "clock_fall_s = $&xfall"
echo "clock_fall_slew_s = $&xfallslew"
echo "clock_fall_j = $&efall"

* evaluation of the second of two reads of A0 on consecutive cycles, 5 fF: after the read
* above, a precharge of 1 ns plus X's fall at 5 fF, then A0 rising 0.3 ns after CLK's rise
* with a 60 ps slew; energy from SECOND to RISEEND
alterparam cl = 5f
alterparam next = @NEXT@
alterparam second = @SECOND@
reset
tran 1p @RISEEND@ 0 2p
meas tran xrise trig v(a0) val=@HALF@ rise=2 targ v(x) val=@HALF@ rise=2
let idraw = -i(vsupply)
meas tran qrise integ idraw from=@SECOND@ to=@RISEEND@
meas tran ibase avg idraw from=@BEFORE@ to=@SECOND@
let erise = @VDD@*(qrise - ibase*(@RISEEND@ - @SECOND@)) - 5e-15*@VDD@*@VDD@
echo "data_rise_s = $&xrise"
echo "data_rise_j = $&erise"
.endc
.end
