Gain of the transconductor
==========================

The transconductor is a folded cascode with a pMOS input pair, whose output is the hold
node of the memory that samples. The pair grows or decays by about 4/A a period, so the
gain must stay above 86 dB over every held current, at 1.4 V and 0 C as well. The first
cut reached 1300 to 5000 in the middle of the range and 100 to 600 at its ends.

Records
-------

The figures are from a DC sweep of the sampling loop (transconductor, follower, memory
device with a copy and a ladder on its terminal) run block by block outside the project
while the cell was designed. The loop bench (``loop``) now prints the same figure,
``gain_db``, for each of the four sampling loops.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Starting point
     - 3200 at ss and 5000 at tt in mid-range. The pMOS mirror was in triode at ss, and at
       ff_hot the flipped follower collapsed near -11 uA.
   * - Cascodes regulated by two small amplifiers (an n booster with a pMOS pair that holds
       f2 at f1, a p booster with an nMOS pair that holds s8 at s7)
     - 200 000 to 430 000 in mid-range. At ss the gain fell below 20 000 beyond -10 uA,
       where the follower's level shift reached 0.69 V and the hold node rose above 1.02 V.
   * - Cascode gate diode of the same low-threshold type as the cascodes
     - f1 stays 60 to 70 mV above the sinks' saturation voltage at every corner. A
       standard diode left the sinks in triode at one corner or the cascodes at another.
   * - Follower's input device and plain follower with their body on the terminal
       (isolated p-well)
     - the level shift stays near 0.5 V up to a terminal voltage of 0.53 V, and the hold
       node at -14.5 uA drops from 1.22 to 1.05 V at ss.
   * - Level shift into the sink gate of the flipped follower
     - without it the follower's node x settled at v once the sink idled, and the sink
       became a diode on v.

The lowest gain over the held range is printed by the loop bench; see the datasheet for its
figures at each corner.

Range
-----

The held range runs to the memory device's clipping current, taken as its current with
the terminal 20 mV above ground, where the follower's sink leaves too little drain voltage
to hold it (13.7 uA at ss_cold, loop bench). A device with its terminal at ground cannot be
held by any follower whose terminal stays above ground, so the full current at 0 V is not
part of the range.
