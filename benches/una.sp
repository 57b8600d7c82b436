ARDOM OR16 unity noise gain amplitude of a 250 ps pulse on every input

* The deck runs twice. The first pass holds the gates searched with a fresh run per amplitude,
* the second the busy low-swing gate alone, searched within one run after its warm-up.
.param pass=1

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

.if (pass == 1)

* pulses, 200 ps into the first evaluation, their amplitudes set by alter
Vfooted in_footed 0 pwl(0 0 1.2n 0 1.22n 0 1.45n 0 1.47n 0)
Vdiode in_diode 0 pwl(0 0 1.2n 0 1.22n 0 1.45n 0 1.47n 0)
Vidle in_idle 0 pwl(0 0 1.2n 0 1.22n 0 1.45n 0 1.47n 0)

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
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Cfooted out_footed 0 5f
Cdiode out_diode 0 5f
Cidle out_idle 0 5f

.else

* pulses in every third evaluation from 81 ns, while the others read every cycle
* A pulse the gate follows leaves its E low, and at the busy VREF of ff_hot E takes two idle
* cycles to come back, so the gate idles for two cycles after each pulse.
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Vbusy in_busy 0 pulse(0 0 81.2n 20p 20p 230p 6n)

* low-swing with 15 more gates on its bias cell
Xbusy in_busy in_busy in_busy in_busy in_busy in_busy in_busy in_busy
+ in_busy in_busy in_busy in_busy in_busy in_busy in_busy in_busy
+ clk out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Cbusy out_busy 0 5f
Cothers out_others 0 75f

.endif

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* first pass, a fresh run per amplitude
* Bounds are kept in variables because every run starts a new plot. The first run is at full
* amplitude. A gate whose X does not follow it keeps its lower bound at VDD from then on, and its
* UNA is above VDD.
set lo_footed = 0
set hi_footed = $supply
set amp_footed = $supply
set ready_footed = 1
set lo_diode = 0
set hi_diode = $supply
set amp_diode = $supply
set ready_diode = 1
set lo_idle = 0
set hi_idle = $supply
set amp_idle = $supply
set ready_idle = 1
set vref_idle = $supply
set width = $supply
set first = 1

* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
save v(vdd) v(in_footed) v(in_diode) v(in_idle) v(out_footed) v(out_diode) v(out_idle)
save v(xfooted.d) v(xdiode.d) v(xidle.d) v(vref_idle)
while $width gt 0.005
  alter @vfooted[pwl] = [ 0 0 1.2n 0 1.22n $amp_footed 1.45n $amp_footed 1.47n 0 ]
  alter @vdiode[pwl] = [ 0 0 1.2n 0 1.22n $amp_diode 1.45n $amp_diode 1.47n 0 ]
  alter @vidle[pwl] = [ 0 0 1.2n 0 1.22n $amp_idle 1.45n $amp_idle 1.47n 0 ]
  destroy all
  tran 10p 2n

  foreach gate footed diode idle
    meas tran x_$gate avg v(out_$gate) from=1n to=2n
    meas tran a_$gate avg v(in_$gate) from=1n to=2n
    meas tran dstart_$gate find v(x$gate[0].d) at=1n
    meas tran xstart_$gate find v(out_$gate) at=1n
    let fail_$gate = dstart_$gate lt 0.9 * $supply or xstart_$gate gt 0.1 * $supply
  end
  meas tran vmin_idle min v(vref_idle) from=1n to=2n

  if x_footed gt a_footed
    set hi_footed = $amp_footed
  else
    set lo_footed = $amp_footed
  end
  if fail_footed
    set ready_footed = 0
  end
  if x_diode gt a_diode
    set hi_diode = $amp_diode
  else
    set lo_diode = $amp_diode
  end
  if fail_diode
    set ready_diode = 0
  end
  if x_idle gt a_idle
    set hi_idle = $amp_idle
  else
    set lo_idle = $amp_idle
  end
  if fail_idle
    set ready_idle = 0
  end
  if vmin_idle lt $vref_idle
    set vref_idle = "$&vmin_idle"
  end

  if $first
    set first = 0
  else
    let width = $width / 2
    set width = "$&width"
  end
  let amplitude = ($lo_footed + $hi_footed) / 2
  set amp_footed = "$&amplitude"
  let amplitude = ($lo_diode + $hi_diode) / 2
  set amp_diode = "$&amplitude"
  let amplitude = ($lo_idle + $hi_idle) / 2
  set amp_idle = "$&amplitude"
