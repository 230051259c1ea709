Offset cancelled by the memory pair
===================================

The first landed memory had its own amplifier with a sampling and a hold input pair.
Each pair has its own offset, so an integrator carried an offset a period of
2·gms·(s_A - s_B) + gms·(h_A - h_B), where s is the offset of a sampling virtual ground
and h that of a hold follower. The coefficient bench at code 0 read 202 uV between the
sampling virtual grounds of A2 and B2 and about 470 nA a period (tt, schematic,
``signoff sim signoff/biquad.toml coef_c0``, joint fit), far above the budget of
0.6 nA a period.

A CDS capacitor in series with the hold pair failed before (see the note on the CDS
capacitor). The correlated double sampling is now done by the memory pair itself. One
sampling amplifier (``mota``) serves A in its sampling phase and B in the other, and
one hold amplifier (``fota``) follows whichever memory holds (cell ``pair`` in
``cells/integrator.spice``). Both memories sample against the same input pair, and
both hold through the same follower. B stores -I + gms·h and gives back
-(I_B - gms·h), so every amplifier offset, and its low-frequency noise, enters the
A-to-B and the B-to-A transfer with opposite signs and cancels every period. The
hold node sees only the follower's gate, which is never recharged while it holds.

The core alone (bench ``transfer``, schematic, ``signoff sim signoff/biquad.toml transfer``)
gave an offset a period of -0.47 nA at tt, -0.45 nA at ff_hot and +1.56 nA at ss_cold, with
1.2 uV, 17.9 uV and 4.5 uV between the sampling virtual grounds, before the later changes to
the sinks and the ladder units; the final schematic core gives -0.55 nA at tt. Under
mismatch (10 samples at tt) the offset a period spreads from -51.8 nA to +3.9 nA, because
the devices that the pair does not share are not cancelled. Each single transfer still carries about
16 nA of offset, which cancels in the pair. The cross transfers between the integrators
(the ladders) keep their offsets, which are scaled by the coefficient and give an output
offset independent of the code, which the trim at iout can remove.
