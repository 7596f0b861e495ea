# ISHEL drawn core

This guide tells you what the drawn analog core holds, how its devices are matched, and how you rebuild and check it. The core is two cells, ishel_bias and ishel_comparator, drawn from raw sky130A layers by one klayout.db script. The script takes every size and net from the cells' netlists and places the devices from a placement table, one for each cell.

## Building and checking

You need the Python that has the klayout module in `PYTHON_EXE`, the `signoff` command and the SKY130 kit under `$PDK_ROOT`. Draw both cells, then run the whole check:

```
make layout                       # build/layout/ishel_bias.gds and ishel_comparator.gds
signoff run signoff/core.toml     # DRC in KLayout and Magic, LVS, extraction, the block rows
```

The reports go to build/signoff/core/. While you work, `signoff extract signoff/core.toml CELL` writes the extracted netlist build/extracted/CELL.spice in seconds, and `signoff sim signoff/core.toml BENCH --corner CORNER` runs one block bench on it. To redraw the pictures on this page, run `$PYTHON_EXE layout/core.py build/layout --plots doc`.

To change a cell, edit its placement table in the script. A row is a list of blocks: a tap ring of transistors (with its own n-well for PMOS), a bank of resistor segments, or a MIM capacitor. A unit in a ring is a device (`XMN1`), a device with its number of fingers in that island (`XMP4A:2`), or a dummy (`~16/4`, W/L in um). The script splits a device's width evenly over all its fingers, and stops if the table leaves out a device of the netlist or names one that is not there.

## How the cells are drawn

Each cell is a stack of rows. Every terminal leaves its row upward on a first-metal stub into the channel above, where each net has one straight second-metal track. Nets that reach more than one channel, and every port, run on vertical third-metal lines at the cell's left side. The ports are labelled on those lines at the cell's top edge, in the order of the subcircuit line. The gates of each ring lie in line at the ring's top, so that the stubs above short devices are short.

Every ring is a tap ring: p-taps on VSS around NMOS devices and around the resistors, n-taps around each n-well. The n-wells are on VDD, except the ones named below, so each block ties its own wells.

## ishel_bias

| row, bottom up | contents |
|---|---|
| 1 | XR7 to XR1, seven res_xhigh_po_0p35 segments of 0.35 by 300 um side by side, with a dummy segment at each end (both ends on VSS); rs leaves at the left, VDD at the right |
| 2 | NMOS mirror and sinks in one ring, dummies at both ends: XMO4 XMF4 XMF1 XMO1 XMF2 XMO2 XMV5 XMN1 XMN2 XMF3 XMO3, then the switches XMW1 to XMW4 |
| 2 | reference PMOS: a VDD well with XMS2 and one half of XMP3, a well on rs with XMP4A to XMP4D and a dummy at each end, and a VDD well with the other half of XMP3 and XMV1 |
| 3 | MIM plates XCS (16 by 16 um), XCD (16.5 by 16.5 um), XCK2 and XCK1 (6 by 6 um) |
| 3 | PMOS start-up leg, edge detector, ready buffer and hold gate: XMK3 XMK5 XMK4 XMK2 XMK1P XMD1 XMS1 XMS1B XMI1P XMI2P XMA1P XMI3P XMH1P, dummies at both ends |
| 3 | NMOS ready logic, hold gate and VCM follower: XMK1N XMD2 XMD3 XMI1N XMI2N XMA1N XMI3N XMH1N XMV4 XMV2 XMV3, dummies at both ends |
| 4 | SPD Schmitt trigger and its buffer: PMOS XMT4B XMT4A XMT5 XMT6B XMT6A XMT7P, NMOS XMT1B XMT1A XMT2 XMT3B XMT3A XMT7N |

Matching: every finger of XMP3 and XMP4A to XMP4D is 16 by 4 um. The two halves of XMP3 stand on both sides of the rs well, so the K = 1 and K = 4 sides share one centroid. XMN1 and XMN2 sit in the middle of the sink row. The edge detector's kick nodes stay beside their capacitors, which keeps their wiring near 10 fF. In every channel and on the third-metal lines, the mirror gates ng and pg lie between the supply tracks, and RDY, HOLD, ARM, settled, sense, SPD, the trigger's output and the kick nodes lie at the far side, because a few fF from RDY to ng kicked the reference when RDY rose. The trigger has a row of its own at the top, so its channel carries no mirror gate.

