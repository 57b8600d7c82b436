ARDOM VREF source, DC transfer and static current at rest, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2
* vref_stable.py fills in the corner and the load sweep

.lib corners.lib @CORNER@
.include gate.spice
.include replica.spice
.include source.spice

VDD VDD 0 {vsupply}
XREP KBIAS VDD 0 replica

* DC transfer: the source alone with a DC load
VDDT VDDT 0 {vsupply}
XSRCT VREFT VDDT 0 source
ILOAD VREFT 0 0

* at rest: 16 gates with every input low and CLK held low, the source on a supply of its own
VDDL VDDL 0 {vsupply}
VCLKL CLKL 0 0
XSRCL VREFL VDDL 0 source
XDUTL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLKL XL KBIAS VREFL VDD 0 ardom_or16_lowswing_1 m=16

* at rest with one gate, as the specification's idle VREF row has it
XSRCO VREFO VDD 0 source
XDUTO 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLKL XO KBIAS VREFO VDD 0 ardom_or16_lowswing_1

.control
set num_threads=1
op
let supply = v(vdd)
let rest_low = -i(vddl)
echo "supply = $&supply"
echo "rest_low = $&rest_low"
let vref_low = v(vrefl)
echo "rest_vref_low = $&vref_low"
let vref_one = v(vrefo)
echo "rest_vref_one = $&vref_one"
@PROBES@
dc ILOAD 0 @IMAX@ @ISTEP@
dc ILOAD @IMAX@ 0 -@ISTEP@
set wr_singlescale
set wr_vecnames
wrdata transfer_up.txt dc1.v(vreft)
wrdata transfer_down.txt dc2.v(vreft)
echo "done = 1"
.endc

.end
