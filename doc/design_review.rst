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
     - cal_en forces every code bit high in ``code_drive``, and the calibration
       engine gives the channel code 31 while cal_en is high and the user's code
       after it.
     - bench ``logic`` (code checked in every case, on the model); the transistor
       calibration run is not built yet
   * - The feedback and damping ladders are never tested at a code other than
       31.
     - degrades centre frequency at other codes
     - An impulse response at code 11 with tst off, fitted for its pole pair and
       held to 5 % by the project's own row.
     - bench ``impulse_c11``, row ``centre_frequency_code11``
   * - The first calibration decision comes before the old filter state has
       decayed.
     - blocks the trimmed offset row
     - The calibration engine waits 128 periods after cal_en rises, then gives
       each bit 64 periods to settle and one for the strobe.
     - bench ``logic`` (first strobe 192 periods after cal_en rises, full-scale old
       state of either sign, on the model)

Review of the first landing
---------------------------

The landed channel and the revision of the plan were reviewed again against the
specification's SM integrator. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The memories carry no correlated double sampling of the amplifier offset; each
       memory's sampling and hold pairs add their own offsets, 202 uV between the
       sampling virtual grounds of A2 and B2 at code 0.
     - degrades the code-0 offset, blocks the coefficient rows
     - One sampling and one hold amplifier serve both memories of an integrator (cell
       ``pair``), so each offset enters the two transfers of the A-B loop with opposite
       signs and cancels every period. See the note on the memory pair.
     - bench ``transfer`` (offset a period and virtual-ground difference of the core),
       coefficient benches (``int1_offset_na``, ``int2_offset_na``, ``int*_vground_uv``)
   * - The second state of the coefficient benches was read without its sign, which
       folded every run where it crossed zero.
     - blocks the coefficient rows (measurement)
     - The copy current takes the sign of the device's vds. See the note on the copy
       current.
     - coefficient benches
   * - A feedback factor of 0.45 and folded-cascode sinks that give over half of the
       noise put the sampled noise at 15 nA a memory against 1.0 nA.
     - blocks the dynamic range row
     - Three attempts with their figures are in the note on the dynamic range attempts.
       The best, 39.7 dB, stays in ``signoff/pending``.
     - bench ``noise`` (feedback factor, sampled noise and largest contributors of each
       memory)
   * - CDS adds a second noise sample of its own (finding 10 of the plan's review).
     - blocks the dynamic range row
     - No CDS capacitor is used; the pair cancels offset and low-frequency noise without
       a second sample.
     - bench ``noise``
   * - Ch of at least 40 pF (finding 11).
     - blocks the dynamic range row
     - Not met: with 40 pF the output pole of the sampling amplifier fell to its crossing,
       and kT/Ch is not the dominant noise. Ch is 20 pF.
     - note on the dynamic range attempts, bench ``loop``
   * - The offset a period comes from the virtual-ground difference, 134 nA per mV
       (finding 12).
     - degrades the code-0 offset
     - Printed by the core's transfer bench: -0.55 nA a period and 4 uV at tt on the
       schematic; 0.47 nA at tt, 2.27 nA at ss_cold and 3.28 nA at ff_hot on the
       extracted core, which misses the budget at the extremes.
     - bench ``transfer`` in ``signoff/core.toml`` and ``signoff/biquad.toml``
   * - Settling of 0.05 % a transfer leaks 0.1 % a period (finding 13).
     - degrades the centre frequency at code 0
     - The leak a period is printed. The extracted core leaked 0.4 to 0.8 % until the
       switched input of the hold amplifier was drawn short (52 fF to 6.7 fF of wiring),
       and then 0.066 % at tt. With vx taken through a low-pass (finding below) it leaks
       0.51 % at tt, 0.84 % at ss_cold and 0.27 % at ff_hot (extracted, commit e9ced15):
       the earlier figure was a growth from the vg rail cancelling this leak. Not met.
     - bench ``transfer``, coefficient benches (``int*_leak_pct``)
   * - The noise and loop benches fixed vg at 1.2 V and vx at 0.169 V.
     - degrades every corner figure of those benches
     - Both take vg and vx from the bias cell and the vx buffer.
     - benches ``noise``, ``loop`` (they print ``vg_v`` and ``vx_v``)
   * - The class-AB bias stacks of the amplifiers collapse at 1.4 V and 0 C.
     - blocks the slow-corner function rows
     - Class-A outputs in every amplifier. See the note on the class-A output.
     - bench ``loop`` at every corner, ``runs/crossings.txt``
   * - The sampling amplifier sources the memory current when the state reverses it, and
       its 12 uA class-A source clipped the 8 kHz tone at 70 % of full scale and held an
       overloaded memory at the top of its range (the extracted core in the channel read
       -36.3 dB at tt).
     - blocks the THD and slow-corner gain rows and the extracted core in the channel
     - The source of the sampling amplifier is 24 uA. THD went from -44.5 to -51.5 dB at
       tt and from -24.7 to -36.0 dB at ss_cold (corner run with the core's schematic
       before, corner run of commit e9ced15 with the extracted core after), and the
       channel runs on the extracted core at every corner. The supply current rose to
       168.5 uA. The hold amplifier of each pair now takes its bias branches from the
       sampling amplifier, which brought it to 156.0 uA at tt (signoff run of commit
       4e6975c, extracted core). See the notes on the source current and on the extracted
       core in the channel.
     - benches ``thd``, ``bandpass``, ``idd``
   * - vx is made from a divider gated by vg, and vg is kicked by the memory and ladder
       gates at every phase edge in proportion to the states, so vx differed between a
       memory's sampling and its copy's delivery. With the loop opened the integrators grew
       by up to 3.6 % a period and integrated up to 1300 nA a period at code 0.
     - blocks the coefficient rows
     - The vx divider is gated through 1 Mohm and 20 pF. Integrator 1 now meets its rows
       at codes 15 and 31 at every corner; the rows of integrator 2 and integrator 1 at
       code 0 at ss_cold stay open. See the note on the coefficient rows.
     - benches ``coef_c0``, ``coef_c15``, ``coef_c31``
   * - The positive input of the hold amplifier is switched between the two hold
       capacitors, and its gate charge, taken at the other memory's level, is shared with
       the capacitor that it starts to follow. The states of A and B lie on opposite sides
       of vx, so every held voltage moves towards vx by a fraction of the state, 0.6 to
       0.7 % a period.
     - blocks the leak rows, lowers the gain at ss_cold
     - The hold input pair sits in an n-well of its own tied to the tail, and the first
       stage of the hold amplifier was rebalanced for the lower tail. The core leaks
       0.16 % at tt, 0.49 % at ss_cold and -0.21 % at ff_hot (extracted, transfer bench
       with gear, commit 03716ea), against 0.50, 0.87 and 0.29 % before. Not met; see the
       note on the leak of the memory pair.
     - bench ``transfer``
   * - The memory device (one finger of 5.6/10 in the schematic, two of 2.8/10 in the
       layout) and the ladder unit (1.25/10.3) lie in different bins of the kit's model,
       whose corner values differ, so k moved by up to 4 % between schematic, layout and
       corners, and the coefficient bench read integrator 2 through a replica of the wrong
       bin.
     - blocks the coefficient rows of integrator 2 and the centre frequency at code 11
     - The memory devices and every copy are five fingers of 1.25/10, the ladder units
       1.25/10.45, and every replica in the benches follows. See the note on the memory
       devices in the ladder unit's model bin.
     - benches ``coef_c*``, ``impulse_c11``, ``model``, ``agreement``
   * - The transfer bench integrated with the trapezoidal rule, which rings from step to
       step on the memory nodes and moved the offset a period by up to 2 nA.
     - hid a miss of the core offset row at tt
     - The bench integrates with gear, which agrees with itself between 20 and 10 ns.
     - bench ``transfer``
   * - The holding device loads the summing node with about gms, so the feedback factor
       of a sampling memory is at most 0.5 (finding 14).
     - blocks the dynamic range row
     - The noise bench rebuilds each memory with the holding memory of its pair on the same
       node and prints its feedback factor: 0.42 to 0.53 at tt. Each memory samples 3.5 to
       4.3 nA against the line of 1.0 nA, and the estimate is 48.6 to 49.6 dB over the
       three corners (signoff run of commit b6fd096, schematic). The sinks of the folded
       cascode give the largest shares. Not met.
     - bench ``noise``
   * - The follower's white noise is stored at the end of the sample and is present again in
       delivery, so it counts twice (finding 15).
     - blocks the supply current or dynamic range row
     - The follower is a flipped follower of 4 uA with a plain follower beside it, about
       10 uA a memory, in the supply sum. The noise bench does not yet count its noise twice.
     - bench ``noise``, ``idd`` (155.4 uA at tt, signoff run of commit b6fd096)
   * - A single-stage transconductor of gain 300 lets the pair grow by 1.3 % a period, and a
       unity buffer leaves no room for cascodes (finding 16).
     - blocks the function and low-code centre frequency rows
     - The follower shifts the level by about 0.5 V, and both cascodes of the transconductor
       are regulated. The loop bench prints the lowest gain of each sampling loop over the
       held range: 92.3 dB at ff_hot, at least 106 dB at ss_cold (signoff run of commit
       b6fd096), above the project row of 86 dB. See the note on the transconductor's gain.
     - bench ``loop`` (row ``transconductor_gain``), ``transfer``
   * - The first-generation settling line does not fit a pair whose memories start from
       their own value (finding 17).
     - degrades the dynamic range
     - The transfer bench prints the gain of the a-to-b and b-to-a transfers and the leak a
       period. The leak is set by the state-dependent charge that the transconductor's
       output carries and by how far each sample settles; see the notes on the leak of the
       second-generation pair and on the output's coupling to the hold nodes.
     - bench ``transfer`` (both configurations), ``transfer_int1``
   * - The hold nodes start near 0 V, so every device starts near its clipping current, and
       a search that starts too early decides on the ringing (finding 18).
     - blocks the calibration run; a recovery row on the state would fail
     - The engine's zero output holds every hold node on the transconductor and every
       terminal on its node for two periods after reset and at every start, which sets
       each memory to its zero state; the 128-period wait is kept. Recovery is stated on
       the summing nodes. After a +2 then -2 times full-scale overload the nodes are back
       within 1 mV in 2 periods at code 0 and 38 at code 31 at ss_cold, where the loops'
       settling of the large ringing states is slow (signoff run of commit b6fd096). Not met.
     - bench ``recovery`` at ss_cold, ``startup_channel``, bench ``logic``
   * - Gain and recovery were stated over twice full scale, which a held range of 1.6 times
       full scale does not have (finding 19).
     - blocks a row
     - The gain row runs over the held range up to the clipping current, taken with the
       device's terminal 20 mV above ground (13.7 uA at ss_cold); recovery starts from the
       clipped states that the overload leaves.
     - bench ``loop``, ``recovery``
   * - A class-A follower at the least-noise current cuts off at full scale at A1, whose
       terminal carries 2.2 times the device current (finding 20).
     - blocks the THD and supply rows
     - The follower sinks through a flipped follower whose sink sees no fixed current, and
       sources through a plain follower beside it, both with their body on the terminal in
       an isolated well. At ss_cold it sinks 130 uA with its terminal at 20 mV and sources
       47.5 uA at the saturation edge of the device, against 45.2 uA needed (block runs of
       the follower while it was designed). The thd bench prints each memory's peak held
       current against its clipping current at 70 % and at full scale.
     - bench ``thd``, ``idd``
   * - The trim found at code 31 leaves at code 0 about 160 times the offset a period of
       integrator 2 (finding 21).
     - degrades the trimmed offset at code 0
     - The offset a period of the extracted core alone is +0.06 nA at tt, -0.18 nA at ff_hot
       and +0.03 nA at ss_cold (transfer bench of signoff/core.toml on the working tree after
       commit b6fd096, with the hold nodes and output routed apart). The offset at codes 0 and
       15 after trim is not printed yet.
     - bench ``transfer``
