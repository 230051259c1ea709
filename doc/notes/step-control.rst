Step control of the long transient benches
==========================================

In every channel bench the time step is set by the clock. With ``tran 20n ...`` and no
largest step given, ngspice never steps further than 20 ns, and a period of 3.90625 us
took about 320 steps. At a largest step of 200 ns a period still took about 200 steps,
and about 80 % of them fell within 200 ns after one of the clock events, where the kit
buffers switch and the memories settle (12-period runs of the bandpass deck at tt,
schematic of commit 4ef0352). Between the edges the memories have settled, and 30 to
50 ns steps are enough there. Raising ``chgtol`` from 1e-14 to 1e-13 relaxes the
truncation limit on the small nodes that switch at the edges, which removed about a
third of the steps in the same runs.

The integration method matters as much as the step. The trapezoidal rule rings from
step to step in the current through a stiff branch. In the bandpass bench ``i(vin)``
rings through the source capacitor by up to a few percent of the tone, and the gain is
read from one input sample a period. Gear does not ring. The idd bench keeps the
trapezoidal rule, because ``meas avg`` integrates ``i(vdd)`` by that rule and gives the
charge drawn only when the transient is integrated the same way. With gear it read the
supply current 2 % high (idd at tt, schematic of commit 4ef0352).

=============  ==================================  ============  ==============
Bench          Method                              Largest step  Saved vectors
=============  ==================================  ============  ==============
bandpass       gear, chgtol=1e-13                  50 ns         i(vam), i(vin)
thd            gear, chgtol=1e-13                  50 ns         i(vam)
psr            trapezoidal, chgtol=1e-13 trtol=40  50 ns         i(vam)
impulse_c11    gear, chgtol=1e-13                  50 ns         i(vam)
idd            trapezoidal, chgtol=1e-13 trtol=40  50 ns         i(vdd)
coef_c*        gear, chgtol=1e-13  30 ns         the fitted vectors
=============  ==================================  ============  ==============

Saving only the vectors that a measurement reads cuts the memory of a 288-period run
from about 2.2 GB to about 0.4 GB and leaves the samples unchanged (bandpass and idd at
tt, schematic of commit 4ef0352). The coefficient and impulse benches first needed 60
periods at code 31, because after 20 periods the start-up ringing was still several uA
when the step came, and the second state ran into its limit near -13.4 uA (coef_c31 at
tt, schematic of commit 4ef0352). They now start their hold capacitors at the zero state
(``.ic`` near vx), so the start-up does not ring, and 20 periods are enough (see the
note on the coefficient rows).

The figures below come from the schematic of commit 2c5f43b at tt. Each bench was run
before and after the change with ``signoff sim signoff/biquad.toml BENCH --corner tt
--schematic``, the two runs side by side on a shared machine, so both times carry the
load of other runs.

=============  ==========================  ==============  ===========  ===========
Bench          Figures before              Figures after   Time before  Time after
=============  ==========================  ==============  ===========  ===========
bandpass       gain_db 0.562,              0.595,          589 s        376 s
               quarter_db -18.404          -18.386
thd            thd_db -44.528              -44.444         581 s        403 s
psr            ripple_dbfs -70.87          -72.21          557 s        378 s
impulse_c11    f0_err_pct 2.978, q 2.254   3.055, 2.372    704 s        408 s
idd            idd_ua 147.93               147.93          73 s         43 s
=============  ==========================  ==============  ===========  ===========

Two figures move more than the others, and in both the old setting is the less
accurate one. The q of impulse_c11 is 2.362 with gear at 20 ns and at 30 ns, so the
trapezoidal 2.254 carried the error. The output ripple of the psr bench, about 1.4 nA, is
not resolved by the simulator. The trapezoidal rule gave -70.87, -69.52 and -75.71 dBFS
at 20, 19 and 30 ns, and gear at 30 ns gave -63.87 dBFS (same schematic and corner).
Each of these meets the row by more than 20 dB.

