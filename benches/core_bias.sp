* bias reference start-up and output current on the block alone
* The supply ramps in 100 us; ammeters to VDD take the four sink currents at 1 kb/s.

* supplies
vdd vdd 0 pwl(0 0 100u {vdd})

* bias block, VCM loaded as by the preamplifier's filter
xbias vdd 0 0 0 vcm ipre icmp ith iguard arm rdy ishel_bias
vipre vdd ipre 0
vicmp vdd icmp 0
vith vdd ith 0
viguard vdd iguard 0
cvcm vcm 0 1p
crdy rdy 0 10f
carm arm 0 5f

.control
set num_threads=1
tran 1u 3m 0 2u
meas tran ipre_a avg i(vipre) from=2.5m to=3m
meas tran icmp_a avg i(vicmp) from=2.5m to=3m
meas tran ith_a avg i(vith) from=2.5m to=3m
meas tran iguard_a avg i(viguard) from=2.5m to=3m
meas tran rdy_v find v(rdy) at=3m
meas tran arm_v find v(arm) at=3m
let ipre_na = abs(ipre_a) * 1e9
let icmp_na = abs(icmp_a) * 1e9
let ith_na = abs(ith_a) * 1e9
let iguard_na = abs(iguard_a) * 1e9
print ipre_na icmp_na ith_na iguard_na
.endc
.end
