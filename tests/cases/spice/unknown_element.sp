* element with a letter ngspice does not know
Vin in 0 1
R1 in out 1k
Y1 out 0 banana
.control
set num_threads=1
op
echo "divider = $&v(out)"
.endc
.end
