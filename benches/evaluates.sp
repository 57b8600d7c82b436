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
  foreach cycle 1 2
    * D and X at the end of the precharge, X at the end of the evaluation just before the input
    * falls, and the read's delay where X has passed half of VDD by then; cycles are 21.1 ns
    set read = $pin[0]_$cycle[0]
    let t_begin = (1 + 21.1 * ($cycle[0] - 1)) * 1e-9
    let t_end = t_begin + 20e-9
    meas tran dstart_$read find v(xdiode_$pin[0].d) at=$&t_begin
    meas tran xstart_$read find v(out_$pin[0]) at=$&t_begin
    meas tran xend_$read find v(out_$pin[0]) at=$&t_end
    if dstart_$read gt high and xstart_$read lt low
      let precharged = precharged + 1
    end
    if 100 * xend_$read / supply lt level
      let level = 100 * xend_$read / supply
    end
    if xend_$read gt half
      meas tran tin_$read when v(in_$pin[0])=$&half rise=1 from=$&t_begin to=$&t_end
      meas tran tx_$read when v(out_$pin[0])=$&half rise=1 from=$&t_begin to=$&t_end
      let delay = 1e12 * (tx_$read - tin_$read)
      if delay gt tpd
        let tpd = delay
      end
      let evaluated = evaluated + 1
    end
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
