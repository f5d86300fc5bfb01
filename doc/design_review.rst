.. ===========================================================================
.. design_review.rst  --  plan review findings and their coverage
.. ===========================================================================

=============================
sourwood-sense design review
=============================

1. Findings
===========

The channel plan was reviewed before design by reviewers who had no part in
it. Each finding was worked by hand against the plan and the kit's model
files. The table gives the failing case, its severity, the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim range sized for 800 kOhm rather than the search target, so the
       search saturated at fast (gain error -4.3 to -5.7 %) and overshot at
       slow (+4.7 %).
     - serious
     - Rbase 540 kOhm with closed gates, top code 1.37 MOhm at nominal sheet.
       The half step grows to 2.24 % at slow.
     - Rows ``function`` and ``gain_error``; the trim bench prints ``code``
       and ``sat``.
   * - 2
     - 10 kOhm closed gates made the 01111 to 10000 carry 56 kOhm against a
       31 kOhm step (5.6 % residual).
     - serious
     - Closed gates of at most 2 kOhm at slow, every carry within a quarter
       step.
     - ``make trim-sweep`` (all 32 codes at each corner, recorded in
       ``doc/results/trim_sweep.txt``); row ``gain_error``.
   * - 3
     - A NAND latch after a PMOS StrongARM reads Q = Qb = 1 after reset, so
       every trial bit is kept and the code ends at 31.
     - serious
     - NOR set-reset latch, read half a period after firing.
     - Bench ``comparator`` (+1 mV and -1 mV at every corner).
   * - 4
     - X-Z follower with 2 pF at Z had about 25 degrees of margin.
     - serious
     - Margin from a wide M7's own gate-drain capacitance and a first stage
       of modest gain, no capacitor.
     - Row ``phase_margin_xz`` at every corner.
   * - 5
     - The X offset current dI was left out of the deviation budget, and only
       3.2 MOhm was budgeted.
     - serious
     - Both points budgeted at slow, Voff split as Vos_y 5 mV and Rf*dI
       3.5 mV.
     - Row ``deviation`` over 10 seeds at each corner; the trim bench prints
       ``offset_before_trim_mv``.
   * - 6
     - Riso + Ron of 15 kOhm moved the sensor-pin zero above the Y-X
       crossover (about 31 degrees).
     - moderate
     - Riso + Ron held as a value, gate node of M3 and M4 kept small.
     - Row ``phase_margin_yx`` at every corner.
   * - 7
     - The MSB trial at slow and the mux switch-over push the bulk-driven
       pair to about 0.35 V of forward bias.
     - moderate
     - Gate bias set for inputs of 0.1 to 0.7 V at every corner.
     - Row ``junction_bias`` over the whole trim run at every corner.
   * - 8
     - The search schedule was one period short of the logic it described.
     - moderate
     - 18-period schedule, the trim bench steps the sensor on ``done``.
     - Trim bench (steps on ``done``); row ``logic_bench``, whose bench
       expects ``done`` in period 17 of every search.
   * - 9
     - Noise and CPU budgets left out M3, M4 and their loads, and planted
       faults on mismatch rows.
     - moderate
     - Every noise source counted (about 155 uVrms), faults aimed at short
       benches.
     - Row ``noise`` at every corner; the CI run time in ``README.md``.

2. Second review
================

A second reading of the plan raised two more cases. Each was checked with the
shortest simulation that shows it. The table gives the result and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 10
     - With M3 and M4 as the Y-X output stage, the large matched gate node
       and the 10 pF sensor pin behind Riso leave two slow poles, so margin,
       pole shift and matching cannot be met together.
     - serious
     - Held for the plan: 22 degrees at tt in the block bench. Joining Rf on
       the mux side of Riso gave the same margin for the same Riso, and
       50 degrees needed Riso near 300 kOhm, so that fix was not taken. A
       small M8 on the first-stage output now drives Y into a diode M3, and
       M4 mirrors it to X under a cascode M16, which keeps the loop's gate
       node small while M3 and M4 stay large. The Y-X margin is 61 to
       65 degrees, the pole shift at most 2.21 % and the deviation over
       mismatch at most 10.9 mV.
     - Rows ``phase_margin_yx``, ``pole_shift`` and ``deviation``.
   * - 11
     - The loop bench named no sensor value, and the follower's margin is
       worse at 3.2 MOhm, where M7 carries less current.
     - moderate
     - Held, but smaller than estimated: before the load at Z was added,
       the X-Z margin at tt was 51.1 degrees at 800 kOhm and 49.9 degrees at
       3.2 MOhm. The loop bench runs both loops at both values, and every
       value is judged.
     - Rows ``phase_margin_xz`` and ``phase_margin_yx`` (loop bench).

