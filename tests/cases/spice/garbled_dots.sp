* figure that is not a number
Vin in 0 1
R1 in 0 1k
.control
set num_threads=1
op
echo "x = 1.2.3"
.endc
.end
