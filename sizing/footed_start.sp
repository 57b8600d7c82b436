ARDOM footed domino OR16, starting sizing, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2

* corner: tt, ss or ff_hot
.lib corners.lib tt

* sizing, widths per finger
.param wnet=0.64u lnet=0.13u nfoot=4
.param wpre=0.40u lpre=0.13u
.param wkeep=0.30u lkeep=0.225u
.param wop=0.85u nop=1 lop=0.13u won=0.40u

* stimulus, changed by the control section
.param tclk=1n thigh=1n period=2n
.param amp0=vsupply amp=0 tdin=200p tedge=50p twidth='thigh-tdin'

* gate
XMPRE D CLK VDD VDD sg13_lv_pmos w={wpre} l={lpre} ng=1
XMN0 D A0 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN1 D A1 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN2 D A2 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN3 D A3 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN4 D A4 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN5 D A5 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN6 D A6 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN7 D A7 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN8 D A8 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN9 D A9 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN10 D A10 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN11 D A11 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN12 D A12 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN13 D A13 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN14 D A14 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN15 D A15 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMFOOT F CLK VSS VSS sg13_lv_nmos w={nfoot*wnet} l=0.13u ng={nfoot}
XMKEEP D X VDD VDD sg13_lv_pmos w={wkeep} l={lkeep} ng=1
XMOP X D VDD VDD sg13_lv_pmos w={nop*wop} l={lop} ng={nop}
XMON X D VSS VSS sg13_lv_nmos w={won} l=0.13u ng=1
CX X VSS 5f

* supplies
VDD VDD 0 {vsupply}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vsupply} {tclk} 50p 50p {thigh} {period})

* inputs, A0 alone for delay and energy
VA0 A0 0 PULSE(0 {amp0} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA1 A1 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA2 A2 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA3 A3 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA4 A4 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA5 A5 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA6 A6 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA7 A7 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA8 A8 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA9 A9 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA10 A10 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA11 A11 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA12 A12 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA13 A13 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA14 A14 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})
VA15 A15 0 PULSE(0 {amp} {tclk+tdin} {tedge} {tedge} {twidth} {period})

.control
set num_threads=1
set bad = 0

* Every bench below gets new source values through alterparam and reset.
* A reset starts a new plot, so results are carried over in variables.

* delay in the first cycle, energy over the second
tran 1p 5n
meas tran vdd_level find v(vdd) at=0.5n
set vsup = "$&vdd_level"
let vhalf = 0.5*$vsup
meas tran d_pre find v(d) at=0.95n
meas tran x_pre find v(x) at=0.95n
meas tran d_rec find v(d) at=2.95n
meas tran x_rec find v(x) at=2.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup) | (d_rec < 0.9*$vsup) | (x_rec > 0.1*$vsup)
  echo "precharge check failed: delay and energy"
  set bad = 1
end
meas tran tpd trig v(a0) val=$&vhalf rise=1 targ v(x) val=$&vhalf rise=1
let tpd_ps = tpd*1e12
set tpd_ps = "$&tpd_ps"

* The CLK energy is the net integral of v*i at the pin, which is small.
let p_vdd = -v(vdd)*i(vdd)
let p_clk = -v(clk)*i(vclk)
meas tran e_vdd integ p_vdd from=3n to=5n
meas tran e_clk integ p_clk from=3n to=5n
let eval_fj = (e_vdd + e_clk)*1e15
set eval_fj = "$&eval_fj"

* hold, CLK high for 100 ns
alterparam amp0 = 0
alterparam thigh = 100n
alterparam period = 200n
reset
tran 1p 101n 0 20p
meas tran d_pre find v(d) at=0.95n
meas tran x_pre find v(x) at=0.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup)
  echo "precharge check failed: hold"
  set bad = 1
end
meas tran x_max max v(x) from=1n to=101n
let droop_mv = x_max*1e3
set droop_mv = "$&droop_mv"

* The supply current is flat from about 0.2 us on at every corner
* (checked against 10 us), so the last 0.2 us of 2 us is taken.

* standby, CLK held high
alterparam thigh = 1
alterparam period = 2
reset
tran 10p 2u 0 5n
meas tran d_end find v(d) at=2u
meas tran x_end find v(x) at=2u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharged state lost: standby, CLK high"
  set bad = 1
end
let i_vdd = -i(vdd)
meas tran i_high avg i_vdd from=1.8u to=2u
let high_nw = $vsup*i_high*1e9
set high_nw = "$&high_nw"

* standby, CLK held low
alterparam tclk = 1
reset
tran 10p 2u 0 5n
meas tran d_end find v(d) at=2u
meas tran x_end find v(x) at=2u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharge check failed: standby, CLK low"
  set bad = 1
end
let i_vdd = -i(vdd)
meas tran i_low avg i_vdd from=1.8u to=2u
let low_nw = $vsup*i_low*1e9
set low_nw = "$&low_nw"
let standby_nw = max($high_nw, low_nw)
set standby_nw = "$&standby_nw"

* UNA by bisection on the amplitude of a pulse on all inputs
* The pulse is 250 ps wide at 50% (230 ps flat, 20 ps edges). Both averages
* are taken over the evaluation phase, from the 50% points of the CLK edges.
alterparam tclk = 1n
alterparam thigh = 1n
alterparam period = 2n
alterparam tedge = 20p
alterparam twidth = 230p
set lo = 0
set hi = $vsup
repeat 8
  let mid = 0.5*($lo + $hi)
  set mid = "$&mid"
  alterparam amp0 = $mid
  alterparam amp = $mid
  reset
  tran 1p 2.1n
  meas tran d_pre find v(d) at=0.95n
  meas tran x_pre find v(x) at=0.95n
  if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup)
    echo "precharge check failed: UNA"
    set bad = 1
  end
  meas tran x_avg avg v(x) from=1.025n to=2.075n
  meas tran a_avg avg v(a0) from=1.025n to=2.075n
  if x_avg > a_avg
    set hi = $mid
  else
    set lo = $mid
  end
end
let una_mv = 500*($lo + $hi)
set una_mv = "$&una_mv"

* results
echo "footed_tpd_ps = $tpd_ps"
echo "footed_eval_fJ = $eval_fj"
echo "footed_standby_nW = $standby_nw"
echo "footed_standby_high_nW = $high_nw"
echo "footed_standby_low_nW = $low_nw"
echo "footed_una_mV = $una_mv"
echo "footed_droop_mV = $droop_mv"
echo "footed_checks_failed = $bad"
.endc

.end
