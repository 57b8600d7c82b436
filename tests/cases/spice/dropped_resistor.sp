* divider whose lower resistor has no value
Vin in 0 1
R1 in out 1k
R2 out 0
.control
set num_threads=1
op
echo "divider = $&v(out)"
.endc
.end
