* blocker recovery bench at 1k
* The envelope steps from 0 to 20 mV at 20 ms and stays there, and a 2 mV call rides on it every second.
.include ../ip/ishel_top.spice
.include ../tests/cases/recovery_1k.inc

* supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* detector model
rdet recovery_1k env 100k
cenv env 0 1p

xdut vdd 0 env 0 data ishel_top
xbuf data 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_1

* step marks
* Each source sets a breakpoint every 3.5 us from one bit time before a call to its end, which holds the
* step there to 2 us, the step of the call benches, while the quiet chain between calls steps up to 1 ms.
* Their delays follow the call starts of the stimulus, and the post checks the step inside every call.
vmark01 mark01 0 pulse(0 1 1.019 3.5u 3.5u 3.5u 14u 3143)
vmark02 mark02 0 pulse(0 1 2.019 3.5u 3.5u 3.5u 14u 3143)
vmark03 mark03 0 pulse(0 1 3.019 3.5u 3.5u 3.5u 14u 3143)
vmark04 mark04 0 pulse(0 1 4.019 3.5u 3.5u 3.5u 14u 3143)
vmark05 mark05 0 pulse(0 1 5.019 3.5u 3.5u 3.5u 14u 3143)
vmark06 mark06 0 pulse(0 1 6.019 3.5u 3.5u 3.5u 14u 3143)
vmark07 mark07 0 pulse(0 1 7.019 3.5u 3.5u 3.5u 14u 3143)
vmark08 mark08 0 pulse(0 1 8.019 3.5u 3.5u 3.5u 14u 3143)
vmark09 mark09 0 pulse(0 1 9.019 3.5u 3.5u 3.5u 14u 3143)
vmark10 mark10 0 pulse(0 1 10.019 3.5u 3.5u 3.5u 14u 3143)
vmark11 mark11 0 pulse(0 1 11.019 3.5u 3.5u 3.5u 14u 3143)
vmark12 mark12 0 pulse(0 1 12.019 3.5u 3.5u 3.5u 14u 3143)
vmark13 mark13 0 pulse(0 1 13.019 3.5u 3.5u 3.5u 14u 3143)
vmark14 mark14 0 pulse(0 1 14.019 3.5u 3.5u 3.5u 14u 3143)
vmark15 mark15 0 pulse(0 1 15.019 3.5u 3.5u 3.5u 14u 3143)
vmark16 mark16 0 pulse(0 1 16.019 3.5u 3.5u 3.5u 14u 3143)
vmark17 mark17 0 pulse(0 1 17.019 3.5u 3.5u 3.5u 14u 3143)
vmark18 mark18 0 pulse(0 1 18.019 3.5u 3.5u 3.5u 14u 3143)
vmark19 mark19 0 pulse(0 1 19.019 3.5u 3.5u 3.5u 14u 3143)
vmark20 mark20 0 pulse(0 1 20.019 3.5u 3.5u 3.5u 14u 3143)
vmark21 mark21 0 pulse(0 1 21.019 3.5u 3.5u 3.5u 14u 3143)
vmark22 mark22 0 pulse(0 1 22.019 3.5u 3.5u 3.5u 14u 3143)
vmark23 mark23 0 pulse(0 1 23.019 3.5u 3.5u 3.5u 14u 3143)
vmark24 mark24 0 pulse(0 1 24.019 3.5u 3.5u 3.5u 14u 3143)
vmark25 mark25 0 pulse(0 1 25.019 3.5u 3.5u 3.5u 14u 3143)
vmark26 mark26 0 pulse(0 1 26.019 3.5u 3.5u 3.5u 14u 3143)
vmark27 mark27 0 pulse(0 1 27.019 3.5u 3.5u 3.5u 14u 3143)
vmark28 mark28 0 pulse(0 1 28.019 3.5u 3.5u 3.5u 14u 3143)
vmark29 mark29 0 pulse(0 1 29.019 3.5u 3.5u 3.5u 14u 3143)
vmark30 mark30 0 pulse(0 1 30.019 3.5u 3.5u 3.5u 14u 3143)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(data) v(xdut.vout) v(xdut.vth)
tran 2u 30.063 0 1m
let vout = v(xdut.vout)
let vth = v(xdut.vth)
let data = v(data)
wrdata recovery.txt data vout vth
.endc
.end
