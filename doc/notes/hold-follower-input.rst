Hold follower input size
========================

The hold amplifier's positive input is switched between the hold capacitors of A and
B. Its gate charge then shares with the capacitor of the memory that it starts to follow,
which lowers every transfer in proportion to the state. A small input pair has little
gate charge but a larger follower error, which raises every transfer. The core's transfer
bench at tt (schematic, 20 pF hold capacitors, amplifiers still with their class-AB
outputs) gave:

.. list-table::
   :header-rows: 1

   * - fota input pair
     - A-to-B gain error
     - B-to-A gain error
     - leak a period
   * - 4/0.5
     - +0.30 %
     - +0.20 %
     - -0.51 %
   * - 8/1
     - +0.18 %
     - +0.09 %
     - -0.27 %
   * - 12/1
     - +0.12 %
     - +0.04 %
     - -0.16 %
   * - 12/1.5
     - +0.04 %
     - -0.04 %
     - +0.007 %
   * - 16/1.5
     - -0.05 %
     - -0.11 %
     - +0.16 %
   * - 24/2
     - -0.38 %
     - -0.42 %
     - +0.80 %

The pair is 12/1.5. With the class-A outputs the same bench gives a leak of -0.001 % a
period at tt, +0.05 % at ff_hot and -0.24 % at ss_cold. The balance does not track the
corners, and at ss_cold the vx buffer also drifts by 60 to 100 uV within a phase after
the ladder currents are dumped into it.

The pair is now 24/3 and sits in a well of its own on the tail (see the note on the leak
of the memory pair).
