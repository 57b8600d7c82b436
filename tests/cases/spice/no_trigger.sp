* measure on a level the output never reaches
Vin in 0 pwl(0 0 1p 1 10n 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 10n
meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
echo "tpd = $&tpd"
.endc
.end
