ARDOM OR16 energy of one cycle, with a read of A0 and with every input low

* supplies, one per gate
Vdd vdd 0 {vdd}
Vdd_footed_read vdd_footed_read 0 {vdd}
Vdd_footed_idle vdd_footed_idle 0 {vdd}
Vdd_diode_read vdd_diode_read 0 {vdd}
Vdd_diode_idle vdd_diode_idle 0 {vdd}
Vdd_lowswing_read vdd_lowswing_read 0 {vdd}
Vdd_lowswing_idle vdd_lowswing_idle 0 {vdd}
Vdd_spare vdd_spare 0 {vdd}

* clocks, one per gate, and the read
Vclk_footed_read clk_footed_read 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vclk_footed_idle clk_footed_idle 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vclk_diode_read clk_diode_read 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vclk_diode_idle clk_diode_idle 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vclk_lowswing_read clk_lowswing_read 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vclk_lowswing_idle clk_lowswing_idle 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vread read 0 pwl(0 0 1.2n 0 1.25n {vdd} 2n {vdd} 2.05n 0)

* footed
Xfooted_read read 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_footed_read out_footed_read vdd_footed_read 0 ardom_or16_footed_1
Xfooted_idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_footed_idle out_footed_idle vdd_footed_idle 0 ardom_or16_footed_1
Cfooted_read out_footed_read 0 5f
Cfooted_idle out_footed_idle 0 5f

* diode
Xdiode_read read 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_diode_read out_diode_read vdd_diode_read 0 ardom_or16_diode_1
Xdiode_idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_diode_idle out_diode_idle vdd_diode_idle 0 ardom_or16_diode_1
Cdiode_read out_diode_read 0 5f
Cdiode_idle out_diode_idle 0 5f

* low-swing, each on a bias cell of its own supply
Xlowswing_read read 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_lowswing_read out_lowswing_read kbias_read vref_read vdd_lowswing_read 0 ardom_or16_lowswing_1
Xlowswing_idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_lowswing_idle out_lowswing_idle kbias_idle vref_idle vdd_lowswing_idle 0 ardom_or16_lowswing_1
Xbias_read kbias_read vref_read vdd_lowswing_read 0 ardom_keeper_bias
Xbias_idle kbias_idle vref_idle vdd_lowswing_idle 0 ardom_keeper_bias
Clowswing_read out_lowswing_read 0 5f
Clowswing_idle out_lowswing_idle 0 5f

* unloaded bias cell, for the share of it that each gate is not charged
Xbias_spare kbias_spare vref_spare vdd_spare 0 ardom_keeper_bias

.control
set num_threads=1
tran 5p 3.2n
let supply = v(vdd)[0]
let high = 0.9 * supply
let low = 0.1 * supply

* charge from VDD over the cycle and into CLK while it is high
* $gate[0] ends the variable's name, which ngspice would otherwise run on into .d.
foreach gate footed_read footed_idle diode_read diode_idle lowswing_read lowswing_idle
  meas tran charge_$gate integ i(vdd_$gate) from=1n to=3n
  meas tran clock_$gate integ i(vclk_$gate) from=1n to=2n
  meas tran dstart_$gate find v(x$gate[0].d) at=1n
  meas tran xstart_$gate find v(out_$gate) at=1n
  meas tran dend_$gate find v(x$gate[0].d) at=3n
  meas tran xend_$gate find v(out_$gate) at=3n
  let energy_$gate = -1e15 * supply * (charge_$gate + clock_$gate)
  let precharged_$gate = dstart_$gate gt high and xstart_$gate lt low and dend_$gate gt high and xend_$gate lt low
end

* 15/16 of the bias cell is charged to the other gates on it
meas tran charge_spare integ i(vdd_spare) from=1n to=3n
let spare = -1e15 * supply * charge_spare
let energy_lowswing_read = energy_lowswing_read - 15 / 16 * spare
let energy_lowswing_idle = energy_lowswing_idle - 15 / 16 * spare

if precharged_footed_read
  echo "footed_eval_fJ = $&energy_footed_read"
end
if precharged_footed_idle
  echo "footed_idle_fJ = $&energy_footed_idle"
end
if precharged_diode_read
  echo "diode_eval_fJ = $&energy_diode_read"
end
if precharged_diode_idle
  echo "diode_idle_fJ = $&energy_diode_idle"
end
if precharged_lowswing_read
  echo "lowswing_eval_fJ = $&energy_lowswing_read"
end
if precharged_lowswing_idle
  echo "lowswing_idle_fJ = $&energy_lowswing_idle"
end
rusage all
.endc
.end
