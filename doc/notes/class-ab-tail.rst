Slow tail from the capacitively coupled class-AB stage
======================================================

The first class-AB output coupled the first-stage output to the pMOS output gate
through 0.5 pF, with a 1 Mohm device restoring the quiescent gate. After every phase
change the restoring node relaxed with a 1 us time constant, so the follower that
holds a memory had not settled at the end of the phase, and the hold error grew with
the state (0.66 mV at 9.6 uA).

The amplifiers now use a folded-cascode first stage and a floating class-AB control
(a pMOS and an nMOS in parallel between the two output gates, biased by two
translinear loops). The output current follows the load at DC, the open-loop gain is
98 dB, and a 16 uA load moves the follower by less than 0.1 mV down to 0.08 V at the
output.
