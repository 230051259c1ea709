Source current of the sampling amplifier
========================================

The memory device is a triode device between the sampling node (at vx) and the memory
node v, so its current reverses when v rises above vx. The sampling amplifier then sources
that current into v through its output switch while it slews the hold capacitor, and its
class-A output can source no more than the current of its pmos source. With 12 uA the
sampling amplifier clipped on the peaks of the 8 kHz tone at 70 % of full scale, and at
ss_cold, where the states are read against a lower bias, on most of the tone. The same
limit held a memory at the top of its range once a start-up state had driven it there
(see the note on the extracted core in the channel).

The source of the sampling amplifier (``mota``) is now 24 uA. The hold amplifier keeps
12 uA, because a wider source there changed nothing at ss_cold.

=============================================  ==========  =============  ==============  ========
Variant (schematic, tt unless named)           thd tt      thd ss_cold    gain ss_cold    idd tt
=============================================  ==========  =============  ==============  ========
12 uA in both amplifiers (commit 9625547)      -44.4 dB    -24.8 dB       -1.36 dB        147.9 uA
24 uA in both amplifiers                       -53.6 dB    -38.9 dB       +0.17 dB        192.8 uA
24 uA in the hold amplifier only                           -25.3 dB
24 uA in the sampling amplifier only           -50.7 dB    -32.5 dB       -0.52 dB        170.3 uA
24 uA sampling, 8 uA hold                                  -23.2 dB                       162.9 uA
=============================================  ==========  =============  ==============  ========

The figures are single runs of ``signoff sim signoff/biquad.toml BENCH --corner CORNER``
on the schematic of commit 4e2e8bf with the change named. In the corner run of commit
e9ced15, with the drawn core extracted in the channel and the vx divider behind its
low-pass, the adopted design gave a THD of -51.5 dB at tt and -36.0 dB at ss_cold, a
pass-band gain of -1.94 dB at ss_cold and a supply current of 168.5 uA at tt, which is
above its row. The four memory amplifiers each kept their own bias branches (about 6 uA
each).

Shared bias branches
--------------------

A transient with a separate supply for each block (idd deck at tt, extracted core, commit
e9ced15) split the 168.5 uA into 67.8 uA for integrator 1, 66.0 uA for integrator 2,
27.6 uA for the vx buffer, 4.2 uA for the bias, 2.9 uA for the trim DAC and nothing for
the comparator and the logic. The sampling amplifier (about 38 uA) and the hold amplifier
(about 26 uA) of a pair had identical bias stacks, each with its own pmos diode on a 2 uA
sink of the bias cell and about 4 uA in its vbn, vcn and vcp branches.

The hold amplifier now takes ib, vbn, vcn and vcp from the sampling amplifier of its pair
(``cells/fota.spice``), so each pair runs one set of bias branches and takes one bias
output. The bias outputs ib1 and ib3 are left spare, as ib7 was. The full signoff run of
commit 4e6975c (extracted core) gave a supply current of 156.0 uA at tt, which meets its
row. Nothing else moved by more than the run-to-run scatter: THD -51.5 dB at tt and
-36.0 dB at ss_cold, pass-band gain -0.74 dB at tt and -1.94 dB at ss_cold, and the
lowest phase margin 75.1 degrees at ff_hot. The drawn core lost seven devices and is
79,744 um2 (DRC clean, LVS matched).

Other attempts
--------------

A second cause was found in the same work. While a memory holds, nothing drives its
sampling node, so the drain of its memory device floats up to the held source voltage,
50 to 60 mV from vx at the peaks of the tone. When the memory samples again the amplifier
sees that step at once, slews, and drags the just-connected hold capacitor 30 to 85 mV
away. The folded-cascode sinks of both amplifiers also sat only 12 to 16 mV above their
saturation voltage, which lowered the first-stage gain (100-period run of the thd deck at
tt with saved device parameters, schematic of commit 9625547).

The attempts below were run on the schematic of commit 9625547 with 12 uA sources, as a
224-period copy of the thd deck with the THD taken over the last 64 samples (this copy
gave -44.5 dB at tt, as the bench did), except the last row, which is the bench itself.

=================================================================  ========  ========
Change (ideal clock sources where noted)                           tt        ss_cold
=================================================================  ========  ========
track switch closed 150 ns after the amplifier, ideal              -44.2 dB
cascode gate diode 0.5/6 in place of 0.5/4                         -46.4 dB  -25.0 dB
source w=18 in every amplifier                                               -33.8 dB
source w=18 in the first integrator only                                     -33.9 dB
source w=24 in the first integrator only                                     -40.6 dB
one select edge for both amplifiers, no floating gap, ideal       unstable  -25.3 dB
input switch closed 40 ns after the output switch, ideal           -47.6 dB  -25.3 dB
input switch in series with a switch on the phase delayed by one   -46.2 dB  -24.9 dB
gate, and the cascode gate diode at 0.5/6 (bench)
=================================================================  ========  ========

The delayed input switch with the longer cascode gate diode also narrowed the offset a
period of the memory pair over 10 mismatch samples from -51.8 to +3.9 nA to -12.5 to
+4.2 nA, and the leak from -1.83 to +6.70 % to -2.61 to +3.29 % (bench transfer,
schematic). It adds two delay cells and two switches to each integrator, and so to the
drawn core, and is not in the design yet. The source of the sampling amplifier is the
change that moved ss_cold, and it is the one taken.
