ARDOM OR16 delay over trains of reads on the 2 ns cycle, idle and busy, and of one 4 ns read

* The deck runs three times, which keeps each pass small. The first pass holds the idle trains,
* the second the long reads and the third the busy low-swing gate with its 40 warm-up reads.
.param pass=1

Vdd vdd 0 {vdd}

.if (pass == 1)

* clock and trains of eight reads
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vfooted_a0 in_footed_a0 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vfooted_a15 in_footed_a15 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vdiode_a0 in_diode_a0 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vdiode_a15 in_diode_a15 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vidle_a0 in_idle_a0 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)
Vidle_a15 in_idle_a15 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n 8)

* footed
Xfooted_a0 in_footed_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_footed_a0 vdd 0 ardom_or16_footed_1
Xfooted_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_footed_a15 clk out_footed_a15 vdd 0 ardom_or16_footed_1
Cfooted_a0 out_footed_a0 0 5f
Cfooted_a15 out_footed_a15 0 5f

* diode
Xdiode_a0 in_diode_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_diode_a0 vdd 0 ardom_or16_diode_1
Xdiode_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_diode_a15 clk out_diode_a15 vdd 0 ardom_or16_diode_1
Cdiode_a0 out_diode_a0 0 5f
Cdiode_a15 out_diode_a15 0 5f

* low-swing, alone on its bias cell
Xidle_a0 in_idle_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_or16_lowswing_1
Xidle_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_idle_a15 clk out_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_or16_lowswing_1
Xbias_idle_a0 kbias_idle_a0 vref_idle_a0 vdd 0 ardom_keeper_bias
Xbias_idle_a15 kbias_idle_a15 vref_idle_a15 vdd 0 ardom_keeper_bias
Cidle_a0 out_idle_a0 0 5f
Cidle_a15 out_idle_a15 0 5f

.elseif (pass == 2)

* clock held high for 4 ns, one read
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Vfooted_a0 in_footed_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vfooted_a15 in_footed_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vdiode_a0 in_diode_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vdiode_a15 in_diode_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vlowswing_a0 in_lowswing_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vlowswing_a15 in_lowswing_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)

* footed
Xfooted_a0 in_footed_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_footed_a0 vdd 0 ardom_or16_footed_1
Xfooted_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_footed_a15 clk out_footed_a15 vdd 0 ardom_or16_footed_1
Cfooted_a0 out_footed_a0 0 5f
Cfooted_a15 out_footed_a15 0 5f

* diode
Xdiode_a0 in_diode_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_diode_a0 vdd 0 ardom_or16_diode_1
Xdiode_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_diode_a15 clk out_diode_a15 vdd 0 ardom_or16_diode_1
Cdiode_a0 out_diode_a0 0 5f
Cdiode_a15 out_diode_a15 0 5f

* low-swing, alone on its bias cell
Xlowswing_a0 in_lowswing_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_lowswing_a0 kbias_lowswing_a0 vref_lowswing_a0 vdd 0 ardom_or16_lowswing_1
Xlowswing_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_lowswing_a15 clk out_lowswing_a15 kbias_lowswing_a15 vref_lowswing_a15 vdd 0 ardom_or16_lowswing_1
Xbias_lowswing_a0 kbias_lowswing_a0 vref_lowswing_a0 vdd 0 ardom_keeper_bias
Xbias_lowswing_a15 kbias_lowswing_a15 vref_lowswing_a15 vdd 0 ardom_keeper_bias
Clowswing_a0 out_lowswing_a0 0 5f
Clowswing_a15 out_lowswing_a15 0 5f

.else

* clock and reads
* The gate under test reads A0 in cycles 0 to 47 and A15 in cycles 48 to 55. The others read A0
* in every cycle.
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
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
* The trains are read out after the busy pass, from this plot, because the busy trains are scanned
* by the same loop. $pin[0] ends a variable's name, which ngspice would otherwise run on into .d.
save v(vdd) v(in_footed_a0) v(in_footed_a15) v(in_diode_a0) v(in_diode_a15) v(in_idle_a0) v(in_idle_a15)
save v(out_footed_a0) v(out_footed_a15) v(out_diode_a0) v(out_diode_a15) v(out_idle_a0) v(out_idle_a15)
save v(xfooted_a0.d) v(xfooted_a15.d) v(xdiode_a0.d) v(xdiode_a15.d) v(xidle_a0.d) v(xidle_a15.d)
save v(vref_idle_a0) v(vref_idle_a15)
tran 5p 17n
set idle_plot = $curplot
let supply = v(vdd)[0]
meas tran vref_bottom_a0 min v(vref_idle_a0) from=1n to=17n
meas tran vref_bottom_a15 min v(vref_idle_a15) from=1n to=17n
let vref_idle = 100 * (vref_bottom_a0 + vref_bottom_a15 - abs(vref_bottom_a0 - vref_bottom_a15)) / 2 / supply
set vref_idle = "$&vref_idle"

