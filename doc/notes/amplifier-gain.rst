Amplifier gain limited the memory transfer
==========================================

A memory transfer is exact only when the amplifier holds its node and follows its
hold capacitor whatever current the triode devices draw. With the first folded
cascode (98 dB, short cascodes) a change of 16 uA in the output current moved the
amplifier input by 88 uV, which made each transfer about 0.07 % short of unity for a
full-scale state and left integrator 1 with a leak of 0.28 % a period in the
open-loop step.

The cascodes, the pMOS mirror and the pMOS output device were made twice as long
(and twice as wide), which raised the open-loop gain to 108 dB and cut the input
movement to 35 uV for the same load. The open-loop leak of integrator 1 fell to
0.15 % a period. The remaining leak is read by the coefficient benches as its own
figure (int1_leak_pct, int2_leak_pct).
