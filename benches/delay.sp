ARDOM OR16 delay, one input rising 200 ps into a 4 ns evaluation, A0 and A15 read apart

* The deck runs twice. The first pass holds the gates read from a precharge at 1 ns, the second
* the busy low-swing gate alone with its 40 cycles of warm-up, which keeps each pass small.
.param pass=1

Vdd vdd 0 {vdd}

.if (pass == 1)

* clock and reads
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Vfooted_a0 in_footed_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vfooted_a15 in_footed_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vdiode_a0 in_diode_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vdiode_a15 in_diode_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vidle_a0 in_idle_a0 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)
Vidle_a15 in_idle_a15 0 pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0)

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

.else

* clocks and reads
* The gate under test idles on the common clock for 40 cycles, then reads A0 at 81 ns and A15 at
* 91 ns. Its clock is the common train, stopped after 40 pulses, in series with the late cycles.
Vclk_others clk_others 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Vclk_warm clk_busy clk_late pulse(0 {vdd} 1n 50p 50p 950p 2n 40)
Vclk_late clk_late 0 pwl(0 0 81n 0 81.05n {vdd} 85n {vdd} 85.05n 0 87n 0 87.05n {vdd} 88n {vdd}
+ 88.05n 0 89n 0 89.05n {vdd} 90n {vdd} 90.05n 0 91n 0 91.05n {vdd} 95n {vdd} 95.05n 0)
Vbusy_a0 in_busy_a0 0 pwl(0 0 81.2n 0 81.25n {vdd} 85n {vdd} 85.05n 0)
Vbusy_a15 in_busy_a15 0 pwl(0 0 91.2n 0 91.25n {vdd} 95n {vdd} 95.05n 0)

* low-swing with 15 more gates on its bias cell, reading A0 every cycle
Xbusy in_busy_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_busy_a15 clk_busy out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_others out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Cbusy out_busy 0 5f
Cothers out_others 0 75f

.endif

.control
set num_threads=1

* first pass, every read at 1 ns
* A read that starts without a precharge, or whose X never crosses within the phase, keeps tpd
* at -1 and is not printed. $read[0] ends the name, which ngspice would otherwise run on into .d.
save v(vdd) v(in_footed_a0) v(in_footed_a15) v(in_diode_a0) v(in_diode_a15) v(in_idle_a0) v(in_idle_a15)
save v(out_footed_a0) v(out_footed_a15) v(out_diode_a0) v(out_diode_a15) v(out_idle_a0) v(out_idle_a15)
save v(xfooted_a0.d) v(xfooted_a15.d) v(xdiode_a0.d) v(xdiode_a15.d) v(xidle_a0.d) v(xidle_a15.d)
save v(vref_idle_a0) v(vref_idle_a15)
tran 5p 6n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
foreach read footed_a0 footed_a15 diode_a0 diode_a15 idle_a0 idle_a15
  meas tran dstart_$read find v(x$read[0].d) at=1n
  meas tran xstart_$read find v(out_$read) at=1n
  meas tran xtop_$read max v(out_$read) from=1n to=5n
  let ready_$read = dstart_$read gt high and xstart_$read lt low
  let tpd_$read = -1
  if ready_$read and xtop_$read gt half
    meas tran tin_$read when v(in_$read)=$&half rise=1 from=1n to=5n
    meas tran tout_$read when v(out_$read)=$&half rise=1 from=1n to=5n
    let tpd_$read = 1e12 * (tout_$read - tin_$read)
  end
end
meas tran vref_idle_a0 min v(vref_idle_a0) from=1n to=6n
meas tran vref_idle_a15 min v(vref_idle_a15) from=1n to=6n
let footed = (tpd_footed_a0 + tpd_footed_a15 + abs(tpd_footed_a0 - tpd_footed_a15)) / 2
let diode = (tpd_diode_a0 + tpd_diode_a15 + abs(tpd_diode_a0 - tpd_diode_a15)) / 2
let idle = (tpd_idle_a0 + tpd_idle_a15 + abs(tpd_idle_a0 - tpd_idle_a15)) / 2
let vref_idle = 100 * (vref_idle_a0 + vref_idle_a15 - abs(vref_idle_a0 - vref_idle_a15)) / 2 / supply
set footed = "$&footed"
set diode = "$&diode"
set idle = "$&idle"
set vref_idle = "$&vref_idle"
let idle_ready = ready_idle_a0 and ready_idle_a15
let idle_measured = tpd_idle_a0 gt 0 and tpd_idle_a15 gt 0
set idle_ready = "$&idle_ready"
set idle_measured = "$&idle_measured"
if tpd_footed_a0 gt 0 and tpd_footed_a15 gt 0
  echo "footed_tpd_ps = $footed"
end
if tpd_diode_a0 gt 0 and tpd_diode_a15 gt 0
  echo "diode_tpd_ps = $diode"
end

* second pass, the busy gate
alterparam pass = 2
reset
save v(vdd) v(in_busy_a0) v(in_busy_a15) v(out_busy) v(xbusy.d) v(xbusy.e) v(vref_busy)
tran 5p 96n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
compose starts values 81n 91n
let index = 0
foreach input a0 a15
  let start = starts[index]
  let stop = start + 4n
  let index = index + 1
  meas tran dstart_$input find v(xbusy.d) at=$&start
  meas tran xstart_$input find v(out_busy) at=$&start
  meas tran estart_$input find v(xbusy.e) at=$&start
  meas tran xtop_$input max v(out_busy) from=$&start to=$&stop
  let ready_$input = dstart_$input gt high and xstart_$input lt low
  let tpd_$input = -1
  if ready_$input and xtop_$input gt half
    meas tran tin_$input when v(in_busy_$input)=$&half rise=1 from=$&start to=$&stop
    meas tran tout_$input when v(out_busy)=$&half rise=1 from=$&start to=$&stop
    let tpd_$input = 1e12 * (tout_$input - tin_$input)
  end
end
meas tran vref_a0 min v(vref_busy) from=81n to=86n
meas tran vref_a15 min v(vref_busy) from=91n to=96n

* E recharged after the A0 read
* A read leaves E low, and at the busy VREF of ff_hot it takes two idle cycles to come back, so
* the A15 read counts only if E starts it within 1% of where it started the A0 read.
let ready_a15 = ready_a15 and abs(estart_a15 - estart_a0) lt 0.01 * estart_a0

* VREF settled before the reads
* The lowest VREF of the last cycle before them must be within 1% of that four cycles earlier.
* At ff_hot VREF falls for about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
let settled = abs(vref_last - vref_earlier) lt 0.01 * vref_last

* figures of the low-swing gate
let busy = (tpd_a0 + tpd_a15 + abs(tpd_a0 - tpd_a15)) / 2
let idle = $idle
let lowswing = (idle + busy + abs(idle - busy)) / 2
let vref_busy = 100 * (vref_a0 + vref_a15 - abs(vref_a0 - vref_a15)) / 2 / supply
let busy_ready = settled and ready_a0 and ready_a15
let busy_measured = busy_ready and tpd_a0 gt 0 and tpd_a15 gt 0
if $idle_measured
  echo "lowswing_tpd_idle_ps = $idle"
end
if busy_measured
  echo "lowswing_tpd_busy_ps = $&busy"
end
if $idle_measured and busy_measured
  echo "lowswing_tpd_ps = $&lowswing"
end
if $idle_ready
  echo "lowswing_vref_idle_pct = $vref_idle"
end
if busy_ready
  echo "lowswing_vref_busy_pct = $&vref_busy"
end
rusage all
.endc
.end