* long reads
alterparam pass = 2
reset
save v(vdd) v(in_footed_a0) v(in_footed_a15) v(in_diode_a0) v(in_diode_a15) v(in_lowswing_a0) v(in_lowswing_a15)
save v(out_footed_a0) v(out_footed_a15) v(out_diode_a0) v(out_diode_a15) v(out_lowswing_a0) v(out_lowswing_a15)
save v(xfooted_a0.d) v(xfooted_a15.d) v(xdiode_a0.d) v(xdiode_a15.d) v(xlowswing_a0.d) v(xlowswing_a15.d)
tran 5p 6n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
foreach style footed diode lowswing
  let tpd = 0
  let level = 200
  let evaluated = 0
  foreach pin a0 a15
    set name = long_$style[0]_$pin
    meas tran dstart_$name find v(x$style[0]_$pin[0].d) at=1n
    meas tran xstart_$name find v(out_$style[0]_$pin) at=1n
    if dstart_$name gt high and xstart_$name lt low
      meas tran xtop_$name max v(out_$style[0]_$pin) from=1n to=5.025n
      if xtop_$name gt half
        meas tran tin_$name when v(in_$style[0]_$pin)=$&half rise=1 from=1n to=5.025n
        meas tran tout_$name when v(out_$style[0]_$pin)=$&half rise=1 from=1n to=5.025n
        let delay = 1e12 * (tout_$name - tin_$name)
        if delay gt tpd
          let tpd = delay
        end
        let evaluated = evaluated + 1
      else
        meas tran xedge_$name find v(out_$style[0]_$pin) at=5.025n
        if 100 * xedge_$name / supply lt level
          let level = 100 * xedge_$name / supply
        end
      end
    end
  end
  if level lt 200
    echo "$style[0]_tpd_long_x_pct = $&level"
  else
    if evaluated eq 2
      echo "$style[0]_tpd_long_ps = $&tpd"
    end
  end
end

* busy gate
alterparam pass = 3
reset
save v(vdd) v(in_busy_a0) v(in_busy_a15) v(out_busy) v(xbusy.d) v(vref_busy) v(kbias_busy)
tran 5p 113n
set busy_plot = $curplot
let supply = v(vdd)[0]

* VREF settled before the measured reads
* The lowest VREF of cycle 39 must be within 1% of that of cycle 35. At ff_hot VREF falls for
* about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
let settled = abs(vref_last - vref_earlier) le 0.01 * vref_earlier
set busy_settled = "$&settled"

* bias levels over the measured reads
meas tran vref_bottom min v(vref_busy) from=81n to=113n
meas tran vref_peak max v(vref_busy) from=81n to=113n
meas tran kbias_peak max v(kbias_busy) from=81n to=113n
let vref_low = 100 * vref_bottom / supply
let vref_high = 100 * vref_peak / supply
let kbias_high = 100 * kbias_peak / supply
set vref_busy = "$&vref_low"
set vref_top = "$&vref_high"
set kbias_top = "$&kbias_high"

