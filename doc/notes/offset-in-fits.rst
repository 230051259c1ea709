Output offset biased the first fits
===================================

The first impulse response at code 11 gave a centre frequency 26 % low. The fit
of a pole pair has no constant term, and the output offset of about 120 nA under an
impulse response of a few hundred nA pulled it off; the same samples fitted with a
constant term gave -11 %. The impulse bench now runs the impulse up and down and
fits half their difference, which takes out the offset and the start-up residue.

The coefficient benches had the same kind of trouble from the leak of the opened
integrators: a plain slope over 64 periods reads a leak of 0.15 % a period as a
coefficient 5 % low. The step is now fitted as a leaky integrator, which gives the
coefficient and the leak apart (int1_leak_pct, int2_leak_pct). The second state
was first read with the opposite sign convention to the first, which showed as an
error near -100 %; both states are now read with the sign of the current that
enters at iout.

Both impulse benches now take a single run with the impulse up and fit the pole pair with
a constant term, because a second run turned over doubled the longest channel benches
and the whole CI run went past its time. The hold capacitors start at the zero state, so
the start-up residue that the difference once removed is small. On the waves of the
signoff run of commit 2a5e894 the single-run fit of impulse_c11 read -0.28 %, +2.29 %
and -1.99 % at tt, ss_cold and ff_hot, against -0.09 %, +2.49 % and -1.23 % from half
the difference of the two runs. The bench itself then read -0.28 % at tt (signoff sim on
commit e72aa30 with the change), in 293 s of user time.
