ARDOM diode-footed domino OR16, starting sizing, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2

* corner: tt, ss or ff_hot
.lib corners.lib tt

* sizing, widths per finger
.param wnet=0.64u lnet=0.13u
.param wdio=0.74u ndio=1 wmir=0.74u nmir=2 wfoot=0.74u nfoot=3
.param wsd=0.30u wcp=0.40u wcn=0.30u
.param wpre=0.30u lpre=0.13u
.param wkeep=0.30u lkeep=0.9u
.param wop=1.12u nop=1 lop=0.13u won=0.30u

* stimulus, changed by the control section
.param tclk=1n thigh=1n period=2n period0=2n
.param amp0=vsupply amp=0 tdin=200p tedge=50p twidth='thigh-tdin'

* gate
XMPRE D CLK VDD VDD sg13_lv_pmos w={wpre} l={lpre} ng=1
XMN0 D A0 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN1 D A1 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN2 D A2 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN3 D A3 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN4 D A4 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN5 D A5 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN6 D A6 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN7 D A7 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN8 D A8 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN9 D A9 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN10 D A10 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN11 D A11 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN12 D A12 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN13 D A13 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN14 D A14 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN15 D A15 S VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMDIODE S S F VSS sg13_lv_nmos w={ndio*wdio} l=0.13u ng={ndio}
XMMIR D S F VSS sg13_lv_nmos w={nmir*wmir} l=0.13u ng={nmir}
XMFOOT F CLK VSS VSS sg13_lv_nmos w={nfoot*wfoot} l=0.13u ng={nfoot}
XMSD S CLKB F VSS sg13_lv_nmos w={wsd} l=0.13u ng=1
XMCP CLKB CLK VDD VDD sg13_lv_pmos w={wcp} l=0.13u ng=1
XMCN CLKB CLK VSS VSS sg13_lv_nmos w={wcn} l=0.13u ng=1
XMKEEP D X VDD VDD sg13_lv_pmos w={wkeep} l={lkeep} ng=1
XMOP X D VDD VDD sg13_lv_pmos w={nop*wop} l={lop} ng={nop}
XMON X D VSS VSS sg13_lv_nmos w={won} l=0.13u ng=1
CX X VSS 5f

* supplies
VDD VDD 0 {vsupply}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vsupply} {tclk} 50p 50p {thigh} {period})

* inputs, A0 alone for delay, energy and the late read
VA0 A0 0 PULSE(0 {amp0} {tclk+tdin} {tedge} {tedge} {twidth} {period0})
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
set vmid = "$&vhalf"
meas tran d_pre find v(d) at=0.95n
meas tran x_pre find v(x) at=0.95n
meas tran d_rec find v(d) at=2.95n
meas tran x_rec find v(x) at=2.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup) | (d_rec < 0.9*$vsup) | (x_rec > 0.1*$vsup)
  echo "precharge check failed: delay and energy"
  set bad = 1
end

* A sizing whose keeper wins never lifts X, and prints none for the delay.
set tpd_ps = "none"
meas tran x_read max v(x) from=1n to=2.1n
if x_read > $vmid
  meas tran tpd trig v(a0) val=$vmid rise=1 targ v(x) val=$vmid rise=1
  let tpd_ps = tpd*1e12
  set tpd_ps = "$&tpd_ps"
end

* The clock's share is its rising-edge charge times VDD. The window closes
* as A0 starts to rise, so that coupling back from D is left out.
let p_vdd = -v(vdd)*i(vdd)
let i_clk = -i(vclk)
meas tran e_vdd integ p_vdd from=3n to=5n
meas tran q_clk integ i_clk from=3n to=3.2n
let eval_fj = (e_vdd + q_clk*$vsup)*1e15
set eval_fj = "$&eval_fj"

* late read, then a precharge and an evaluation with every input low
* A0 falls on the same ramp as CLK, the latest the input rule allows, and
* leaves its charge on S for the next evaluation to read.
alterparam period0 = 100n
reset
tran 1p 4.1n
meas tran d_pre find v(d) at=0.95n
meas tran x_pre find v(x) at=0.95n
meas tran d_rec find v(d) at=2.95n
meas tran x_rec find v(x) at=2.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup) | (d_rec < 0.9*$vsup) | (x_rec > 0.1*$vsup)
  echo "precharge check failed: late read"
  set bad = 1
end
meas tran x_late max v(x) from=3.025n to=4.075n
meas tran d_late min v(d) from=3.025n to=4.075n
let late_x_mv = x_late*1e3
set late_x_mv = "$&late_x_mv"
let late_d_mv = d_late*1e3
set late_d_mv = "$&late_d_mv"

* delay with CLK high for 10 ns, for sizings slower than the 1 ns phase
alterparam thigh = 10n
alterparam period = 20n
alterparam period0 = 20n
reset
tran 1p 11n 0 2p
meas tran d_pre find v(d) at=0.95n
meas tran x_pre find v(x) at=0.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup)
  echo "precharge check failed: held delay"
  set bad = 1
end
set held_ps = "none"
meas tran x_read max v(x) from=1n to=11n
if x_read > $vmid
  meas tran tpd trig v(a0) val=$vmid rise=1 targ v(x) val=$vmid rise=1
  let held_ps = tpd*1e12
  set held_ps = "$&held_ps"
end

* hold, CLK high for 100 ns
alterparam amp0 = 0
alterparam period0 = 2n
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

* With CLK held high, S keeps the charge it took in precharge and drains
* only through the diode, so the mirror leaks more for tens of us at tt
* (a 2 us run reads about three times the settled figure). Both states run
* 400 us and the last 100 us is taken, with a 200 ns step that averages as
* a 20 ns step does. The drift compares it with the 100 us before.

* standby, CLK held high
alterparam thigh = 1
alterparam period = 2
reset
tran 10p 400u 0 200n
meas tran d_end find v(d) at=400u
meas tran x_end find v(x) at=400u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharged state lost: standby, CLK high"
  set bad = 1
end
let i_vdd = -i(vdd)
meas tran i_before avg i_vdd from=200u to=300u
meas tran i_high avg i_vdd from=300u to=400u
let high_nw = $vsup*i_high*1e9
set high_nw = "$&high_nw"
let drift_pct = 100*(i_before - i_high)/i_high
set drift_pct = "$&drift_pct"

* standby, CLK held low
alterparam tclk = 1
reset
tran 10p 400u 0 200n
meas tran d_end find v(d) at=400u
meas tran x_end find v(x) at=400u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharge check failed: standby, CLK low"
  set bad = 1
end
let i_vdd = -i(vdd)
meas tran i_low avg i_vdd from=300u to=400u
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
echo "diode_tpd_ps = $tpd_ps"
echo "diode_tpd_held_ps = $held_ps"
echo "diode_eval_fJ = $eval_fj"
echo "diode_standby_nW = $standby_nw"
echo "diode_standby_high_nW = $high_nw"
echo "diode_standby_low_nW = $low_nw"
echo "diode_standby_drift_pct = $drift_pct"
echo "diode_una_mV = $una_mv"
echo "diode_droop_mV = $droop_mv"
echo "diode_late_read_x_mV = $late_x_mv"
echo "diode_late_read_d_min_mV = $late_d_mv"
echo "diode_checks_failed = $bad"
.endc

.end
