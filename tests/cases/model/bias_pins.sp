* Second simulation of the low-swing gate's bias pin capacitances and the bias cell's standby
* The test fills in the fields marked with at signs.

.lib @MODELS@
.include "@NETLIST@"
.include "@BIASNETLIST@"
.temp @TEMP@
.param vdd=@VDD@

* two gates in precharge, every input low. In each one bias pin rises from 0 over 500 ps,
* from the operating point with it at 0, while the other pin is held at VDD.
Xkbias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 XK KBIAS VDD VDD 0 @CELL@
Xvref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 XV VDD VREF VDD 0 @CELL@
Vsupply VDD 0 {vdd}
Vkbias KBIAS 0 pwl(0 0 1n 0 1.5n {vdd})
Vvref VREF 0 pwl(0 0 1n 0 1.5n {vdd})
CloadK XK 0 5f
CloadV XV 0 5f

* the bias cell alone, unloaded, on a supply of its own
Xbias bkbias bvref BVDD 0 ardom_keeper_bias
Vbias BVDD 0 {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p 30u 0 10n
meas tran qkbias integ i(vkbias) from=1n to=3n
meas tran qvref integ i(vvref) from=1n to=3n
meas tran ibias avg i(vbias) from=25u to=30u
let kbias_ff = -1e15 * qkbias / @VDD@
let vref_ff = -1e15 * qvref / @VDD@
let bias_pw = -1e12 * @VDD@ * ibias
echo "kbias_ff = $&kbias_ff"
echo "vref_ff = $&vref_ff"
echo "bias_pw = $&bias_pw"
.endc
.end
