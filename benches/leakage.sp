ARDOM OR16 standby power with the clock stopped low and stopped high

* supplies, one per gate and clock state
Vdd vdd 0 {vdd}
Vdd_footed_low vdd_footed_low 0 {vdd}
Vdd_footed_high vdd_footed_high 0 {vdd}
Vdd_diode_low vdd_diode_low 0 {vdd}
Vdd_diode_high vdd_diode_high 0 {vdd}
Vdd_lowswing_low vdd_lowswing_low 0 {vdd}
Vdd_lowswing_high vdd_lowswing_high 0 {vdd}
Vdd_spare vdd_spare 0 {vdd}

* clock held low, and clock held high after one rising edge
Vclk_low clk_low 0 0
Vclk_high clk_high 0 pwl(0 0 1n 0 1.05n {vdd})

* footed
Xfooted_low 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_low out_footed_low vdd_footed_low 0 ardom_or16_footed_1
Xfooted_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_high out_footed_high vdd_footed_high 0 ardom_or16_footed_1
Cfooted_low out_footed_low 0 5f
Cfooted_high out_footed_high 0 5f

* diode
Xdiode_low 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_low out_diode_low vdd_diode_low 0 ardom_or16_diode_1
Xdiode_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_high out_diode_high vdd_diode_high 0 ardom_or16_diode_1
Cdiode_low out_diode_low 0 5f
Cdiode_high out_diode_high 0 5f

* low-swing, each on a bias cell of its own supply
Xlowswing_low 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_low out_lowswing_low kbias_low vref_low vdd_lowswing_low 0 ardom_or16_lowswing_1
Xlowswing_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_high out_lowswing_high kbias_high vref_high vdd_lowswing_high 0 ardom_or16_lowswing_1
Xbias_low kbias_low vref_low vdd_lowswing_low 0 ardom_keeper_bias
Xbias_high kbias_high vref_high vdd_lowswing_high 0 ardom_keeper_bias
Clowswing_low out_lowswing_low 0 5f
Clowswing_high out_lowswing_high 0 5f

* unloaded bias cell, for the share of it that each gate is not charged
Xbias_spare kbias_spare vref_spare vdd_spare 0 ardom_keeper_bias

.control
set num_threads=1
tran 10p 100u 0 100n
let supply = v(vdd)[0]

* settled supply current, over the last 10 us and the 10 us before
* A current that still moves by more than 1 % between the two is not settled, so its state is not printed.
foreach gate footed_low footed_high diode_low diode_high lowswing_low lowswing_high spare
  meas tran early_$gate avg i(vdd_$gate) from=80u to=90u
  meas tran late_$gate avg i(vdd_$gate) from=90u to=100u
  let power_$gate = -1e9 * supply * late_$gate
  let settled_$gate = abs(early_$gate - late_$gate) lt 0.01 * abs(late_$gate)
end

* still precharged at the end
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
foreach gate footed_low footed_high diode_low diode_high lowswing_low lowswing_high
  meas tran dend_$gate find v(x$gate[0].d) at=100u
  meas tran xend_$gate find v(out_$gate) at=100u
  let ready_$gate = settled_$gate and dend_$gate gt 0.9 * supply and xend_$gate lt 0.1 * supply
end

* 15/16 of the bias cell is charged to the other gates on it
let power_lowswing_low = power_lowswing_low - 15 / 16 * power_spare
let power_lowswing_high = power_lowswing_high - 15 / 16 * power_spare
let ready_lowswing_low = ready_lowswing_low and settled_spare
let ready_lowswing_high = ready_lowswing_high and settled_spare

let footed = (power_footed_low + power_footed_high + abs(power_footed_low - power_footed_high)) / 2
let diode = (power_diode_low + power_diode_high + abs(power_diode_low - power_diode_high)) / 2
let lowswing = (power_lowswing_low + power_lowswing_high + abs(power_lowswing_low - power_lowswing_high)) / 2
if ready_footed_low
  echo "footed_standby_low_nW = $&power_footed_low"
end
if ready_footed_high
  echo "footed_standby_high_nW = $&power_footed_high"
end
if ready_footed_low and ready_footed_high
  echo "footed_standby_nW = $&footed"
end
if ready_diode_low
  echo "diode_standby_low_nW = $&power_diode_low"
end
if ready_diode_high
  echo "diode_standby_high_nW = $&power_diode_high"
end
if ready_diode_low and ready_diode_high
  echo "diode_standby_nW = $&diode"
end
if ready_lowswing_low
  echo "lowswing_standby_low_nW = $&power_lowswing_low"
end
if ready_lowswing_high
  echo "lowswing_standby_high_nW = $&power_lowswing_high"
end
if ready_lowswing_low and ready_lowswing_high
  echo "lowswing_standby_nW = $&lowswing"
end
rusage all
.endc
.end
