# ISHEL datasheet

ISHEL slices the envelope of an on-off-keyed, Manchester-coded wake-up call into the chip stream DATA. You drive ENV from a passive envelope detector, select the bit rate with SPD, and take DATA into the address correlator through a sky130_fd_sc_hd buffer. The chain is an AC-coupled capacitive-feedback preamplifier of 30 dB, an adaptive threshold that follows the mean of the preamplifier output, and a weak-inversion comparator with hysteresis, all biased by a beta-multiplier reference.

The comparator and the bias reference are drawn (see the guide to the drawn core in doc/layout.md). Unless a table says otherwise, every figure on this page comes from the `signoff run signoff/ishel.toml` of one `.ci/run` on a clean clone of commit 7f2bb63. Those runs simulate the comparator and the bias block as Magic extracted them from the layout (capacitance only), and the preamplifier and the threshold as schematics with junction areas and estimated wire loads. This is called the extracted core below. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, low). No figure comes from the behavioural model, which is not built yet.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | supply |
| VSS | supply | 0 V | ground |
| ENV | input | 0 V at rest, millivolts during an on chip | envelope from a detector of about 100 kOhm and 1 pF |
| SPD | input | static, full swing | low selects 1 kb/s, high selects 10 kb/s |
| DATA | output | full swing | high during an on chip; drives sky130_fd_sc_hd__buf_1 |

## Operation

The preamplifier inverts, so VOUT falls by 63 mV during an on chip of a 2 mV envelope and rests at VCM in silence. The threshold VTH is the running mean of VOUT, with a time constant of six bit times. The comparator takes VTH on INP and VOUT on INN, so DATA is high during an on chip. Its trip points lie near +10 mV and 0 mV of INP minus INN at 1 kb/s, so silence holds DATA low. A call must begin with a preamble of 24 alternating bits, which lets VTH settle on the call's mean.

At power-up the bias block holds RDY low until about 1.6 ms after a 100 us supply ramp at tt (1.1 ms at ff, 2.3 ms at ss). While RDY is low, the preamplifier shorts its feedback capacitor and the VCM filter, the threshold ties VTH and its inner nodes to VOUT and precharges its element's gate and followers, and the comparator is held in its DATA-low state. DATA therefore stays low through power-up in silence, and a call that begins 1.9 ms after the ramp is received without error (bench powerup_1k).

Each edge of SPD re-arms the same sequence, so RDY falls again for 1.6 ms at tt (1.1 ms at ff, 2.2 ms at ss). DATA stays low while the blocks take up their new currents, and you can send a call at the new speed once RDY has risen again. The re-arm detects the edge of SPD through two 72 fF capacitors against 0.1 nA pull-ups, so SPD must change fast. The benches drive it with a 100 ns edge. An estimate from those currents puts the slowest edge that still re-arms near 0.5 ms, which no bench has run, so drive SPD from a logic gate.

![A 2 mV call at 1 kb/s, tt, extracted core (bench threshold of the CI run of commit 7f2bb63)](detection_1k.png)

## Whole chain

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bit errors, 16-bit word at 2 mV, both speeds | 0 | 0 | | | function |
| bit errors, 32 bits at 2 mV, 1 kb/s | 0 | 0 | 0 | 0 | detect_1k |
| bit errors, 32 bits at 2 mV, 10 kb/s | 0 | 0 | 0 | 0 | detect_10k |
| bit errors, 32 bits at 20 mV, 1 kb/s and 10 kb/s | 0 | 0 | 0 | 0 | detect_20mv_1k, detect_20mv_10k |
| bit errors, 32 bits at 1 mV, 1 kb/s (stretch) | 0 | 0 | 0 | 0 | detect_1mv_1k |
| DATA edges beyond one for each envelope edge | 0 | 0 | 0 | 0 | every call and delay bench |
| DATA edges, silent input, 1 kb/s and 10 kb/s | 0 | 0 | 0 | 0 | silent_1k, silent_10k |
| DATA edges in 40 silent bit times after a call | 0 | 0 | 0 | 0 | aftercall_1k, aftercall_10k |
| DATA high when RDY rises, and DATA edges after it, power-up in silence, both speeds | 0 | 0 | 0 | 0 | spd_up, spd_down |
| DATA edges in silence after an SPD change, each direction | 0 | 0 | 0 | 0 | spd_up, spd_down |
| bit errors, 16-bit call at the new speed after an SPD change | 0 | 0 | 0 | 0 | spd_up, spd_down |
| RDY low after an SPD change, 1 kb/s to 10 kb/s (ms) | | 1.57 | 2.20 | 1.10 | spd_up |
| RDY low after an SPD change, 10 kb/s to 1 kb/s (ms) | | 1.60 | 2.22 | 1.12 | spd_down |
| bit errors, call 1.9 ms after power-up, 1 kb/s | 0 | 0 | 0 | 0 | powerup_1k |
| bit errors and DATA edges in the silence after, 2 mV call at 10 kb/s, 30 mismatch samples | 0 | 0 | 0 | | mismatch_10k |
| delay of a 2 mV step, worse edge, 1 kb/s (us) | 250 | 126 | 174 | 91 | delay_1k |
| delay of a 2 mV step, worse edge, 10 kb/s (us) | 25 | 18.1 | 22.1 | 14.1 | delay_10k |
| supply current, 1 kb/s (nA) | 60 | 49.8 | | | idd_1k |
| supply current, 10 kb/s (nA) | 400 | 346 | | | idd_10k |
| smallest VDS of a tail or sink, both modes (mV) | at least 100 | 163 | 122 | 105 | headroom |

