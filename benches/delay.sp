ARDOM OR16 delay, one input rising 200 ps into evaluation, A0 and A15 read apart

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
* The diode-footed gate takes about 1.1 ns at tt and 2.5 ns at ss, so its CLK stays high for 4 ns.
Vclk_long clk_long 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)

* reads in the first cycle
Vfooted_a0 in_footed_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)
Vfooted_a15 in_footed_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)
Vdiode_a0 in_diode_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vdiode_a15 in_diode_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vidle_a0 in_idle_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)
Vidle_a15 in_idle_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)

* busy reads in the third cycle, after two cycles of the other gates reading
Vbusy_a0 in_busy_a0 0 pwl(0 0 5.2n 0 5.25n {vdd} 6n {vdd} 6.05n 0)
Vbusy_a15 in_busy_a15 0 pwl(0 0 5.2n 0 5.25n {vdd} 6n {vdd} 6.05n 0)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)

* footed
Xfooted_a0 in_footed_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_footed_a0 vdd 0 ardom_or16_footed_1
Xfooted_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_footed_a15 clk out_footed_a15 vdd 0 ardom_or16_footed_1
Cfooted_a0 out_footed_a0 0 5f
Cfooted_a15 out_footed_a15 0 5f

* diode
Xdiode_a0 in_diode_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_long out_diode_a0 vdd 0 ardom_or16_diode_1
Xdiode_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_diode_a15 clk_long out_diode_a15 vdd 0 ardom_or16_diode_1
Cdiode_a0 out_diode_a0 0 5f
Cdiode_a15 out_diode_a15 0 5f

* low-swing, alone on its bias cell
Xidle_a0 in_idle_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_or16_lowswing_1
Xidle_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_idle_a15 clk out_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_or16_lowswing_1
Xbias_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_keeper_bias
Xbias_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_keeper_bias
Cidle_a0 out_idle_a0 0 5f
Cidle_a15 out_idle_a15 0 5f

* low-swing with 15 more gates on its bias cell
* Each m=15 instance stands for 15 gates reading A0 every cycle, so its X carries 15 loads.
Xbusy_a0 in_busy_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_busy_a0 kbias_busy_a0 vref_busy_a0 vdd 0 ardom_or16_lowswing_1
Xbusy_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_busy_a15 clk out_busy_a15 kbias_busy_a15 vref_busy_a15 vdd 0 ardom_or16_lowswing_1
Xothers_a0 in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others_a0 kbias_busy_a0 vref_busy_a0 vdd 0 ardom_or16_lowswing_1 m=15
Xothers_a15 in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others_a15 kbias_busy_a15 vref_busy_a15 vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy_a0 kbias_busy_a0 vref_busy_a0 vdd 0 ardom_keeper_bias
Xbias_busy_a15 kbias_busy_a15 vref_busy_a15 vdd 0 ardom_keeper_bias
Cbusy_a0 out_busy_a0 0 5f
Cbusy_a15 out_busy_a15 0 5f
Cothers_a0 out_others_a0 0 75f
Cothers_a15 out_others_a15 0 75f

.control
set num_threads=1
tran 5p 7n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* one read per gate, each in its own cycle
* A read whose gate was not precharged or whose X never crossed keeps tpd at -1 and is not printed.
* $read[0] ends the variable's name, which ngspice would otherwise run on into .d.
compose starts values 1n 1n 1n 1n 1n 1n 5n 5n
compose windows values 2n 2n 5n 5n 2n 2n 2n 2n
let index = 0
foreach read footed_a0 footed_a15 diode_a0 diode_a15 idle_a0 idle_a15 busy_a0 busy_a15
  let start = starts[index]
  let stop = start + windows[index]
  let index = index + 1
  meas tran dstart_$read find v(x$read[0].d) at=$&start
  meas tran xstart_$read find v(out_$read) at=$&start
  meas tran xtop_$read max v(out_$read) from=$&start to=$&stop
  let ready_$read = dstart_$read gt high and xstart_$read lt low
  let tpd_$read = -1
  if ready_$read and xtop_$read gt half
    meas tran tin_$read when v(in_$read)=$&half rise=1 from=$&start to=$&stop
    meas tran tout_$read when v(out_$read)=$&half rise=1 from=$&start to=$&stop
    let tpd_$read = 1e12 * (tout_$read - tin_$read)
  end
end

* lowest VREF over each low-swing read
compose starts values 1n 1n 5n 5n
let index = 0
foreach read idle_a0 idle_a15 busy_a0 busy_a15
  let start = starts[index]
  let stop = start + 2n
  let index = index + 1
  meas tran vref_$read min v(vref_$read) from=$&start to=$&stop
end

* the slower of the two reads
let footed = (tpd_footed_a0 + tpd_footed_a15 + abs(tpd_footed_a0 - tpd_footed_a15)) / 2
let diode = (tpd_diode_a0 + tpd_diode_a15 + abs(tpd_diode_a0 - tpd_diode_a15)) / 2
let idle = (tpd_idle_a0 + tpd_idle_a15 + abs(tpd_idle_a0 - tpd_idle_a15)) / 2
let busy = (tpd_busy_a0 + tpd_busy_a15 + abs(tpd_busy_a0 - tpd_busy_a15)) / 2
let lowswing = (idle + busy + abs(idle - busy)) / 2
let vref_idle = 100 * (vref_idle_a0 + vref_idle_a15 - abs(vref_idle_a0 - vref_idle_a15)) / 2 / supply
let vref_busy = 100 * (vref_busy_a0 + vref_busy_a15 - abs(vref_busy_a0 - vref_busy_a15)) / 2 / supply
if tpd_footed_a0 gt 0 and tpd_footed_a15 gt 0
  echo "footed_tpd_ps = $&footed"
end
if tpd_diode_a0 gt 0 and tpd_diode_a15 gt 0
  echo "diode_tpd_ps = $&diode"
end
if tpd_idle_a0 gt 0 and tpd_idle_a15 gt 0
  echo "lowswing_tpd_idle_ps = $&idle"
end
if tpd_busy_a0 gt 0 and tpd_busy_a15 gt 0
  echo "lowswing_tpd_busy_ps = $&busy"
end
if tpd_idle_a0 gt 0 and tpd_idle_a15 gt 0 and tpd_busy_a0 gt 0 and tpd_busy_a15 gt 0
  echo "lowswing_tpd_ps = $&lowswing"
end
if ready_idle_a0 and ready_idle_a15
  echo "lowswing_vref_idle_pct = $&vref_idle"
end
if ready_busy_a0 and ready_busy_a15
  echo "lowswing_vref_busy_pct = $&vref_busy"
end
rusage all
.endc
.end
