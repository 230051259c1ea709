Memory settling and the size of the hold capacitor
==================================================

With a 4 pF Miller capacitor in the memory amplifier, the sampling loop of a memory
crossed unity gain at 424 kHz, a time constant of 0.38 us, and left 0.7 % unsettled at
the end of a phase. The Miller capacitor is now 2.6 pF with a 16 kohm nulling
resistor, and the sampling loop crosses at about 1 MHz with 67 degrees of phase margin at the slow corner.

The hold capacitor is 20 pF, not the 50 pF of the plan. It loads the amplifier output
during sampling, and with the output stage current of this design a 50 pF load left
48 degrees of phase margin and a slower loop.
