ARDOM low-swing OR16, lowest level of D in a read of A0

* The deck runs twice. The first pass holds the gate alone on its bias cell, read at 1 ns, the
* second the busy gate alone, which idles for 40 cycles while the others read and reads at 81 ns.
.param pass=1

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

.if (pass == 1)

Vidle in_idle 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)
Xidle in_idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle kbias_idle vref_idle vdd 0 ardom_or16_lowswing_1
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Cidle out_idle 0 5f

.else

Vbusy in_busy 0 pwl(0 0 81.2n 0 81.25n {vdd} 82n {vdd} 82.05n 0)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Xbusy in_busy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Cbusy out_busy 0 5f
Cothers out_others 0 75f

.endif

.control
set num_threads=1

* lowest D over evaluation, lowest VREF over the cycle
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
compose starts values 1n 81n
let index = 0
foreach gate idle busy
  let start = starts[index]
  let middle = start + 1n
  let stop = start + 2n
  let index = index + 1
  if index gt 1
    alterparam pass = 2
    reset
  end
  save v(vdd) v(out_$gate) v(x$gate[0].d) v(vref_$gate)
  tran 5p $&stop
  let supply = v(vdd)[0]
  meas tran dstart find v(x$gate[0].d) at=$&start
  meas tran xstart find v(out_$gate) at=$&start
  meas tran dmin min v(x$gate[0].d) from=$&start to=$&middle
  meas tran vmin min v(vref_$gate) from=$&start to=$&stop
  let swing = 100 * dmin / supply
  let vref = 100 * vmin / supply
  let ready = dstart gt 0.9 * supply and xstart lt 0.1 * supply
  set swing_$gate = "$&swing"
  set vref_$gate = "$&vref"
  set ready_$gate = "$&ready"
end

* VREF settled before the busy read
* The lowest VREF of the last cycle before it must be within 1% of that four cycles earlier. At
* ff_hot VREF falls for about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
let settled = abs(vref_last - vref_earlier) lt 0.01 * vref_last
set busy_ready = 0
if settled and $ready_busy
  set busy_ready = 1
end

* the figure is whichever lies farther from half of VDD
let idle = $swing_idle
let busy = $swing_busy
let worst = idle
if abs(busy - 50) gt abs(idle - 50)
  let worst = busy
end
if $ready_idle
  echo "lowswing_dyn_min_idle_pct = $swing_idle"
end
if $busy_ready
  echo "lowswing_dyn_min_busy_pct = $swing_busy"
end
if $ready_idle and $busy_ready
  echo "lowswing_dyn_min_pct = $&worst"
end
if $ready_idle
  echo "lowswing_vref_idle_pct = $vref_idle"
end
if $busy_ready
  echo "lowswing_vref_busy_pct = $vref_busy"
end
rusage all
.endc
.end
