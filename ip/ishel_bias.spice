* ISHEL bias reference

.subckt ishel_bias VDD VSS SPD HOLD VCM IPRE ICMP ITH IGUARD ARM RDY

* beta multiplier
* The K = 4 side sits in its own well at rs, so the resistor sees n UT ln K.
* 32/4 keeps the pair in weak inversion
XMP3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four unit copies of XMP3
XMP4A ng pg rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP4B ng pg rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP4C ng pg rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP4D ng pg rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 4/8 long for matching
XMN1 pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference resistor
* The pair's slope factor is near 1.6 here, so 4 nA needs 15.5 MOhm rather than 12.
* 2.2 MOhm segments of moderate length
XR1 VDD res1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR2 res1 res2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR3 res2 res3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR4 res3 res4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR5 res4 res5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR6 res5 res6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=300
XR7 res6 rs VSS sky130_fd_pr__res_xhigh_po_0p35 l=300

* start-up leg
* The start node begins at VSS with the supply, and XMS2 charges it to VDD once the
* reference runs, which leaves XMS1 with zero gate drive and XMS2 with zero VDS.
* two 0.6/16 in series limit the kick
XMS1 ng start start_mid VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMS1B start_mid start VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 1/4 of XMP3 ramps the start node
XMS2 start pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.5 pF sets the start ramp
XCS start VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ready detector and latch
* XCD holds sense at VDD through the supply ramp. Once XMD1 lets go, XMD2 discharges
* XCD, which delays RDY by about 1.6 ms so that the preamplifier settles and the threshold's
* gate capacitor is charged before the resets are released.
* 4/1 lets go only after XMS1 is off
XMD1 sense start VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 nA discharges XCD
XMD2 sense ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.55 pF sets the RDY delay
XCD sense VDD sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
* weak latch, loses to XMD1 during the ramp
XMD3 sense settled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SPD Schmitt trigger
* A slow ramp of the pin would neither kick the re-arm nor switch the fast shares at one instant, so SPD
* is squared first. The trip points sit near 0.58 and 0.31 of VDD. Crowbar current flows only while SPD
* ramps, and the long legs hold it to about 0.3 nC for a 10 ms rising ramp at tt.
* input leg, two 0.5/20 in series
XMT1A trig_low SPD trig_low_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1B trig_low_mid SPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2 spd_trig_b SPD trig_low VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback leg, matched to the input leg for the upper trip point
XMT3A VDD spd_trig_b trig_fb_low VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3B trig_fb_low spd_trig_b trig_low VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two 0.42/10 in series, 0.42/20 fails at ss
XMT4A trig_high SPD trig_high_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4B trig_high_mid SPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5 spd_trig_b SPD trig_high VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback leg for the lower trip point
XMT6A VSS spd_trig_b trig_fb_high VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6B trig_fb_high spd_trig_b trig_high VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffer, drives the kick capacitor and the four switch gates
XMT7P spd_trig spd_trig_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT7N spd_trig spd_trig_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* re-arm on each SPD edge
* Either edge of the trigger dips one of the two kick nodes, whose switch then pulls sense back to VDD, so
* the resets are closed again for about 1.5 ms at tt while the blocks take up their new currents.
XMK1P spd_b spd_trig VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1N spd_b spd_trig VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 72 fF against about 20 fF on each kick node, drawn
XCK1 kick_rise spd_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCK2 kick_fall spd_trig sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 0.1 nA pull-ups hold a dip for about 0.3 ms and draw nothing at rest
XMK2 kick_rise pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 kick_fall pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong enough to overturn the weak latch
XMK4 sense kick_rise VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK5 sense kick_fall VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready buffer
* long to cut crowbar on the slow sense edge
XMI1P settled sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N settled sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, low leakage
XMI2P settled_b settled VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N settled_b settled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* guard hold gate
* HOLD takes RDY low at once and lets it rise at once, without the re-arm delay.
* series pull-up twice as wide, drives the switch gates of other blocks
XMI3P RDY settled_b hold_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1P hold_mid HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3N RDY settled_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH1N RDY HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* guard arm
* ARM is RDY before the hold gate, so that the guard stays off at power-up and through a re-arm.
XMA1P ARM settled_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1N ARM settled_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode follower
* 1/4 of XMP3, 1 nA into the stack
XMV1 vcm_gate pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift, twice the follower density
XMV2 vcm_gate vcm_gate vcm_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow and long puts VCM near 0.5 V
XMV3 vcm_mid vcm_mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide follower charges the load fast
XMV4 VDD vcm_gate VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 nA sink, sets how fast VCM recovers from the kick
XMV5 VCM ng VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98

* output sinks, base share
* Widths are trimmed against the reference because narrow devices carry less per um.
* 1.8 nA, keeps the 1 kb/s upper corner under 6 kHz at ff, 1.98 V and 0 C
XMO1 IPRE ng VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=8 ad=0.551 as=0.551 pd=4.38 ps=4.38
* 1 nA
XMO2 ICMP ng VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 0.25 nA, longer for the small ratio
XMO3 ITH ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.25 nA, as ITH
XMO4 IGUARD ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output sinks, fast share
* 19.3 nA, raises the 10 kb/s upper corner to shorten the delay
XMF1 ipre_fast ng VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=8 ad=4.93 as=4.93 pd=34.58 ps=34.58
* 10.4 nA
XMF2 icmp_fast ng VSS VSS sky130_fd_pr__nfet_01v8 w=9.3 l=8 ad=2.697 as=2.697 pd=19.18 ps=19.18
* 2.25 nA
XMF3 ith_fast ng VSS VSS sky130_fd_pr__nfet_01v8 w=2.45 l=8 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
* 2.25 nA, as ITH's
XMF4 iguard_fast ng VSS VSS sky130_fd_pr__nfet_01v8 w=2.45 l=8 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
* 1/1 switch, low off leakage
XMW1 IPRE spd_trig ipre_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 ICMP spd_trig icmp_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3 ITH spd_trig ith_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4 IGUARD spd_trig iguard_fast VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ishel_bias
