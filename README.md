# ISHEL

ISHEL is a nanowatt wake-up receiver baseband on SKY130. It takes the envelope of an on-off-keyed, Manchester-coded wake-up call from a passive detector and slices it into the digital chip stream DATA for an address correlator. A 2 mV-peak envelope is sliced without error at 45 nA (1 kb/s) or 287 nA (10 kb/s). The pin SPD selects 1 kb/s (low) or 10 kb/s (high). Every block is a hand-written transistor-level SPICE subcircuit on nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1.

```
           100k                 ishel_preamp               ishel_threshold
 detector --/\/\--+-- ENV --||--+--[OTA -]--+-- VOUT --+--[NMOS pair, odd law]--+-- VTH
 (bench)          |       Cin  x|    [+]    |          |                        |
                 1p             +---||------+          |                   C_TH 2 pF
                                +-[pseudo-R]+          |                        |
                                |  [reset]  |          |                        |
                   VCM --[pseudo-R, bypass]-+--C_CM    |                        |
                                                       |                        |
                  ishel_comparator              INN <--+           INP <--------+
                  (PMOS pair, cross-coupled NMOS loads, skewed hysteresis) --> starved output --> DATA
 ishel_bias: beta multiplier, start-up leg, VCM, RDY, IPRE ICMP ITH current sinks with SPD-switched fast shares
```

The preamplifier inverts with a gain of 30 dB, so VOUT falls during an on chip. VTH is the running mean of VOUT, and DATA is high during an on chip.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground |
| ENV | input | detector envelope, resting near 0 V |
| SPD | input | static level: low for 1 kb/s, high for 10 kb/s |
| DATA | output | chip stream, drives a sky130_fd_sc_hd__buf_1 |

## Results

Figures come from `signoff sim signoff/ishel.toml BENCH --corner CORNER` runs of the schematic (transistors with junction areas and estimated wire loads), at tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C). The worst corner is given where a row holds at every corner. The core is not drawn yet, so no figure here is from an extracted layout, and the model rows are not built yet.

| row | limit | figure | where |
|---|---|---|---|
| function, 16-bit word at 2 mV, both speeds | 0 errors | 0 | tt |
| detection, 32 bits at 2 mV, 1 kb/s | 0 errors | 0 | tt, ss, ff |
| detection, 32 bits at 2 mV, 10 kb/s | 0 errors | 0 | tt, ss, ff |
| detection, 32 bits at 1 mV, 1 kb/s (stretch) | 0 errors | 0 | tt, ss, ff |
| silent input, 1 kb/s and 10 kb/s | 0 edges | 0 | tt, ss, ff |
| propagation delay, 1 kb/s | 250 us | 138 us | worst at ss |
| propagation delay, 10 kb/s | 25 us | 23.2 us | worst at ss |
| supply current, 1 kb/s | 60 nA | 45.1 nA | tt |
| supply current, 10 kb/s | 400 nA | 287 nA | tt |
| input-referred noise, 1 kb/s | 60 uVrms (stretch 40) | 39.7 uVrms | tt |
| comparator offset, mean plus 3 sigma, 30 samples | 12 mV | 9.8 mV | tt |
| hysteresis over input noise, 1 kb/s | at least 6 | 8.7 | worst at ff |
| hysteresis over input noise, 10 kb/s | at least 6 | 10.3 | worst at ff |
| start-up to within 10% of final current | 1 ms | 0.17 ms | worst at ss |
| preamplifier phase margin, 1 kb/s and 10 kb/s | 60 deg | 79.4 deg | worst at ss |

The comparator's offset row includes a designed skew of about +5 mV of its trip points, which keeps DATA low in silence. The datasheet in doc/datasheet.md gives the block figures, and signoff/pending lists what is not met or not built yet.

## Use

You need the `signoff` command, which is the project's sign-off tool, together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Set up the Python packages and run the demo, which simulates the function bench at tt and prints the sent and received bits:

```
python3 -m pip install numpy scipy pytest
make demo
```

Run the measurement tests, then the whole sign-off:

```
make test
make signoff
```

CI runs `bash .ci/run`, which installs the packages, builds the stimuli, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one block a file, and ishel_top |
| benches/ | one ngspice deck per row; benches/stim holds the envelope stimuli that `python3 -m ishel.stimulus` generates |
| ishel/ | Python measurements: waveform reading, Manchester calls and bit judging, figures, bench post scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits and the list of open items |
| tests/ | pytest cases on known waveforms |
| doc/ | datasheet, design review table, design notes |
