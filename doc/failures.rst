.. ===========================================================================
.. failures.rst  --  design failures met, with cause and fix
.. ===========================================================================

=========================
sourwood-sense failures
=========================

1. Circuits
===========

Each failure below was met in simulation while the first cut was built. The
table gives the symptom, the cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - Z sat 160 mV off X at fast with a 360u/0.13u M7.
     - The wide M7 needs only 0.02 to 0.05 V of Vgs at fast, which pushed the
       first-stage mirror output into triode.
     - M7 is 16u/20u at the mirror's current density. The margin from M7's
       own gate-drain capacitance was given up, see row 1.3 below.
   * - First-stage outputs pinned near 0.03 to 0.06 V at fast.
     - lv NMOS mirrors of 2u/4u ran at 0.086 V of Vgs at fast.
     - Long mirrors of 1u/10u (0.144 V at fast).
   * - Both VCII loops miss 50 degrees of phase margin (channel at tt: Y-X
       20 degrees, X-Z 25 degrees).
     - Each loop has two high-impedance poles below crossover: the gate of
       the large matched M3 and M4 (or M7) against the 10 pF sensor pin
       behind Riso (or against Z with 2 pF).
     - Open. Moving Rf to the mux side of Riso gave the same margin for the
       same Riso, and 50 degrees needed Riso near 300 kOhm, which breaks the
       pole shift. The row stays in ``signoff/pending``.

2. Benches and tools
====================

The failures below were in benches, scripts and the logic build. None of them
changed a limit.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The DC trim search stopped at code 31 with vout fixed at 0.336 V.
     - The supply source had only a PWL ramp, whose value at time zero (0 V)
       is used by ``op``.
     - The supply source has a DC value as well as its ramp.
   * - Vectors computed in a control block vanished after the next analysis.
     - ngspice creates them in the current plot, and each analysis makes a
       new one.
     - Results are carried in ``set`` variables or in vectors made before
       the first analysis.
   * - ``let`` refused ``v(xdut.xcore.xvcii.t1)``.
     - A dotted name is read as plot and vector.
     - Dotted node names are quoted in expressions.
   * - ``let code = 16*(b4 > level)`` gave "ambiguous output redirect".
     - ``>`` is an output redirect in the control language.
     - The operator ``gt`` is used.
   * - The loop post refused the X-Z loop ("never crosses 1").
     - Inside the outer integrator loop, the X-Z loop gain starts below unity
       and crosses it twice.
     - Every falling unity crossing is judged, and the margin is taken in
       the range -180 to 180 degrees.
   * - vlnggen wrote a hidden ``.so`` for ``trim_search.sv``.
     - vlnggen names its output only for sources ending in ``.v``.
     - The build copies the source to ``build/logic/trim_search.v``.
   * - A failed Verilator build still exited 0.
     - vlnggen does not pass on Verilator's status.
     - The build deletes the object first and checks that it exists after.
   * - Verilator stopped on BADVLTPRAGMA.
     - A comment began with the word Verilator, which is read as a pragma.
     - The comment was reworded.
   * - sel_ref read 0 until the first clock edge under d_cosim.
     - Verilator starts every register at 0 and applies an asynchronous reset
       only on an edge.
     - The select is stored inverted, so that every register resets to 0.
   * - "output scheduled with impossible delay" at the first input event.
     - d_cosim's default delay of 1 ns.
     - ``delay=100n`` on the d_cosim model.
   * - Two d_cosim instances in one run crashed ngspice.
     - A limit of d_cosim in ngspice 45.
     - One instance per run.
   * - A missing shared object left every logic output at 0 with exit 0.
     - d_cosim only prints a message.
     - The trim bench measures the rise of ``done``, so that the run fails.
   * - wrdata wrote one row for a vector named ``c``.
     - ``c`` is ngspice's speed-of-light constant.
     - The probe vectors are named ``va vb vc vd``.
