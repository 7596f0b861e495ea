* preamplifier loop stability bench
* The loop is opened at the inverting gate and measured by series voltage and shunt current injection.

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* detector models, silent
vdet_1k det_1k 0 0
rdet_1k det_1k env_1k 100k
cenv_1k env_1k 0 1p
vdet_10k det_10k 0 0
rdet_10k det_10k env_10k 100k
cenv_10k env_10k 0 1p

* chains with the preamplifier loop open
xbias_1k vdd 0 0 hold_1k vcm_1k ipre_1k icmp_1k ith_1k iguard_1k arm_1k rdy_1k ishel_bias
xpre_1k vdd 0 env_1k vcm_1k ipre_1k 0 rdy_1k vout_1k sum_1k gate_1k ishel_preamp_loop
xth_1k vdd 0 vout_1k ith_1k rdy_1k vth_1k ishel_threshold
xcmp_1k vdd 0 vth_1k vout_1k icmp_1k 0 rdy_1k data_1k ishel_comparator
xguard_1k vdd 0 vout_1k vcm_1k iguard_1k arm_1k hold_1k ishel_guard
xbuf_1k data_1k 0 0 vbuf vbuf out_1k sky130_fd_sc_hd__buf_1
vbreak_1k gate_1k sum_1k dc 0 ac 1
ibreak_1k 0 gate_1k dc 0 ac 0
xbias_10k vdd 0 vdd hold_10k vcm_10k ipre_10k icmp_10k ith_10k iguard_10k arm_10k rdy_10k ishel_bias
xpre_10k vdd 0 env_10k vcm_10k ipre_10k vdd rdy_10k vout_10k sum_10k gate_10k ishel_preamp_loop
xth_10k vdd 0 vout_10k ith_10k rdy_10k vth_10k ishel_threshold
xcmp_10k vdd 0 vth_10k vout_10k icmp_10k vdd rdy_10k data_10k ishel_comparator
xguard_10k vdd 0 vout_10k vcm_10k iguard_10k arm_10k hold_10k ishel_guard
xbuf_10k data_10k 0 0 vbuf vbuf out_10k sky130_fd_sc_hd__buf_1
vbreak_10k gate_10k sum_10k dc 0 ac 1
ibreak_10k 0 gate_10k dc 0 ac 0
cw_vout_1k vout_1k 0 5f
cw_vth_1k vth_1k 0 3f
cw_vout_10k vout_10k 0 5f
cw_vth_10k vth_10k 0 3f

* operating point
* Allow 5000 direct iterations and start each comparator in its DATA-low state, because a failed
* operating point turns silently into a transient one.
.options itl1=5000
.nodeset v(xcmp_1k.first_p)=0.45 v(xcmp_1k.first_n)=0.05 v(xcmp_10k.first_p)=0.45 v(xcmp_10k.first_n)=0.05
* guard latch and timers idle
.nodeset v(xguard_1k.idle)=1.8 v(xguard_1k.active)=0 v(xguard_1k.out_idle)=1.8 v(xguard_1k.ramp)=1.8 v(xguard_1k.done)=1.8 v(xguard_1k.qual)=0 v(xguard_1k.qual_done)=0 v(hold_1k)=0
.nodeset v(xguard_10k.idle)=1.8 v(xguard_10k.active)=0 v(xguard_10k.out_idle)=1.8 v(xguard_10k.ramp)=1.8 v(xguard_10k.done)=1.8 v(xguard_10k.qual)=0 v(xguard_10k.qual_done)=0 v(hold_10k)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1 1e7
let driver = v(sum_1k)
let load = v(gate_1k)
wrdata loopv_1k.txt driver load
let driver = v(sum_10k)
let load = v(gate_10k)
wrdata loopv_10k.txt driver load
alter vbreak_1k acmag = 0
alter vbreak_10k acmag = 0
alter ibreak_1k acmag = 1
alter ibreak_10k acmag = 1
ac dec 40 1 1e7
let ibreak = i(vbreak_1k)
wrdata loopi_1k.txt ibreak
let ibreak = i(vbreak_10k)
wrdata loopi_10k.txt ibreak
.endc
.end