* scan the trains
* A train ends at its first read that does not evaluate, or settles at the first read within 1%
* of the one before. A read that starts without a precharge voids the train. The state of a train
* is 0 while it is scanned, then 1 settled, 2 ended, 3 void or 4 unsettled.
set lowswing_unsettled_a0 = 0
set lowswing_unsettled_a15 = 0
set index = 0
foreach group footed diode idle busy
  setplot $idle_plot
  if $index eq 3
    setplot $busy_plot
  end
  let busy = $index eq 3
  let supply = v(vdd)[0]
  let half = supply / 2
  let high = 0.9 * supply
  let low = 0.1 * supply
  let first_cycle = 40 * busy

  foreach pin a0 a15
    set dnode = x$group[0]_$pin[0].d
    set xnode = out_$group[0]_$pin
    if $index eq 3
      set dnode = xbusy.d
      set xnode = out_busy
    end
    let state = 0
    let read = 0
    let previous = 0
    let first_read = 0
    let settled_read = 0
    let level = 200
    while state eq 0 and read lt 8
      let start = 1n + 2n * (first_cycle + read)
      let edge = start + 1.025n
      set name = $group[0]_$pin[0]_$&read
      meas tran dstart_$name find v($dnode) at=$&start
      meas tran xstart_$name find v($xnode) at=$&start
      if read eq 0
        let ready_$pin = dstart_$name gt high and xstart_$name lt low
      end
      if dstart_$name le high or xstart_$name ge low
        let state = 3
      else
        meas tran xtop_$name max v($xnode) from=$&start to=$&edge
        if xtop_$name gt half
          meas tran tin_$name when v(in_$group[0]_$pin)=$&half rise=1 from=$&start to=$&edge
          meas tran tout_$name when v($xnode)=$&half rise=1 from=$&start to=$&edge
          let delay = 1e12 * (tout_$name - tin_$name)
          if read eq 0
            let first_read = delay
          else
            if abs(delay - previous) le 0.01 * previous
              let settled_read = delay
              let state = 1
            end
          end
          let previous = delay
        else
          meas tran xedge_$name find v($xnode) at=$&edge
          let level = 100 * xedge_$name / supply
          let state = 2
        end
      end
      let read = read + 1
    end

    * unsettled train
    if state eq 0
      let state = 4
      if $index lt 2
        echo "$group[0]_unsettled_$pin = 1"
      else
        set lowswing_unsettled_$pin = 1
      end
    end
    let state_$pin = state
    let first_$pin = first_read
    let settled_$pin = settled_read
    let level_$pin = level
    let first_cycle = first_cycle + 8 * busy
  end

  * both pins
  let delays = state_a0 eq 1 and state_a15 eq 1
  let ended = state_a0 eq 2 or state_a15 eq 2
  let level = (level_a0 + level_a15 - abs(level_a0 - level_a15)) / 2
  let first = (first_a0 + first_a15 + abs(first_a0 - first_a15)) / 2
  let settled = (settled_a0 + settled_a15 + abs(settled_a0 - settled_a15)) / 2
  let tpd = (first + settled + abs(first - settled)) / 2
  if $index lt 2
    if ended
      echo "$group[0]_tpd_x_pct = $&level"
    else
      if delays
        echo "$group[0]_tpd_ps = $&tpd"
        echo "$group[0]_tpd_first_ps = $&first"
        echo "$group[0]_tpd_settled_ps = $&settled"
      end
    end
  end
  set delays_$group[0] = "$&delays"
  set ended_$group[0] = "$&ended"
  set level_$group[0] = "$&level"
  set tpd_$group[0] = "$&tpd"
  set first_$group[0] = "$&first"
  set settled_$group[0] = "$&settled"
  set ready_$group[0]_a0 = "$&ready_a0"
  set ready_$group[0]_a15 = "$&ready_a15"
  let next = $index + 1
  set index = "$&next"
end

* low-swing, idle
if $ended_idle
  echo "lowswing_tpd_x_idle_pct = $level_idle"
else
  if $delays_idle
    echo "lowswing_tpd_idle_ps = $tpd_idle"
    echo "lowswing_tpd_first_idle_ps = $first_idle"
    echo "lowswing_tpd_settled_idle_ps = $settled_idle"
  end
end

* low-swing, busy
if $busy_settled
  if $ended_busy
    echo "lowswing_tpd_x_busy_pct = $level_busy"
  else
    if $delays_busy
      echo "lowswing_tpd_busy_ps = $tpd_busy"
      echo "lowswing_tpd_first_busy_ps = $first_busy"
      echo "lowswing_tpd_settled_busy_ps = $settled_busy"
    end
  end
end

* low-swing, the worse of idle and busy
let idle_ended = $ended_idle
let busy_ended = $busy_settled and $ended_busy
let level = 200
if idle_ended
  let level = $level_idle
end
if busy_ended and ($level_busy lt level)
  let level = $level_busy
end
if idle_ended or busy_ended
  echo "lowswing_tpd_x_pct = $&level"
else
  if $delays_idle and $busy_settled and $delays_busy
    let tpd = ($tpd_idle + $tpd_busy + abs($tpd_idle - $tpd_busy)) / 2
    let first = ($first_idle + $first_busy + abs($first_idle - $first_busy)) / 2
    let settled = ($settled_idle + $settled_busy + abs($settled_idle - $settled_busy)) / 2
    echo "lowswing_tpd_ps = $&tpd"
    echo "lowswing_tpd_first_ps = $&first"
    echo "lowswing_tpd_settled_ps = $&settled"
  end
end
if $lowswing_unsettled_a0
  echo "lowswing_unsettled_a0 = 1"
end
if $lowswing_unsettled_a15
  echo "lowswing_unsettled_a15 = 1"
end

* bias levels
if $ready_idle_a0 and $ready_idle_a15
  echo "lowswing_vref_idle_pct = $vref_idle"
end
if $busy_settled and $ready_busy_a0
  echo "lowswing_vref_busy_pct = $vref_busy"
  echo "lowswing_vref_top_pct = $vref_top"
  echo "lowswing_kbias_top_pct = $kbias_top"
end
rusage all
.endc
.end