## ishel_comparator

| row, bottom up | contents |
|---|---|
| 1 | tail mirror in one row with dummies at both ends: xtail_1 to xtail_4, xbias_diode, xtail_5 to xtail_8 |
| 2 | input pair in its own n-well on tail, common centroid with dummies at both ends: xinput_p, xinput_n, xinput_n, xinput_p (two fingers each, 15.48 and 13.4 um by 1 um) |
| 3 | the second stage's copies xcopy_n and xcopy_p, then the loads, interdigitated with dummies at both ends: xload_p xcross_n xload_n xcross_p, xcross_p xload_n xcross_n xload_p (each device in two fingers), then xhold |
| 4 | second stage: NMOS xswitch_n xready_n, PMOS xready_p xmirror_diode xmirror_out xswitch_p, dummies beside the mirror |
| 5 | starving devices and keeper: PMOS xhead_1 to xhead_4 xkeep_source xkeep_p xsink_feed, NMOS xfoot_1 xfoot_2 xkeep_sink xkeep_n xsink_diode xhold_out |
| 6 | output stage: PMOS xdrive_p xinvert_p, NMOS xinvert_n xdrive_n |

The input pair and the loads stand in adjacent rows, so first_p and first_n run in two neighbouring channels with a quiet track between them, and their third-metal lines stop at the last channel that they reach. Their wiring sets most of the 10 kb/s delay. The node second stays inside row 4's channel, where it meets only the gates of the two switches, the copy xcopy_n and the mirror output. The starving devices, the keeper and the output stage lie in rows 5 and 6, so starved, inverted and DATA never run beside second. On the third-metal lines INP and INN stand at the left beside the supplies, and DATA and starved four lines further right, past ICMP, SPD and RDY. The tracks of INN and INP sit at the bottom of their channel, next to tail.

## Ports

Both cells keep the ports of their subcircuits, labelled on third metal at the top edge.

| cell | ports, left to right in the subcircuit line |
|---|---|
| ishel_bias | VDD VSS SPD HOLD VCM IPRE ICMP ITH IGUARD ARM RDY |
| ishel_comparator | VDD VSS INP INN ICMP SPD RDY DATA |

SPD of the comparator is a labelled line that nothing in the cell touches, as in its netlist.

## Results

These figures come from the `signoff run signoff/core.toml` of one `.ci/run` on a clean clone of commit 58594f4, on the extracted layout (capacitance only), which ended SIGNOFF PASS. The areas are signoff's area figures.

| figure | ishel_bias | ishel_comparator |
|---|---|---|
| size | 322.6 by 86.5 um | 81.2 by 59.2 um |
| area | 27,911 um2 | 4,806 um2 |
| devices matched by LVS (Magic and netgen) | 69, and 11 ports | 41, and 8 ports |
| DRC errors, KLayout deck | 0 | 0 |
| DRC errors, Magic full rules | 0 | 0 |
| extracted wiring capacitance | 1215 fF | 346 fF |

The block rows run on the extracted cells, each alone with ideal bench sources. The comparator's bench feeds 1 nA into ICMP, holds INP at 0.5 V and sweeps INN over a triangle of 4 mV/ms, which widens the trip points by the comparator's delay. The bias bench ramps the supply in 100 us and averages the IPRE sink current from 2.5 ms to 3 ms. The schematic columns come from `signoff sim signoff/core.toml BENCH --schematic --corner CORNER` runs of the same netlists, without wire loads.

| row | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| comparator hysteresis (mV) | 6 to 20 | 13.31 | 13.88 | 12.84 | 13.78 | 14.31 | 13.31 |
| comparator upper trip point (mV) | | 10.41 | 10.49 | 10.65 | 12.03 | 12.12 | 12.26 |
| comparator lower trip point (mV) | | -2.89 | -3.39 | -2.19 | -1.75 | -2.19 | -1.05 |
| bias IPRE current (nA) | 1.3 to 3.5 | 1.871 | 1.500 | 2.439 | 1.871 | 1.500 | 2.442 |

