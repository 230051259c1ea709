foysm-biquad datasheet
======================

foysm-biquad is one programmable band-pass channel for a hearing-aid filter bank on
SKY130. It is a second-order switched-MOSFET (SM) filter: its states are currents held in
switched current mirrors, and its coefficients come from MOSFET-only R-2R current dividers,
so the centre frequency is 250 Hz x (code + 1), linear in a 5-bit code, at Q = 2. Signals
are currents of up to 5 uA peak in and out at unity pass-band gain, clocked at 256 kHz. At
power-up a successive-approximation engine trims the output offset with a 5-bit current DAC.

The IP is delivered as hand-written SPICE blocks with an xschem top, a drawn and extracted
core (integrator 2 with its feedback divider), a synthesisable calibration engine, and a
real-number SystemVerilog model whose parameters come from block simulations.

Block diagram
-------------

::

                code[4:0] ──> code_drive (31 while cal_en) ──> four R-2R dividers
   iin ─┬─[shunt, 10 units]──> vx
        └─[input divider]──────────> A1 (phase 1) <───────────────────────────┐
                                      │  ^     └─ output copy ──> io ─┬─> iout  │
                            B1 (ph. 2)<┘  │          trim DAC ───────┘        │
                            damping divider on B1                             │
              A1 held ─[forward divider]─> A2 (phase 2)                       │
                                            │  ^                              │
                                  B2 (ph. 1)<┘  └─ B2 ─[feedback divider]──────┘
   bias: constant-gm reference, vg rail, vx divider, 2 uA sinks; vx buffer
   calibration: io into an auto-zeroed transimpedance stage (400 kohm) and a StrongARM
   comparator, read by cal_engine

Each integrator is a second-generation memory pair: the devices of A and B sit on one
summing node, which one transconductor holds at vx in both phases. The transconductor's
output is the hold capacitor (40 pF) of the memory that samples, and a source follower
drives that device's terminal from it, so the follower lies inside the sampling loop. The
memory that holds delivers its own current into the node where the other samples it, so
the transconductor's offset and the charge that its switches leave cancel in every period.
The two integrators close the loop

::

   s1(n+1) = s1(n) / (1 + alpha/Q) + alpha (a x(n) + s2(n))
   s2(n+1) = s2(n) - alpha s1(n+1)

with alpha = k (code + 1)/32, k = 0.191 (ladder unit 1.25/10.45 against a memory device of
six 1.25/12 fingers) and a = 0.468.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.4 to 1.8 V
   * - iin
     - in
     - signal current, 5 uA peak full scale, sampled in phase 1
   * - iout
     - out
     - band-pass current, valid at the end of phase 2, into a virtual ground at vx
   * - vx
     - out
     - buffered bias voltage (about 0.17 V) for the next stage's virtual ground
   * - phi1, phi2, phi1e
     - in
     - non-overlapping 256 kHz phases, and a copy of phi1 that falls 30 ns earlier
   * - code[4:0]
     - in
     - centre frequency 250 Hz x (code + 1)
   * - trim[4:0]
     - in
     - offset trim, offset binary, 50 nA a step, 16 is zero
   * - cal_en
     - in
     - powers the calibration stage, routes iout into it, holds iin at vx, forces code 31
   * - comp_clk, comp_out
     - in, out
     - comparator strobe and decision
   * - tst
     - in
     - sends the resonator feedback and damping dividers to vx (coefficient test)

The calibration engine ``cal_engine`` (``rtl/cal_engine.sv``) drives trim, cal_en,
comp_clk and the channel's code. Its ports are listed in the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.6 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.4 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.8 V
     - 70 C
     - low

Clock 256 kHz. Supply current at tt with calibration idle: 156.1 uA. Area of the drawn
core: 80,836 um2. The crossings of the ranges (ss at 1.8 V and 0 C, ff at 1.4 V and 70 C,
passives against the transistors) were run once outside CI on an earlier design
(``runs/crossings.txt``).

Calibration
-----------

