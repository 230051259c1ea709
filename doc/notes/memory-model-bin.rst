Memory devices in the ladder unit's model bin
=============================================

The coefficient of both integrators is k (code + 1)/32, where k is the conductance of a
ladder unit over that of the memory device. Both are long nMOS devices in triode on the
vg rail, and k was designed as their w/l ratio. The kit's nfet_01v8 model takes its
parameters from the width of a finger, in bins, and every bin has its own corner
parameters. Two devices of different finger widths therefore do not conduct in the
ratio of their w/l, and the ratio moves with the corner.

The memory device and every copy are now five fingers of the unit's width at l=10
(``w=1.25 l=10 m=5``), and the units are l=10.45. The schematic and the drawn core use the
same fingers, and k is set by the lengths alone.

Second integrator read high
---------------------------

The ladder unit was 1.25/10.3 and the memory device one finger of 5.6/10 in the
schematic. The drawn core split the memory devices of A2 and B2 and their copies into
two fingers of 2.8 each, so the extracted core held a third finger width. At the
operating point of the channel (held node about 1 mV under vx, vg and vx of each
corner) a DC operating point gave the conductance ratios below.

========================================  ========  ========  ========
Ratio (DC, 2 mV across each device)       tt        ss_cold   ff_hot
========================================  ========  ========  ========
unit 1.25/10.3 over one 5.6/10            0.1917    0.1830    0.2008
unit 1.25/10.3 over two 2.8/10            0.2001    0.1933    0.2071
two 2.8/10 over one 5.6/10                0.958     0.946     0.970
unit 1.25/10.3 over five 1.25/10          0.1942    0.1942    0.1942
========================================  ========  ========  ========

Each column uses the mean vg and vx of the coefficient run at that corner (1.202 V and
168.2 mV at tt, 1.259 V and 170.6 mV at ss_cold, 1.090 V and 155.8 mV at ff_hot).

Scratch copies of coef_c31 with 0 V probes in the forward ladder, at the input of A2, in
the copy of B2 into A2, in the copy of A2 into B2 and at the input of B2 (20 closed and 20
opened periods, both polarities, half their difference) showed where the error came from.
Every figure below is of commit 4e6975c with the extracted core.

- The forward ladder delivered 0.1945 times the state of A1 (read at iout) into A2 at
  tt and 0.2026 at ff_hot, against 0.19417.
- A2 took the ladder current and the copy of B2 entire, within 0.01 nA at the end of
  phase 2. B2 gave back 99.78 % of A2 at tt and 99.93 % at ff_hot, which is the leak that
  the fit reports apart.
- The replica of the coefficient bench, one 5.6/10 device at the mean vg and vx, read the
  copy of A2 4.36 % high at tt and 2.94 % high at ff_hot. A replica of two 2.8/10 fingers
  read the same terminal voltages within 0.04 % and 0.19 %.

int2_err_pct is therefore the ladder's own error plus the error of the readout, +0.2 % and
+4.4 % at tt (+4.21 % reported) and +4.3 % and +2.9 % at ff_hot (+7.58 % in the corner
run of commit e9ced15). The ladder is right at tt and 4 % high at ff_hot because the unit
and the memory device sit in different bins. The same mismatch of bins set the
resonator's feedback ladder, which works against B2's fingers of 2.8, 4 to 7 % high, and
with the forward ladder it put the centre frequency at code 11 high at every corner and
highest at ff_hot.

The first integrator meets its rows because they measure the input ladder, a current
divider against its shunt of ten units, in which k cancels.

The terminals of the forward ladder behaved at the end of phase 2 as below (tt, one
period, about 167 nA of first state in the half difference).

==================================  ============  ===================
Node                                Mean          Half difference
==================================  ============  ===================
vx (dump of the ladder)             168.24 mV     -0.5 uV
A1's memory node, top               167.39 mV     -2522 uV
ladder output before its switch     168.01 mV     -9.3 uV
A2's sampling node                  168.02 mV     -1.1 uV
==================================  ============  ===================

The output moves by 0.4 % of the top and A2's sampling node by 0.04 %, so the ladder
works into a virtual ground. The ladder current reached 98 % of its final value 830 ns
after phase 2 began and 99.84 % at 1.23 us at tt, and 99.99 % at 830 ns at ff_hot, and
the current into A2 had settled at the sampling instant at both corners. Settling is not
the cause.

Attempts
--------

All figures are single runs of ``signoff sim signoff/biquad.toml BENCH --corner CORNER``
with the drawn core extracted in the channel.

==============================================  =========  =========  ===========  ===========
Variant                                         c31 tt     c31 ff     f0 c11 tt    f0 c11 ff
==============================================  =========  =========  ===========  ===========
commit 4e6975c                                  +4.21 %               +3.60 %
commit e9ced15 (corner run)                     +4.21 %    +7.58 %    +3.62 %      +6.59 %
memory devices and copies as five 1.25/10       +1.34 %    +1.23 %    +2.80 %      +1.50 %
as above, units l=10.45                         -0.12 %    -0.14 %    +1.35 %      -0.00 %
==============================================  =========  =========  ===========  ===========

The c31 columns are int2_err_pct of coef_c31 and the f0 columns f0_err_pct of
impulse_c11. In both attempts the replica of the coefficient bench is five fingers of
1.25/10 like the copy it reads.

With the memory devices in the unit's bin the coefficient of the second integrator is
1.2 to 1.3 % high at both corners. The probes put the forward ladder at 0.1970 and the
feedback ladder at 0.1967 at tt, against 0.1942 for the devices alone. The always-on switch
in front of each memory device drops I times about 150 ohm, which the memory device sees
and the ladders do not, and g times that resistance is about 1 % for a memory device.
The units are therefore made 1.5 % longer.

With the longer units the coefficient of the second integrator is within 0.15 % of its
design at tt and at ff_hot, and coef_c31 at ss_cold gave int2_err_pct +1.07 % and
int1_err_pct +0.08 % (+2.06 % and +0.10 % in the corner run of commit e9ced15), with
settle_pct 83.1. The centre frequency at code 11 keeps about +1.3 % at tt with
both coefficients right, which the pole-pair fit of the ideal difference equations does not
explain (it gives -0.2 % at k = 0.19417). The opened integrators leak 0.5 % a period at tt
and Q reads 1.66, and that part is not analysed yet.

The first integrator reads -0.50 % at tt and -1.32 % at ff_hot with the longer units,
against -0.52 % at tt before (-0.61 % at ff_hot in the corner run of commit e9ced15).
The gate area on vg grows by about 12 % for every memory device and copy. In the
schematic cells the five fingers are one instance with m=5, so they take one mismatch
draw between them, which overstates their mismatch by the square root of five. The
mismatch rows run on the extracted core, where each finger is a device of its own.
