* ISHEL hysteresis comparator

* The first stage is the complement of the two-stage comparator in Characterization of a comparator
* for wake-up radios with IoT application, section 3: a PMOS pair on NMOS diode and cross-coupled loads.
.subckt ishel_comparator VDD VSS INP INN ICMP SPD RDY DATA
* SPD unused: the fast-mode share already arrives through ICMP

* tail mirror from ICMP
* Unit copies set the ratio, because the narrow-width shift of pfet_01v8 spoils W ratios.
xbias_diode ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_1 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_2 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_3 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_4 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_5 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_6 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_7 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_8 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair in its own well
* 15.5% wider, centres the trip points near +4.5 mV
* About 30 um2 a side, because the pair's gates load VOUT and VTH and that load sets much of the 10 kb/s delay.
xinput_p first_p INP tail tail sky130_fd_pr__pfet_01v8 w=30.96 l=1 ad=8.9784 as=8.9784 pd=62.5 ps=62.5
* W/L 27 keeps the tail saturated at ss
xinput_n first_n INN tail tail sky130_fd_pr__pfet_01v8 w=26.8 l=1 ad=7.772 as=7.772 pd=54.18 ps=54.18

* diode loads and cross-coupled pair
* 14 um2, kept small for speed
xload_p first_p first_p VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_n first_n first_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 1.17 times the load sets the hysteresis
xcross_p first_p first_n VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=4 ad=1.189 as=1.189 pd=8.78 ps=8.78
xcross_n first_n first_p VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=4 ad=1.189 as=1.189 pd=8.78 ps=8.78

* hold DATA low while RDY is low
* The band of trip points contains zero, so the state at the release is kept until a call.
xready_p ready_b RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n ready_b RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold first_n ready_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* The loads are copied rather than driving a tailed pair, because a tail under that pair would keep under 100 mV at ss.
* about a quarter of the load current, small to keep gate load off the first stage
xcopy_p mirror first_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopy_n second first_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, so the mirror node follows within a few hundred ns at 10 kb/s
xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_out second mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* foot bias, one ICMP
xsink_feed sink_bias ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_diode sink_bias sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starved inverter
* Both sides are starved, with the switches at the rails and the saturated starving devices at starved.
* Those devices screen second from the edge on starved, which moves second by a few mV.
xswitch_p pull_up second VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 8 ICMP, only while switching
xhead_1 starved ICMP pull_up VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhead_2 starved ICMP pull_up VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhead_3 starved ICMP pull_up VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhead_4 starved ICMP pull_up VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_n pull_down second VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 3 ICMP, weaker than the head to raise the trip for the slower DATA rise
xfoot_1 starved sink_bias pull_down VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoot_2 starved sink_bias pull_down VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keeper
* One ICMP each way latches starved through inverted, which gives the output stage hysteresis and a regenerative edge.
* The starved inverter overrides it with its 8 or 3 ICMP.
xkeep_source keep_up ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_p starved inverted keep_up VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n starved inverted keep_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_sink keep_down sink_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output hold while RDY is low
* The first-stage hold needs the bias running, so this one keeps DATA low from the start of the supply ramp.
xhold_out starved ready_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* Starved crosses the threshold in a few microseconds at 1 kb/s, and the crowbar of l=1 costs under 0.5 nA on average.
xinvert_p inverted starved VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_n inverted starved VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 long to cut leakage at ff and 70 C
xdrive_p DATA inverted VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n DATA inverted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends ishel_comparator