end

* second pass, one run stopped after each measured cycle
* Each pulse's amplitude is altered while the run is stopped before it, full amplitude first.
set lo_busy = 0
set hi_busy = $supply
set amp_busy = $supply
set ready_busy = 1
set vref_busy = $supply
alterparam pass = 2
reset
alter @vbusy[pulse] = [ 0 $amp_busy 81.2n 20p 20p 230p 6n ]
destroy all
save v(vdd) v(in_busy) v(out_busy) v(xbusy.d) v(xbusy.e) v(vref_busy)
stop when time > 81n
tran 10p 142n

* VREF settled before the first measured cycle
* The lowest VREF of the last cycle before it must be within 1% of that four cycles earlier. At
* ff_hot VREF falls for about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
meas tran efirst find v(xbusy.e) at=81n
let settled = abs(vref_last - vref_earlier) lt 0.01 * vref_last
set settled = "$&settled"

* A measured cycle counts only if E starts it within 1% of where it started the first one.
let start = 81n
set width = $supply
set first = 1
while $settled and $width gt 0.005
  let stop = start + 2.1n
  delete all
  stop when time > $&stop
  resume

  let middle = start + 1n
  let end = start + 2n
  meas tran x_busy avg v(out_busy) from=$&start to=$&middle
  meas tran a_busy avg v(in_busy) from=$&start to=$&middle
  meas tran dstart_busy find v(xbusy.d) at=$&start
  meas tran xstart_busy find v(out_busy) at=$&start
  meas tran estart_busy find v(xbusy.e) at=$&start
  meas tran vmin_busy min v(vref_busy) from=$&start to=$&end
  if x_busy gt a_busy
    set hi_busy = $amp_busy
  else
    set lo_busy = $amp_busy
  end
  if dstart_busy lt 0.9 * $supply or xstart_busy gt 0.1 * $supply
    set ready_busy = 0
  end
  if abs(estart_busy - efirst) gt 0.01 * efirst
    set ready_busy = 0
  end
  if vmin_busy lt $vref_busy
    set vref_busy = "$&vmin_busy"
  end

  if $first
    set first = 0
  else
    let width = $width / 2
    set width = "$&width"
  end
  let amplitude = ($lo_busy + $hi_busy) / 2
  set amp_busy = "$&amplitude"
  alter @vbusy[pulse] = [ 0 $amp_busy 81.2n 20p 20p 230p 6n ]
  let start = start + 6n
end

* figures, the middle of each final bracket
let footed = 500 * ($lo_footed + $hi_footed)
let diode = 500 * ($lo_diode + $hi_diode)
let idle = 500 * ($lo_idle + $hi_idle)
let busy = 500 * ($lo_busy + $hi_busy)
let lowswing = (idle + busy - abs(idle - busy)) / 2
let full = 1000 * $supply
let vref_idle = 100 * $vref_idle / $supply
let vref_busy = 100 * $vref_busy / $supply
let footed_above = $lo_footed ge $supply
let diode_above = $lo_diode ge $supply
let idle_above = $lo_idle ge $supply
let busy_above = $lo_busy ge $supply
let busy_ready = $settled and $ready_busy
if $ready_footed and footed_above
  echo "footed_una_above_mV = $&full"
end
if $ready_footed and not footed_above
  echo "footed_una_mV = $&footed"
end
if $ready_diode and diode_above
  echo "diode_una_above_mV = $&full"
end
if $ready_diode and not diode_above
  echo "diode_una_mV = $&diode"
end
if $ready_idle and idle_above
  echo "lowswing_una_above_idle_mV = $&full"
end
if $ready_idle and not idle_above
  echo "lowswing_una_idle_mV = $&idle"
end
if busy_ready and busy_above
  echo "lowswing_una_above_busy_mV = $&full"
end
if busy_ready and not busy_above
  echo "lowswing_una_busy_mV = $&busy"
end
if $ready_idle and not idle_above and busy_ready and not busy_above
  echo "lowswing_una_mV = $&lowswing"
end
if $ready_idle
  echo "lowswing_vref_idle_pct = $&vref_idle"
end
if busy_ready
  echo "lowswing_vref_busy_pct = $&vref_busy"
end
rusage all
.endc
.end
