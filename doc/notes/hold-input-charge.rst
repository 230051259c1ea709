Leak of the memory pair
=======================

A memory of integrator 2 holds its state as the voltage of its hold capacitor, and the
hold amplifier (``fota``) drives the memory node v from it. The positive input of the
hold amplifier is switched from the capacitor of B to the capacitor of A at every phase,
so its gate charge, taken at the level of the other memory, is shared with the capacitor
that it starts to follow. The states of A and B lie on opposite sides of vx, so every
held voltage moves towards vx by a fixed fraction of the state, which is a leak. This
term was 0.6 to 0.7 % a period in the core at commit 4e6975c, where the transfer bench
read a leak of 0.50 % at tt.

The hold input pair now sits in an n-well of its own, tied to the tail. The well and the
sources then follow the input common mode, and the gate keeps its depletion charge when
the input moves from one capacitor to the other.

Terms of the leak
-----------------

The terms were split in copies of the transfer bench on the extracted core of commit
4e6975c, with the node voltages of every transfer saved and read at the end of sampling
and at the end of the following hold phase. These copies integrate with gear, because
the trapezoidal rule of the bench rings from step to step on the memory nodes (see the
offset section below). The ideal elements were added one after
the other, each term is the change of the fitted leak that its element made, and the
last row is what was left.

.. list-table::
   :header-rows: 1

   * - Term (ideal element that removes it)
     - tt
     - ss_cold
     - ff_hot
   * - leak of the bench copy, no ideal element
     - +0.513 %
     - +0.907 %
     - +0.235 %
   * - hold input charge (unity buffer between each hold capacitor and its input switch)
     - +0.634 %
     - +0.597 %
     - +0.685 %
   * - hold amplifier offset in the triode curve (source in the feedback input equal to
       the offset)
     - -0.135 %
     - about -0.03 %
     - -0.420 %
   * - all other terms together
     - +0.014 %
     - +0.34 %
     - -0.030 %

The hold amplifier's offset puts v 0.26 mV (tt), 0.05 mV (ss_cold) and 0.71 mV (ff_hot)
below the held voltage. The pair cancels that offset in the current, but the triode
device's transconductance changes with its source voltage, and a constant step of its
source gives a gain error of about 0.5 % a period per mV. The ss_cold figure is
estimated from that slope. At ss_cold the hold capacitors still move by 0.29 % (A) and
0.36 % (B) of the state's swing in the last 0.24 us of sampling, so incomplete settling
takes most of the remaining loss there. The track switch's charge alone moves the leak
by -0.11 % at tt and -0.17 % at ff_hot (ideal track switches), and the terms do not add
exactly. The sampling amplifier's virtual grounds move by less than 1 uV per uA of state,
the copy and memory devices see their far terminals within 10 uV per uA of each other,
and the hold amplifier's gain error stays below 0.02 % of the state, so these terms are
small.

Changes and their figures
-------------------------

Each change below was made in the cells, followed by ``make core layout``, and run as
``signoff sim signoff/core.toml transfer --corner CORNER`` on the extracted core of
commit 4e6975c with the change named. DRC is clean and LVS matches for every row.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - none (commit 4e6975c)
     - 0.502 %, 0.336 nA
     - 0.867 %, 1.210 nA
     - 0.286 %, 3.115 nA
   * - hold input pair in its own well, tied to the tail
     - 0.090 %, 0.310 nA
     - 0.470 %, 1.151 nA
     - -1.323 %, 3.707 nA
   * - as above, with the hold cascodes xm5 and xm6 at 16/4 and the hold mirror xm7 and
       xm8 at 8/4
     - 0.071 %, 0.284 nA
     - 0.436 %, 1.168 nA
     - -0.553 %, 3.395 nA
   * - as above, with the hold input pair at 24/3
     - 0.136 %, 0.338 nA
     - 0.491 %, 1.166 nA
     - -0.142 %, 3.261 nA

The well removes about two thirds of the input charge. It also lowers the tail by 0.15 to
0.19 V, and at ff_hot, where the first stage of the hold amplifier was already unbalanced
(f1 and f2 6 mV apart, the mirror cascode xm9 at 0.12 V), the offset grew from 0.71 to
1.03 mV and a gain error of +0.3 to +0.5 % of the state appeared. The longer cascodes and mirror
devices balance the first stage better, and the longer input pair reduces the gain error.
The last row is the design. The supply current of the channel is 156.07 uA at tt
(``signoff sim signoff/biquad.toml idd``, schematic).

Three other changes were tried on the extracted netlist of commit 4e6975c with the device
sizes edited. A 4/0.5 input pair without the well gave 0.000 % at tt but 0.58 % at
ss_cold and -0.68 % at ff_hot. A cascode on the tail source left ff_hot unchanged and made
ss_cold worse. A standard-threshold input pair gave +0.06 % at ff_hot, but at ss_cold the
tail source ran out of headroom (leak 2.4 %, offset -35 nA).

The leak left is a loss from the remaining input charge (switch, wiring and the gate's
overlap), an extra loss from incomplete settling at ss_cold and a gain from the hold
amplifier's offset at ff_hot. The limit of 0.02 % needs each of them below about 0.01 %,
so the hold amplifier's offset must stay within about 20 uV over the corners and the
sampling loop must settle faster at ss_cold.

Offset at ff_hot
----------------

The offset that the transfer bench reads depends on the integration method, while the
leak moves by less than 0.05 %. On the extracted core of commit 4e6975c:

=====================================  ==========  ==========
Method and largest step                tt          ff_hot
=====================================  ==========  ==========
trapezoidal, 20 ns (the bench)         0.336 nA    3.115 nA
trapezoidal, 10 ns                     0.738 nA    3.389 nA
gear, 20 ns                            1.614 nA    1.378 nA
gear, 10 ns                            1.616 nA    1.376 nA
=====================================  ==========  ==========

Gear has converged at 20 ns, and the trapezoidal figures carry errors of -1.3 to +2.0 nA,
so the bench's offset cannot be read against a limit of 0.6 nA. With gear the offset at
ff_hot is 1.38 nA. Ideal track switches take it to 1.19 nA (0.78 nA at tt). Most of the
rest comes from the held voltages of A and B, which shift by different amounts while
the hold amplifier takes them over (-0.231 mV for A and -0.202 mV for B at ff_hot). The
29 uV between them does not cancel in the pair and gives about 1.2 nA a period.