After reset, or on a start pulse, the engine raises cal_en and sets trim to 16. The input
is held at vx and the code forced to 31. After 128 periods it tests the five trim bits from
the top, 65 periods a bit, and keeps a bit when the comparator finds that the output still
sinks current. A search takes 453 periods (1.77 ms). The residual lies within one DAC step
below zero, plus the comparator offset referred to the output (10 mV across 400 kohm is
25 nA).

The calibration was run once on transistors at tt, with the engine in Icarus through
ngspice's d_cosim driving the whole channel with the extracted core from power-up
(``make cal-run``, record ``runs/cal_run_tt.txt``, design of commit d923df0). The engine
kept bit 4 and cleared the others, so it found trim 16. The transimpedance stage read
+11.3 mV at trim 16 and -3.3 mV at trim 17, and the output offset at code 31 after the
search was -23.3 nA (-0.47 % of full scale), the same as before trim. The run took 1463 s
of user time.

Results
-------

The tables and curves of this section, and the calibration run above, were made on the
first-generation memory pair, which the second-generation pair has replaced; they describe
that design and not the present one. The figures of the present design, with the runs that
made them, are in the results table of the README and in ``signoff/pending``.

The figures below come from the ``signoff run signoff/biquad.toml`` inside ``.ci/run`` on a
clean clone of commit e41d578 (the agreement row from the same run on commit fca8c65, which
put that bench back on the full block extraction) over the three corners, with the drawn core extracted in every channel bench and the
other blocks from their schematics (source: extracted layout and schematic together).
Core figures come from ``signoff run signoff/core.toml`` on the extracted core alone in
the same CI run. Model figures come from the model with parameters from block runs at the
same corner (source: model). The dynamic range is an estimate from .noise with sampled
kT/C folding. Missed rows stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Pass-band gain at 8 kHz, code 31 (bandpass)
     - -1 to +1 dB
     - +0.02 dB
     - -1.56 dB
     - +0.78 dB
     - missed at ss_cold
   * - Gain at 2 kHz, code 31 (bandpass)
     - -20 to -15 dB
     - -18.03 dB
     - -18.16 dB
     - -17.82 dB
     - met
   * - THD, 8 kHz at 70 % of full scale, code 31 (thd)
     - at most -46 dB
     - -52.3 dB
     - -35.6 dB
     - -54.7 dB
     - missed at ss_cold
   * - Supply ripple at the output, 50 mVpp at 10 kHz (psr)
     - at most -40 dBFS
     - -67.6 dBFS
     - -58.3 dBFS
     - -68.5 dBFS
     - met
   * - Supply current, calibration idle (idd)
     - at most 160 uA
     - 156.1 uA
     -
     -
     - met
   * - Dynamic range, estimate (noise)
     - at least 60 dB
     - 39.3 dB
     - 38.4 dB
     - 40.6 dB
     - missed
   * - Integrator 1 coefficient, codes 0 / 15 / 31 (coef_c0, coef_c15, coef_c31)
     - within 3 %
     - -1.05 / -0.53 / -0.41 %
     - -3.53 / -0.24 / +0.43 %
     - -1.52 / -1.05 / -1.04 %
     - missed at code 0 at ss_cold
   * - Integrator 2 coefficient, codes 0 / 15 / 31 (same benches)
     - within 3 %
     - -11.1 / +0.14 / +0.20 %
     - -7.3 / +1.77 / +1.53 %
     - -17.1 / -2.02 / -1.90 %
     - missed at code 0
   * - Centre frequency at code 11, transistors (impulse_c11, project row)
     - within 5 %
     - -0.28 %
     - +2.29 %
     - -1.99 %
     - met
   * - Centre frequency at all 32 codes (model)
     - within 5 %
     - +6.8 % at code 0, -0.3 to +2.1 % at codes 1 to 31
     - +80.7 % at code 0, codes 0 to 5 missed
     - no value, growing pole pair at the low codes
     - missed
   * - Model against a 128-period transistor impulse response, code 31 (agreement)
     - within 2 %
     - +0.09 %
     - +0.40 %
     - -0.30 %
     - met
   * - Phase margin, every amplifier loop (loop)
     - at least 60 deg
     - 78.3 deg
     - 78.9 deg
     - 75.1 deg
     - met
   * - Gain margin, every amplifier loop (loop)
     - at least 10 dB
     - 11.6 dB
     - 15.7 dB
     - 14.2 dB
     - met
   * - Reference start-up (startup)
     - at most 100 us
     - 5.95 us
     - 6.95 us
     - 5.05 us
     - met
   * - Divider ratio at codes 0, 11, 15, 31 (ladder, project rows)
     - within 1 %
     - -0.20 % worst
     - -0.26 % worst
     - -0.16 % worst
     - met
   * - Core leak a period (transfer, core alone, extracted)
     - within 0.02 %
     - +0.17 %
     - +0.51 %
     - -0.20 %
     - missed
   * - Core offset a period (transfer, core alone, extracted)
     - within 0.6 nA
     - +1.95 nA
     - +0.87 nA
     - +1.84 nA
     - missed
   * - Output offset after calibration, 20 seeds, comparator offset included (cal)
     - within 2 %
     - -0.99 to +0.18 %
     - -1.07 to +0.17 %
     - -1.18 to +0.16 %
     - met
   * - Output offset before calibration, 20 seeds (cal, reported)
     -
     - -9.9 to +8.9 %
     - -12.7 to +11.1 %
     - -6.8 to +6.4 %
     - reported
   * - Core DRC and LVS (core.toml)
     - clean, match
     - clean, match
     -
     -
     - met
   * - Calibration logic: failed checks, unknown outputs after reset (logic)
     - 0, 0
     - 0, 0
     -
     -
     - met
   * - Calibration logic through the stock flow: violations, worst setup and hold slack
       at ss_100C_1v40 and ff_n40C_1v95 with a 5 % derate (flow)
     - 0, at least 0 ns
     - 0, 3703.7 ns, 0.106 ns
     -
     -
     - met

