ARDOM low-swing OR16 candidate, read train at a fixed VREF, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2
* lowswing_bands.py fills in the corner, VREF and the input train

.lib corners.lib @CORNER@
.include gate.spice
.include replica.spice
.option method=gear

* 16 gates reading every cycle, as one instance with 5 fF each on X
XDUT A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLK X KBIAS VREF VDD VSS ardom_or16_lowswing_1 m=16
CX X VSS 80f

* KBIAS from the drawn bias cell's replica; VREF ideal
XREP KBIAS VDD VSS replica
VREF VREF 0 @VREF@

* supplies and clock, CLK low until 1 ns
VDD VDD 0 {vsupply}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vsupply} 1n 50p 50p 0.95n 2n)

* A0 rises 200 ps into each read and falls with CLK
VA0 A0 0 PWL(@INPUT@)

.control
set num_threads=1
tran 1p @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata train.txt v(vdd) v(clk) v(a0) v(x) v(xdut.d) v(xdut.e) v(xdut.f) v(kbias) i(vref)
let points = length(time)
echo "points = $&points"
.endc

.end
