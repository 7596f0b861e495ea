* large-envelope detection bench at 10k, 20 mV peak
.include ../ip/ishel_top.spice
.include ../tests/cases/detect_20mv_10k.inc

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* detector model
rdet detect_20mv_10k env 100k
cenv env 0 1p

xdut vdd 0 env vdd data ishel_top
xbuf data 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) i(vdd)
tran 0.2u 6m 0 0.2u
wrdata detect.txt v(data) i(vdd)
.endc
.end
