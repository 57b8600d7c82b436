ARDOM low-swing OR16 with its keeper bias cell, starting sizing, schematic level
* run with the kit's .spiceinit in the working folder and PDK=ihp-sg13g2

* corner: tt, ss or ff_hot
.lib corners.lib tt

* gate sizing, widths per finger
.param wnet=0.64u lnet=0.13u
.param wpre=0.40u lpre=0.13u
.param wk1=0.30u lk1=0.50u wk2=0.30u
.param wmf=0.15u lmf=1.00u wd1=0.30u wme=0.74u nme=4
.param wep=0.30u weh=0.15u leh=2.00u
.param wop=1.12u nop=1 lop=0.13u won=0.50u wd2=0.30u
.param wcp=0.40u wcn=0.30u

* bias cell sizing, widths per finger
.param nrep=16 wmir=0.30u lmir=2.50u
.param wck=1.12u lck=1.00u nck=2
.param wsrc=1.12u lsrc=0.13u nsrc=4
.param wcv=0.74u lcv=1.00u ncv=2

* stimulus and bench switches, changed by the control section
.param tclk=1n thigh=1n period=2n period0=2n
.param amp0=vsupply amp=0 tdin=200p tedge=50p twidth='thigh-tdin'
.param loadon=0 lperiod=1 rlink=1m rforce=1e15 vforce=0 rhold=1e15

* The probes VNET and VKEEP carry the network's and the keeper's current into
* D, so the keeper ratio is read without pulling the two apart at the node.
.subckt lowswing A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X KBIAS VREF VDD VSS
XMPRE D CLK VDD VDD sg13_lv_pmos w={wpre} l={lpre} ng=1
XMK1 K KBIAS VDD VDD sg13_lv_pmos w={wk1} l={lk1} ng=1
XMK2 DK X K VDD sg13_lv_pmos w={wk2} l={lnet} ng=1
VKEEP DK D 0
VNET D DN 0
XMN0 DN A0 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN1 DN A1 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN2 DN A2 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN3 DN A3 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN4 DN A4 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN5 DN A5 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN6 DN A6 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN7 DN A7 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN8 DN A8 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN9 DN A9 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN10 DN A10 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN11 DN A11 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN12 DN A12 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN13 DN A13 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN14 DN A14 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMN15 DN A15 F VSS sg13_lv_nmos w={wnet} l={lnet} ng=1
XMF F E VSS VSS sg13_lv_nmos w={wmf} l={lmf} ng=1
XMD1 F CLKB VSS VSS sg13_lv_nmos w={wd1} l={lnet} ng=1
XME E F VSS VSS sg13_lv_nmos w={nme*wme} l={lnet} ng={nme}
XMEP E CLK VREF VDD sg13_lv_pmos w={wep} l={lnet} ng=1
XMEH E X VREF VDD sg13_lv_pmos w={weh} l={leh} ng=1
XMOP X E VDD VDD sg13_lv_pmos w={nop*wop} l={lop} ng={nop}
XMON X E VSS VSS sg13_lv_nmos w={won} l={lop} ng=1
XMD2 X CLKB VSS VSS sg13_lv_nmos w={wd2} l={lnet} ng=1
XMCP CLKB CLK VDD VDD sg13_lv_pmos w={wcp} l={lnet} ng=1
XMCN CLKB CLK VSS VSS sg13_lv_nmos w={wcn} l={lnet} ng=1
.ends

.subckt bias KBIAS VREF VDD VSS
XMNR KBIAS VSS VSS VSS sg13_lv_nmos w={nrep*wnet} l={lnet} ng={nrep}
XMPR KBIAS KBIAS VDD VDD sg13_lv_pmos w={wmir} l={lmir} ng=1
XMCK VDD KBIAS VDD VDD sg13_lv_pmos w={nck*wck} l={lck} ng={nck}
XMSRC VREF VREF VDD VDD sg13_lv_pmos w={nsrc*wsrc} l={lsrc} ng={nsrc}
XMCV VSS VREF VSS VSS sg13_lv_nmos w={ncv*wcv} l={lcv} ng={ncv}
.ends

* gate under test, on supplies of its own so that its share can be read
XDUT A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X KBIAS VREFD VDDG VSS lowswing
CX X VSS 5f
VGREF VREF VREFD 0

* bias cell, tied to the gates' VREF through RLINK or replaced there by VFORCE
XBIAS KBIAS VREFB VDDB VSS bias
VBREF VREFB VREFL 0
RLINK VREFL VREF {rlink}
VFORCE VF 0 {vforce}
RFORCE VF VREF {rforce}

