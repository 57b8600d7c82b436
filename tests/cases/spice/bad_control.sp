* syntax error in the control block
Vin in 0 1
R1 in out 1k
R2 out 0 1k
.control
set num_threads=1
op
let divider = v(out) +* 2
echo "divider = $&divider"
.endc
.end
