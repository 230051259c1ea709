Sampled amplifier noise sets the dynamic range
==============================================

The noise bench gives a dynamic range far below the 60 dB of the specification.
The noise on a hold capacitor at the moment it is taken is not kT/Ch (14 uV rms for
20 pF) but about 0.24 mV rms, almost all of it amplifier noise over the bandwidth of
the sampling loop (1.2 MHz). For a two-stage amplifier this sampled noise is about
kT over the Miller capacitance (2.6 pF) times the excess noise factor of the
folded cascode over the feedback factor of the memory (about 0.45), so it cannot be
brought below kT/Ch without a Miller capacitance several times Ch and an input pair
with the same bandwidth, which is several times the current of the present budget.

This is recorded as missed in ``signoff/pending`` with the estimate. The estimate
is an estimate from .noise with sampled kT/C folding, as the specification asks.