* the other 15 gates of a busy bias cell, evaluating every cycle
XLOAD AL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CLKL XL KBIAS VREF VDDL VSS lowswing m=15
CXL XL VSS 75f
VCLKL CLKL 0 PULSE(0 {loadon*vsupply} 1n 50p 50p 1n {lperiod})
VAL0 AL0 0 PULSE(0 {loadon*vsupply} 1.2n 50p 50p 0.8n {lperiod})

* D held for the keeper ratio, VDD first and 0.3 V below it from 400 ns
VHOLD HOLD 0 PWL(0 {vsupply} 400n {vsupply} 410n {vsupply-0.3})
RHOLD HOLD xdut.d {rhold}

* supplies
VDDG VDDG 0 {vsupply}
VDDB VDDB 0 {vsupply}
VDDL VDDL 0 {vsupply}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vsupply} {tclk} 50p 50p {thigh} {period})

* inputs, A0 alone for delay and energy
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
set busy = 0
set una = 0

* Every bench below gets new source values through alterparam and reset.
* A reset starts a new plot, so results are carried over in variables.

* With busy set, the 15 load gates evaluate with the gate under test for
* six cycles and the seventh is measured. VREF settles within four. The benches after it hold VREF
* with VFORCE at the lowest level that run reached.
if $busy = 1
  alterparam loadon = 1
  alterparam lperiod = 2n
  reset
  tran 5p 15n
  set tm = 13
else
  tran 2p 5n
  set tm = 1
end
meas tran vdd_level find v(vddg) at=0.5n
set vsup = "$&vdd_level"
let vhalf = 0.5*$vsup
set vmid = "$&vhalf"
let t_edge = $tm*1e-9
let t_pre = t_edge - 50e-12
let t_end = t_edge + 1.075e-9
let t_cyc = t_edge + 2e-9
let t_clk = t_edge + 200e-12
let t_rec = t_cyc - 50e-12
let t_settle = t_edge - 8e-9
set t_edge = "$&t_edge"
set t_pre = "$&t_pre"
set t_end = "$&t_end"
set t_cyc = "$&t_cyc"
set t_clk = "$&t_clk"
set t_rec = "$&t_rec"
set t_settle = "$&t_settle"
meas tran d_pre find v(xdut.d) at=$t_pre
meas tran x_pre find v(x) at=$t_pre
meas tran d_rec find v(xdut.d) at=$t_rec
meas tran x_rec find v(x) at=$t_rec
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup) | (d_rec < 0.9*$vsup) | (x_rec > 0.1*$vsup)
  echo "precharge check failed: delay and energy"
  set bad = 1
end
meas tran e_low min v(xdut.e) from=$t_edge to=$t_end
meas tran d_low min v(xdut.d) from=$t_edge to=$t_end
let e_low_mv = e_low*1e3
set e_low_mv = "$&e_low_mv"
let d_low_pct = 100*d_low/$vsup
set d_low_pct = "$&d_low_pct"
meas tran vref_edge find v(vref) at=$t_edge
set vref_run = "$&vref_edge"
if $busy = 1
  meas tran vref_low min v(vref) from=$t_settle to=$t_cyc
  set vref_run = "$&vref_low"
end
let vref_run_pct = 100*$vref_run/$vsup
set vref_run_pct = "$&vref_run_pct"

* A sizing whose X stays low through the phase prints none for the delay.
set tpd_ps = "none"
meas tran x_read max v(x) from=$t_edge to=$t_end
if (x_read > $vmid) & (x_pre < $vmid)
  meas tran tpd trig v(a0) val=$vmid td=$t_edge rise=1 targ v(x) val=$vmid td=$t_edge rise=1
  let tpd_ps = tpd*1e12
  set tpd_ps = "$&tpd_ps"
end

* Energy of the cycle, with VREF's charge counted at VDD because the source
* is a diode from VDD, and a sixteenth of what the bias cell draws for itself.
* The clock's share is its rising-edge charge times VDD.
let i_gate = -i(vddg) + i(vgref)
let i_bias = -i(vddb) - i(vbref)
let i_clk = -i(vclk)
meas tran q_gate integ i_gate from=$t_edge to=$t_cyc
meas tran q_bias integ i_bias from=$t_edge to=$t_cyc
meas tran q_clk integ i_clk from=$t_edge to=$t_clk
let eval_fj = (q_gate + q_bias/16 + q_clk)*$vsup*1e15
set eval_fj = "$&eval_fj"

