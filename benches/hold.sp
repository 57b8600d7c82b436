ARDOM OR16 hold, CLK high for 100 ns with every input low

* The deck runs twice. The first pass holds the gates that hold from 1 ns, the second the busy
* low-swing gate alone, which stays in precharge through 40 cycles of the others reading and
* holds from 81 ns.
.param pass=1

Vdd vdd 0 {vdd}

.if (pass == 1)

Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
Xfooted 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_footed vdd 0 ardom_or16_footed_1
Xdiode 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_diode vdd 0 ardom_or16_diode_1
Xidle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_idle kbias_idle vref_idle vdd 0 ardom_or16_lowswing_1
Xbias_idle kbias_idle vref_idle vdd 0 ardom_keeper_bias
Cfooted out_footed 0 5f
Cdiode out_diode 0 5f
Cidle out_idle 0 5f

.else

Vclk_busy clk_busy 0 pwl(0 0 81n 0 81.05n {vdd})
Vclk_others clk_others 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vothers in_others 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Xbusy 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_busy out_busy kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1
Xothers in_others 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_others out_others kbias_busy vref_busy vdd 0 ardom_or16_lowswing_1 m=15
Xbias_busy kbias_busy vref_busy vdd 0 ardom_keeper_bias
Cbusy out_busy 0 5f
Cothers out_others 0 75f

.endif

.control
set num_threads=1

* first pass, highest X over the 100 ns after CLK rises
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
save v(vdd) v(out_footed) v(out_diode) v(out_idle) v(xfooted.d) v(xdiode.d) v(xidle.d) v(vref_idle)
tran 25p 101n
let supply = v(vdd)[0]
foreach gate footed diode idle
  meas tran dstart_$gate find v(x$gate[0].d) at=1n
  meas tran xstart_$gate find v(out_$gate) at=1n
  meas tran xtop_$gate max v(out_$gate) from=1n to=101n
  let droop_$gate = 1000 * xtop_$gate
  let ready_$gate = dstart_$gate gt 0.9 * supply and xstart_$gate lt 0.1 * supply
end
meas tran vmin_idle min v(vref_idle) from=1n to=101n
let vref_idle = 100 * vmin_idle / supply
set idle = "$&droop_idle"
set vref_idle = "$&vref_idle"
set idle_ready = "$&ready_idle"
if ready_footed
  echo "footed_droop_mV = $&droop_footed"
end
if ready_diode
  echo "diode_droop_mV = $&droop_diode"
end

* second pass, the busy gate from 81 ns
alterparam pass = 2
reset
save v(vdd) v(out_busy) v(xbusy.d) v(vref_busy)
tran 25p 181n
let supply = v(vdd)[0]
meas tran dstart find v(xbusy.d) at=81n
meas tran xstart find v(out_busy) at=81n
meas tran xtop max v(out_busy) from=81n to=181n
meas tran vmin min v(vref_busy) from=81n to=181n

* VREF settled before the hold
* The lowest VREF of the last cycle before it must be within 1% of that four cycles earlier. At
* ff_hot VREF falls for about 30 cycles before it repeats.
meas tran vref_last min v(vref_busy) from=79n to=81n
meas tran vref_earlier min v(vref_busy) from=71n to=73n
let settled = abs(vref_last - vref_earlier) lt 0.01 * vref_last
let busy_ready = settled and dstart gt 0.9 * supply and xstart lt 0.1 * supply

let busy = 1000 * xtop
let vref_busy = 100 * vmin / supply
let idle = $idle
let lowswing = (idle + busy + abs(idle - busy)) / 2
if $idle_ready
  echo "lowswing_droop_idle_mV = $idle"
end
if busy_ready
  echo "lowswing_droop_busy_mV = $&busy"
end
if $idle_ready and busy_ready
  echo "lowswing_droop_mV = $&lowswing"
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
