Testbench elements cannot connect to nets inside the channel
============================================================

The first coefficient bench read the second integrator through a B-source copy of
the held node of A2 (``v(xdut.xint2.xa2.v)``), and the first noise bench put
resistors on the hold nodes inside the channel. ngspice took each such name as a
new, unconnected node at the top level, and the operating point failed with a
singular matrix.

The coefficient benches now read the second state in the drain current of the copy
device of A2 (saved as ``@m.xdut.xint2.xcab.msky130_fd_pr__nfet_01v8[id]``) while
it carries the state into B2 in phase 1. The noise bench rebuilds a sampling memory
and a holding memory around the amplifier cells, where every node is its own.
