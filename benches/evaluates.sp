ARDOM diode-footed OR16, X at the end of two long evaluations from a precharge

* The gate must raise X when an input rises while CLK is high, however long that takes. Two
* instances read on consecutive cycles, one through A0 and one through A15. Each cycle holds
* CLK high for 20 ns after a precharge of about 1 ns; the input rises 200 ps after CLK and falls
* 50 ps before it. The figure is the lowest level of X, in percent of VDD, at the end of the
* four evaluations, taken only when D is precharged and X low before each of them. Where X
* passes half of VDD in all four, the slowest read, from 50% of the input to 50% of X, is
* printed beside it.
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 20.05n 21.1n)
Va0 in_a0 0 pulse(0 {vdd} 1.2n 50p 50p 19.75n 21.1n)
Va15 in_a15 0 pulse(0 {vdd} 1.2n 50p 50p 19.75n 21.1n)

Xdiode_a0 in_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk out_a0 vdd 0 ardom_or16_diode_1
Xdiode_a15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in_a15 clk out_a15 vdd 0 ardom_or16_diode_1
Ca0 out_a0 0 5f
Ca15 out_a15 0 5f

.control
set num_threads=1
save v(vdd) v(in_a0) v(in_a15) v(out_a0) v(out_a15) v(xdiode_a0.d) v(xdiode_a15.d)
tran 10p 42.2n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let level = 200
let precharged = 0
let evaluated = 0
let tpd = 0
foreach pin a0 a15
  * end of each precharge, and end of each evaluation just before the input falls
  meas tran d1_$pin find v(xdiode_$pin[0].d) at=1n
  meas tran xs1_$pin find v(out_$pin) at=1n
  meas tran d2_$pin find v(xdiode_$pin[0].d) at=22.1n
  meas tran xs2_$pin find v(out_$pin) at=22.1n
  meas tran x1_$pin find v(out_$pin) at=21n
  meas tran x2_$pin find v(out_$pin) at=42.1n
  if d1_$pin gt high and xs1_$pin lt low
    let precharged = precharged + 1
  end
  if d2_$pin gt high and xs2_$pin lt low
    let precharged = precharged + 1
  end
  if 100 * x1_$pin / supply lt level
    let level = 100 * x1_$pin / supply
  end
  if 100 * x2_$pin / supply lt level
    let level = 100 * x2_$pin / supply
  end
  * each read's delay, where X has passed half of VDD by the end of its evaluation
  if x1_$pin gt half
    meas tran tin1_$pin when v(in_$pin)=$&half rise=1 from=1n to=21n
    meas tran tx1_$pin when v(out_$pin)=$&half rise=1 from=1n to=21n
    let delay = 1e12 * (tx1_$pin - tin1_$pin)
    if delay gt tpd
      let tpd = delay
    end
    let evaluated = evaluated + 1
  end
  if x2_$pin gt half
    meas tran tin2_$pin when v(in_$pin)=$&half rise=1 from=22.1n to=42.1n
    meas tran tx2_$pin when v(out_$pin)=$&half rise=1 from=22.1n to=42.1n
    let delay = 1e12 * (tx2_$pin - tin2_$pin)
    if delay gt tpd
      let tpd = delay
    end
    let evaluated = evaluated + 1
  end
end
if precharged eq 4
  echo "diode_evaluate_x_pct = $&level"
  if evaluated eq 4
    echo "diode_evaluate_tpd_ps = $&tpd"
  end
end
rusage all
.endc
.end
