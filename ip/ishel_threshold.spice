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

* replica feeds, two units each
* One unit slewed the replica gates behind VOUT's edges through their drawn wiring, and VTH lagged
* an 8 mV envelope by 1.8 mV at tt. Two units cut that to 1.4 mV.
XMR1 gate_vth ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 gate_vout ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1B gate_vth ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2B gate_vout ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 nbias ITH VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink for the copy node, three units
* 1/8 long to keep the sink ratio close despite unequal drain voltages
XMND nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 copy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffered copy of VTH
* matched followers at equal current: up by one source-gate drop, down by the same
XMFA VSS VTH shift shift sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFB copy copy shift shift sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replicas of the two branches
* width sets the element current, a small-signal tau of about 8 bit times with C_TH
* The follower pair does not split its units exactly, so copy sits about 5 mV below VTH and would
* leave the VTH branch about 6% weaker than the VOUT branch. XMRB is 6% wider than XMRA to match it.
* Each replica is two devices at one unit each, to match the two-unit feeds.
* XMRB and XMRB2 return their units into VOUT, which the OTA absorbs.
XMRA gate_vth gate_vth copy copy sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMRB gate_vout gate_vout VOUT VOUT sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMRA2 gate_vth gate_vth copy copy sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMRB2 gate_vout gate_vout VOUT VOUT sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38

* element, two branches in parallel
* Each branch has its gate and p-well referred to one end, so it conducts as exp(V/UT) - 1 one way and
* saturates the other. Side by side they conduct as sinh(V/UT), which pulls VTH back to the mean of
* VOUT at any swing instead of saturating on a large envelope.
* Each branch is two halves of the replicas' length in series, so that it tracks them over corners,
* and the halves of both branches share the middle node, which rests at VTH.
* 1 um wide: at 0.42 um the time constant spread from 0.58 to 1.78 times its tt value over corners
XMA1 VOUT gate_vth middle VTH sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 middle gate_vth VTH VTH sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 VOUT gate_vout middle VOUT sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 middle gate_vout VTH VOUT sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold capacitor
XCTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up tie
XMIP reset RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN reset RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTIE VOUT reset VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The copy node is tied too, so that the follower starts the release at its operating point.
XMTIEC VOUT reset copy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower precharge while RDY is low
* The follower wells on shift charge at two units, which left copy about 2 ms behind its input after
* power-up at ss. Sixteen units lift shift within the reset.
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

.ends ishel_threshold
