* ISHEL adaptive threshold
.subckt ishel_threshold VDD VSS VOUT ITH RDY VTH

* mirror from ITH, eighth-current unit
XMD1 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD5 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD6 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD7 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8 ITH ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1 shift ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2 shift ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 gate ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 nbias ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink for the copy node, two units
* 1/8 long to keep the sink ratio close despite unequal drain voltages
XMND nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffered copy of the middle node
* matched followers at equal current: up by one source-gate drop, down by the same
XMFA VSS middle shift shift sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFB copy copy shift shift sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica of the element
* width sets the element current, tau 6 bit times with C_TH
XMREP gate gate copy copy sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02

* gate held on the middle node
* The middle node swings by most of the envelope each chip. The gate must follow it within a fraction of a millivolt
* or the two directions conduct unequally and VTH walks off the mean, so it is tied to the middle node by a
* capacitor far larger than its other loads and the replica sets only its average.
XCB gate middle sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* element, bodies on the middle node in an isolated p-well
XME1 VOUT gate middle middle sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2 VTH gate middle middle sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold capacitor
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up tie
XMIP reset RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN reset RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTIE VOUT reset VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The middle node has no DC path of its own, so it is tied as well.
XMTIEM VOUT reset middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The copy node is tied too, so that the replica starts the release at its operating point.
XMTIEC VOUT reset copy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate precharge while RDY is low
* The replica alone would take about 30 ms to charge XCB at the 1 kb/s ITH. A replica 32 times wider,
* at 32 times the current, sets the same gate-source voltage and charges XCB within the reset.
* Its current returns into VOUT, which the preamplifier holds as a follower until after the release.
* 32 units, 1 nA at 1 kb/s
XMB1 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB5 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB6 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB7 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB8 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB9 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB10 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB11 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB12 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB13 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB14 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB15 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB16 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB17 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB18 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB19 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB20 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB21 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB22 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB23 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB24 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB25 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB26 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB27 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB28 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB29 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB30 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB31 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB32 boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBSW boost reset gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 copies of the 1.22/1 replica
* One 39 um device runs at a higher current density than the narrow replica, so the gate ended the reset
* about 30 mV low at ss and its slow rise afterwards pushed VTH 11 mV above VOUT through XCB.
XMBREP1 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP2 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP3 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP4 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP5 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP6 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP7 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP8 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP9 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP10 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP11 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP12 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP13 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP14 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP15 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP16 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP17 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP18 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP19 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP20 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP21 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP22 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP23 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP24 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP25 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP26 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP27 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP28 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP29 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP30 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP31 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBREP32 gate gate bsource bsource sky130_fd_pr__nfet_01v8 w=1.22 l=1 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XMBSN VOUT reset bsource VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower precharge while RDY is low
* The follower wells on shift charge at two units, so after power-up copy lagged the middle node for about
* 2 ms at ss and the gate kept rising after the release. Sixteen units lift shift within the reset.
* 16 units, since a wide device carries far less per um than the 0.5 um diodes
XMSB1 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB2 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB3 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB4 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB5 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB6 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB7 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB8 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB9 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB10 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB11 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB12 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB13 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB14 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB15 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB16 shift_boost ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long for low leakage into shift once open
XMSBSW shift RDY shift_boost VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_middle middle VSS 2f
cw_gate gate VSS 2f
cw_shift shift VSS 2f
cw_copy copy VSS 2f
cw_nbias nbias VSS 1f
cw_reset reset VSS 1f
cw_boost boost VSS 1f
cw_bsource bsource VSS 1f
cw_shift_boost shift_boost VSS 1f
.ends ishel_threshold
