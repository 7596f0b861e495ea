* ISHEL interferer guard
.subckt ishel_guard VDD VSS VOUT VCM IGUARD ARM HOLD

* bias diode, four units
* Every copy below is one unit, a quarter of IGUARD, and the timers' copies flow only while they run.
xdiode_1 IGUARD IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode_2 IGUARD IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode_3 IGUARD IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode_4 IGUARD IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* arm inverter
xarm_p arm_b ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_n arm_b ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high side comparator
* The pair and the mirror are each skewed 4 to 1 against VOUT, which puts the trip n UT ln 16 above VCM,
* 128 mV at tt.
xhigh_tail high_tail IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um2, a few fF on VOUT
xhigh_in high_mirror VOUT high_tail high_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four units in series, a quarter of the input device
xhigh_ref_1 high_ref_1 VCM high_tail high_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhigh_ref_2 high_ref_2 VCM high_ref_1 high_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhigh_ref_3 high_ref_3 VCM high_ref_2 high_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhigh_ref_4 high VCM high_ref_3 high_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhigh_diode high_mirror high_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units against one
xhigh_sink_1 high high_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sink_2 high high_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sink_3 high high_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sink_4 high high_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low side comparator
* The pair is skewed 16 to 1 and the mirror 8 to 1 towards VCM, which puts the trip n UT ln 128 below
* VCM, 185 mV at tt. At ss and 1 kb/s VOUT takes about 0.3 ms to climb back from its lower limit
* after an on chip of a 20 mV call, so a trip nearer VCM stays crossed through the half-bit off chips
* and lets the qualification run on over several chips.
* two units: the drawn tail carries about 70 fF with the pair's n-well, and one unit slewed it back
* from VOUT's lower limit too slowly to release the low side within the off chips of a 20 mV call at ss
xlow_tail low_tail IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_tail_2 low_tail IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um2, a few fF on VOUT
xlow_in low VOUT low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sixteen units in parallel
xlow_ref_1 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_2 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_3 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_4 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_5 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_6 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_7 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_8 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_9 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_10 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_11 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_12 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_13 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_14 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_15 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_ref_16 low_mirror VCM low_tail low_tail sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two units in series, half a unit
xlow_diode_1 low_mirror low_mirror low_diode VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_diode_2 low_diode low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units against half of one
xlow_sink_1 low low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sink_2 low low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sink_3 low low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sink_4 low low_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low side gain stage
* The load is two units, and the stage draws nothing while low sits at VSS. One unit charged the
* drawn low_b, about 30 fF, too slowly to reset the qualification within a half-bit off chip at ss.
xlow_gain low_b low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_load low_b IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_load_2 low_b IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* qualification timer
* One unit charges the capacitor while VOUT is below the window. The sense device has the unit's
* gate and conducts only when the ramp comes within a few UT of VDD, so the qualification is
* C VDD over the unit current and follows IGUARD's ratio of ten: 2.9 bit times at tt, 1.9 to 4.4 over
* corners and supply.
xqual_source qual_feed IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqual_switch qual low_b qual_feed VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um long to keep leakage off the ramp at ff and 70 C
xqual_reset qual low_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqual_arm qual arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 85 fF
xqual_cap qual VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xqual_sense qual_done IGUARD qual VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqual_done_reset qual_done low_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqual_done_arm qual_done arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold timer
* Either fire empties the ramp and done. The ramp climbs again once the fire has cleared, and
* done rises through the sense device when the ramp nears VDD, which ends the hold.
xhold_source ramp IGUARD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_arm ramp ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_high ramp high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_low ramp qual_done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 128 fF, 3.9 bit times at tt, 2.5 to 5.9 over corners and supply
xhold_cap ramp VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xhold_sense done IGUARD ramp VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_arm done ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_high done high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_low done qual_done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch
* Its inputs move at a unit's current, so the latch, not a gate, makes HOLD's edges. Each pull-up
* is limited to about 0.35 uA, so that a slowly rising input overturns the latch before much current
* flows. The limiters' gates are at VSS rather than on the latch, so that no node floats at the
* operating point.
xset_high idle high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_low idle qual_done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_done active done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_arm active arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three 0.42/10 in series, as one 0.42/30
xlimit_idle_1 idle_limit_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit_idle_2 idle_limit_2 VSS idle_limit_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit_idle_3 idle_limit_3 VSS idle_limit_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_idle_p idle active idle_limit_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_idle_n idle active VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit_active_1 active_limit_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit_active_2 active_limit_2 VSS active_limit_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit_active_3 active_limit_3 VSS active_limit_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_active_p active idle active_limit_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_active_n active idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate, HOLD low while ARM is low
* A slow set leaves idle partway down until the latch regenerates, so the gate is skewed to switch
* only below that point: a wide pull-down against a long pull-up. With a balanced gate HOLD dipped
* back through half the supply for 0.4 us after rising, at ss.
xout_arm_p out_mid arm_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two 0.42/10 in series as one 0.42/20
xout_idle_p1 out_idle idle out_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_idle_p2 HOLD idle out_idle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_idle_n HOLD idle VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_arm_n HOLD arm_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ishel_guard
