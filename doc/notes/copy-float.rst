Dumped copies overloaded the output sink
========================================

Copies of a memory were routed to vxb outside their target's phase, so each
amplifier carried every copy current in both phases. At full scale a memory of
integrator 1 drove about 16 uA, more than the 14 uA that its output sink could take
near 0.08 V, and the virtual ground of the B memory rose by 2.6 mV.

A copy now has only the switch to its target and floats in the other phase. Each
amplifier carries its input device and at most two copies at a time, about 11 uA at
full scale.
