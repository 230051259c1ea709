Extracted core in the channel
=============================

With the drawn core's extraction in place of its schematic in every channel bench
(``[[cell]]`` core with its layout in ``signoff/biquad.toml``), the bandpass bench gave
-0.22 dB and -19.2 dB at ff_hot and -1.30 dB and -17.9 dB at ss_cold, but -36.3 dB for
both tones at tt, where the schematic core gives +0.57 dB and -18.4 dB. At tt the
coefficient benches saw both integrators run away (offsets of several uA a period and a
virtual-ground difference of 6 mV in integrator 2), so the extracted core appears stuck at
tt in the channel, while alone, with its hold nodes started at vx, it integrates with a
leak of 0.066 % a period (``signoff run signoff/core.toml``). The cause is not found yet.
A start-up state that drives a memory into its output limit is the first suspect, since
the channel benches start from the operating point without initial conditions.

Until it is found, the channel benches simulate the core's schematic and the extraction
is judged in ``signoff/core.toml`` alone. The item stands in ``signoff/pending``.
