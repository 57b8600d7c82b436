ARDOM low-swing OR16, lowest level of D in a read of A0

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

* reads, in the first cycle, or the third for the busy gate
Vidle in_idle 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)
Vbusy in_busy 0 pwl(0 0 5.2n 0 5.25n {vdd} 6n {vdd} 6.05n 0)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)

* gates
Xidle in_idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle kbias_idle vref_idle vdd 0 ardom_or16_lowswing_1
Xbusy in_busy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Cidle out_idle 0 5f
Cbusy out_busy 0 5f

* bias cells, and the 15 other gates reading every cycle on the busy one
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Cothers out_others 0 75f

.control
set num_threads=1
tran 5p 7n
let supply = v(vdd)[0]

* lowest D over evaluation, lowest VREF over the cycle
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
compose starts values 1n 5n
let index = 0
foreach gate idle busy
  let start = starts[index]
  let middle = start + 1n
  let stop = start + 2n
  let index = index + 1
  meas tran dstart_$gate find v(x$gate[0].d) at=$&start
  meas tran xstart_$gate find v(out_$gate) at=$&start
  meas tran dmin_$gate min v(x$gate[0].d) from=$&start to=$&middle
  meas tran vmin_$gate min v(vref_$gate) from=$&start to=$&stop
  let swing_$gate = 100 * dmin_$gate / supply
  let vref_$gate = 100 * vmin_$gate / supply
  let ready_$gate = dstart_$gate gt 0.9 * supply and xstart_$gate lt 0.1 * supply
end

* the figure is whichever lies farther from half of VDD
let worst = swing_idle
if abs(swing_busy - 50) gt abs(swing_idle - 50)
  let worst = swing_busy
end
if ready_idle
  echo "lowswing_dyn_min_idle_pct = $&swing_idle"
end
if ready_busy
  echo "lowswing_dyn_min_busy_pct = $&swing_busy"
end
if ready_idle and ready_busy
  echo "lowswing_dyn_min_pct = $&worst"
end
if ready_idle
  echo "lowswing_vref_idle_pct = $&vref_idle"
end
if ready_busy
  echo "lowswing_vref_busy_pct = $&vref_busy"
end
rusage all
.endc
.end