The extracted wiring moves the comparator's trip points down by 1.2 to 1.6 mV and narrows its hysteresis by 3 to 4%. Its heaviest signal wiring is on tail, first_n and first_p (61, 32 and 31 fF to all other nets). The first stage's two outputs were 45 and 44 fF before the input pair and the loads were placed in adjacent rows with short third-metal lines, and that wiring sets most of the 10 kb/s delay (18.4 us at ss on the extracted core). The net rs has about 110 fF to VSS in the extraction, most of it its own n-well, which the schematic does not hold.

## Planted faults

signoff/core.toml carries two planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project before it rebuilds the layout.

| fault | slip | caught by |
|---|---|---|
| fault_layout | the gate contact of every drawn transistor loses its mcon, so each gate is open from its stub | lvs |
| fault_comparator | the cross-coupled pair's gates are tied to their own drains, so the comparator has no hysteresis | the comparator_hysteresis row (1.7 to 2.0 mV against at least 6) |

![ishel_bias as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_bias.png)

![ishel_comparator as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_comparator.png)

## ishel_guard

The guard is drawn in six rows. Each side of the window has a row of its own, which holds its input pair, its mirror and the gates that its output drives, so that the output node never leaves one channel. The IGUARD units lie in the row above the high side, the timers and the low side above them, and the latch and the output gate take the top two rows.

| row, bottom up | contents |
|---|---|
| 1 | high side: the PMOS pair in its own n-well on high_tail, xhigh_ref_1 xhigh_ref_2 xhigh_in xhigh_ref_3 xhigh_ref_4 with a dummy at each end, then NMOS xset_high xhold_high xdone_high and the mirror xhigh_sink_1 xhigh_sink_2 xhigh_diode xhigh_sink_3 xhigh_sink_4 between dummies |
| 2 | the eleven IGUARD units in one VDD well with a dummy at each end: xhigh_tail xdiode_1 xhold_sense xhold_source xdiode_2 xqual_sense xqual_source xdiode_3 xlow_load xlow_tail xdiode_4 |
| 3 | MIM plates xqual_cap (6.5 by 6.5 um) and xhold_cap (8 by 8 um), NMOS xqual_reset xqual_arm xhold_low xqual_done_reset xqual_done_arm xdone_low xarm_n, PMOS xqual_switch xhold_arm xdone_arm xarm_p |
| 4 | low side: NMOS xlow_gain and the mirror xlow_sink_1 xlow_sink_2 xlow_diode_2 xlow_diode_1 xlow_sink_3 xlow_sink_4 between dummies, then the PMOS pair in its own n-well on low_tail, xlow_ref_1 to xlow_ref_8, xlow_in and xlow_ref_9 to xlow_ref_16, with a dummy at each end |
| 5 | latch pull-downs and output gate: NMOS xset_low xclear_done xclear_arm xlatch_idle_n xlatch_active_n xout_idle_n (two fingers of 1 um) xout_arm_n, PMOS xout_arm_p xout_idle_p1 xout_idle_p2 |
| 6 | latch pull-ups: PMOS xlimit_idle_1 to xlimit_idle_3, xlatch_idle_p, xlatch_active_p and xlimit_active_3 to xlimit_active_1 |

Matching: both window pairs are in common centroid, and all their units are 0.5 by 1 um. The input device stands in the middle of its n-well, with half of its reference units on each side (two on the high side, eight on the low side). Each mirror has its own NMOS ring, with the diode unit (high side) or the two diode units in series (low side) in the middle and two sinks on each side, all 1 by 2 um. The second and fourth sinks are flipped, so that the first two and the last two sinks face each other with their drains. The eleven IGUARD units (0.5 by 4 um) share one ring, and the four diode units stand at the second, fifth, eighth and last place, which puts their centroid near the middle of the row. Both timer capacitors have their bottom plates (metal 3) on VSS and their top plates on qual and ramp.

