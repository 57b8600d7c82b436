ARDOM OR16 hold, CLK high for 100 ns with every input low

* supply and clocks
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
Vclk_busy clk_busy 0 pwl(0 0 5n 0 5.05n {vdd})
Vclk_others clk_others 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)

* gates
Xfooted 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_footed vdd 0 ardom_or16_footed_1
Xdiode 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_diode vdd 0 ardom_or16_diode_1
Xidle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle kbias_idle vref_idle vdd 0 ardom_or16_lowswing_1
Xbusy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_busy out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Cfooted out_footed 0 5f
Cdiode out_diode 0 5f
Cidle out_idle 0 5f
Cbusy out_busy 0 5f

* bias cells, and the 15 other gates reading every cycle on the busy one
* The busy gate stays in precharge while the others read for two cycles, then holds from 5 ns.
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_others out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Cothers out_others 0 75f

.control
set num_threads=1
tran 20p 105n
let supply = v(vdd)[0]

* highest X over the 100 ns after each gate's clock rises
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
compose starts values 1n 1n 1n 5n
let index = 0
foreach gate footed diode idle busy
  let start = starts[index]
  let stop = start + 100n
  let index = index + 1
  meas tran dstart_$gate find v(x$gate[0].d) at=$&start
  meas tran xstart_$gate find v(out_$gate) at=$&start
  meas tran xtop_$gate max v(out_$gate) from=$&start to=$&stop
  let droop_$gate = 1000 * xtop_$gate
  let ready_$gate = dstart_$gate gt 0.9 * supply and xstart_$gate lt 0.1 * supply
end
meas tran vmin_idle min v(vref_idle) from=1n to=101n
meas tran vmin_busy min v(vref_busy) from=5n to=105n

let lowswing = (droop_idle + droop_busy + abs(droop_idle - droop_busy)) / 2
let vref_idle = 100 * vmin_idle / supply
let vref_busy = 100 * vmin_busy / supply
if ready_footed
  echo "footed_droop_mV = $&droop_footed"
end
if ready_diode
  echo "diode_droop_mV = $&droop_diode"
end
if ready_idle
  echo "lowswing_droop_idle_mV = $&droop_idle"
end
if ready_busy
  echo "lowswing_droop_busy_mV = $&droop_busy"
end
if ready_idle and ready_busy
  echo "lowswing_droop_mV = $&lowswing"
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