The coefficient benches first kept the trapezoidal rule at 20 ns, and their change to gear
is described with the coefficient rows. On the first-cut channel
and its bench (coef_c31 at tt, schematic of commit 4ef0352) int2_err_pct read 25.8 % at
20 ns, 34.8 % at 10 ns and 25.2 % at 5 ns with the trapezoidal rule, and 24.6 % and
24.5 % with gear at 20 and 10 ns. The trapezoidal figures scatter by up to nine points,
while gear agrees with itself within 0.1 point, so the coefficient benches need a
converged setting before they are made cheaper.

The thd bench took a largest step of 30 ns until the model and agreement benches came in
and the time of the whole run had to come down. At 50 ns it read -52.28, -35.63 and
-54.68 dB at tt, ss_cold and ff_hot, against -52.01, -35.61 and -54.67 dB at 30 ns
(signoff run of commit 2a5e894, extracted core, and copies of its thd decks with the
largest step changed), and took about 370 to 420 s of user time a corner instead of
about 520 to 580 s of wall time on a loaded machine.

Truncation tolerance
--------------------

``trtol`` scales the limit on the local truncation error (ngspice default 7). In 16-period
runs of the bandpass deck at tt (schematic of commit 9625547, gear, 50 ns) it took the
Newton iterations of the transient from 11640 at the default to 9560 at 20 and 8841 at 40,
and the rejected steps from 254 to 87 and 36. The benches that read a gain or a pole do not
take it, because the figures move with it at tt by more than the scatter of the step:

====================  =======================  ===============  ===============
Bench and corner      Figures                  Deck of 9625547  With trtol=20
====================  =======================  ===============  ===============
bandpass, tt          gain_db, quarter_db      0.595, -18.386   0.547, -18.375
bandpass, ss_cold     gain_db, quarter_db      -1.359, -17.480  -1.358, -17.481
thd, tt               thd_db                   -44.444          -44.581
thd, ss_cold          thd_db                   -24.806          -24.828
impulse_c11, tt       f0_err_pct, q            3.055, 2.372     1.223, 2.226
impulse_c11, ss_cold  f0_err_pct, q            1.494, 1.575     1.482, 1.576
====================  =======================  ===============  ===============

For comparison, the bandpass deck of commit 9625547 with a largest step of 40 ns read
0.584 and -18.385 dB at tt, and the impulse deck with ``trtol=10`` read 3.053 % and a q of
2.392 at tt. The psr and idd benches take ``chgtol=1e-13`` and ``trtol=40``. Their figures
stay within the scatter of the step given above:

=============  ===========  ===============  ===========  ===========  ===========
Bench          Corner       Deck of 9625547  trtol=40     Time before  Time after
=============  ===========  ===============  ===========  ===========  ===========
psr            tt           -72.21 dBFS      -70.95 dBFS  477 s        347 s
psr            ss_cold      -57.39 dBFS      -61.25 dBFS  353 s        250 s
idd            tt           147.93 uA        147.92 uA    49 s         31 s
idd            ss_cold      118.95 uA        118.94 uA    42 s         28 s
=============  ===========  ===============  ===========  ===========  ===========

These are runs of ``signoff sim signoff/biquad.toml BENCH --corner CORNER`` on the core's
schematic. The machine was shared, so the times carry the load of other runs. The time
points are a steadier measure: psr went from 58733 to 44359 at tt and from 55666 to 45276
at ss_cold, and idd from 6533 to 4626 at tt.

Two settings broke the channel and must not be used. With a largest step of 100 ns the
bandpass output locked near 4.6 uA from the first periods and read -35.9 dB, and the psr
output offset tripled to about -45 nA (tt, gear with ``trtol=40`` and trapezoidal with
``trtol=40``). Clock phases made in behavioral sources with smooth edges, still through the
kit buffers, lost their breakpoints and broke the bandpass output in the same way. Input
ramps of 10 ns in place of 1 ns, at the same midpoints, rejected more steps and cost 28 %
more iterations (16-period runs, bandpass at tt).
