# ISHEL datasheet

ISHEL slices the envelope of an on-off-keyed, Manchester-coded wake-up call into the chip stream DATA. You drive ENV from a passive envelope detector, select the bit rate with SPD, and take DATA into the address correlator through a sky130_fd_sc_hd buffer. The chain is an AC-coupled capacitive-feedback preamplifier of 30 dB, an adaptive threshold that follows the mean of the preamplifier output, and a weak-inversion comparator with hysteresis, all biased by a beta-multiplier reference.

Every figure on this page comes from a `signoff sim signoff/ishel.toml BENCH --corner CORNER` run of the schematic, with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, low). No figure is from an extracted layout yet, because the core is not drawn, and none is from the model, which is not built yet.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | supply |
| VSS | supply | 0 V | ground |
| ENV | input | 0 V at rest, millivolts during an on chip | envelope from a detector of about 100 kOhm and 1 pF |
| SPD | input | static, full swing | low selects 1 kb/s, high selects 10 kb/s |
| DATA | output | full swing | high during an on chip; drives sky130_fd_sc_hd__buf_1 |

## Operation

The preamplifier inverts, so VOUT falls by 63 mV during an on chip of a 2 mV envelope and rests at VCM in silence. The threshold VTH is the running mean of VOUT, with a time constant of six bit times. The comparator takes VTH on INP and VOUT on INN, so DATA is high during an on chip. Its trip points lie near +11 mV and -1 mV of INP minus INN, so silence holds DATA low. A call must begin with a preamble of 24 alternating bits, which lets VTH settle on the call's mean.

At power-up the bias block holds RDY low for about 0.9 ms. While RDY is low the preamplifier shorts its feedback capacitor and the VCM filter, and the threshold ties VTH to VOUT and precharges its element's gate. A call that begins 1.9 ms after a 100 us supply ramp is received without error at every corner (bench powerup_1k).

![A 2 mV call at 1 kb/s, tt (bench threshold)](detection_1k.png)

## Whole chain

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bit errors, 16-bit word at 2 mV, both speeds | 0 | 0 | | | function |
| bit errors, 32 bits at 2 mV, 1 kb/s | 0 | 0 | 0 | 0 | detect_1k |
| bit errors, 32 bits at 2 mV, 10 kb/s | 0 | 0 | 0 | 0 | detect_10k |
| bit errors, 32 bits at 1 mV, 1 kb/s (stretch) | 0 | 0 | 0 | 0 | detect_1mv_1k |
| DATA edges, silent input, 1 kb/s and 10 kb/s | 0 | 0 | 0 | 0 | silent_1k, silent_10k |
| DATA edges in 40 silent bit times after a call | 0 | 0 | 0 | 0 | aftercall_1k, aftercall_10k |
| bit errors, call 1.9 ms after power-up, 1 kb/s | 0 | 0 | 0 | 0 | powerup_1k |
| delay of a 2 mV step, worse edge, 1 kb/s (us) | 250 | 110 | 138 | 84 | delay_1k |
| delay of a 2 mV step, worse edge, 10 kb/s (us) | 25 | 19.0 | 23.2 | 14.8 | delay_10k |
| supply current, 1 kb/s (nA) | 60 | 45.1 | | | idd_1k |
| supply current, 10 kb/s (nA) | 400 | 287 | | | idd_10k |
| smallest VDS of a tail or sink, both modes (mV) | at least 100 | 163 | 122 | 109 | headroom |

The delay is measured on a one-bit step after the 24-bit preamble, from 50% of the envelope to 50% of DATA, so both edges see the overdrive of a chip within a call.

## Supply current by block

The split comes from bench idd_split at tt, with each block on its own supply, averaged over the 32 judged bits of a 2 mV call. The bias block's output sinks are counted in the blocks that they feed.

| block | 1 kb/s (nA) | 10 kb/s (nA) |
|---|---|---|
| ishel_bias (reference, start-up leg, VCM, RDY) | 11.1 | 11.1 |
| ishel_preamp (OTA, IPRE, cascode bias) | 23.1 | 213.5 |
| ishel_threshold (ITH, replica, follower) | 0.4 | 3.9 |
| ishel_comparator (ICMP, both stages, output stage) | 10.5 | 58.2 |
| total | 45.1 | 286.7 |

