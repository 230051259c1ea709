Input coefficient for unity pass-band gain
==========================================

A shunt leg of 4.09 ladder units gives the input divider the same fixed factor k as
the other ladders, which makes the input coefficient a equal to 1. With Q = 2 the
pass-band gain is then 6 dB. The input coefficient a = 1/Q is made by the shunt
ratio itself: ten units from the input node to vxb against the one-unit ladder take
1/11 of the input current into the ladder, which is a = 0.468 for k = 0.194. With the
discrete-time warping the ideal gain at 8 kHz and code 31 is then +0.3 dB.
