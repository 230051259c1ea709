Class-AB bias stacks at 1.4 V and 0 C
=====================================

The first full run over the corners missed the pass-band gain (-3.9 dB), THD
(-22.8 dB) and every coefficient at the slow corner. A memory alone showed why: at
1.4 V and 0 C the virtual ground of a sampling memory sat 1 to 2 mV off vx. The two
stacks that bias the floating class-AB control each need two gate-source voltages,
and with standard nMOS and narrow pMOS they needed about 1.33 V and 1.37 V, so both
collapsed and the output stage ran at 1 uA instead of about 8 uA.

The nMOS of the floating control and of its bias stack are now lvt devices, and the
pMOS of the control and its stack are four times wider. The output stage carries
2.3 uA at the slow corner, which is still short of its typical current: the pMOS
stack keeps only about 40 mV across its sink there. The slow-corner rows are listed
with their figures in ``signoff/pending`` until the output bias is reworked for 1.4 V.
