* silence after a call bench at 10k
.include ../ip/ishel_top.spice
.include ../tests/cases/aftercall_10k.inc

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* detector model
rdet aftercall_10k env 100k
cenv env 0 1p

xdut vdd 0 env vdd data ishel_top
xbuf data 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(xdut.vout) v(xdut.vth)
tran 0.2u 8.4m 0 0.2u
let vout = v(xdut.vout)
let vth = v(xdut.vth)
let data = v(data)
wrdata aftercall.txt data vout vth
.endc
.end
