* silent input bench at 1k
* The blocks are wired as in ishel_top, with an ammeter on IPRE for the start-state check.
.include ../ip/ishel_top.spice

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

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

* DATA-low state
* Allow 5000 direct iterations, because a failed operating point turns silently into a transient one.
.options itl1=5000
.nodeset v(xcmp.first_p)=0.45 v(xcmp.first_n)=0.05
* guard latch and timers idle
.nodeset v(xguard.idle)=1.8 v(xguard.active)=0 v(xguard.out_idle)=1.8 v(xguard.ramp)=1.8 v(xguard.done)=1.8 v(xguard.qual)=0 v(xguard.qual_done)=0 v(hold)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) i(vipre) v(hold)
tran 5u 32m 0 5u
wrdata silent.txt v(data) i(vipre) v(hold)
.endc
.end
