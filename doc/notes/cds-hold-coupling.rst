Correlated double sampling capacitor coupled to the hold node
=============================================================

The memory was first built with a CDS capacitor between the amplifier input and the
hold node during the hold phase, so that the amplifier offset would be stored there
while the amplifier followed the hold capacitor. The CDS capacitor then formed a
divider with the hold capacitor: every change of the follower offset during the hold
phase (load steps, the slow class-AB node) moved the held voltage by half of it. The
held value drifted by several millivolts during the phase.

Switching the amplifier input between vxb and the hold node had a second effect of
the same kind: the input gate, charged to vxb during sampling, shared its charge
with the hold capacitor when the follower took over, which gave a gain error of
about 0.6 % a transfer.

The memory amplifier (``mota``) now has two input pairs on one folded-cascode load.
The sampling pair holds the memory node at vxb, the hold pair follows the hold node,
and the tail current is steered to one of them. The hold node sees one gate that is
never recharged. There is no CDS capacitor in the memory: the amplifier offsets of
the A and B memories of an integrator are alike, and a transfer error of g times the
offset cancels around the A-B loop, while the mismatch part of the offsets is left
for the mismatch work.
