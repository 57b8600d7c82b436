ARDOM VREF source, start-up from power-up and from 0 V with 16 gates reading, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2
* vref_stable.py fills in the corner and the stop time

.lib corners.lib @CORNER@
.include gate.spice
.include replica.spice
.include source.spice
.option method=gear

VDD VDD 0 {vsupply}
VCLK CLK 0 PULSE(0 {vsupply} 1n 50p 50p 0.95n 2n)
VA0 A0 0 PULSE(0 {vsupply} 1.2n 50p 50p 0.75n 2n)
XREP KBIAS VDD 0 replica

* from power-up: the operating point with CLK low
XSRCP VREFP VDD 0 source
XDUTP A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK XP KBIAS VREFP VDD 0 ardom_or16_lowswing_1 m=16
CXP XP 0 80f

* from VREF at 0 V with the clock running
XSRCZ VREFZ VDD 0 source
XDUTZ A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK XZ KBIAS VREFZ VDD 0 ardom_or16_lowswing_1 m=16
CXZ XZ 0 80f
.ic v(vrefz)=0

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefz) v(xp) v(xz) v(clk)
tran 10p @STOP@ 0 10p
let supply = v(vdd)[0]
let window = 4 * @PERIOD@
let stop = @STOP@
meas tran power_avg avg v(vrefp) from=@LAST@ to=@STOP@
meas tran power_min min v(vrefp) from=@LAST@ to=@STOP@
meas tran power_max max v(vrefp) from=@LAST@ to=@STOP@
meas tran power_before avg v(vrefp) from=@BEFORE@ to=@LAST@
meas tran power_x max v(xp) from=@READ@ to=@STOP@
meas tran zero_avg avg v(vrefz) from=@LAST@ to=@STOP@
meas tran zero_min min v(vrefz) from=@LAST@ to=@STOP@
meas tran zero_max max v(vrefz) from=@LAST@ to=@STOP@
meas tran zero_before avg v(vrefz) from=@BEFORE@ to=@LAST@
meas tran zero_x max v(xz) from=@READ@ to=@STOP@
echo "supply = $&supply"
echo "power_avg = $&power_avg"
echo "power_min = $&power_min"
echo "power_max = $&power_max"
echo "power_before = $&power_before"
echo "power_x = $&power_x"
echo "zero_avg = $&zero_avg"
echo "zero_min = $&zero_min"
echo "zero_max = $&zero_max"
echo "zero_before = $&zero_before"
echo "zero_x = $&zero_x"
set wr_singlescale
set wr_vecnames
linearize v(vrefp) v(vrefz)
wrdata startup.txt v(vrefp) v(vrefz)
.endc

.end
