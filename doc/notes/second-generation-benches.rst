Benches of the second-generation pair
=====================================

Three faults of the new benches were met while they were brought up.

*An operating point of the whole channel.* The thd bench first took the replica of a memory
device and its clipping current from an operating point and a dc sweep after the two tones.
Both solve the whole channel with its clocks, which ran through gmin stepping for tens of
minutes at tt and then gave no clipping current, so the bench ran out of its 30 minutes at
every corner (signoff run of commit b6fd096). The replica's drain is now ramped during the
full-scale run, and the clipping current is read from a device whose terminals are held by
sources, as the coefficient and transfer benches already did.

*Reading times off the period.* The start-up bench first counted its periods from the end
of the zero pulse, 27.8 us after the ramp, so its readings fell 1.8 us off the ends of the
phases and into the settling of the next one, and it read 20 periods where the nodes were
within 1 mV after 4. It now counts from the next period boundary.

*The wrong end of a phase.* Integrator 1 holds its state in phase 2, and its transfer bench
first read it early in phase 1 (-0.14 % and 1 mV between the phases). It now reads at the end
of phase 2.
