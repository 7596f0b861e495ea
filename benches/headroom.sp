* operating-point headroom bench
* Both modes at once; every tail and current sink of the chain prints its VDS.
.include ../ip/ishel_top.spice

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* chains, silent, SPD low and high
vdet det 0 0
rdet det env 100k
cenv env 0 1p
xdut_1k vdd 0 env 0 data_1k ishel_top
xdut_10k vdd 0 env vdd data_10k ishel_top
xbuf_1k data_1k 0 0 vbuf vbuf out_1k sky130_fd_sc_hd__buf_1
xbuf_10k data_10k 0 0 vbuf vbuf out_10k sky130_fd_sc_hd__buf_1

* operating point
* Allow 5000 direct iterations and start each comparator in its DATA-low state, because a failed
* operating point turns silently into a transient one.
.options itl1=5000
.nodeset v(xdut_1k.xcmp.first_p)=0.45 v(xdut_1k.xcmp.first_n)=0.05 v(xdut_10k.xcmp.first_p)=0.45 v(xdut_10k.xcmp.first_n)=0.05
* guard latch and timers idle
.nodeset v(xdut_1k.xguard.idle)=1.8 v(xdut_1k.xguard.active)=0 v(xdut_1k.xguard.out_idle)=1.8 v(xdut_1k.xguard.ramp)=1.8 v(xdut_1k.xguard.done)=1.8 v(xdut_1k.xguard.qual)=0 v(xdut_1k.xguard.qual_done)=0 v(xdut_1k.hold)=0
.nodeset v(xdut_10k.xguard.idle)=1.8 v(xdut_10k.xguard.active)=0 v(xdut_10k.xguard.out_idle)=1.8 v(xdut_10k.xguard.ramp)=1.8 v(xdut_10k.xguard.done)=1.8 v(xdut_10k.xguard.qual)=0 v(xdut_10k.xguard.qual_done)=0 v(xdut_10k.hold)=0

.control
set num_threads=1
op
let vds_cmp_tail_1k = v(vdd) - v(xdut_1k.xcmp.tail)
print vds_cmp_tail_1k
let vds_cmp_input_p_1k = v(xdut_1k.xcmp.tail) - v(xdut_1k.xcmp.first_p)
print vds_cmp_input_p_1k
let vds_cmp_input_n_1k = v(xdut_1k.xcmp.tail) - v(xdut_1k.xcmp.first_n)
print vds_cmp_input_n_1k
let vds_pre_tail_1k = v(vdd) - v(xdut_1k.xpre.xloop.tail)
print vds_pre_tail_1k
let vds_pre_input_out_1k = v(xdut_1k.xpre.xloop.tail) - v(xdut_1k.xpre.xloop.drain_out)
print vds_pre_input_out_1k
let vds_pre_input_ref_1k = v(xdut_1k.xpre.xloop.tail) - v(xdut_1k.xpre.xloop.drain_ref)
print vds_pre_input_ref_1k
let vds_pre_cascode_sink_1k = v(xdut_1k.xpre.xloop.cascode)
print vds_pre_cascode_sink_1k
let vds_pre_cascode_out_1k = v(xdut_1k.xpre.xloop.drain_out) - v(xdut_1k.vout)
print vds_pre_cascode_out_1k
let vds_pre_load_out_1k = v(xdut_1k.vout) - v(xdut_1k.xpre.xloop.mid_out)
print vds_pre_load_out_1k
let vds_bias_ipre_1k = v(xdut_1k.ipre)
print vds_bias_ipre_1k
let vds_bias_icmp_1k = v(xdut_1k.icmp)
print vds_bias_icmp_1k
let vds_bias_ith_1k = v(xdut_1k.ith)
print vds_bias_ith_1k
let vds_bias_vcm_sink_1k = v(xdut_1k.vcm)
print vds_bias_vcm_sink_1k
let vds_th_copy_sink_1k = v(xdut_1k.xth.copy)
print vds_th_copy_sink_1k
let vds_th_follower_1k = v(xdut_1k.xth.shift) - v(xdut_1k.xth.middle)
print vds_th_follower_1k
let vds_cmp_tail_10k = v(vdd) - v(xdut_10k.xcmp.tail)
print vds_cmp_tail_10k
let vds_cmp_input_p_10k = v(xdut_10k.xcmp.tail) - v(xdut_10k.xcmp.first_p)
print vds_cmp_input_p_10k
let vds_cmp_input_n_10k = v(xdut_10k.xcmp.tail) - v(xdut_10k.xcmp.first_n)
print vds_cmp_input_n_10k
let vds_pre_tail_10k = v(vdd) - v(xdut_10k.xpre.xloop.tail)
print vds_pre_tail_10k
let vds_pre_input_out_10k = v(xdut_10k.xpre.xloop.tail) - v(xdut_10k.xpre.xloop.drain_out)
print vds_pre_input_out_10k
let vds_pre_input_ref_10k = v(xdut_10k.xpre.xloop.tail) - v(xdut_10k.xpre.xloop.drain_ref)
print vds_pre_input_ref_10k
let vds_pre_cascode_sink_10k = v(xdut_10k.xpre.xloop.cascode)
print vds_pre_cascode_sink_10k
let vds_pre_cascode_out_10k = v(xdut_10k.xpre.xloop.drain_out) - v(xdut_10k.vout)
print vds_pre_cascode_out_10k
let vds_pre_load_out_10k = v(xdut_10k.vout) - v(xdut_10k.xpre.xloop.mid_out)
print vds_pre_load_out_10k
let vds_bias_ipre_10k = v(xdut_10k.ipre)
print vds_bias_ipre_10k
let vds_bias_icmp_10k = v(xdut_10k.icmp)
print vds_bias_icmp_10k
let vds_bias_ith_10k = v(xdut_10k.ith)
print vds_bias_ith_10k
let vds_bias_vcm_sink_10k = v(xdut_10k.vcm)
print vds_bias_vcm_sink_10k
let vds_th_copy_sink_10k = v(xdut_10k.xth.copy)
print vds_th_copy_sink_10k
let vds_th_follower_10k = v(xdut_10k.xth.shift) - v(xdut_10k.xth.middle)
print vds_th_follower_10k
.endc
.end