Rows under mismatch, at tt, on the same run:

.. list-table::
   :header-rows: 1

   * - Row (bench, samples)
     - Limit
     - Range over the samples
     - Status
   * - Offset a period of the memory pair (transfer, 10, extracted core)
     - within 0.6 nA
     - -6.0 to +7.4 nA
     - missed
   * - Leak a period of the memory pair (transfer, 10, extracted core)
     - within 0.02 %
     - -3.23 to +1.94 %
     - missed
   * - Divider ratio at codes 0 and 31 (ladder, 20)
     - within 2 %
     - -0.57 to +0.50 %
     - met
   * - Comparator offset (comparator_offset, 20)
     - within 10 mV
     - -2.0 to +6.5 mV
     - met
   * - Trim DAC steps (dac_steps, 20)
     - 25 to 75 nA
     - 45.8 to 56.6 nA
     - met

Curves
------

.. figure:: model_response.png

   Gain of the model at codes 0, 3, 7, 15 and 31 at tt, from its impulse responses in the
   model bench (source: model, parameters from block runs on the extracted core).

.. figure:: model_f0_error.png

   Centre frequency error of the model at every code and corner (model bench). At ff_hot
   the bench gives no values, because the pole pair grows at the low codes.

.. figure:: thd_spectrum.png

   Output spectrum of the thd bench at tt, 128 periods after 160, in dB of full scale
   (source: extracted core in the channel).

.. figure:: cal_offset.png

   Output offset before and after calibration for each of the 20 seeds at every corner, from
   the cal bench (source: model, with each seed's parameters from short block runs on the
   extracted core).

.. figure:: core_layout.png

   The drawn core, integrator 2 with its feedback divider (``layout/core.tcl``).

The plots are made by ``make datasheet`` (``scripts/datasheet.tcl``, gnuplot) from the
folders of the last whole run of ``signoff/biquad.toml``.
