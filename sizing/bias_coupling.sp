ARDOM low-swing OR16, KBIAS and VREF kicked by 16 busy gates on one keeper bias cell, extracted, tt
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2, as ngspice -b ../../sizing/bias_coupling.sp from build/bias_coupling

.lib corners.lib tt
.include ../build/extracted/ardom_or16_lowswing_1.spice
.include ../build/extracted/ardom_keeper_bias.spice

* The default tolerances let VREF creep by about 0.2 mV a cycle.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18

* levels from the busy run, set by the control section
.param pass=1 kbias_low=1.0 kbias_high=1.3 vref_low=1.0

Vdd vdd 0 {vsupply}

* bias cell, gate under test and 15 more gates
Xbias kbias vref vdd 0 ardom_keeper_bias
Xdut a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk x kbias vref vdd 0 ardom_or16_lowswing_1
Xothers a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk x_others kbias vref vdd 0 ardom_or16_lowswing_1 m=15
Cx x 0 5f
Cothers x_others 0 75f

.if (pass == 1)

* every gate reads A0 in every cycle
Vclk clk 0 pulse(0 {vsupply} 0 50p 50p 950p 2n)
Va0 a0 0 pulse(0 {vsupply} 200p 50p 50p 750p 2n)

.else

* precharge, KBIAS driven, VREF held
Vclk clk 0 0
Va0 a0 0 0
Vkbias kbias 0 dc {kbias_low} ac 1
Vvref vref 0 {vref_low}

* MK1 alone, as X20 of the extracted gate, K held at 0.9 V
Vk_low k_low 0 0.9
Vk_high k_high 0 0.9
Vgate_low gate_low 0 {kbias_low}
Vgate_high gate_high 0 {kbias_high}
Xmk1_low k_low gate_low vdd vdd sg13_lv_pmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
Xmk1_high k_high gate_high vdd vdd sg13_lv_pmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0

.endif

.control
set num_threads=1

* busy run, cycle 39 from 78 to 80 ns
save v(vdd) v(kbias) v(vref)
tran 2p 80n
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran kbias_top max v(kbias) from=78n to=80n
meas tran vref_top max v(vref) from=78n to=80n
meas tran kbias_before find v(kbias) at=77.98n
meas tran vref_before find v(vref) at=77.98n

* steps across the CLK rise
* From 20 ps before CLK starts to rise to 150 ps into the cycle, after the
* ramp has ended and before A0 rises at 200 ps.
meas tran kbias_clk find v(kbias) at=78.15n
meas tran vref_clk find v(vref) at=78.15n
let kbias_step_clk = 1e3*(kbias_clk - kbias_before)
let vref_step_clk = 1e3*(vref_clk - vref_before)

* steps across the X rise
* From 330 ps into the cycle, with X of the gate under test at about 7% of VDD,
* to 950 ps, just before CLK falls. Both nodes already climb with X, so an
* earlier start adds to the step (at 310 ps, X at 0 V, about 5 mV on KBIAS and
* 20 mV on VREF).
meas tran kbias_xstart find v(kbias) at=78.33n
meas tran vref_xstart find v(vref) at=78.33n
meas tran kbias_xend find v(kbias) at=78.95n
meas tran vref_xend find v(vref) at=78.95n
let kbias_step_x = 1e3*(kbias_xend - kbias_xstart)
let vref_step_x = 1e3*(vref_xend - vref_xstart)

echo "kbias_top_V = $&kbias_top"
echo "vref_top_V = $&vref_top"
echo "kbias_before_V = $&kbias_before"
echo "vref_before_V = $&vref_before"
echo "kbias_step_clk_mV = $&kbias_step_clk"
echo "kbias_step_x_mV = $&kbias_step_x"
echo "vref_step_x_mV = $&vref_step_x"
echo "vref_step_clk_mV = $&vref_step_clk"
set kbias_top = "$&kbias_top"
set kbias_before = "$&kbias_before"
set vref_before = "$&vref_before"

* KBIAS capacitance and MK1 current
* The capacitance is taken in the precharge, at the levels the CLK rise starts from.
alterparam pass = 2
alterparam kbias_low = $kbias_before
alterparam kbias_high = $kbias_top
alterparam vref_low = $vref_before
reset
save i(vk_low) i(vk_high) i(vkbias)
op
let mk1_low = 1e12*i(vk_low)
let mk1_high = 1e12*i(vk_high)
echo "mk1_low_pA = $&mk1_low"
echo "mk1_high_pA = $&mk1_high"
ac lin 1 100meg 100meg
let kbias_cap = -1e15*imag(i(vkbias))/(2*pi*1e8)

* CLK wire to KBIAS, Cw121 of the extracted gate
let predicted = 1e3*16*0.690*$supply/kbias_cap

echo "kbias_cap_fF = $&kbias_cap"
echo "kbias_step_predicted_mV = $&predicted"
.endc

.end
