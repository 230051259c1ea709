Coupling of the transconductor's output into the hold nodes
============================================================

Between the samples the transconductor's output moves from the hold node just released to
its rest on the mirror node, and on to the hold node of the next sample. A capacitance from
the output to a hold node that holds turns that swing into a kick on the held voltage, and
the kick depends on the state, because the output leaves from and arrives at hold voltages
that carry the state. The memory that holds delivers the kicked current into the node while
the other samples it, so the error integrates as a leak.

The first drawing of the second-generation core ran the spines of ha2, hb2 and the output
side by side, and its extraction held 17.8 fF from the output to hb2 and 6.1 fF to ha2. The
core then leaked 0.134 % a period with an offset of -6.8 nA, against 0.0077 % and 0.09 nA for
its schematic (transfer bench at tt, commit e7c1664 and the working tree after it). Coupling
capacitors of the same size added to the schematic gave 0.085 %, and those from the output
alone gave 0.085 % while the one between the two hold nodes gave nothing, so the output's
coupling is the cause.

The spines now run apart, each between static code lines. This left 4.8 fF and 7.8 fF, and
the extracted core leaked 0.063 % with an offset of -1.1 nA (transfer bench at tt, commit
b6fd096). The remaining coupling lies in the straps over the rows of the switches; see the
results in the datasheet for where it stands.
