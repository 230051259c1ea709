Leak of the second-generation memory pair
=========================================

Both memory devices of an integrator sit on one summing node, and one transconductor
drives the hold node of whichever memory samples. A memory that holds delivers its own
current into the node while the other samples it, so the transconductor's offset and the
charge that its switches inject are common to both samples and cancel over the period.
What still leaks is what depends on the state: the finite gain of the transconductor, the
settling of each sample, and charge that depends on the hold node's voltage.

The figures below are the transfer bench (``transfer`` in ``signoff/biquad.toml``, core
schematic, nominal sample, ``--samples 0``) run on the working tree while the pair was
redesigned, before commit e7c1664, unless a commit is named. A positive leak is a decay.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - First cut: folded cascode of gain 1300 to 3000, output left floating between samples
     - +0.23 % (0.33 % extracted)
     - 
     - 
   * - Output parked on the mirror node between samples (see below)
     - +0.17 % (0.24 % extracted)
     - 
     - 
   * - Boosted cascodes, gain above 300 000 over the held range
     - +0.063 %
     - 
     - 
   * - Tail 24 to 36 uA, input pair 128/2 to 256/1, hold capacitor 55 to 45 pF
     - +0.011 %
     - +0.034 %
     - +0.021 %
   * - Tail 30 uA, hold capacitor 40 pF, for the supply current
     - +0.011 %
     - +0.044 %
     - +0.019 %
   * - Hold switches of low threshold, four times wider, for their resistance at ss_cold
     - -0.021 %
     - +0.061 %
     - -0.032 %
   * - Half-size dummies on the hold side of every hold switch
     - +0.0076 %
     - +0.077 %
     - +0.012 %
   * - Tail 32 uA, output branches of 2 uA, bias branches of 1 uA (supply 155.5 uA)
     - +0.0077 %
     - +0.072 %
     - +0.012 %
   * - Input pair 512/1 and hold capacitor 30 pF (rejected, see below)
     - 
     - +0.028 %
     - 

The last design row is the one built.

Mechanisms
----------

*Floating output.* Between the samples neither hold switch is closed, and the
transconductor's output slews from the hold voltage just released. Its swing reaches both
hold nodes through the open switches, and the charge it carries reaches the next hold node,
both in proportion to the state. The output now rests on the mirror's own node through a
transmission gate while no hold node is driven.

*Finite gain.* The node moves between the two samples by the difference of the hold
voltages over the gain, so each device delivers at another node voltage than it sampled
at; the pair grows or decays by about 4/A a period. An ideal transconductor of 0.3 mS
took the leak at tt from 0.186 % at a gain of 3000 to 0.029 %. The cascodes are now
regulated, see the note on the transconductor's gain.

*Settling.* With an ideal transconductor the leak at tt was 0.097 % at 0.15 mS, 0.029 % at
0.3 mS and 0.005 % at 0.6 mS. The loop bench measures the sampling loops' crossing at
0.37 to 0.43 MHz at tt and 0.27 to 0.32 MHz at ss_cold, where the reference current, and so
the tail, is 70 % of its typical value and the resistor and capacitor corners are both
high. A hold decay test at ss_cold (input released, state held near 143 nA of either sign)
gave 0.061 % a period and -0.023 nA a period of offset, so the slow-corner figure is a true
leak and not the input's settling seen through the state.

*Switch charge.* A transmission gate leaves half of its channel charge on the hold node
when it opens, and that charge grows with the hold voltage on both devices. The wider
low-threshold gates made the pair grow at tt and ff_hot; half-size dummies on the hold side
take the charge back.

Not met
-------

The core leak stays within 0.02 % at tt and ff_hot on the schematic and misses at ss_cold
by about 3.5 times. Closing it needs about 1.5 times the transconductance over the hold
capacitance at ss_cold. A 30 pF capacitor with an input pair of 512/1 reached 0.028 % and
was not kept: it raises kT/C by 1.2 dB against a dynamic range that is already short, and
still misses. More tail current does not fit the supply row at tt, because the reference
falls by 30 % at ss_cold and the tail with it. A tail current that does not fall at the
slow corner is the lever left.
