Copy current read without its sign
===================================

The coefficient benches read the second state in the drain current of the copy device
of A2 (``@m.xdut.xint2.xcab.msky130_fd_pr__nfet_01v8[id]``). The model reports the
magnitude of the channel current: when the current reverses, the source and drain of
the symmetric device swap and ``id`` stays positive. A 5.6/10 device at vgs 1.03 V
reads 1.92 uA with vds at +30 mV and 2.08 uA with vds at -30 mV, where a 0 V source in
series reads -1.92 uA and +2.08 uA (scratch deck at tt).

Whenever the second state crossed zero, or went negative in one of the two step
polarities, the fit saw a folded ramp. This is one cause of the wide second-integrator
coefficient errors of the first landing (+25.8 % at code 31, -41 % at code 0, tt).

The benches now take the sign from the device's own ``vds``. The transfer bench reads
both copies of the core the same way.
