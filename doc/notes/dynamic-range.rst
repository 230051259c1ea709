Dynamic range attempts
======================

The dynamic range is an estimate from .noise with sampled kT/C folding (bench
``noise``): each memory is rebuilt in its sampling phase with the copy of the holding
memory and the ladders that deliver into its node, the noise on its hold capacitor
against vx is taken as one sample a period, and ``scripts/noise.tcl`` carries the
samples of the four memories and the output to the band of 100 Hz to 8 kHz at code 31.
The row asks for 60 dB, which needs about 1.0 nA rms of sampled current a memory. The
feedback factor of a sampling memory is 0.42 to 0.52, because every copy and ladder that
delivers into its node is a triode device of about the memory's own conductance.

Every figure below is from the schematic at tt (``signoff sim signoff/biquad.toml noise
--corner tt``), memory A1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lever
     - A1 sampled noise
     - Dynamic range
     - Outcome
   * - before
     - landed memory, 20 pF, one dual-pair amplifier a memory
     - 15.1 nA
     - 36.9 dB
     - folded-cascode sinks 52 % of the noise power
   * - 1
     - hold capacitor 40 pF, memory pair with shared amplifiers (class-AB outputs)
     - 16.1 nA
     - 36.9 dB
     - no gain, because the amplifier noise and not kT/Ch dominates; the output pole of
       the sampling amplifier with 40 pF sits at its crossing (phase margin 61.6 degrees
       and a slow tail), so the capacitor went back to 20 pF
   * - 2
     - amplifier noise factor: sinks 2/4 in strong inversion instead of 16/4, sampling
       pair 48/1 instead of 24/2 (class-A outputs, 20 pF)
     - 15.4 nA to 12.1 nA
     - 37.3 dB to 39.5 dB
     - adopted; with the Miller capacitor of the sampling amplifier at 38 um the figure is
       11.8 nA and 39.7 dB (38.1 dB at ss_cold and 41.1 dB at ff_hot before that change)
   * - 3
     - bandwidth: Miller capacitors 50 um instead of 38 and 36 um
     - 10.1 nA
     - 41.1 dB
     - not adopted: the sampling loop's crossing falls, and already at 40 um the core's
       leak grew from -0.005 % to -0.09 % a period (bench ``transfer``, tt)

The sinks remain the largest contributors (27 % each in A1). Reaching 1.0 nA needs the
sampled bandwidth to be set by a large capacitor with the input pair dominant and a
feedback factor near 1, which these amplifiers cannot give within the supply current of
the specification. The row stays unmet with its best figure in ``signoff/pending``.
