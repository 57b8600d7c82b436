ARDOM low-swing OR16, lowest level of D over trains of reads on the 2 ns cycle, idle and busy

* The deck runs twice. The first pass holds the idle trains, each gate alone on its bias cell, the
* second the busy gate with its 40 warm-up reads.
.param pass=1

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

.if (pass == 1)

* trains of eight reads, each gate alone on its bias cell
Vidle_a0 in_idle_a0 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vidle_a15 in_idle_a15 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Xidle_a0 in_idle_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_or16_lowswing_1
Xidle_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_idle_a15 clk out_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_or16_lowswing_1
Xbias_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_keeper_bias
Xbias_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_keeper_bias
Cidle_a0 out_idle_a0 0 5f
Cidle_a15 out_idle_a15 0 5f

.else

* reads
* The gate under test reads A0 in cycles 0 to 47 and A15 in cycles 48 to 55. The others read A0
* in every cycle.
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Vbusy_a0 in_busy_a0 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 48)
Vbusy_a15 in_busy_a15 0 pulse(0 {vdd} 97.2n 50p 50p 750p 2n 8)

* low-swing with 15 more gates on its bias cell
Xbusy in_busy_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_busy_a15 clk out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Cbusy out_busy 0 5f
Cothers out_others 0 75f

.endif

.control
set num_threads=1

* idle trains
* $pin[0] ends the variable's name, which ngspice would otherwise run on into .d.
save v(vdd) v(out_idle_a0) v(out_idle_a15) v(xidle_a0.d) v(xidle_a15.d) v(vref_idle_a0) v(vref_idle_a15)
tran 5p 17n
let supply = v(vdd)[0]
let ready = 1
let lowest = supply
let vref_lowest = supply
foreach pin a0 a15
  meas tran dstart_idle_$pin find v(xidle_$pin[0].d) at=1n
  meas tran xstart_idle_$pin find v(out_idle_$pin) at=1n
  let ready = ready and dstart_idle_$pin gt 0.9 * supply and xstart_idle_$pin lt 0.1 * supply
  meas tran vref_bottom_$pin min v(vref_idle_$pin) from=1n to=17n
  if vref_bottom_$pin lt vref_lowest
    let vref_lowest = vref_bottom_$pin
  end
  let cycle = 0
  while cycle lt 8
    let start = 1n + 2n * cycle
    let stop = start + 1n
    meas tran dmin_idle_$pin[0]_$&cycle min v(xidle_$pin[0].d) from=$&start to=$&stop
    if dmin_idle_$pin[0]_$&cycle lt lowest
      let lowest = dmin_idle_$pin[0]_$&cycle
    end
    let cycle = cycle + 1
  end
end
let swing = 100 * lowest / supply
let vref = 100 * vref_lowest / supply
set swing_idle = "$&swing"
set vref_idle = "$&vref"
set ready_idle = "$&ready"

* busy gate
alterparam pass = 2
reset
save v(vdd) v(out_busy) v(xbusy.d) v(vref_busy)
tran 5p 113n
let supply = v(vdd)[0]
meas tran dstart_busy find v(xbusy.d) at=81n
meas tran xstart_busy find v(out_busy) at=81n
let ready = dstart_busy gt 0.9 * supply and xstart_busy lt 0.1 * supply
meas tran vref_bottom min v(vref_busy) from=81n to=113n
let lowest = supply
let cycle = 40
while cycle lt 56
  let start = 1n + 2n * cycle
  let stop = start + 1n
  meas tran dmin_busy_$&cycle min v(xbusy.d) from=$&start to=$&stop
  if dmin_busy_$&cycle lt lowest
    let lowest = dmin_busy_$&cycle
  end
  let cycle = cycle + 1
end
let swing = 100 * lowest / supply
let vref = 100 * vref_bottom / supply
set swing_busy = "$&swing"
set vref_busy = "$&vref"

* VREF settled before the measured reads
* The lowest VREF of cycle 39 must be within 1% of that of cycle 35. At ff_hot VREF falls for
* about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
let settled = abs(vref_last - vref_earlier) le 0.01 * vref_earlier
let busy_ready = settled and ready
set ready_busy = "$&busy_ready"

* the figure is whichever lies farther from half of VDD
let idle = $swing_idle
let busy = $swing_busy
let worst = idle
if abs(busy - 50) gt abs(idle - 50)
  let worst = busy
end
if $ready_idle
  echo "lowswing_dyn_min_idle_pct = $swing_idle"
  echo "lowswing_vref_idle_pct = $vref_idle"
end
if $ready_busy
  echo "lowswing_dyn_min_busy_pct = $swing_busy"
  echo "lowswing_vref_busy_pct = $vref_busy"
end
if $ready_idle and $ready_busy
  echo "lowswing_dyn_min_pct = $&worst"
end
rusage all
.endc
.end
