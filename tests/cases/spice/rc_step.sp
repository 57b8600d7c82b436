* RC step and resistor divider
Vin in 0 pwl(0 0 1p 1 10n 1)
R1 in out 1k
C1 out 0 1p
Vtop top 0 1.2
Rtop top mid 1k
Rbottom mid 0 2k
.control
set num_threads=1
op
echo "divider = $&v(mid)"
tran 1p 10n
meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "tpd = $&tpd"
.endc
.end