The window's outputs, the mirror gates and the timer nodes are charged by one unit's current (62.5 pA at 1 kb/s), so every fF of wiring on them lengthens the guard's delays. That is why high and high_mirror stay inside row 1 and low and low_mirror inside row 4. In both channels a VSS track runs between the output and the mirror gate, because coupling between them slows the mirror's release (3.3 fF between high and high_mirror added about 150 us to the high side's delay at tt in an earlier placement). ramp runs beside high_mirror in row 1, where its fall at a high-side fire helps that release. The latch nodes idle and active and HOLD run at the far side of every channel and on the left of the third-metal lines, with ARM, arm_b, IGUARD, VDD and VCM between them and VOUT. The extraction puts less than 0.6 fF between any of them and VOUT, VCM or a tail.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| VOUT | input | preamplifier output, watched against the window |
| VCM | input | the window's centre |
| IGUARD | input | bias current into a four-unit PMOS diode, 0.25 nA at 1 kb/s and 2.5 nA at 10 kb/s |
| ARM | input | low clears the latch, holds HOLD low and keeps both timers idle |
| HOLD | output | high for the hold pulse |

Each port is labelled on its third-metal line at the top edge.

The figures below come from the `signoff run signoff/core.toml` of commit 492fbf1, which ended SIGNOFF PASS, on the extracted layout (capacitance only). The schematic columns come from `signoff sim signoff/core.toml core_guard --schematic --corner CORNER` runs of the same commit, without wire loads.

| figure | ishel_guard |
|---|---|
| size | 90.5 by 68.5 um |
| area | 6,194 um2 |
| devices matched by LVS (Magic and netgen) | 79, and 7 ports |
| DRC errors, KLayout deck | 0 |
| DRC errors, Magic full rules | 0 |
| extracted wiring capacitance | 541 fF |

The bench core_guard holds VCM at 0.5 V, sinks an ideal 0.25 nA from IGUARD, raises ARM 0.2 ms after the start and ramps VOUT up from VCM at 20 mV/ms from 2 ms on. It prints VOUT minus VCM at the instant when HOLD crosses half the supply. The bench deselects ngspice's transient operating point, so a failed operating point stops the run without a figure.

| row | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| guard upper window edge (mV) | 80 to 250 | 125.81 | 128.40 | 130.76 | 125.36 | 126.60 | 132.62 |

The wiring moves the edge by less than 2 mV on this slow ramp, but it lengthens the guard's delays. The nets that set them carry the following wiring in the same extraction, where the schematic estimated 2 fF on each net that had a wire load.

| net | extracted wiring (fF) | net | extracted wiring (fF) |
|---|---|---|---|
| high | 7.6 | qual | 27.3 |
| high_mirror | 14.3 | qual_feed | 24.1 |
| high_tail | 19.1 | qual_done | 28.9 |
| low | 9.9 | ramp | 39.5 |
| low_mirror | 31.4 | done | 38.3 |
| low_tail | 71.4 | low_b | 31.8 |

The tails include their n-wells, and qual and ramp include about 5 fF from the edges of their capacitor's plates, which the kit's model does not carry. The whole-chain guard bench was also run on this layout at commit 492fbf1, through a copy of signoff/ishel.toml in which the guard's [[cell]] gains `layout = "build/layout/ishel_guard.gds"` and `parasitics = "c"`. Every guard row was met at tt, ss and ff. The schematic columns below come from the same bench with the guard's netlist of commit a3e0643, which still holds its wire loads.

| guard bench, 1 kb/s | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| high-side delay (us) | at most 500 | 363.6 | 479.7 | 270.9 | 266.7 | 333.2 | 205.6 |
| qualification (bits) | 1.3 to 6 | 4.13 | 5.21 | 3.26 | 2.92 | 3.89 | 2.13 |
| hold (bits) | 2 to 8 | 5.07 | 6.68 | 3.86 | 3.90 | 5.22 | 2.84 |

![ishel_guard as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_guard.png)
