* comparator offset bench
* INP sits at VCM and INN sweeps a triangle about it, each through the preamplifier's output resistance.

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* bias and comparator at 1k
xbias vdd 0 0 0 vcm ipre icmp ith iguard arm rdy ishel_bias
vipre vdd ipre 0
vith vdd ith 0
xcmp vdd 0 inp inn icmp 0 rdy data ishel_comparator
xbuf data 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_1

* sources, INN from 40 mV above INP to 40 mV below and back
vtri tri 0 pwl(0 0.04 2m 0.04 22m -0.04 42m 0.04)
ecopy inn_source 0 vcm 0 1
esum inn_sum inn_source tri 0 1
rinp vcm inp 100meg
rinn inn_sum inn 100meg
cinp inp 0 2p
cinn inn 0 0.5p

* operating point
* Allow 5000 direct iterations and start the comparator in the DATA-low state that the triangle's start
* gives it, because a failed operating point turns silently into a transient one.
.options itl1=5000
.nodeset v(xcmp.first_p)=0.45 v(xcmp.first_n)=0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(data)
tran 5u 42m 0 5u
let inp = v(inp)
let inn = v(inn)
let data = v(data)
wrdata trip.txt inp inn data
.endc
.end
