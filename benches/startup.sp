* bias start-up bench
* The blocks are wired as in ishel_top, with an ammeter on IPRE.
.include ../ip/ishel_top.spice

* supplies, 100 us ramp
vdd vdd 0 pwl(0 0 100u {vdd})
vbuf vbuf 0 pwl(0 0 100u {vdd})

* detector model, silent
vdet det 0 0
rdet det env 100k
cenv env 0 1p

* chain
xbias vdd 0 0 hold vcm ipre_bias icmp ith iguard arm rdy ishel_bias
vipre ipre ipre_bias 0
xpre vdd 0 env vcm ipre 0 rdy vout ishel_preamp
xth vdd 0 vout ith rdy vth ishel_threshold
xcmp vdd 0 vth vout icmp 0 rdy data ishel_comparator
xguard vdd 0 vout vcm iguard arm hold ishel_guard
xbuf data 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_1
cw_vout vout 0 5f
cw_vth vth 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rdy) v(vcm) i(vipre)
tran 0.2u 3m 0 2u
wrdata startup.txt v(rdy) v(vcm) i(vipre)
.endc
.end