## Preamplifier

The preamplifier is a telescopic OTA with a PMOS input pair, Cin of 33 MIM units (6.8 pF) and Cf of one unit. Its gain is taken at a tenth of the bit rate with the threshold, the comparator and the bias block attached, and its corners are 3 dB below that gain.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| midband gain, 1 kb/s (dB) | 29.5 to 30.5 | 29.89 | 29.90 | 29.87 | preamp |
| midband gain, 10 kb/s (dB) | 29.5 to 30.5 | 29.79 | 29.81 | 29.78 | preamp |
| lower corner, 1 kb/s (Hz) | at most 5 | 0.033 | 0.008 | 2.74 | preamp |
| upper corner, 1 kb/s (kHz) | 2 to 6 | 4.07 | 3.18 | 5.14 | preamp |
| upper corner, 10 kb/s (kHz) | 20 to 60 | 30.2 | 24.5 | 36.7 | preamp |
| loop phase margin, 1 kb/s (deg) | at least 60 | 80.0 | 79.4 | 81.2 | stability |
| loop phase margin, 10 kb/s (deg) | at least 60 | 84.4 | 83.4 | 86.0 | stability |
| input-referred noise, 1 Hz to 1 MHz, 1 kb/s (uVrms) | 60 (stretch 40) | 39.7 | | | noise |

The loop is opened at the OTA's inverting gate and measured by series voltage and shunt current injection. The noise is the output noise of a .noise run over 1 Hz to 1 MHz, divided by the midband gain at 100 Hz.

![Preamplifier response with its loads, tt (bench preamp)](preamp_response.png)

## Threshold

The element is two nfet_01v8 devices back to back in an isolated p-well tied to their middle node. Its gate is held on the middle node by a capacitor and biased by an ITH replica above a buffered copy of that node, so its current is odd in its voltage.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| VTH minus mean of VOUT, 2 mV call (mV) | -2 to 2 | 0.11 | 1.15 | -1.27 | threshold |
| VTH minus mean of VOUT, 8 mV call (mV) | -2 to 2 | 6.3 | 19.1 | -11.7 | threshold |

The 8 mV row is not met. On a 250 mV swing the element saturates in both directions, so VTH has almost no pull toward the mean anywhere inside the swing. Detection is not affected at that level, because VTH stays well inside the swing, but you should expect VTH to sit off the mean on envelopes of several millivolts. The 8 mV call has an 80-bit preamble, because VTH slews at the element's saturation current on a large envelope.

## Comparator

The comparator's first stage is a PMOS pair on NMOS diode and cross-coupled loads, whose second stage copies the loads into a PMOS mirror. A current-starved inverter with capacitive regeneration from DATA makes fast output edges at nanoampere currents. The trip points come from a triangle at INN of 0.4 mV/ms, with each input driven through the preamplifier's output resistance.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| offset, mean plus 3 sigma of 30 samples (mV) | -12 to 12 | 9.8 | | | offset |
| hysteresis over input noise, 1 kb/s | at least 6 | 9.9 | 11.1 | 8.7 | hysteresis |
| hysteresis over input noise, 10 kb/s | at least 6 | 11.9 | 13.8 | 10.3 | hysteresis |

The offset is the centre of the trip points, which includes a designed skew of about +5 mV. At tt the trip points are +10.8 mV and -1.0 mV at 1 kb/s (+12.6 mV and -1.3 mV at 10 kb/s), and the rms noise at the comparator input is 1.19 mV (1.17 mV).

![Comparator trip points, tt (bench hysteresis)](comparator_hysteresis.png)

## Bias

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| start-up, end of ramp to within 10% of final IPRE current (ms) | 1 | 0.12 | 0.17 | 0.09 | startup |

The reference is PTAT. Its IPRE output at 1 kb/s is 2.07 nA at tt, 1.66 nA at ss and 2.73 nA at ff (benches silent_1k and startup).

## Limitations

The comparator is bistable at zero input, so the silent benches set its DATA-low state by a nodeset. After a call the skewed trip points hold DATA low. The open items, including the model, the drawn core and the planted faults, are listed in signoff/pending.
