Coefficient rows
================

The coefficient benches (coef_c0, coef_c15, coef_c31) run the channel at code 31 with the
loop closed, then raise ``tst``, set the code and step the input, once up and once down.
``scripts/coef.tcl`` fits each integrator as a leaky integrator over both runs. The
attempts below are all on the schematic at tt unless a corner is named, with the core's
schematic in the channel, starting from commit 9625547.

Bench before the changes
------------------------

The bench used the trapezoidal rule at 20 ns, saved every node and ran 60 closed periods
before the step. coef_c31 gave int1_err_pct +4.43, int2_err_pct -122.05,
int1_leak_pct -2.74 and int2_leak_pct -1.35 (a negative leak is growth). The virtual
grounds of A1 and B1 were 258 uV apart, those of A2 and B2 661 uV. The run took 552 s
of user time. With gear (``chgtol=1e-13``, largest step 30 ns) and only the read vectors
saved, the same deck gave -2.45 and -120.11, with int1_leak_pct -2.97, in 293 s.

Growth of the opened integrators
--------------------------------

Both integrators grew with the loop opened, and the grounds of the memories that
exchange a state were far apart. A gap between the ground at which a memory samples and
the ground into which its copy delivers adds g times the gap to the transfer (g is about
62 uS in a memory device at 3 uA). When the gap follows the state, this is a gain error.

The gap came from vg. Every memory, copy and ladder gate is on the vg rail, and their
channel charge changes with the states each time a copy or a ladder is switched. The rail
swung by about 15 mV at each phase edge and rang for about 2 us, so it had not settled
at the sampling instants. Its value at the end of phase 2 exceeded that at the end of
phase 1 by 0.4 mV at a first state of -0.25 uA and by 2.6 mV at 2.05 uA. The vx divider
of the bias is gated by vg, so vx followed with about 0.28 of that step, and every
sampling virtual ground follows vx.

A scratch copy of coef_c31 was used to tell the causes apart: 20 closed periods, 30
opened periods, a 0.6 uA step, only the upward run, gear at 30 ns. Growth is the slope
of the increments against the first state, a gap is taken at about 1.2 uA of first state,
and both only compare the variants (the start-up residue is in the fit).

=============================================  ===============  ========
Variant of the scratch run                     Growth a period  Gap
=============================================  ===============  ========
channel as drawn                               +1.80 %          -255 uV
vg held by an ideal source (the bias unloaded) -1.01 %          10 uV
vx divider gated through 1 Mohm and 20 pF      -0.81 %          16 uV
vx divider gated through 1 Mohm and 4 pF       -0.94 %          35 uV
vx divider on its own replica of the vg rail   -0.76 %          9 uV
=============================================  ===============  ========

The channel as drawn took 1.80 % a period, and the increments rose from 75 nA to 128 nA
while the input gave 55 nA. With the rail ideal or vx shielded from its ripple, the
increments stayed between 52 and 59 nA and the gap within tens of microvolts. The
bias now gates its vx divider through 1 Mohm and 20 pF (``cells/bias.spice``), and the
rail itself is unchanged. The ripple left on the gates enters the A-to-B and the B-to-A
transfer of an integrator with opposite signs and cancels around the pair, as the run
with the shielded divider and the rail as drawn shows. The low-pass slows vx at power-up with a time constant of
20 us. The replica rail would avoid that at a cost of 2 uA.

The same mechanism gave the integrated offset at code 0. The part of the gap that does
not follow the states is an offset a period, and with the shielded divider int1_offset_na
fell to 2.7 nA and int2_offset_na to 1.2 nA (coef_c0, bench as changed below).

Step control and start-up
-------------------------

The benches now use gear with ``chgtol=1e-13`` and a largest step of 30 ns, and save only
the vectors that the fit reads. The hold capacitors start at 0.168 V (``.ic``), near vx,
which is the zero state, so the start-up does not ring, and 20 closed periods precede the
step instead of 60. On the shielded channel, coef_c31 gave:

=========================================  =============  =============  =========
coef_c31, shielded vx divider              int1_err_pct   int2_err_pct   User time
=========================================  =============  =============  =========
gear 30 ns, 60 closed periods, no .ic      +4.21          +4.79          277 s
gear 30 ns, 20 closed periods, .ic         -1.16          +3.55          194 s
gear 20 ns, 20 closed periods, .ic         -1.15          +3.34          233 s
gear 10 ns, 20 closed periods, .ic         -1.16          +3.23          339 s
=========================================  =============  =============  =========

