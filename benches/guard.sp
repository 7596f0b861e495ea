* interferer guard bench
* VOUT is driven from VCM through the preamplifier's output resistance and load, and no reset returns it,
* so HOLD stays high while an excursion lasts and the hold time counts from its end.

* supplies, 100 us ramp
vbias vdd 0 pwl(0 0 100u {vdd})
vguard_1k vdd_guard_1k 0 pwl(0 0 100u {vdd})
vguard_10k vdd_guard_10k 0 pwl(0 0 100u {vdd})

* speed select, changed at 88 ms
vspd_1k spd_drive_1k 0 pwl(0 0 88m 0 88.0001m {vdd})
rspd_1k spd_drive_1k spd_1k 1k
vspd_10k spd_drive_10k 0 pwl(0 0 100u {vdd} 88m {vdd} 88.0001m 0)
rspd_10k spd_drive_10k spd_10k 1k

* VOUT excursions from 5 ms: one-bit dip, six-bit dip, one-bit rise, and ramps of 20 mV a bit down and up
* The falling ramp rests at its foot for five bits, so that the slowest qualification ends before it does.
vstim_1k stim_1k 0 pwl(0 0 5m 0 5.001m -0.4 6m -0.4 6.001m 0 11m 0 11.001m -0.4 17m -0.4 17.001m 0
+ 25m 0 25.001m 0.4 26m 0.4 26.001m 0 35m 0 50m -0.3 55m -0.3 55.001m 0 63m 0 78m 0.3 78.001m 0)
vstim_10k stim_10k 0 pwl(0 0 5m 0 5.001m -0.4 5.1m -0.4 5.101m 0 5.6m 0 5.601m -0.4 6.2m -0.4 6.201m 0
+ 7m 0 7.001m 0.4 7.1m 0.4 7.101m 0 8m 0 9.5m -0.3 10m -0.3 10.001m 0 10.8m 0 12.3m 0.3 12.301m 0)

* preamplifier output models
bdrive_1k drive_1k 0 v = v(vcm_1k) + v(stim_1k)
rout_1k drive_1k vout_1k 100meg
cout_1k vout_1k 0 0.5p
bdrive_10k drive_10k 0 v = v(vcm_10k) + v(stim_10k)
rout_10k drive_10k vout_10k 100meg
cout_10k vout_10k 0 0.5p

* chains
xbias_1k vdd 0 spd_1k hold_1k vcm_1k ipre_1k icmp_1k ith_1k iguard_1k arm_1k rdy_1k ishel_bias
xguard_1k vdd_guard_1k 0 vout_1k vcm_1k iguard_1k arm_1k hold_1k ishel_guard
xbias_10k vdd 0 spd_10k hold_10k vcm_10k ipre_10k icmp_10k ith_10k iguard_10k arm_10k rdy_10k ishel_bias
xguard_10k vdd_guard_10k 0 vout_10k vcm_10k iguard_10k arm_10k hold_10k ishel_guard

* loads of the other blocks
vipre_1k vdd ipre_1k 0
vicmp_1k vdd icmp_1k 0
vith_1k vdd ith_1k 0
vipre_10k vdd ipre_10k 0
vicmp_10k vdd icmp_10k 0
vith_10k vdd ith_10k 0
cw_hold_1k hold_1k 0 3f
cw_hold_10k hold_10k 0 3f
cw_rdy_1k rdy_1k 0 20f
cw_rdy_10k rdy_10k 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout_1k) v(vcm_1k) v(stim_1k) v(hold_1k) v(arm_1k) v(xguard_1k.low_b) i(vguard_1k)
+ v(vout_10k) v(vcm_10k) v(stim_10k) v(hold_10k) v(arm_10k) v(xguard_10k.low_b) i(vguard_10k)
tran 1u 91m 0 5u
let swing_1k = v(vout_1k) - v(vcm_1k)
let stim_1k = v(stim_1k)
let hold_1k = v(hold_1k)
let arm_1k = v(arm_1k)
let low_b_1k = v(xguard_1k.low_b)
let idd_1k = -i(vguard_1k)
let swing_10k = v(vout_10k) - v(vcm_10k)
let stim_10k = v(stim_10k)
let hold_10k = v(hold_10k)
let arm_10k = v(arm_10k)
let low_b_10k = v(xguard_10k.low_b)
let idd_10k = -i(vguard_10k)
wrdata guard.txt swing_1k stim_1k hold_1k arm_1k low_b_1k idd_1k swing_10k stim_10k hold_10k arm_10k low_b_10k idd_10k
.endc
.end