3. Review of the landed channel and the revised plan
=============================================
.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The DC search left the trim inputs at the last trial, so the pole,
       loop and noise benches analysed one code high whenever the last bit
       was 0 (13 mV at slow).
     - serious
     - The search ends in the logic's final state (code, half inserted,
       sensor selected), prints it and the DC output, and stops unless
       ``|vout - 0.6|`` lies within 10 % of the excitation.
     - ``benches/dc_search.inc`` in every DC-trimmed bench.
   * - 13
     - A 2 pF sampler reset to vss left the sample 9 to 39 mV off after a
       5 us track phase.
     - serious
     - A follower pull-up from vdd to Z, its gate held one replica Vgs above
       Z on a 2 pF MIM, boosts exponentially while Z is low. It does not wait
       for o2.
     - Rows ``sampler_from_vss`` (2 mV) and ``sampler_from_last`` (0.2 mV);
       the sampler bench prints 3.2 MOhm, the dip and the forward bias.
   * - 14
     - The 750 kOhm load at Z that gave the X-Z loop its margin sat outside
       the VCII.
     - serious
     - The load is gone. The follower's own conductance above the corner of
       its gate is inside the cell and lifts the Z pole.
     - Rows ``phase_margin_xz`` and ``core_phase_margin_xz``.
   * - 15
     - The cascode M16 and the X-Z first stage were out of saturation.
     - serious
     - Partly fixed. M16 stays with M8's copy as its bias. The headroom bench
       measures every device, and the analysis of its unmet cases is in
       ``signoff/pending``.
     - Row ``saturation`` (pending); the X stack margins and r_x printed.
   * - 16
     - The idle comparator sat in its evaluate state (17 nA at tt, 231 nA
       at fast).
     - moderate
     - The kit gate now gives ``clk | ~cmp_en``, so the stopped comparator
       rests in reset, and the enable changes on the rising edge.
     - Rows ``comparator_firings``, ``comparator_firings_after_done`` and
       ``power``.
   * - 17
     - The vcii and bias_mirror schematics were sheets of labelled pins.
     - moderate
     - Both are wired xschem schematics, and their generator is retired.
     - LVS of the drawn core.
   * - 18
     - Loop gain was computed twice, and records disagreed.
     - minor
     - One Tian measurement (``sourwood.loop``) serves every loop bench, and
       the results tables are generated from ``values.csv`` by
       ``scripts/results_table.py``.
     - ``tests/test_results_table.py``.
   * - 19
     - A class-AB stage driven from o2 could not recover Z in 0.3 us, and a
       push-pull M15 would cut the margin.
     - serious
     - As case 13. The boost senses Z directly and is in place when the loop
       benches run.
     - Sampler rows; ``phase_margin_xz``.
   * - 20
     - M4 and M16 cannot both keep 50 mV above vdsat in 0.3 V at X.
     - serious
     - M16 is kept, because dropping it doubled the pole. Its margin and
       r_x are printed by the headroom bench.
     - Headroom bench.
   * - 21
     - A resistive r_y and r_z cannot track the pole within 5 %.
     - serious
     - The model adds L_y and L_z, fitted at 10 kHz, and a roll-off of alpha
       and beta, because the VCII alone shows a reactance at Y and Z and a
       lag of alpha and beta there.
     - Row ``model_pole`` (+0.26 % at tt, +0.20 % at slow, +0.45 % at fast
       in ``make model-bench``).
   * - 22
     - With the idle comparator held in reset, an enable that falls while
       clk is low passes a runt evaluate pulse, which can flip the latch as
       done rises.
     - moderate
     - The enable changes on the rising edge of clk, and a kit NAND2B gate
       forms gclk = clk OR NOT cmp_en.
     - Rows ``comparator_firings`` (5 during the search) and
       ``comparator_firings_after_done`` (none) from the transistor
       transient. Row ``logic_bench`` checks on the RTL that the enable
       changes only while clk is high and that the comparator fires 5
       times per search.
   * - 23
     - Benches depended on more search state than the code.
     - moderate
     - As case 12.
     - ``benches/dc_search.inc``.
   * - 24
     - The power allowance mixed two bases.
     - moderate
     - The power bench counts every source but the excitation.
     - Row ``power``.
   * - 25
     - The core-alone loop bench did not match the channel.
     - moderate
     - ``core_loop`` loads Z with 2 pF and about 800 kOhm of rhigh to a
       vcm-held Y, with X held at 0.30 and 0.525 V.
     - Row ``core_phase_margin_xz``.
   * - 26
     - The forward-bias window left out the sampler dip.
     - moderate
     - The sampler bench prints the forward bias and its time above 0.3 V,
       and the headroom bench runs with Z near 0.11 V.
     - Sampler and headroom benches; row ``junction_bias``.
   * - 27
     - The sampler error was outside the accuracy budget.
     - moderate
     - The sampler rows hold it to 2 mV at 800 kOhm. The ADC must not sample
       during a trim search.
     - Sampler rows.
   * - 28
     - The extracted core has no n-well capacitance.
     - minor
     - ``make wells`` runs the loop bench once with the zero-bias well
       estimate of ``scripts/well_cap.py`` at each bulk-driven input.
     - ``doc/results/wells.txt``.
   * - 29
     - Pole shift 3.08 % at typical devices, 1.32 V and 85 C, which no
       locked corner covered.
     - serious
     - X-Z tail doubled to 100 nA, its pair and mirror widened to keep their
       levels.
     - Row ``pole_shift_hot``; fault ``vcii_tail_length``.
