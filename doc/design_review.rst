Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was recomputed, fixed in the plan, and is covered by the bench or test named in the
last column. A second reading of the plan found four more cases (S1 to S4), which were checked by
simulation in the first cut of the chain. Bench names are those of ``signoff/ishel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering bench
   * - R1
     - A single weak-inversion device as the threshold element conducts as exp(v/UT) minus 1, so at
       plus and minus 31.6 mV VTH settles about 16 mV off the mean of VOUT.
     - blocks
     - Two matched devices back to back, bodies on their middle node, gate held on that node, so
       the current is odd in the voltage.
     - ``threshold`` (2 mV and 8 mV calls)
   * - R2
     - The threshold element loads the OTA's closed-loop output resistance and costs 0.7 to 2 dB of
       gain.
     - blocks at the worst case
     - C_TH of 2 pF with about 3 GOhm, and the preamplifier's gain measured with its real loads. The
       remaining 0.4 dB is made up by a 33rd input unit.
     - ``preamp``
   * - R3
     - VCM from a nanoampere diode stack reaches VOUT with a noise gain of 33.
     - blocks
     - VCM low-passed at the OTA's input by a pseudo-resistor into 6.25 pF.
     - ``noise`` and the noise runs of ``hysteresis``, both with the real bias block
   * - R4
     - A pfet_01v8 needs about 0.8 V of source-gate voltage at ss and 0 C, which leaves the OTA's
       tail no headroom above a VCM of 0.8 V.
     - blocks at ss
     - VCM near 0.5 V and PMOS input pairs in the OTA and the comparator.
     - ``headroom``
   * - R5
     - The pseudo-resistor passes junction leakage and gmin current, and the input node recovers for
       minutes after power-up.
     - dead receiver after power-up
     - Pseudo-resistor well on the input node, gmin 1e-15 in every deck, reset across Cf while RDY is
       low. A block test deck, not kept in the project, gave a high-pass corner of 9 Hz at ff and
       70 C with the default gmin, which confirms the case.
     - ``preamp`` (corner at every corner), ``powerup_1k`` (a call 1.9 ms after a supply ramp from 0 V)
   * - R6
     - With no mismatch the cross-coupled first stage has a symmetric unstable solution at zero input.
     - a row passes or fails falsely
     - Both first-stage outputs are nodeset to the DATA-low state, and the silent benches fail unless
       DATA starts near a rail and the IPRE reference output within 30% of nominal.
     - ``silent_1k``, ``silent_10k``
   * - R7
     - An SPD change moves the OTA's offset, and VOUT steps by 33 times that change.
     - costs margin
     - The OTA's input pair and loads stay below an inversion coefficient of 0.3 at the 10 kb/s
       current.
     - not built yet: the SPD-toggle bench
   * - R8
     - The margin chain left out VTH's tracking error and its residual after the preamble.
     - costs margin
     - A 24-bit preamble and 12 mV of hysteresis at tt.
     - ``detect_1k``, ``detect_10k`` (the mismatch run at ss is not built yet)
   * - R9
     - The reference takes more than its budget, and equal bits give 2 edges a bit.
     - costs margin
     - Supply current averaged over the judged pattern.
     - ``idd_1k``, ``idd_10k``
   * - R10
     - The comparator's second-stage NMOS pair leaves its tail about 100 mV at 0 C.
     - costs margin
     - The second stage copies the first stage's loads into a PMOS mirror and has no tail.
     - ``headroom``
   * - S1
     - The filtered VCM node had no reset, so after power-up the OTA's positive input starts near
       0 V and the receiver is deaf for seconds.
     - dead receiver after power-up
     - A bypass switch across the VCM pseudo-resistor, closed while RDY is low. The power-up bench
       found two more causes of a deaf receiver, in the threshold's gate bias and in the release of
       Cf, which are fixed as the design notes describe.
     - ``powerup_1k`` (zero bit errors in a call 1.9 ms after the ramp), ``startup`` (time to RDY)
   * - S2
     - With trip points symmetric about zero, an ordinary offset makes DATA rise in the silence after
       a call, while VTH recovers.
     - a false DATA edge in silence
     - Trip points skewed by a wider INP device, to about +11 mV and -1 mV of INP minus INN, so
       silence holds DATA low.
     - ``aftercall_1k``, ``aftercall_10k``; ``offset`` (centre and spread); the runs at both
       3-sigma offsets are not built yet
   * - S3
     - A PMOS threshold element at about 100 pA needs its gate below VSS at ss, 0 C.
     - bits lost at ss
     - NMOS element devices in an isolated p-well tied to the middle node, gates biased above it
       through a follower that draws no current from it.
     - ``threshold``, ``headroom``
   * - S4
     - From settled silence the delay step's trailing edge may never reach DATA, and the leading
       edge gets twice the overdrive of a chip within a call.
     - a row passes falsely
     - Both edges of a one-bit step after the 24-bit preamble, with VTH at the call's mean.
     - ``delay_1k``, ``delay_10k``
