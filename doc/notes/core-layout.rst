Drawn core
==========

The drawn core is integrator 2 with its feedback divider, flattened into the
subcircuit ``core``. ``make layout`` writes its reference,
``build/layout/core_schematic.spice``, from the cells without the estimated wire
loads (``scripts/flatten.tcl -drop 'xw*'``), then runs ``layout/core.tcl`` in
Magic to write ``build/layout/core.gds`` and draws ``doc/core_layout.png`` from it
with ``scripts/layout_png.py``. The script reads every device size from the
reference at run time, so a change of size in the cells is drawn without an edit
of the script.

.. image:: ../core_layout.png

Floorplan
---------

The devices stand in rows of one kind each, stacked from the bottom. Every row is
closed by a ring of substrate ties (nMOS and poly resistors) or of n-well ties in
its own n-well (pMOS), and each ring is tied to vss or vdd at both ends. The ring of
the hold input pair is tied to its tail instead (see the note on the leak of the
memory pair). Source and drain nets are strapped on metal2 above a row and gate nets
below it. Every net that leaves its row, and every port, has a vertical metal3 spine
in a channel left of the rows, which the straps reach through via2. The capacitors
are led out on metal4 to the same channel through via3, and the ports are labelled
on their spines.

The two inputs of the hold amplifier, ``xm_hin`` and ``xm_hfb``, have no spine,
because the charge on each is shared with the held node at every switching.
Their four switches stand in a row of their own under the hold input pair, shifted
right so that the source and drain strap of each input lies under the gate strap
of its half of the input pair, and a short metal3 jumper joins the two. The long
wires of these switches are on their other terminals, the hold capacitors' nets
ha2 and hb2 and the memory nodes va2 and vb2.

=========================== ===================================================
Group                       Contents
=========================== ===================================================
ladder                      feedback divider, 26 units and a dummy at each end
memory                      memory devices of A2 and B2 and their copies, two rows
switches                    memory, sampling and hold output switches
steering                    copy and feedback switches, delay and inverter nMOS
logic                       delay and inverter pMOS
sampling and hold sinks     nMOS sinks, bias diodes and output device of each amplifier
cascodes                    lvt nMOS cascodes of both amplifiers
zeros                       nulling resistors of both amplifiers
sampling sources            lvt pMOS bias, tail, input pair, mirror and output source
hold input switches         the four switches of the hold amplifier's inputs
hold input pair             lvt pMOS input pair of the hold amplifier, well on its tail
hold sources                tail, mirror and output source of the hold amplifier
Miller capacitors           right of the rows
hold capacitors             column right of the Miller capacitors, above the ladder
=========================== ===================================================

The cell is 362.15 um by 222.78 um (80,680 um2), a quarter of it the two hold
capacitors. The ladder and the channel set the width, the hold capacitors the
height.

Matching
--------

The memory array takes two rows, D A B a b b a B A A B D under
D a b b a B A A B a b D, with A the memory device of A2, B that of B2, a the copy
of A2 (xcab) and b the copy of B2 (xcba). Each device is five fingers of a ladder
unit's width (``m=5`` in the cells), some of them mirrored, and the dummies are
tied to vss. The fingers must keep the unit's width, because the kit's model
takes its parameters from the width of a finger (see the note on the memory
devices in the ladder unit's model bin). The divider units stand in one row with a dummy at each
end. The input pair of the sampling amplifier is interdigitated ABBAABBA, four
fingers a device, and that of the hold amplifier ABBA, two fingers a device,
every finger in the same orientation. The sink pair (ABBA) and the pMOS cascode
pair (ABBAABBA) of each amplifier are interdigitated too. A finger's width is the
device's width times its multiplier ``m`` in the reference, divided by its number
of fingers over all rows.

Traps
-----

- The kit draws high-resistance poly at its listed widths only, and the nulling
  resistors are 1 um wide. The narrowest generator takes any width, and Magic
  extracts its device as the generic ``sky130_fd_pr__res_high_po``.
- Two facing terminals of one net are joined in metal1 without a strap only when
  they belong to two devices. The first draft also joined the two middle fingers
  of the copy of B2, which cut the copy off from its switch into A2. The planted
  fault ``tests/faults/core_copy_unstrapped.patch`` restores that slip.
- The Magic cells of a run must never be read back by the next one, or every
  generated device is drawn twice over itself and the contacts fail in DRC. The
  script keeps its cells in memory and writes only the GDS.
- A failed Magic run left the previous GDS in place, which then passed sign-off.
  ``make layout`` removes the GDS before it runs Magic.
- The bottom-plate contact of the kit's capacitor is on its right, so both
  plates are led out on the left, the bottom plate through a metal3 tab and via3.
  Both leads leave near the lower edge, so that the Miller capacitors sit beside
  the upper hold capacitor above its leads. The script stops if a lead would cross
  another capacitor.

Results
-------

All figures are of the extracted layout. They come from
``signoff run signoff/core.toml --only drc,lvs,pex -j 1`` after ``make layout``,
and the wiring of a net is the sum of the capacitors that touch it in
``build/signoff/core/netlists/core.spice``. DRC found no violation in the kit's
KLayout deck or in Magic's full rules, and LVS matched 106 devices and 22 ports
(120 devices with the memory array of five fingers a device).
DRC took 23 s, LVS 4 s and extraction 3 s, and ``make layout`` 2.0 s.

Magic extracts 4091 fF of wiring capacitance. It counts metal4 over metal3 inside
each capacitor (84 aF/um2), which adds 875 fF to each hold capacitor (4.4 % of
20 pF) and about 120 fF across each Miller capacitor (4.6 %). The main signal
nets carry the following totals.

============== ==============
Net            Wiring (fF)
============== ==============
sum            11.3
nb2            24.0
va2            69.5
vb2            96.0
oab            33.9
oba            26.2
ofb            61.5
xm_sout        97.2
xm_hout        105.1
vxb            71.2
vg             103.5
xm_hin         6.7
xm_hfb         6.9
============== ==============

When their switches stood in the switches row and each input had a spine, the
two inputs of the hold amplifier carried 52.1 fF (``xm_hin``) and 51.7 fF
(``xm_hfb``), and va2 and vb2 carried 44.2 fF and 64.7 fF. What is left on the
inputs lies mostly at the gates of the input pair.

The estimated wire loads of the schematic, about 100 fF on sum and 54 fF on each
of nb2, va2 and vb2, are well above the extracted figures on sum and nb2 and
below those on va2 and vb2.

On a copy of the project with the Miller capacitors at 54x54, the resistors at
l=72 and l=36 and the output devices at w=108 and w=18 in the cells, the same
script gave no DRC violation and an LVS match at 88,547 um2
(``signoff run signoff/core.toml --only drc,lvs -j 1``).