The delay is measured on a one-bit step after the 24-bit preamble, from 50% of the envelope to 50% of DATA, so both edges see the overdrive of a chip within a call. On the schematic with estimated wire loads, before the core was drawn, the 10 kb/s delay was 18.7 us at ss (a `signoff sim` run of the comparator's design work), so the extracted wiring adds about 3.4 us there.

The narrowest DATA pulse over the judged bits of each call, as a fraction of a chip, tells you how much sampling margin the correlator has. It comes from the same runs.

| call | tt | ss | ff |
|---|---|---|---|
| 32 bits at 2 mV, 1 kb/s | 0.97 | 0.97 | 0.96 |
| 32 bits at 2 mV, 10 kb/s | 0.90 | 0.88 | 0.90 |
| 32 bits at 20 mV, 1 kb/s | 0.83 | 0.74 | 0.90 |
| 32 bits at 20 mV, 10 kb/s | 0.78 | 0.68 | 0.85 |

## Supply current by block

The split comes from one `signoff sim signoff/ishel.toml idd_split --corner tt` run on the extracted core, with each block on its own supply, averaged over the 32 judged bits of a 2 mV call. The bias block's output sinks are counted in the blocks that they feed.

| block | 1 kb/s (nA) | 10 kb/s (nA) |
|---|---|---|
| ishel_bias (reference, start-up leg, VCM, RDY, SPD re-arm) | 11.1 | 11.1 |
| ishel_preamp (OTA, IPRE, cascode bias) | 23.1 | 213.6 |
| ishel_threshold (ITH, replica, follower) | 0.4 | 3.9 |
| ishel_comparator (ICMP, both stages, output stage) | 15.3 | 118.0 |
| total | 49.9 | 346.6 |

## Preamplifier

The preamplifier is a telescopic OTA with a PMOS input pair, Cin of 33 MIM units (6.8 pF) and Cf of one unit. Its gain is taken at a tenth of the bit rate with the threshold, the comparator and the bias block attached, and its corners are 3 dB below that gain.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| midband gain, 1 kb/s (dB) | 29.5 to 30.5 | 29.89 | 29.90 | 29.87 | preamp |
| midband gain, 10 kb/s (dB) | 29.5 to 30.5 | 29.80 | 29.87 | 29.78 | preamp |
| lower corner, 1 kb/s (Hz) | at most 5 | 0.033 | 0.007 | 2.74 | preamp |
| upper corner, 1 kb/s (kHz) | 2 to 6 | 3.81 | 3.00 | 4.80 | preamp |
| upper corner, 10 kb/s (kHz) | 20 to 60 | 28.4 | 24.5 | 34.3 | preamp |
| loop phase margin, 1 kb/s (deg) | at least 60 | 80.6 | 80.0 | 81.7 | stability |
| loop phase margin, 10 kb/s (deg) | at least 60 | 84.8 | 83.8 | 86.4 | stability |
| input-referred noise, 1 Hz to 1 MHz, 1 kb/s (uVrms) | 60 (stretch 40) | 38.4 | | | noise |

The loop is opened at the OTA's inverting gate and measured by series voltage and shunt current injection. The noise is the output noise of a .noise run over 1 Hz to 1 MHz, divided by the midband gain at 100 Hz.

![Preamplifier response with its loads, tt, extracted core (bench preamp of the CI run of commit 7f2bb63)](preamp_response.png)

## Threshold

The element is two nfet_01v8 devices back to back in an isolated p-well tied to their middle node. Its gate is held on the middle node by a capacitor and biased by an ITH replica above a buffered copy of that node, so its current is odd in its voltage.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| VTH minus mean of VOUT, 2 mV call (mV) | -2 to 2 | 0.11 | 1.13 | -1.26 | threshold |
| VTH minus mean of VOUT, 8 mV call (mV) | -2 to 2 | 5.8 | 18.3 | -11.7 | threshold |

The 8 mV row is not met. On a 250 mV swing the element saturates in both directions, so VTH has almost no pull toward the mean anywhere inside the swing. Detection is not affected at that level, because VTH stays well inside the swing, but you should expect VTH to sit off the mean on envelopes of several millivolts. The 8 mV call has an 80-bit preamble, because VTH slews at the element's saturation current on a large envelope.

## Comparator

The comparator's first stage is a PMOS pair on NMOS diode and cross-coupled loads, whose second stage copies the loads into a PMOS mirror. A current-starved inverter, starved on both sides with its switches at the rails, drives the output inverters, and a keeper from the inverted node latches the starved node by one ICMP each way. That keeper gives the output stage its own hysteresis and a clean edge, with no path from DATA back to the second stage. The trip points come from a triangle at INN of 0.4 mV/ms, with each input driven through the preamplifier's output resistance.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| offset, mean plus 3 sigma of 30 samples (mV) | -12 to 12 | 9.2 | | | offset |
| hysteresis over input noise, 1 kb/s | at least 6 | 8.5 | 9.7 | 7.6 | hysteresis |
| hysteresis over input noise, 10 kb/s | at least 6 | 11.6 | 14.1 | 10.6 | hysteresis |

The offset is the centre of the trip points, which includes a designed skew of about +5 mV. The trip points and the rms noise at the comparator input are given below.

| speed | corner | upper trip (mV) | lower trip (mV) | noise (mVrms) |
|---|---|---|---|---|
| 1 kb/s | tt | 10.25 | 0.52 | 1.14 |
| 1 kb/s | ss | 10.32 | 0.20 | 1.04 |
| 1 kb/s | ff | 10.50 | 0.84 | 1.27 |
| 10 kb/s | tt | 13.48 | -0.21 | 1.18 |
| 10 kb/s | ss | 14.01 | -0.54 | 1.04 |
| 10 kb/s | ff | 12.99 | -0.21 | 1.25 |

![Comparator trip points, tt, extracted comparator (bench hysteresis of the CI run of commit 7f2bb63)](comparator_hysteresis.png)

## Bias

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| start-up, end of ramp to within 10% of final IPRE current (ms) | 1 | 0.15 | 0.20 | 0.11 | startup |
| RDY, end of ramp to its rise (ms) | | 1.63 | 2.32 | 1.11 | startup |

The start-up figure takes the median of the IPRE current over 20 us, so that the displacement current of a switching edge on the IPRE line is not counted. The reference is PTAT and follows the resistor corner. Its IPRE output at 1 kb/s is 2.07 nA at tt, 1.66 nA at ss and 2.72 nA at ff (bench startup).

## Drawn core

| cell | size (um) | area (um2) | extracted wiring (fF) |
|---|---|---|---|
| ishel_bias | 319.4 by 71.7 | 22,903 | 933 |
| ishel_comparator | 73.2 by 63.0 | 4,606 | 386 |

The areas come from the `signoff run signoff/core.toml` of the same CI run, which ended SIGNOFF PASS with no DRC error in KLayout's or Magic's rules and an LVS match for both cells. doc/layout.md describes the cells and their matching.

![ishel_bias as drawn (layout, not a simulation)](layout_bias.png)

![ishel_comparator as drawn (layout, not a simulation)](layout_comparator.png)

## Limitations

On an envelope of several millivolts the threshold element saturates in both directions, so VTH has almost no pull toward the mean inside the swing and settles off it (8 mV row above, not met). Detection is not affected up to 20 mV, the largest envelope simulated, because VTH stays well inside the swing.

A 20 mV step of the envelope, such as an interferer that appears and stays, holds VOUT near its lower rail until femtoampere currents drain the preamplifier's input node, and DATA stays high from the step until a call arrives. At tt, with the extracted core, a 2 mV call riding on the interferer is first received 18 s after the step at 1 kb/s and 24 s after it at 10 kb/s (benches recovery_1k and recovery_10k of `make recovery`, commit 334df4a, recorded in doc/recovery.md). These times are taken at the sign-off gmin of 1e-15 S, which carries a large share of that current, so expect a longer recovery from the transistors alone, and a much longer one at ss, where the high-pass corner is lowest.

The silent benches start from the operating point with a nodeset on the comparator's first stage. The power-up benches start from a supply ramp with no nodeset.

The long records with noise, including silence at the comparator's -3 sigma and +3 sigma trip points, run on the behavioural model, which is not built yet. The open items are listed in signoff/pending.
