* comparator trip points on the block alone
* INP sits at 0.5 V and INN sweeps a triangle about it; an ideal 1 nA sink feeds ICMP, as at 1 kb/s.

* supplies
vdd vdd 0 {vdd}
vrdy rdy 0 {vdd}

* comparator with its 1 kb/s tail share
iicmp icmp 0 1n
xcmp vdd 0 inp inn icmp 0 rdy data ishel_comparator
cdata data 0 2f

* inputs, INN from 40 mV above INP to 40 mV below and back
vinp inp 0 0.5
vtri tri 0 pwl(0 0.04 2m 0.04 22m -0.04 42m 0.04)
einn inn inp tri 0 1

* output over the supply, and INP minus INN in mV
bhigh high 0 v=v(data)/v(vdd)
bdiff diff 0 v=1000*(v(inp)-v(inn))

.control
set num_threads=1
tran 5u 42m 0 5u
meas tran t_up when v(high)=0.5 rise=1
meas tran t_down when v(high)=0.5 fall=1
meas tran trip_up_mv find v(diff) at=t_up
meas tran trip_down_mv find v(diff) at=t_down
let hysteresis_mv = trip_up_mv - trip_down_mv
print hysteresis_mv
.endc
.end
