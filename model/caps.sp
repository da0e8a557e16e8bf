* caps: the MIM unit sizes of both integrators at the corner, for the model's ratios

* one unit of each size, driven at 1 MHz; the current gives C
vu1 n1 0 dc 0 ac 1
xu1 n1 0 cap_cmim w=21.03u l=21.03u
vu2 n2 0 dc 0 ac 1
xu2 n2 0 cap_cmim w=19.95u l=19.95u
vu3 n3 0 dc 0 ac 1
xu3 n3 0 cap_cmim w=8.11u l=8.11u
vu4 n4 0 dc 0 ac 1
xu4 n4 0 cap_cmim w=2.02u l=2.02u

.control
ac lin 1 1Meg 1Meg
let c1 = abs(i(vu1)) / (2 * pi * 1e6)
let c2 = abs(i(vu2)) / (2 * pi * 1e6)
let c3 = abs(i(vu3)) / (2 * pi * 1e6)
let c4 = abs(i(vu4)) / (2 * pi * 1e6)
echo "cap_int1_unit = $&c1"
echo "cap_int2_unit = $&c2"
echo "cap_c2d_unit = $&c3"
echo "cap_cg = $&c4"
.endc
.end
