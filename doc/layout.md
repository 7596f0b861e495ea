# ISHEL drawn core

This guide tells you what the drawn analog core holds, how its devices are matched, and how you rebuild and check it. The core is five cells, ishel_bias, ishel_comparator, ishel_preamp_loop, ishel_threshold and ishel_guard, drawn from raw sky130A layers by one klayout.db script. The script takes every size and net from the cells' netlists and places the devices from a placement table, one for each cell. Every whole-chain bench of signoff/ishel.toml simulates all five as extracted, and the top level ishel_top, which is not drawn yet, adds only the estimated loads of the nets between them.

## Building and checking

You need the Python that has the klayout module in `PYTHON_EXE`, the `signoff` command and the SKY130 kit under `$PDK_ROOT`. Draw the five cells, then run the whole check:

```
make layout                       # build/layout/CELL.gds for each of the five cells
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

Every cell keeps the ports of its subcircuit, labelled on third metal at the top edge. The sections of the three later cells below say what each port does.

| cell | ports, left to right in the subcircuit line |
|---|---|
| ishel_bias | VDD VSS SPD HOLD VCM IPRE ICMP ITH IGUARD ARM RDY |
| ishel_comparator | VDD VSS INP INN ICMP SPD RDY DATA |
| ishel_preamp_loop | VDD VSS ENV VCM IPRE SPD RDY VOUT summing gate |
| ishel_threshold | VDD VSS VOUT ITH RDY VTH |
| ishel_guard | VDD VSS VOUT VCM IGUARD ARM HOLD |

SPD of the comparator and of the preamplifier is a labelled line that nothing in the cell touches, as in its netlist.

## The five cells

These figures come from the `signoff run signoff/core.toml` of the `.ci/run` on a clean clone of commit eef1086, which ended SIGNOFF PASS with zero errors in the KLayout deck and in Magic's full rules and an LVS match of every cell. The areas are signoff's area figures, and the wiring is the sum of every capacitor in the extracted netlist (capacitance only).

| cell | size (um) | area (um2) | devices | extracted wiring (fF) |
|---|---|---|---|---|
| ishel_bias | 322.6 by 86.5 | 27,911 | 69 | 1215 |
| ishel_comparator | 81.2 by 59.2 | 4,806 | 41 | 346 |
| ishel_preamp_loop | 226.9 by 135.6 | 30,769 | 63 | 1598 |
| ishel_threshold | 237.4 by 50.8 | 12,067 | 51 | 705 |
| ishel_guard | 95.5 by 68.5 | 6,536 | 81 | 554 |
| sum | | 82,089 | 305 | 4417 |

The preamplifier's and the threshold's totals hold the fourth-metal straps over their MIM plates, which Magic counts as wiring to the bottom plate (see their sections). The sum is that of the cells alone, without the wiring between them that a drawn top level will add.

## Results

These figures come from the `signoff run signoff/core.toml` of the `.ci/run` on a clean clone of commit eef1086, on the extracted layout (capacitance only), which ended SIGNOFF PASS. They are the same as in the `.ci/run` of commit 58594f4, where the two cells were first drawn. The areas are signoff's area figures.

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

The extracted wiring moves the comparator's trip points down by 1.2 to 1.6 mV and narrows its hysteresis by 3 to 4%. Its heaviest signal wiring is on tail, first_n and first_p (61, 32 and 31 fF to all other nets). The first stage's two outputs were 45 and 44 fF before the input pair and the loads were placed in adjacent rows with short third-metal lines, and that wiring sets most of the 10 kb/s delay (19.0 us at ss on the extracted chain, in the delay_10k bench of the same CI run). The net rs has about 110 fF to VSS in the extraction, most of it its own n-well, which the schematic does not hold.

## Planted faults

signoff/core.toml carries two planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project before it rebuilds the layout.

| fault | slip | caught by |
|---|---|---|
| fault_layout | the gate contact of every drawn transistor loses its mcon, so each gate is open from its stub | lvs |
| fault_comparator | the cross-coupled pair's gates are tied to their own drains, so the comparator has no hysteresis | the comparator_hysteresis row (1.7 to 2.0 mV against at least 6) |

![ishel_bias as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_bias.png)

![ishel_comparator as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_comparator.png)

## ishel_threshold

The threshold cell has two rows. The unit mirror fills the bottom row alone, and the top row holds C_TH, the element with its replicas, the copy sink with the start-up ties, the follower pair and the precharge switches.

| row, bottom up | contents |
|---|---|
| 1 | PMOS unit mirror in one VDD ring, 27 units of 0.5 by 4 um with a dummy at each end: XMSB1 to XMSB8, XMD1 to XMD4, XMS1 XMN1 XMS2, XMD5 to XMD8, XMSB9 to XMSB16 |
| 2 | XCTH, 32 by 32 um, bottom plate (third metal) on VSS and top plate on VTH |
| 2 | one deep n-well on VDD with three isolated p-wells: copy (XMRA XMRA2), VTH (XMA2 XMA1 between dummies of 1/2 and 3.2/2) and VOUT (a 1/2 dummy, XMB1 XMB2, then XMRB XMRB2) |
| 2 | the replica feeds XMR2B XMR2 XMR1 XMR1B, mirror units of 0.5 by 4 um, in a VDD ring between two dummies, 4.2 um from the deep n-well |
| 2 | NMOS ring on VSS: the ties XMTIE and XMTIEC, XMIN, then XMK1 XMND XMK2 XMK3 between dummies of 1/8 |
| 2 | the followers in their own n-well on shift: XMFA XMFB XMFB XMFA in 5 um fingers, with a 5/4 dummy at each end |
| 2 | PMOS ring on VDD: XMSBSW and XMIP |

Each isolated p-well has its own p-tap ring on its body net. The n-well fills the deep n-well around the three rings, so each p-well is a hole in the n-well, parted from its neighbours by a 1 um n-well wall that reaches down to the deep n-well. The n-well reaches 0.4 um beyond the deep n-well edge and at least 1.5 um inside it, and carries an n-tap ring on VDD. Magic extracts every element and replica body on its own ring's net, as LVS confirms. All three p-wells share one deep n-well because three would need the 6.3 um deep n-well spacing and two more n-tap rings, and would move the replicas away from the element. Other n-wells must stay 4.5 um from the deep n-well (nwell.7), which the KLayout deck does not check and Magic does, so the script leaves 4.2 um between the deep n-well block, whose n-well reaches 0.4 um beyond it, and the ring of the replica feeds.

Matching: every finger has the width of its schematic device, because narrow devices carry less current per um and split fingers would simulate differently. The two branches are alike, with each 1 by 2 um half in its own finger and every finger in the same orientation. XMA2 and XMB1 have a 1/2 dummy on their left, and XMA1 and XMB2 have a device about 3.3 um wide on their right (the 3.2/2 dummy or XMRB). The replicas, two devices each, have the halves' 2 um length and stand at the two outer ends of the element, and XMRB and XMRB2 keep the 6% of extra width that the netlist gives them. In the mirror row, XMS1 and XMS2 sit at the centre on both sides of XMN1, with the diodes beside them. The replica feeds charge the replica gates with two units' current (about 62 pA at 1 kb/s), so they stand in their own ring beside the p-wells rather than in the mirror row: gate_vout then stays in one channel, with about 8 fF to fixed nets where the spine line from the mirror row had given it 33 fF. With that line and one unit a feed, the chain's 8 mV tracking row gave -8.6 mV at tt against a limit of 2 mV (see the design notes). The feeds' gates share the mirror's ITH line, and they are matched to the diodes only by size. The precharge units XMSB take the ends, since they carry current only while RDY is low. The followers are interdigitated on one centroid, and the copy sink stands as XMK1 XMND XMK2.

In every channel and on the third-metal lines, gate_vth runs beside VTH and copy, and gate_vout beside VOUT, with VDD between the two groups. Without that supply the two replica gates had 11 fF between them, which let VOUT's swing reach gate_vth. Where no supply runs, ITH lies between gate_vout and nbias, because a kick on ITH moves both branches alike. RDY and reset run at the far side of the channel from VTH.

| port | use |
|---|---|
| VDD | supply, the deep n-well and the PMOS wells |
| VSS | ground, the bottom plate of C_TH |
| VOUT | the preamplifier output, one end of the element and the VOUT p-well |
| ITH | bias sink from ishel_bias (0.25 nA at 1 kb/s), the mirror's diode |
| RDY | start-up tie of VTH and copy to VOUT while low |
| VTH | the threshold, the top plate of C_TH |

### Results

The row measures the threshold's time constant on the cell alone. An ideal sink draws 0.25 nA from ITH (the bias block's 1 kb/s share, 0.266 nA at tt), RDY rises at 0.5 ms, and VOUT steps from 0.5 V by 5 mV at 60 ms. The figure is the time VTH takes to cover 63% of the step. The limits are half and twice the design's 8 bit times. Above 4 ms, VTH covers less than a quarter of the half swing over one bit time of equal chips. Below 16 ms, the 24-bit preamble spans at least 1.5 time constants. The bench withholds its figure if the nodes drift before RDY rises, which happens when ngspice falls back to a transient operating point. All six runs below reached the operating point directly.

| row | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| threshold time constant (ms) | 4 to 16 | 9.47 | 10.87 | 8.19 | 8.91 | 10.31 | 7.59 |

The extracted columns come from the `signoff run signoff/core.toml` of the `.ci/run` on a clean clone of commit eef1086, and the schematic columns from `signoff sim signoff/core.toml core_threshold --schematic --corner CORNER` on commit ef3f6e7, whose threshold is the same. The extracted cell is 5 to 8% slower. With one unit a feed, both columns were about 3% faster (9.17 and 8.64 ms at tt), and no cause of the change was isolated. Because the sink is ideal, the spread over corners is only the threshold's own. The chain's time constant with the bias block's current spreads wider (9.19, 14.2 and 5.71 ms in the datasheet's model parameters). At ss, lowering gmin from 1e-15 to 1e-18 moved the figure from 10.545 to 10.544 ms on the one-unit feeds (commit c16e84b), so gmin does not set it.

The size and wiring come from the same run, which ended SIGNOFF PASS with zero errors in the KLayout deck and in Magic's full rules, and an LVS match of 51 devices and 6 ports.

| figure | ishel_threshold |
|---|---|
| size | 237.4 by 50.8 um |
| area | 12,067 um2 |
| extracted wiring capacitance | 705 fF |
| VTH | 147 fF |
| gate_vth, gate_vout | 24 fF, 19 fF |
| copy, middle | 40 fF, 8 fF |
| VOUT | 52 fF |

Note that 87 fF of VTH's wiring is the fourth-metal strap of C_TH over its own bottom plate, which Magic counts as overlap beside the MIM device (a lone XCTH extracts the same 87 fF between its plates). The MIM's top plate lies between those two metals, so this share is pessimistic, and it makes C_TH about 4% larger in the extracted runs. The rest of VTH's wiring is about 60 fF, of which 24 fF is to VDD through its p-well and its third-metal line. Of gate_vout's 19 fF, 8.7 fF is to VOUT itself, which the replica follows, and 3.5 fF to ITH. Magic extracts no junction diode for the isolated p-wells, so their leakage into VTH (about 0.08 pA at 70 C, accepted in the design review) is not in the figures.

![ishel_threshold as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_threshold.png)
## ishel_preamp_loop

The preamplifier is drawn as its leaf, ishel_preamp_loop, with the OTA's inverting gate on its own pin. The wrapper ishel_preamp joins gate to summing, and the stability bench opens the loop there. The placement table PREAMP reads the cell from ip/ishel_preamp.spice, and the script draws it as build/layout/ishel_preamp_loop.gds with the other cells.

| row, bottom up | contents |
|---|---|
| 1 | MIM plates XCP (27 by 27 um), XCR (10 by 10 um) and XCCM1 to XCCM5 (25 by 25 um) |
| 2 | cascodes XMPC1 and XMPC2, each in its own n-well on its source (drain_out and drain_ref), four fingers of 7.5 by 0.5 um, then XMCM in a small n-well on reference |
| 2 | NMOS mirror, bias and switches in one ring: XMNU1 XMNU2 XMNU2 XMNU1 (two fingers of 7.5 by 1 um an island) between dummies, XMNL1 XMNL2 XMNL2 XMNL1 (5 by 10 um), XMND XMCS XMRF between dummies, XMBYP and XMIN |
| 2 | tail source in a VDD well: XMTAIL in islands of 8, 8, 8 and 7 fingers around the three fingers of XMBD (all 8 by 1 um), dummies at both ends, then XMBN and XMIP |
| 2 | cascode bias XMCB1 and XMCB2 in a small n-well on tail |
| 3 | input pair in its own n-well on tail: XMIN1 XMIN2 XMIN2 XMIN1 XMIN1 XMIN2 XMIN2 XMIN1, two fingers of 25 by 0.5 um an island, dummies at both ends |
| 3 | XMFB in a small n-well on summing, and XMRST in a p-tap ring of its own |
| 3 | capacitor array of 11 by 6 units of 10 by 10 um at a 12 um pitch, with the 33 Cin units and Cf in the inner 9 by 4 less two opposite corners, and 32 dummies around them |

Matching: the 34 live units of the array stand point-symmetric about its centre, and Cf sits next to the centre, in the second inner row and the fifth inner column, so the centroid of Cin lies 0.18 um from the array's centre. Every live unit has its neighbours at the same pitch, and the ring of dummies gives the edge units the same surroundings as the inner ones. The bottom plates of Cin lie on ENV and are joined in third metal across the gaps, Cf's bottom plate lies alone on VOUT, and the dummies' plates lie on VSS. The summing node therefore carries only top plates, joined by fourth-metal straps, and leaves on fourth metal up the gap beside the top left unit. ENV, VOUT and VSS leave through via2 and second metal under the gaps. A dummy carries fourth metal only where its top plate is tied to VSS, so that no dummy plate faces the live top plates. The input pair and both levels of the self-cascode mirror are common centroid, XMTAIL surrounds XMBD with fingers of one size, and the two cascodes stand side by side.

For the plates to sit this way, the netlist writes each Cin unit and Cf with summing first, because LVS takes the first terminal as the top plate. The kit's model is a capacitor in series with a fraction of an ohm, so the order changes no simulated figure.

The reference lies next to VSS in every channel and on the third-metal lines, and VOUT takes the outer line at the left, because VOUT coupled into the reference returns amplified by the non-inverting gain of 34. In an earlier placement, 24 fF from VOUT to the reference raised the gain by 1.1 dB. The summing node and the gate take the top tracks of the last channel and the two lines nearest the cell, so their lines are 1 to 2 um long.

| port | use |
|---|---|
| VDD, VSS | supplies, with VSS also on every dummy plate |
| ENV | envelope input, on the bottom plates of Cin |
| VCM | common-mode voltage, low-passed into the reference by XMCM |
| IPRE | bias current, sunk from the diode XMBD |
| SPD | labelled line that nothing in the cell touches, as in its netlist |
| RDY | shorts Cf and the VCM filter while low |
| VOUT | output, on Cf's bottom plate |
| summing | top plates of Cin and Cf, XMFB and XMRST |
| gate | gate of XMIN1 |

The row on the block alone runs benches/core_preamp.sp. The deck closes the loop by putting one net on summing and gate, sinks an ideal 1.8 nA from IPRE (the 1 kb/s value), holds VCM at 0.5 V and RDY at VDD, drives ENV with 1 mV of AC about 0 V, and loads VOUT with 0.2 pF for the threshold and comparator inputs. It prints VOUT over ENV at 300 Hz, between the lower corner of about 5 Hz and the upper corner. The deck switches off ngspice's transient fallback, so an operating point that does not converge stops the run and prints no figure.

These figures come from the `signoff run signoff/core.toml` of the `.ci/run` on a clean clone of commit eef1086, which ended SIGNOFF PASS, and from `signoff sim signoff/core.toml core_preamp --schematic --corner CORNER` on that commit. The schematic has no wire loads.

| figure | value |
|---|---|
| size | 226.9 by 135.6 um |
| area | 30,769 um2 |
| devices matched by LVS (Magic and netgen) | 63, and 10 ports |
| DRC errors, KLayout deck and Magic full rules | 0 and 0 |
| extracted wiring capacitance | 1598 fF |

| row | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| preamplifier midband gain, 1 kb/s (dB) | 29.5 to 30.5 | 30.17 | 30.17 | 30.16 | 30.19 | 30.18 | 30.18 |

Magic counts the fourth metal over each MIM plate as wiring to the bottom plate, about 9 fF for each unit of the array. That count gives the summing node 285 fF to ENV and 9 fF to VOUT, nearly the same for every unit, so the 33 to 1 ratio holds. The rest of the summing node's wiring is 30 fF (27 fF to VSS), against the 10 fF that the schematic assumed. About half of it lies in the array, and the rest in XMFB's n-well and the summing track. The gate net has 26 fF, most of it between the pair's fingers and their sources and drains. The same count inflates the cell's total, with the plates of XCCM1 to XCCM5 and XCP (most of the reference node's 380 fF). VOUT carries 64 fF of wiring, 23 fF of it to VSS.

The cell has no load plate on VOUT. The schematic's 75 fF plate XCL centred the upper corner, but the drawn wiring on VOUT in this cell and in the threshold (about 110 fF in all) narrowed the extracted chain's band by a fifth with the plate in place, so the plate is left out and the wiring takes its place (see the design notes).

![ishel_preamp_loop as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_preamp.png)
## ishel_guard

The guard is drawn in six rows. Each side of the window has a row of its own, which holds its input pair, its mirror and the gates that its output drives, so that the output node never leaves one channel. The IGUARD units lie in the row above the high side, the timers and the low side above them, and the latch and the output gate take the top two rows.

| row, bottom up | contents |
|---|---|
| 1 | high side: the PMOS pair in its own n-well on high_tail, xhigh_ref_1 xhigh_ref_2 xhigh_in xhigh_ref_3 xhigh_ref_4 with a dummy at each end, then NMOS xset_high xhold_high xdone_high and the mirror xhigh_sink_1 xhigh_sink_2 xhigh_diode xhigh_sink_3 xhigh_sink_4 between dummies |
| 2 | the thirteen IGUARD units in one VDD well with a dummy at each end: xhigh_tail xdiode_1 xhold_sense xhold_source xdiode_2 xqual_sense xqual_source xdiode_3 xlow_load xlow_load_2 xlow_tail xlow_tail_2 xdiode_4 |
| 3 | MIM plates xqual_cap (6.5 by 6.5 um) and xhold_cap (8 by 8 um), NMOS xqual_reset xqual_arm xhold_low xqual_done_reset xqual_done_arm xdone_low xarm_n, PMOS xqual_switch xhold_arm xdone_arm xarm_p |
| 4 | low side: NMOS xlow_gain and the mirror xlow_sink_1 xlow_sink_2 xlow_diode_2 xlow_diode_1 xlow_sink_3 xlow_sink_4 between dummies, then the PMOS pair in its own n-well on low_tail, xlow_ref_1 to xlow_ref_8, xlow_in and xlow_ref_9 to xlow_ref_16, with a dummy at each end |
| 5 | latch pull-downs and output gate: NMOS xset_low xclear_done xclear_arm xlatch_idle_n xlatch_active_n xout_idle_n (two fingers of 1 um) xout_arm_n, PMOS xout_arm_p xout_idle_p1 xout_idle_p2 |
| 6 | latch pull-ups: PMOS xlimit_idle_1 to xlimit_idle_3, xlatch_idle_p, xlatch_active_p and xlimit_active_3 to xlimit_active_1 |

Matching: both window pairs are in common centroid, and all their units are 0.5 by 1 um. The input device stands in the middle of its n-well, with half of its reference units on each side (two on the high side, eight on the low side). Each mirror has its own NMOS ring, with the diode unit (high side) or the two diode units in series (low side) in the middle and two sinks on each side, all 1 by 2 um. The second and fourth sinks are flipped, so that the first two and the last two sinks face each other with their drains. The thirteen IGUARD units (0.5 by 4 um) share one ring, and the four diode units stand at the second, fifth, eighth and last place, which puts their centroid at the middle of the row. Both timer capacitors have their bottom plates (metal 3) on VSS and their top plates on qual and ramp.

The window's outputs, the mirror gates and the timer nodes are charged by one unit's current (62.5 pA at 1 kb/s), so every fF of wiring on them lengthens the guard's delays. The low side's tail and its gain stage's load are two units each, because their drawn nets, low_tail with the pair's n-well and low_b, which runs from row 4 to the timers in row 3, slewed too slowly on one unit to release the low side within the off chips of a 20 mV call at ss (see the design notes). That is why high and high_mirror stay inside row 1 and low and low_mirror inside row 4. In both channels a VSS track runs between the output and the mirror gate, because coupling between them slows the mirror's release (3.3 fF between high and high_mirror added about 150 us to the high side's delay at tt in an earlier placement). ramp runs beside high_mirror in row 1, where its fall at a high-side fire helps that release. The latch nodes idle and active and HOLD run at the far side of every channel and on the left of the third-metal lines, with ARM, arm_b, IGUARD, VDD and VCM between them and VOUT. The extraction puts less than 0.6 fF between any of them and VOUT, VCM or a tail.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| VOUT | input | preamplifier output, watched against the window |
| VCM | input | the window's centre |
| IGUARD | input | bias current into a four-unit PMOS diode, 0.25 nA at 1 kb/s and 2.5 nA at 10 kb/s |
| ARM | input | low clears the latch, holds HOLD low and keeps both timers idle |
| HOLD | output | high for the hold pulse |

Each port is labelled on its third-metal line at the top edge.

The figures below come from the `signoff run signoff/core.toml` of the `.ci/run` on a clean clone of commit eef1086, which ended SIGNOFF PASS, on the extracted layout (capacitance only). The schematic columns come from `signoff sim signoff/core.toml core_guard --schematic --corner CORNER` runs of the same commit, without wire loads.

| figure | ishel_guard |
|---|---|
| size | 95.5 by 68.5 um |
| area | 6,536 um2 |
| devices matched by LVS (Magic and netgen) | 81, and 7 ports |
| DRC errors, KLayout deck | 0 |
| DRC errors, Magic full rules | 0 |
| extracted wiring capacitance | 554 fF |

The bench core_guard holds VCM at 0.5 V, sinks an ideal 0.25 nA from IGUARD, raises ARM 0.2 ms after the start and ramps VOUT up from VCM at 20 mV/ms from 2 ms on. It prints VOUT minus VCM at the instant when HOLD crosses half the supply. The bench deselects ngspice's transient operating point, so a failed operating point stops the run without a figure.

| row | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| guard upper window edge (mV) | 80 to 250 | 125.82 | 128.37 | 130.75 | 125.36 | 126.60 | 132.62 |

The wiring moves the edge by less than 2 mV on this slow ramp, but it lengthens the guard's delays. The nets that set them carry the following wiring in the same extraction, where the schematic estimated 2 fF on each net that had a wire load.

| net | extracted wiring (fF) | net | extracted wiring (fF) |
|---|---|---|---|
| high | 7.6 | qual | 27.3 |
| high_mirror | 14.3 | qual_feed | 24.1 |
| high_tail | 19.1 | qual_done | 28.9 |
| low | 9.9 | ramp | 39.5 |
| low_mirror | 31.4 | done | 38.3 |
| low_tail | 73.3 | low_b | 33.4 |

The tails include their n-wells, and qual and ramp include about 5 fF from the edges of their capacitor's plates, which the kit's model does not carry. The whole-chain guard bench of the same `.ci/run` gives the figures below on the extracted guard and bias block, and every guard row was met at tt, ss and ff. The schematic columns come from the same bench with the guard's netlist of commit a3e0643, which held one unit on the low side's tail and load and estimated wire loads.

| guard bench, 1 kb/s | limit | tt | ss | ff | schematic tt | schematic ss | schematic ff |
|---|---|---|---|---|---|---|---|
| high-side delay (us) | at most 500 | 363.8 | 478.4 | 271.0 | 266.7 | 333.2 | 205.6 |
| qualification (bits) | 1.3 to 6 | 4.06 | 5.20 | 3.13 | 2.92 | 3.89 | 2.13 |
| hold (bits) | 2 to 8 | 5.07 | 6.68 | 3.86 | 3.90 | 5.22 | 2.84 |

![ishel_guard as drawn by `$PYTHON_EXE layout/core.py build/layout --plots doc` (drawn layout, not a simulation)](layout_guard.png)