The two starts give the same step. Half the difference of the runs reached 0.571 uA
and 0.581 uA after 64 periods, and its increments fell alike from -1.4 % and -1.2 % of
the design increment to -33 % and -29 %. They differ in the common part. After 60 closed
periods the first state still held -0.32 uA of start-up residue, which moved during the
opened periods and which the fit took partly as coefficient. With the hold capacitors
started at the zero state the residue is below 0.01 uA.

Figures after the changes
-------------------------

Shielded vx divider, gear at 30 ns, 20 closed periods, ``.ic`` on the hold capacitors
(``signoff sim signoff/biquad.toml BENCH --corner CORNER``):

=========  ========  =============  =============  =============  =============  =========
Bench      Corner    int1_err_pct   int2_err_pct   int1_leak_pct  int2_leak_pct  User time
=========  ========  =============  =============  =============  =============  =========
coef_c0    tt        +10.97         +8.39          +1.02          +0.86          194 s
coef_c15   tt        +0.14          +0.59          +0.61          +0.47          201 s
coef_c31   tt        -1.16          +3.55          +0.56          +0.66          194 s
coef_c31   ss_cold   +2.70          -4.63          +2.50          +0.64          184 s
=========  ========  =============  =============  =============  =============  =========

The corner runs at ff_hot and the rows at ss_cold other than coef_c31 were not run on
the shielded divider. At ss_cold integrator 1 leaks 2.5 % a period and settles short
(settle_pct 48.5).

Both integrators now leak about 0.5 % a period at tt with the loop opened, against 0.07 % for
the core alone in the transfer bench. Half the difference of the runs loses the same
share of its increment at codes 0 and 31, so the leak does not depend on the code. At
code 0 the first period after the step also carries a common jump of 88 nA and an
increment 17 % short, when the code drive switches every ladder. The fit of coefficient,
offset and leak takes both partly as coefficient, which gives the +11 % and +8 %. The
increments after the first period were 11.46 nA falling to 10.78 nA against 11.36 nA of
design.

The benches now open the loop and set the code one period before the step, so that the
kick of the code drive falls before the first fitted sample. coef_c0 at tt then gave
int1_err_pct -1.29, int2_err_pct -14.30, int1_leak_pct +0.58, int2_leak_pct -0.17,
int1_offset_na 0.91, int2_offset_na 1.74 and settle_pct 21.6, in 186 s. With the same timing coef_c15 gave
-0.72 and +0.57 (190 s) and coef_c31 gave -1.36 and +3.86 (186 s), both at tt. The
second integrator at code 0 and at code 31 is not analysed yet. The leak of the opened integrators is
not analysed yet.

Corner run
----------

The figures below come from the corner run of commit e9ced15 (``signoff run
signoff/biquad.toml``), with the drawn core extracted in the channel, the shielded
divider and the 24 uA source of the sampling amplifier:

=========  ========  =============  =============  =============  =============
Bench      Corner    int1_err_pct   int2_err_pct   int1_leak_pct  int2_leak_pct
=========  ========  =============  =============  =============  =============
coef_c0    tt        -1.08          -6.72          +0.49          +0.03
coef_c0    ss_cold   -4.69          -4.44          +1.41          +0.13
coef_c0    ff_hot    -1.42          -20.65         +0.19          -0.86
coef_c15   tt        -0.60          +4.36          +0.50          +0.49
coef_c15   ss_cold   -0.26          +2.49          +1.54          +0.85
coef_c15   ff_hot    -0.85          +7.41          +0.16          +0.22
coef_c31   tt        -0.52          +4.21          +0.51          +0.49
coef_c31   ss_cold   +0.10          +2.06          +1.68          +0.90
coef_c31   ff_hot    -0.61          +7.58          +0.16          +0.21
=========  ========  =============  =============  =============  =============

Integrator 1 meets its rows at codes 15 and 31 at every corner. Integrator 2 reads 2 to
8 % high above code 0, most at ff_hot, and not analysed yet. The leak of the opened
integrators is largest at ss_cold, where it also lowers the pass-band gain of the closed
channel to -1.94 dB.