if $busy = 1
  alterparam loadon = 0
  alterparam lperiod = 1
  alterparam rlink = 1e15
  alterparam rforce = 1m
  alterparam vforce = $vref_run
end

* hold, CLK high for 100 ns
alterparam amp0 = 0
alterparam thigh = 100n
alterparam period = 200n
reset
tran 10p 101n 0 100p
meas tran d_pre find v(xdut.d) at=0.95n
meas tran x_pre find v(x) at=0.95n
if (d_pre < 0.9*$vsup) | (x_pre > 0.1*$vsup)
  echo "precharge check failed: hold"
  set bad = 1
end
meas tran x_max max v(x) from=1n to=101n
let droop_mv = x_max*1e3
set droop_mv = "$&droop_mv"

* keeper ratio, D held through RHOLD at VDD and then 0.3 V below it
alterparam rhold = 1m
reset
tran 10p 600n 0 1n
let i_net = i(v.xdut.vnet)
let i_keep = i(v.xdut.vkeep)
meas tran net_leak avg i_net from=300n to=400n
meas tran keep_cur avg i_keep from=500n to=600n
let keeper_ratio = keep_cur/net_leak
set keeper_ratio = "$&keeper_ratio"
alterparam rhold = 1e15

* Both stopped-clock states run 4 us and the last 1 us is taken. VREF
* floats up slowly on its diode, so the drift compares with the 1 us before.

* standby, CLK held high
alterparam thigh = 1
alterparam period = 2
reset
tran 10p 4u 0 5n
meas tran d_end find v(xdut.d) at=4u
meas tran x_end find v(x) at=4u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharged state lost: standby, CLK high"
  set bad = 1
end
let i_share = -i(vddg) + i(vgref) + (-i(vddb) - i(vbref))/16
meas tran i_before avg i_share from=2u to=3u
meas tran i_high avg i_share from=3u to=4u
let high_nw = $vsup*i_high*1e9
set high_nw = "$&high_nw"
let drift_pct = 100*(i_before - i_high)/i_high
set drift_pct = "$&drift_pct"
meas tran vref_high find v(vref) at=4u
set vref_high = "$&vref_high"

* standby, CLK held low
alterparam tclk = 1
reset
tran 10p 4u 0 5n
meas tran d_end find v(xdut.d) at=4u
meas tran x_end find v(x) at=4u
if (d_end < 0.9*$vsup) | (x_end > 0.1*$vsup)
  echo "precharge check failed: standby, CLK low"
  set bad = 1
end
let i_share = -i(vddg) + i(vgref) + (-i(vddb) - i(vbref))/16
meas tran i_low avg i_share from=3u to=4u
let low_nw = $vsup*i_low*1e9
set low_nw = "$&low_nw"
let standby_nw = max($high_nw, low_nw)
set standby_nw = "$&standby_nw"
meas tran vref_lowclk find v(vref) at=4u
let vref_idle_pct = 100*$vref_high/$vsup
if vref_lowclk > $vref_high
  let vref_idle_pct = 100*vref_lowclk/$vsup
end
set vref_idle_pct = "$&vref_idle_pct"

* UNA by bisection on the amplitude of a pulse on all inputs
* The pulse is 250 ps wide at 50% (230 ps flat, 20 ps edges). Both averages
* are taken over the evaluation phase, from the 50% points of the CLK edges.
set una_mv = "none"
if $una = 1
  alterparam tclk = 1n
  alterparam thigh = 1n
  alterparam period = 2n
  alterparam period0 = 2n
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
    tran 2p 2.1n
    meas tran d_pre find v(xdut.d) at=0.95n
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
end

* results
echo "lowswing_vref_run_pct = $vref_run_pct"
echo "lowswing_e_low_mV = $e_low_mv"
echo "lowswing_d_low_pct = $d_low_pct"
echo "lowswing_tpd_ps = $tpd_ps"
echo "lowswing_eval_fJ = $eval_fj"
echo "lowswing_standby_nW = $standby_nw"
echo "lowswing_standby_high_nW = $high_nw"
echo "lowswing_standby_low_nW = $low_nw"
echo "lowswing_standby_drift_pct = $drift_pct"
echo "lowswing_droop_mV = $droop_mv"
echo "lowswing_keeper_ratio = $keeper_ratio"
echo "lowswing_vref_idle_pct = $vref_idle_pct"
echo "lowswing_una_mV = $una_mv"
echo "lowswing_checks_failed = $bad"
.endc

.end
