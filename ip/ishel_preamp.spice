* ISHEL preamplifier

* The amplifier is drawn with its loop open at the inverting gate, so that a bench can inject there.
* ishel_top joins summing and gate.
.subckt ishel_preamp_loop VDD VSS ENV VCM IPRE SPD RDY VOUT summing gate
* SPD unused: the fast-mode share already arrives through IPRE

* input and feedback capacitors
* 10/10 units, 33 to 1, 6.8 pF in
* The 33rd unit makes up the 0.4 dB that the threshold element costs across the OTA's output resistance.
* Top plates on summing, so that the bottom plates' substrate capacitance falls on ENV and VOUT.
XCIN1 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN2 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN3 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN4 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN5 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN6 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN7 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN8 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN9 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN10 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN11 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN12 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN13 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN14 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN15 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN16 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN17 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN18 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN19 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN20 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN21 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN22 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN23 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN24 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN25 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN26 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN27 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN28 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN29 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN30 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN31 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN32 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN33 summing ENV sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCF summing VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback pseudo-resistor and reset
* 0.42/10 keeps the high-pass corner under 5 Hz at ff and 70 C
XMFB VOUT summing summing summing sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size for least charge injection
XMRST VOUT reset summing VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filtered common mode
XMCM VCM reference reference reference sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBYP VCM reset reference VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 6.25 pF, corner far below 1 Hz
XCCM1 reference VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM2 reference VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM3 reference VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM4 reference VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM5 reference VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* reset driver
* The release is slowed to about 0.2 ms by a nanoampere pull-down into XCR, so that the OTA has
* settled as a follower, after the threshold lets go of VOUT, before Cf opens.
XMIP reset RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN reset RDY reset_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRF reset_foot nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCR reset VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias from IPRE
* tail ten times the diode, cascode-bias branch about a third
XMBD IPRE IPRE VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMTAIL tail IPRE VDD VDD sky130_fd_pr__pfet_01v8 w=248 l=1 ad=71.92 as=71.92 pd=496.6 ps=496.6
XMBN nbias IPRE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMND nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate one long-diode drop below the tail
* a weak long device sets the pair's drain about 150 mV under the tail at every corner
* two 1/10 in series as one 1/20, since the kit's single 0.42/20 bin fails its parameter check at ss
* 1 um wide: at 0.42 um the drawn chain left the sink XMCS 99.6 mV at ff and 10 kb/s
XMCB1 cascode_mid cascode tail tail sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB2 cascode cascode cascode_mid tail sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS cascode nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 200/0.5 stays below IC 0.3 at 95 nA a side
XMIN1 drain_out gate tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
XMIN2 drain_ref reference tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6

* input cascodes
XMPC1 VOUT cascode drain_out drain_out sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPC2 mirror cascode drain_ref drain_ref sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second pole near four times the loop crossover widens the closed-loop band
* Floating between the drains so that only the differential signal sees it; caps to VSS would pass the cascode-gate noise to the output.
XCP drain_out drain_ref sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* output load
* No load plate. The drawn wiring on VOUT in this block and the threshold (about 110 fF) now sets the
* upper corner, where a 75 fF plate did before the blocks were drawn.

* self-cascode mirror
* upper devices 30 times the lower ones hold the lower drains near 3.4 UT
XMNU1 mirror mirror mid_ref VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNL1 mid_ref mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNU2 VOUT mirror mid_out VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNL2 mid_out mirror VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ishel_preamp_loop
