Regular pMOS threshold near 1 V
===============================

The first amplifier used ``pfet_01v8`` for its bias mirror and input pair. In this
PDK a long regular pMOS needs about 1.23 V of source-gate voltage at 2 uA (w=2,
l=2), so the input pair stood at a tail of 1.27 V for an input at 0.17 V and the
open-loop gain fell to 21 dB. At 1.4 V nothing would have been left for the tail
source.

Every pMOS current source, mirror and input pair now uses ``pfet_01v8_lvt``, whose
diode at the same size and current needs 0.73 V. The consumers of the bias
currents use the same lvt diode, which puts each bias node about 0.73 V below vdd.
