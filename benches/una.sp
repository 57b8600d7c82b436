ARDOM OR16 unity noise gain amplitude of a 250 ps pulse on every input

.param amp_footed=0 amp_diode=0 amp_idle=0 amp_busy=0

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

* pulses, 200 ps into the first evaluation, or the third for the busy gate
Vfooted in_footed 0 pwl(0 0 1.2n 0 1.22n {amp_footed} 1.45n {amp_footed} 1.47n 0)
Vdiode in_diode 0 pwl(0 0 1.2n 0 1.22n {amp_diode} 1.45n {amp_diode} 1.47n 0)
Vidle in_idle 0 pwl(0 0 1.2n 0 1.22n {amp_idle} 1.45n {amp_idle} 1.47n 0)
Vbusy in_busy 0 pwl(0 0 5.2n 0 5.22n {amp_busy} 5.45n {amp_busy} 5.47n 0)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)

* gates
Xfooted in_footed in_footed in_footed in_footed in_footed in_footed in_footed in_footed
+ in_footed in_footed in_footed in_footed in_footed in_footed in_footed in_footed
+ clk out_footed vdd 0 ardom_or16_footed_1
Xdiode in_diode in_diode in_diode in_diode in_diode in_diode in_diode in_diode
+ in_diode in_diode in_diode in_diode in_diode in_diode in_diode in_diode
+ clk out_diode vdd 0 ardom_or16_diode_1
Xidle in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ in_idle in_idle in_idle in_idle in_idle in_idle in_idle in_idle
+ clk out_idle kbias_idle vref_idle vdd 0 ardom_or16_lowswing_1
Xbusy in_busy in_busy in_busy in_busy in_busy in_busy in_busy in_busy
+ in_busy in_busy in_busy in_busy in_busy in_busy in_busy in_busy
+ clk out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Cfooted out_footed 0 5f
Cdiode out_diode 0 5f
Cidle out_idle 0 5f
Cbusy out_busy 0 5f

* bias cells, and the 15 other gates reading every cycle on the busy one
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Cothers out_others 0 75f

.save v(vdd) v(in_footed) v(in_diode) v(in_idle) v(in_busy) v(out_footed) v(out_diode) v(out_idle) v(out_busy)
.save v(xfooted.d) v(xdiode.d) v(xidle.d) v(xbusy.d) v(vref_idle) v(vref_busy)

.control
set num_threads=1
op
let supply = v(vdd)

* bisection bounds, kept in variables because every run starts a new plot
* A gate that never flips has no crossing inside its bracket, so like a gate that lost its
* precharge in any run it is not printed.
foreach gate footed diode idle busy
  set lo_$gate = 0
  set hi_$gate = "$&supply"
  set flipped_$gate = 0
  set ready_$gate = 1
end
set vref_idle = "$&supply"
set vref_busy = "$&supply"
set width = "$&supply"

* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
while $width gt 0.005
  let amplitude = ($lo_footed + $hi_footed) / 2
  set amp_footed = "$&amplitude"
  let amplitude = ($lo_diode + $hi_diode) / 2
  set amp_diode = "$&amplitude"
  let amplitude = ($lo_idle + $hi_idle) / 2
  set amp_idle = "$&amplitude"
  let amplitude = ($lo_busy + $hi_busy) / 2
  set amp_busy = "$&amplitude"
  let width = $width / 2
  set width = "$&width"
  alterparam amp_footed = $amp_footed
  alterparam amp_diode = $amp_diode
  alterparam amp_idle = $amp_idle
  alterparam amp_busy = $amp_busy
  destroy all
  reset
  tran 10p 7n

  let supply = v(vdd)[0]
  compose starts values 1n 1n 1n 5n
  let index = 0
  foreach gate footed diode idle busy
    let start = starts[index]
    let stop = start + 1n
    let index = index + 1
    meas tran x_$gate avg v(out_$gate) from=$&start to=$&stop
    meas tran a_$gate avg v(in_$gate) from=$&start to=$&stop
    meas tran dstart_$gate find v(x$gate[0].d) at=$&start
    meas tran xstart_$gate find v(out_$gate) at=$&start
    let fail_$gate = dstart_$gate lt 0.9 * supply or xstart_$gate gt 0.1 * supply
  end
  meas tran vmin_idle min v(vref_idle) from=1n to=3n
  meas tran vmin_busy min v(vref_busy) from=5n to=7n

  if x_footed gt a_footed
    set hi_footed = $amp_footed
    set flipped_footed = 1
  else
    set lo_footed = $amp_footed
  end
  if fail_footed
    set ready_footed = 0
  end
  if x_diode gt a_diode
    set hi_diode = $amp_diode
    set flipped_diode = 1
  else
    set lo_diode = $amp_diode
  end
  if fail_diode
    set ready_diode = 0
  end
  if x_idle gt a_idle
    set hi_idle = $amp_idle
    set flipped_idle = 1
  else
    set lo_idle = $amp_idle
  end
  if fail_idle
    set ready_idle = 0
  end
  if x_busy gt a_busy
    set hi_busy = $amp_busy
    set flipped_busy = 1
  else
    set lo_busy = $amp_busy
  end
  if fail_busy
    set ready_busy = 0
  end
  if vmin_idle lt $vref_idle
    set vref_idle = "$&vmin_idle"
  end
  if vmin_busy lt $vref_busy
    set vref_busy = "$&vmin_busy"
  end
end

* figures, the middle of each final bracket
let footed = 500 * ($lo_footed + $hi_footed)
let diode = 500 * ($lo_diode + $hi_diode)
let idle = 500 * ($lo_idle + $hi_idle)
let busy = 500 * ($lo_busy + $hi_busy)
let lowswing = (idle + busy - abs(idle - busy)) / 2
let vref_idle = 100 * $vref_idle / supply
let vref_busy = 100 * $vref_busy / supply
if $ready_footed and $flipped_footed
  echo "footed_una_mV = $&footed"
end
if $ready_diode and $flipped_diode
  echo "diode_una_mV = $&diode"
end
* too slow to follow a full pulse at all, so only a bound
if $ready_diode and $flipped_diode = 0
  let above = 1000 * supply
  echo "diode_una_above_mV = $&above"
end
if $ready_idle and $flipped_idle
  echo "lowswing_una_idle_mV = $&idle"
end
if $ready_busy and $flipped_busy
  echo "lowswing_una_busy_mV = $&busy"
end
if $ready_idle and $flipped_idle and $ready_busy and $flipped_busy
  echo "lowswing_una_mV = $&lowswing"
end
if $ready_idle
  echo "lowswing_vref_idle_pct = $&vref_idle"
end
if $ready_busy
  echo "lowswing_vref_busy_pct = $&vref_busy"
end
rusage all
.endc
.end
