Loop bench probes
=================

Two faults of the loop bench were met while the second-generation pair was brought up.

*A probe that loaded vx.* The device that measures the memory's clipping current first
hung from vx, the output of the vx buffer, and drew 7 uA from it at ss_cold. The buffer's
class-A source could not supply it, vx fell to 0.093 V, and every sampling loop then
read a crossing near 170 kHz and a phase margin near 30 degrees. The probe now takes its
drain from a copy of vx made by a controlled source, which draws nothing from the buffer.

*A crossing that was not the loop's.* Below about 10 Hz the 1 MH inductor that breaks each
loop no longer opens the calibration stage's loop, whose gain then crosses 0 dB at 5 Hz with
a phase that means nothing. The margin is now read at the last unity-gain crossing, taken
modulo 360 degrees because the phase is unwrapped from dc, and the gain margin is read
only above that crossing. The stage's real crossing is at 155 kHz with 98 degrees of margin
(tt, schematic).
