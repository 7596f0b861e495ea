* hysteresis over comparator-input noise bench
* Trip points come from a triangle on the comparator alone, noise from the whole chain's .noise.
.include ../ip/ishel_top.spice

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* chains for the noise, silent
vdet_1k det_1k 0 dc 0 ac 1
rdet_1k det_1k env_1k 100k
cenv_1k env_1k 0 1p
xdut_1k vdd 0 env_1k 0 data_1k ishel_top
xbuf_1k data_1k 0 0 vbuf vbuf out_1k sky130_fd_sc_hd__buf_1
vdet_10k det_10k 0 dc 0 ac 1
rdet_10k det_10k env_10k 100k
cenv_10k env_10k 0 1p
xdut_10k vdd 0 env_10k vdd data_10k ishel_top
xbuf_10k data_10k 0 0 vbuf vbuf out_10k sky130_fd_sc_hd__buf_1

* comparators for the trip points, each with its own bias block
* 0.4 mV/ms keeps the delay error of each trip point near 0.1 mV
vtri tri 0 pwl(0 0.02 2m 0.02 102m -0.02 202m 0.02)
xbias_t1 vdd 0 0 0 vcm_t1 ipre_t1 icmp_t1 ith_t1 iguard_t1 arm_t1 rdy_t1 ishel_bias
vipre_t1 vdd ipre_t1 0
vith_t1 vdd ith_t1 0
xcmp_t1 vdd 0 inp_t1 inn_t1 icmp_t1 0 rdy_t1 dt1 ishel_comparator
xbuf_t1 dt1 0 0 vbuf vbuf ot1 sky130_fd_sc_hd__buf_1
ecopy_t1 src_t1 0 vcm_t1 0 1
esum_t1 sum_t1 src_t1 tri 0 1
rinp_t1 vcm_t1 inp_t1 100meg
rinn_t1 sum_t1 inn_t1 100meg
cinp_t1 inp_t1 0 2p
cinn_t1 inn_t1 0 0.5p
xbias_t10 vdd 0 vdd 0 vcm_t10 ipre_t10 icmp_t10 ith_t10 iguard_t10 arm_t10 rdy_t10 ishel_bias
vipre_t10 vdd ipre_t10 0
vith_t10 vdd ith_t10 0
xcmp_t10 vdd 0 inp_t10 inn_t10 icmp_t10 vdd rdy_t10 dt10 ishel_comparator
xbuf_t10 dt10 0 0 vbuf vbuf ot10 sky130_fd_sc_hd__buf_1
ecopy_t10 src_t10 0 vcm_t10 0 1
esum_t10 sum_t10 src_t10 tri 0 1
rinp_t10 vcm_t10 inp_t10 10meg
rinn_t10 sum_t10 inn_t10 10meg
cinp_t10 inp_t10 0 2p
cinn_t10 inn_t10 0 0.5p

* operating point
* Allow 5000 direct iterations and start each comparator in its DATA-low state, because a failed
* operating point turns silently into a transient one, whose .noise gives a hundredth of the real noise.
.options itl1=5000
.nodeset v(xdut_1k.xcmp.first_p)=0.45 v(xdut_1k.xcmp.first_n)=0.05 v(xdut_10k.xcmp.first_p)=0.45 v(xdut_10k.xcmp.first_n)=0.05
* guard latch and timers idle
.nodeset v(xdut_1k.xguard.idle)=1.8 v(xdut_1k.xguard.active)=0 v(xdut_1k.xguard.out_idle)=1.8 v(xdut_1k.xguard.ramp)=1.8 v(xdut_1k.xguard.done)=1.8 v(xdut_1k.xguard.qual)=0 v(xdut_1k.xguard.qual_done)=0 v(xdut_1k.hold)=0
.nodeset v(xdut_10k.xguard.idle)=1.8 v(xdut_10k.xguard.active)=0 v(xdut_10k.xguard.out_idle)=1.8 v(xdut_10k.xguard.ramp)=1.8 v(xdut_10k.xguard.done)=1.8 v(xdut_10k.xguard.qual)=0 v(xdut_10k.xguard.qual_done)=0 v(xdut_10k.hold)=0
+ v(xcmp_t1.first_p)=0.45 v(xcmp_t1.first_n)=0.05 v(xcmp_t10.first_p)=0.45 v(xcmp_t10.first_n)=0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(xdut_1k.vth, xdut_1k.vout) vdet_1k dec 20 1 1e6
setplot noise1
wrdata noise_1k.txt onoise_spectrum
noise v(xdut_10k.vth, xdut_10k.vout) vdet_10k dec 20 1 1e6
setplot noise3
wrdata noise_10k.txt onoise_spectrum
save v(inp_t1) v(inn_t1) v(dt1) v(inp_t10) v(inn_t10) v(dt10)
tran 5u 202m 0 5u
let inp = v(inp_t1)
let inn = v(inn_t1)
let data = v(dt1)
wrdata trip_1k.txt inp inn data
let inp = v(inp_t10)
let inn = v(inn_t10)
let data = v(dt10)
wrdata trip_10k.txt inp inn data
.endc
.end
