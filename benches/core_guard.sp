* guard window high side on the block alone
* IGUARD is an ideal 0.25 nA sink, as at 1 kb/s. ARM rises 0.2 ms after the start, and VOUT then climbs
* from VCM at 20 mV a bit.

* supplies and arm
vdd vdd 0 {vdd}
varm arm 0 pwl(0 0 200u 0 201u {vdd})

* guard with its 1 kb/s bias share
iiguard iguard 0 0.25n
xguard vdd 0 vout vcm iguard arm hold ishel_guard
chold hold 0 3f

* inputs, VOUT at rest until 2 ms, then 20 mV/ms up to 300 mV above VCM
vvcm vcm 0 0.5
vramp vout vcm pwl(0 0 2m 0 17m 0.3)

* HOLD over the supply, and VOUT minus VCM in mV
bhigh high 0 v=v(hold)/v(vdd)
bswing swing 0 v=1000*(v(vout)-v(vcm))

* Allow 5000 direct iterations, because a failed operating point turns silently into a transient one.
.options itl1=5000
* latch and timers idle
.nodeset v(xguard.idle)=1.8 v(xguard.active)=0 v(xguard.out_idle)=1.8 v(xguard.ramp)=1.8 v(xguard.done)=1.8 v(xguard.qual)=0 v(xguard.qual_done)=0 v(hold)=0

.control
set num_threads=1
* Deselect the transient operating point, so that a failed one stops the run and prints no figure.
optran 1 1 1 0 10u 0
tran 5u 17m 0 5u
meas tran t_fire when v(high)=0.5 rise=1
meas tran window_high_mv find v(swing) at=t_fire
print window_high_mv
.endc
.end
