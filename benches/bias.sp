ARDOM keeper bias cell: keeper tracking, VREF and the mirror's currents

* The deck runs twice. The first pass is the 40 us run for the keeper and the mirror, the second
* holds the bias cell with 16 gates reading, alone and on a fine step, for its lowest VREF,
* once from power-up and once from VREF at 0 V.
.param pass=1

Vdd vdd 0 {vdd}

.if (pass == 1)

* clocks
Vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
Vclkb clkb 0 pulse(0 {vdd} 1n 50p 50p 950p 2n 20)

* keeper tracking
* The keeper is measured while it works: D of xkeep is pulled 0.3 V below VDD from outside after
* a precharge, xopen repeats that with its keeper cut off at KBIAS, and xleak holds D at VDD to
* give the network's standby leakage. Pulling D down kicks KBIAS through MK1, and KBIAS takes
* tens of us to settle on the replica's leakage, so the currents are read after 38 us.
Xbias kbias vref vdd 0 ardom_keeper_bias
Xkeep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk xkeep kbias vref vdd 0 ardom_or16_lowswing_1
Xopen 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk xopen vdd vref vdd 0 ardom_or16_lowswing_1
Xleak 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk xleak kbias vref vdd 0 ardom_or16_lowswing_1
Vdkeep xkeep.d 0 pwl(0 {vdd} 50n {vdd} 100n {vdd-0.3})
Vdopen xopen.d 0 pwl(0 {vdd} 50n {vdd} 100n {vdd-0.3})
Vdleak xleak.d 0 {vdd}

* replica and mirror devices alone, at the bias cell's KBIAS
.param replica_width=0.64u replica_length=0.13u replica_fingers=16 mirror_width=0.3u mirror_length=2.5u
Bnr nr 0 v=v(kbias)
Bpr pr 0 v=v(kbias)
Xnr nr 0 0 0 sg13_lv_nmos w={replica_fingers*replica_width} l={replica_length} ng={replica_fingers}
Xpr pr pr vdd vdd sg13_lv_pmos w={mirror_width} l={mirror_length} ng=1

* VREF with one idle gate
Xbias_i kbias_i vref_i vdd 0 ardom_keeper_bias
Xidle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkb xidle kbias_i vref_i vdd 0 ardom_or16_lowswing_1

.else

* VREF with 16 gates reading every cycle
* One instance with m=16 stands for the 16 gates, so its X carries 16 loads of 5 fF. They read
* for 41 cycles, and the figure is the lowest VREF of the last one.
Vclkb_busy clkb_busy 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vab ab 0 pulse(0 {vdd} 1.2n 50p 50p 750p 2n)
Xbias_b kbias_b vref_b vdd 0 ardom_keeper_bias
Xbusy ab 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkb_busy xbusy kbias_b vref_b vdd 0 ardom_or16_lowswing_1 m=16
Cbusy xbusy 0 80f
* The busy VREF has a second settled level at tt and ss, about 42% of VDD, which a start from
* 0 V reaches; the lower of the two is the figure.
Xbias_z kbias_z vref_z vdd 0 ardom_keeper_bias
Xbusy_z ab 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clkb_busy xbusy_z kbias_z vref_z vdd 0 ardom_or16_lowswing_1 m=16
Cbusy_z xbusy_z 0 80f
.ic v(vref_z)=0

.endif

.control
set num_threads=1
save v(vdd) v(vref_i) v(kbias) v(xkeep) i(vdkeep) i(vdopen) i(vdleak) i(bnr) i(bpr)
tran 10p 40u 0 100n
meas tran vref_idle avg v(vref_i) from=38n to=40n
meas tran keep avg i(vdkeep) from=38u to=40u
meas tran open avg i(vdopen) from=38u to=40u
meas tran leak avg i(vdleak) from=38u to=40u
meas tran mnr avg i(bnr) from=38u to=40u
meas tran mpr avg i(bpr) from=38u to=40u
meas tran kbias avg v(kbias) from=38u to=40u
let supply = v(vdd)[0]
let vref_idle_pct = 100 * vref_idle / supply
let keeper_ratio = (keep - open) / (-leak)
let mnr_pA = -1e12 * mnr
let mpr_pA = 1e12 * mpr
let mirror_mismatch_pct = 100 * abs(mpr_pA - mnr_pA) / mnr_pA
let kbias_mV = 1000 * kbias
echo "vref_idle_pct = $&vref_idle_pct"
echo "keeper_ratio = $&keeper_ratio"
echo "mnr_pA = $&mnr_pA"
echo "mpr_pA = $&mpr_pA"
echo "mirror_mismatch_pct = $&mirror_mismatch_pct"
echo "kbias_mV = $&kbias_mV"

* second pass, VREF with 16 gates reading
* The lowest VREF of the last cycle before the measured one must be within 1% of that four
* cycles earlier. At ff_hot VREF falls for about 25 cycles before it repeats.
alterparam pass = 2
reset
save v(vdd) v(vref_b) v(vref_z)
tran 10p 83n
let supply = v(vdd)[0]
meas tran vref_busy min v(vref_b) from=81n to=83n
meas tran vref_last min v(vref_b) from=79n to=81n
meas tran vref_earlier min v(vref_b) from=71n to=73n
meas tran vref_busy_z min v(vref_z) from=81n to=83n
meas tran vref_last_z min v(vref_z) from=79n to=81n
meas tran vref_earlier_z min v(vref_z) from=71n to=73n
let vref_busy_high_pct = 100 * vref_busy / supply
let vref_busy_low_pct = 100 * vref_busy_z / supply
let vref_busy_min_pct = (vref_busy_high_pct + vref_busy_low_pct - abs(vref_busy_high_pct - vref_busy_low_pct)) / 2
let settled = abs(vref_last - vref_earlier) lt 0.01 * vref_last
let settled_z = abs(vref_last_z - vref_earlier_z) lt 0.01 * vref_last_z
if settled
  echo "vref_busy_high_pct = $&vref_busy_high_pct"
end
if settled_z
  echo "vref_busy_low_pct = $&vref_busy_low_pct"
end
if settled and settled_z
  echo "vref_busy_min_pct = $&vref_busy_min_pct"
end
rusage all
.endc
.end
