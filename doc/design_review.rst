Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again later from the plan and the specification
alone. Each finding below was worked through the plan's equations. The table
gives the failing case, its severity, what was done, and the run or test that
covers it now. Runs named ``signoff sim`` are schematic simulations at the
typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The resonator loop closes with positive feedback when both ladders are
       taken from the same memory of each integrator (poles 1.16 and 0.78 at
       code 31).
     - blocks every channel row
     - Integrator 2 is clocked opposite to integrator 1, and the feedback ladder
       sits on B2 while it tracks the held A2 (``int1``, ``int2`` in
       ``cells/integrator.spice``).
     - bench ``bandpass`` at code 31; ``make code0`` (``runs/code0_tt.txt``): after a
       kick at code 0 the ringing falls from 2.78 uA to 1.20 uA over 300 periods
       (envelope ratio 0.43), so the loop is bounded
   * - A current-driven input divider lacks the factor k, so the pass-band
       gain is 5.1 times too high.
     - blocks function and coefficient rows
     - A shunt leg from the input node to vxb. Its ratio also sets the input
       coefficient a: ten units against the one-unit ladder (see the note
       on the input coefficient).
     - benches ``coef_c31``, ``bandpass``
   * - Settling, noise and supply current do not close together (dynamic range
       56 to 58 dB at the fast corner).
     - blocks dynamic range
     - The hold capacitor is 20 pF and the memory amplifier a folded cascode
       with 2.6 pF of Miller capacitance, sized for settling. The sampled
       amplifier noise (about kT over the Miller capacitance) dominates over
       kT/Ch, so the estimate is far below the row; it is listed as missed.
     - benches ``noise``, ``coef_c*`` (settle_pct), ``idd``
   * - Calibration reads iout across 400 kohm against the 0.1 mS of the output
       copy, so one comparator decision resolves 0.7 to 1.1 uA.
     - blocks the trimmed offset row
     - iout enters an auto-zeroed transimpedance stage with Rcal as feedback
       (``xcal`` in the channel), and the comparator reads its output against
       vx.
     - bench ``loop`` (stage stability); ``make readout`` (``runs/readout_tt.txt``):
       with the stage auto-zeroed, 25 nA (half a trim step) gives 10 mV at the
       comparator and every decision of either sign is right
   * - The centre frequency depends on the estimator, and damping taken from a
       sampling A1 does not realise the equation.
     - blocks centre frequency and model agreement
     - Damping on B1's own node through a series unit and a ladder (k/2). The
       estimator is the pole-pair fit of ``scripts/impulse.tcl``.
     - tests of the pole fit in ``tests/run.tcl``; model rows not built yet
   * - An offset of 0.1 % a period at integrator 2 leaves 16 % of full scale at
       code 0 after a code-31 trim.
     - degrades margin
     - No change yet: the memories have no CDS (see the note on the CDS
       capacitor). The case holds even without mismatch: in ``make code0`` the
       untrimmed output at code 0 sits near -4.5 uA, 90 % of full scale.
     - ``runs/code0_tt.txt``; the model report is not built yet
   * - A leak of 0.05 % a period per integrator gives Q = 6.5 at code 0.
     - degrades margin
     - Transfers are made exact to first order: matched switch drops, a
       dual-pair amplifier, floating copies. The measured leak is in the
       ``coef_c*`` results.
     - benches ``coef_c0``, ``coef_c15``, ``coef_c31``
   * - A Vx range of 0.18 to 0.35 V needs a gate rail near 2 V.
     - cosmetic
     - Vx is 0.17 V at every corner, the gate rail tracks the nMOS threshold.
     - bench ``startup`` prints vg and vx
   * - Vx buffer offset enters integrator 2 through the dumped ladder legs at
       every code but 31.
     - degrades the code-0 offset
     - vxb is the reference of every memory amplifier and the vx port, so the
       memories, the dumps and the next stage share one potential.
     - ``cells/integrator.spice``, ``xschem/channel.sch``
   * - Nothing sets the code to 31 during calibration.
     - blocks the trimmed offset row
     - cal_en forces every code bit high in ``code_drive``.
     - not yet simulated (the calibration bench is not built)
   * - The feedback and damping ladders are never tested at a code other than
       31.
     - degrades centre frequency at other codes
     - An impulse response at code 11 with tst off, fitted for its pole pair and
       held to 5 % by the project's own row.
     - bench ``impulse_c11``, row ``centre_frequency_code11``
   * - The first calibration decision comes before the old filter state has
       decayed.
     - blocks the trimmed offset row
     - Rule for the calibration engine: wait 128 periods after cal_en rises
       before the first bit. The engine is not built yet.
     - none yet
