Second state read through a replica
===================================

The devices of an extracted core are renumbered, so the coefficient benches can no longer
read the second state in the drain current of the copy device of A2. They now save the
copy's two terminal voltages (``va2`` and ``oab`` of the core), which keep their names
after extraction. A replica of the copy device, apart from the channel, has its drain
ramped slowly in the second run with its gate and source at the mean vg and vx of the
first run, and ``scripts/coef.tcl`` reads the state as the replica's current at the
copy's own drain-source voltage.

At code 0 and ss_cold (schematic, a scratch copy of the bench that wrote both readouts)
the replica read 0.13 % to 0.24 % more than the copy's own current, which grows with the
state because the copy's source sits a switch drop above vx. Only the sample taken as the
loop opens differed by more (6.7 %).
