Ladder unit short of its conductance ratio
==========================================

The fixed factor k of every coefficient is the conductance of a ladder unit over that of
the memory device, designed as the w/l ratio 0.1087/0.56 = 0.194 (unit 1.12/10.3, memory
device 5.6/10). The core's transfer bench reads the state of integrator 2 through the
feedback ladder at code 31, and with a known input of 93 nA a period it read 81.9 nA,
so k was 0.171, 12 % short (tt, schematic). The narrow unit conducts less than its
w/l share. Every coefficient lost the same 12 %, and the loop product about 24 %, which
is the loss behind the centre frequency at code 11 of the first landing (-10.6 %).

The units are 1.25/10.3 now. At 1.27 the same bench read k 1.7 % high, and the impulse
response at code 11 gave +4.7 % with Q 2.22, against -9.3 % with Q 2.38 at 1.12 (bench
``impulse_c11``, tt, schematic, ``signoff sim signoff/biquad.toml impulse_c11 --corner tt``).
The ladder ratio itself, out over top, is within 0.25 % of (code + 1)/32 at every code
(bench ``ladder``), so the divider was never the cause.
