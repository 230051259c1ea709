Extracted core in the channel
=============================

With the drawn core's extraction in place of its schematic in every channel bench, the
bandpass bench gave -0.22 dB and -19.2 dB at ff_hot and -1.30 dB and -17.9 dB at
ss_cold, but -36.3 dB for both tones at tt (commit 14b9ef3). The core alone, started at
the zero state, integrated with a leak of 0.066 % a period.

Twenty periods of the bandpass deck at tt with the core's internal nodes saved (scratch
runs of the extracted and of the schematic core side by side, on the cells of commit
9625547) showed the cause. The
channel starts from its operating point, where the hold capacitors sit wherever leakage
puts them, and the output started at -3.3 uA in both. The extracted core, with its
larger parasitic load on the memory nodes, carried a larger state from the second period
on, and by the ninth the output stood at 9 to 10 uA and stayed there whatever the input
did. Within each phase the sampling amplifier's output ramped at about 0.15 V/us into the
hold capacitor and had not arrived when the phase ended, and the held memory node sat near
0.35 V, above vx, where the memory current reverses and has to be sourced by the
amplifier. Its 12 uA source could not lift the node further, so the state stayed at the
top of its range.

The same scratch runs with a 24 uA source in the sampling amplifiers no longer stuck:
the output followed the tones from a start-up state of -5.1 uA. With 18 uA in both
amplifiers it stuck for seven periods before it came back. The sampling amplifier now
has a 24 uA source (see the note on the source current of the sampling amplifier), and
the hold capacitors of the channel benches that need a short start start at the zero state.

Each channel bench now simulates the extracted core (``[[cell]]`` core with its layout in
``signoff/biquad.toml``). The extraction costs about 38 % more time a period than the
schematic core (20-period runs at tt: 35.8 s against 25.9 s of user time). Of that, the
coupling capacitors take about two thirds and the separate fingers the rest.
