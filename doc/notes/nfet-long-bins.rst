Long nMOS sinks broke the small-signal analysis
===============================================

The first attempt at strong-inversion sinks used nfet_01v8 at w=4 l=8 (and a bias
diode at w=1.6 l=8) in both memory amplifiers. The loop bench then returned loop gains
that rose with frequency at tt and ff_hot (8.5 dB at 1 Hz and 66 dB at 1 GHz for the
calibration stage) and phase margins of several hundred degrees, while ss_cold gave sane
loops and the transient benches ran normally. A variant at l=16 behaved the same.

The sinks are 2/4 now, with the same w/l, and the bias diode 0.8/4 and the cascode bias
sink 0.42/4. Every loop of the loop bench is then sane at all three corners (schematic,
``signoff sim signoff/biquad.toml loop``). The noise figures of that first attempt were
taken with the l=8 devices and are not used anywhere.
