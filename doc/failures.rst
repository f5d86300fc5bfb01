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
   * - Both VCII loops missed 50 degrees of phase margin in the first cut
       (channel at tt: Y-X 20 degrees, X-Z 25 degrees).
     - Each loop had two high-impedance poles below crossover: the gate of
       the large matched M3 and M4 (or M7) against the 10 pF sensor pin
       behind Riso (or against Z with 2 pF).
     - Moving Rf to the mux side of Riso gave the same margin for the same
       Riso, and 50 degrees needed Riso near 300 kOhm, which breaks the pole
       shift. The Y-X loop was rebuilt as below.

   * - The first comparator (12u/4u pair, 2u/0.5u latch) had an offset of
       about 3.5 mV sigma over 10 seeds at tt.
     - Small input pair and latch devices.
     - A 96u/1u pair in weak inversion and an 8u/1u and 8u/2u latch, 0.64 mV
       sigma.
   * - Minimum-length tail and reset devices leaked 30 to 70 nA at fast.
     - Short-channel off current at 85 C.
     - Longer tail (2u/2u) and reset (0.5u/0.5u) devices.
   * - A 10u/40u trim gate met 2 kOhm at 0.6 V but reached 3.3 kOhm near
       0.55 V at slow.
     - The first sweep missed the worst point between its samples.
     - 20u/80u gates, checked over 0.1 to 0.65 V in fine steps.
   * - In the channel the trim search kept the LSB with Z 5 mV below vcmp,
       and the code ended one step high (gain error +3.2 % at tt).
     - The StrongARM's kickback moved Z by about 100 mV at firing, while
       vcmp, fed through 1 kOhm, recovered at once.
     - Both comparator inputs sit behind 1 MOhm with 2.8 pF, so the kickback
       is common mode. The gain error at tt is now +0.35 %.
   * - The follower's bulk junction reached 387 mV of forward bias at slow.
     - The same kickback pulled Z to -19 mV at the MSB firing.
     - The input isolation above, 269 mV at slow.
   * - The Y-X loop could not cross over with a small gate node while M3 and
       M4 were large enough to match.
     - The output device of the loop was the matched device.
     - A small M8 drives Y into a diode M3, and M4 mirrors it under a cascode
       M16. Without M16, beta was 1.096 because M4's drain sat at X.
   * - A wide, short M7 for pole splitting by its own gate-drain
       capacitance left its gate at 0 to 40 mV, and alpha fell to 0.3 to 0.5.
     - With the X-Z pair's gates at vss, the first-stage output has a window
       of about 0.1 to 0.145 V at fast.
     - The follower takes its margin from the dominant pole at M7's gate
       (32u/20u). See the open row below.
   * - X-Z margin 49.3 degrees at fast and pole shift 3.78 % at tt, with the
       small Y driver and the cascoded X mirror.
     - The second pole at Z sat near the crossover, because Z sees only Rf
       and the output resistance of M7 and M15. A larger M7 gate lowered the
       crossover but raised the pole shift, and more M15 current lifted the
       crossover with the pole.
     - 750 kOhm of rhigh from Z to vcm lifts the Z pole, and M7 is 20u/12.5u.
       Worst figures are 56.2 degrees at slow and 2.21 % at tt.
   * - The idle comparator drew 17 nA at tt and 232 nA at fast, against
       0.66 nA and 25 nA in reset.
     - The kit AND gate held the gated clock low while cmp_en was low, so
       the stopped comparator sat in evaluate.
     - A kit NAND2B gate forms gclk = clk OR NOT cmp_en, and the logic
       changes cmp_en on the rising edge, while clk is high, so no runt
       evaluate pulse reaches the comparator. The trim bench counts five
       firings and none after done at every corner.
   * - Comparator offset over 10 mismatch samples of 2.03 mV at tt and
       2.63 mV at fast (3 sigma about the mean), against the 2 mV budget.
     - Stepping the threshold of each device by 1 mV at fast showed the
       0.25 um2 reset devices at the pair drains (7.8 mV sigma, leaking at
       85 C) reaching the input at 0.34 mV sigma each, the regenerative
       pairs at 0.18 and 0.16 mV, and the input pair at 0.22 mV plus
       0.17 mV from the kit's 2 nm length spread.
     - Reset devices 2u/2u, regenerative pairs 16u/2u and 16u/4u, input
       pair 192u/1u. The offset is now 1.35, 1.15 and 1.63 mV at tt, slow
       and fast, and the trim search still ends at code 11 at tt.
   * - Deviation 13.26 mV at fast sample 8.
     - The mismatch of the 10 um2 loads M11 and M12, and the gds of M12 as X
       moves with R1, reach Y through Rf.
     - M11 and M12 are 5u/8u. The worst of 60 values is 10.92 mV.

   * - A 2 pF ADC sampler reset to vss left the sample 9.6 mV off at 800 kOhm
       and 32.7 mV off at 3.2 MOhm after a 5 us track phase (tt).
     - Z fell to 0.04 V, o2 slewed down at the first stage's 50 nA and back,
       and Z overshot. Z sits in the filter's feedback path, so X moved too.
     - A follower pull-up MF from vdd to Z with its gate vg held on a 2 pF
       MIM one replica Vgs (MR) above Z. A fast dip raises MF's Vgs by the
       dip, so its current grows exponentially until Z is back. Worst error
       1.03 mV from vss and 0.1 mV from the last sample (schematic).
   * - A capacitor from Z to the gate of M15, biased by its own diode, did
       not recover Z (17.7 mV at tt).
     - The diode recharged the gate during the dip, and the gate overshot
       as Z came back, which cut M15 off.
     - Replaced by the held follower above.
   * - With the follower at 0.5 uA and 1 um long devices, the X-Z loop
       crossed over at 18 to 27 kHz with 13 to 43 degrees and the pole moved
       to 19.5 kHz.
     - MF's transconductance shunted Z above the corner of vg, so the
       second stage had a gain near 1 at the filter pole. DIBL between MR
       (vds = vgs) and MF (vds near vdd) made MF carry 220 times MR's current
       at L = 1 um.
     - MF and MR at L = 4 um, and M7 cut from 20u/12.5u to 16u/6u, so o2 is a
       faster node. The X-Z margin is 76 to 78 degrees and the pole
       10.5 to 12.5 kHz (schematic).
   * - Dropping the cascode M16 doubled the pole to 21 kHz and gave a pole
       shift of 5.5 %.
     - M4's drain at X left beta far from 1.
     - M16 stays. Its margin stays below the 25 mV aimed at (see the
       saturation row in ``signoff/pending``).
   * - M3/M4 at 20u/22u, M9/M10 at 1u/10u, M13/M14 at 1u/8u and a weaker MN2
       (one attempt on the headroom) gave a pole of 18.7 kHz and a shift of
       7.8 %.
     - Not analysed further. The sizes were restored.
     - The saturation row is listed as unmet, with its best figure.
   * - Third attempt on the headroom, on the extracted core: M16 at 2u/4u,
       MN2 at 0.5u/40u and MT1 at 4u/4u. The cascode M16 reached +2.9 mV at
       tt and +25.8 mV at fast at 800 kOhm, and the Y-X pair kept its
       margin, but the saturation row stayed at -30.1 mV at fast.
     - At Z near 0.11 V, M7's drain is Z itself, below vdsat + 50 mV
       (136 to 190 mV). At fast, the X-Z pair with its gates at vss sets
       t2 near 0.29 V, while M6 and M14 together need about 0.38 V, and the
       0.3 V forward-bias limit at Z = 0.11 V caps t2 at 0.41 V. A PMOS
       diode from vcm as the pair's gate bias gave 0.15, 0.23 and 0.32 V at
       slow, tt and fast, about 0.2 V too high for that window.
     - The row stays in ``signoff/pending`` with its best figure. A gate
       bias that tracks process within the 0.38 to 0.41 V window is the
       open design step.
   * - On the extracted core the pole shift reached 11.6 % at tt and 24.7 %
       at fast, and the Y-X crossover fell from 430 to 42 kHz at fast.
     - The kit's PSP model gives a single 48 um PMOS finger a threshold
       120 mV above that of a 12 um finger (0.464 against 0.345 V at tt), so
       the schematic's one-finger M1 and M2 were not what the layout draws
       in 12 um units. The Y-X tail sat 92 mV lower on the extracted core.
     - Every split device carries its finger count in the schematic (M1 and
       M2 ng = 4), MN2 is 0.5u/40u so that vgp lifts the tail back, and MT1
       is 4u/4u. The extracted pole shift is 2.97 % at fast.
   * - The pole shift reached 3.08 % at typical devices, 1.32 V and 85 C
       (10.85 kHz at 800 kOhm, 11.18 kHz at 3.2 MOhm, extracted core),
       against the 3 % row, while the locked corners read at most 2.79 %.
       The shift grew with supply and temperature at typical process.
     - The X-Z follower crossed over at 88 to 97 kHz (tt, loop bench). Its
       finite bandwidth lifts the -3 dB point, and the lift follows M7's
       current, which carries the 375 nA that Z sinks through Rf at
       800 kOhm but only 94 nA at 3.2 MOhm.
     - MT2 1u/4u for a 100 nA tail, the pair M5 and M6 3u/8u so that it
       keeps its current density and t2 its level, and the mirror M13 and
       M14 1u/4u so that n2 keeps its level. The X-Z crossover is 151 to
       167 kHz at tt, and the shift 1.66 % at that point and at most
       1.84 % at tt, slow and fast (extracted core, ``signoff sim``). Not
       kept: MT2 alone (1.09 %, but 277 mV of forward bias in the trim run
       and 321 mV for 7 ns at the sampler reset, slow), with the pair 2u/8u
       (0.97 %, 267 and 309 mV), and with the pair 3u/8u on the old mirror
       (0.77 %, but the saturation margin fell from -8.0 to -12.7 mV at tt
       and from -4.0 to -27.0 mV at slow).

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
   * - ``ngspice vlnggen --top-module ...`` stopped with "unrecognized option".
     - ngspice reads every flag on its command line as its own.
     - The wrapper and the search are joined into one
       ``build/logic/trim_search_cosim.v``, and Verilator takes the
       uninstantiated wrapper as top.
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
   * - Trim runs stopped with "timestep too small" at comparator edges, in
       up to 9 of 33 runs.
     - The analog clock was read back by an adc_bridge at the same instant
       as the comparator switched, and the comparator's inner nodes had no
       capacitance.
     - The clock is made digital (d_osc) and reaches the logic directly,
       every inner comparator node has a wire-load estimate, and the
       simulator runs with ``chgtol=1e-15``.
   * - Two mismatch runs at slow stopped with "timestep too small" during the
       supply ramp.
     - Nodes that float while the supply is low.
     - ``rshunt=1e12`` in the simulator options, far above every impedance
       of the channel.
   * - The vcii_dc bench under-reported the follower's forward bias.
     - Two terms were set as one quoted word, so one was never compared.
     - Plain comparisons, and each term printed.
   * - The sampler and headroom benches read stale vectors after a new
       ``op`` or ``tran``.
     - Vectors made in one plot are not seen from the next.
     - Values are carried in ``set`` variables or kept in the const plot.
   * - Two ``signoff sim`` runs of one bench at different corners emptied
       each other's folder.
     - Each bench has one run folder.
     - A bench is simulated at all corners in one call.
   * - The first offset search read -1.06 mV at tt with nominal devices.
     - The operating point left the comparator's set-reset latch
       metastable (q = qb = 0.59 V), and a firing from there loads the
       StrongARM outputs unequally.
     - The latch starts each firing from a decision (``.ic``), the search
       runs from both, and the midpoint is the offset. The nominal offset
       is 0 and the threshold moves by 0.01 to 0.1 mV with the held
       decision.
   * - LVS of the first drawn bias_mirror refused the schematic's ideal
       wire-load capacitors.
     - Estimated wire loads cannot be drawn.
     - A drawn cell loses its wire loads, and its extraction gives them.
   * - Magic exited 0 after a Tcl error and wrote no GDS.
     - Magic in batch does not pass on a script error.
     - The layout rule closes stdin, deletes the GDS first and checks that
       it exists afterwards.
   * - LVS saw 16 small rhigh devices in one strip, then DRC reported
       Rhi.d.
     - Magic writes an rhigh body only on its poly resistor layer, without
       EXTBlock and nSD, and ends the salicide block at the body.
     - ``scripts/mark_rhigh.py`` marks heads and body, grown 0.18 um, and
       the head contact sits 0.43 um from the body.
   * - The planted layout fault was reported as not caught.
     - ``build/layout/vcii.gds`` was still the faulted layout from a hand
       test of the patch.
     - ``make layout`` after every hand test of a layout patch.
   * - A command bench could not name the extracted core's devices.
     - Extraction renumbers devices, so ``@n.xdut...xm14`` no longer
       exists.
     - ``sourwood.headroom`` finds the devices by their nets in the netlist
       that signoff hands it, and fills them into the deck.
   * - At the crossing ss, 1.32 V, -20 C, mismatch sample 5 of the trim
       bench stopped with "timestep too small" at 750.05 us, the first
       falling clock edge of a firing period, before the comparator moved.
     - Not found. The stop depends on the seed and on the tolerances:
       ``chgtol=1e-14`` moved it to sample 10, and trapezoidal integration or
       a looser reltol passed both samples in a cut-down run.
     - Not mended. The options stay as verified at the three corners. The
       other nine samples gave gain errors of -2.08 to +1.88 %, deviations up
       to 3.43 mV and forward bias up to 270 mV. With the 100 nA X-Z tail all
       ten samples run at that crossing (``make crossings``,
       ``doc/results/crossings.txt``), so the case is no longer listed.
   * - wrdata wrote one row for a vector named ``c``.
     - ``c`` is ngspice's speed-of-light constant.
     - The probe vectors are named ``va vb vc vd``.
   * - A whole CI run of a revision that did not land (the VCII drawn for
       both polarities) failed the rows function (-9.80 %) and
       trim_code_agreement (-5) at fast. The trim bench's logic ended on
       code 23 where its DC search found 28.
     - Not found. Code 23 is the search with its second decision (bit 3,
       vout 27 mV above vcmp) read low and every other decision right. One
       ``signoff sim`` run and 134 direct runs of that revision's deck at
       fast, with the tolerances, the time step, libm's code paths, the
       solver threads and the Verilator build varied, all ended on code 28.
     - None. That revision was set aside. The logic and the comparator are
       the same in this channel, so a trim code that differs from the DC
       search at fast in a later run is to be read against this case.
   * - ``make model-sweeps`` recorded the tables of the last corner only.
     - Each ``signoff sim`` empties its run folder, so the slow run removed
       the tt tables before they were copied.
     - The target copies each corner's tables before the next corner runs.
   * - The planted fault ``vcii_mirror_ratio`` (M4 twice M3) was reported
       as not caught.
     - The slip moves the trim code ten to fifteen steps down (11 to 1 at
       tt). The code at slow is 3, so the DC trim search there finds no code
       that converts and the pole bench stops, and a stopped run does not
       count as a catch. Widening M12 and M16 along with M4 still moved the
       code from 11 to 5 at tt and stopped the search at slow.
     - The fault stays as a listed miss in ``signoff/pending``. The fault
       ``vcii_mirror_length`` (M9 and M10 2 um long) moves r_y from 8.0 to
       24.5 kOhm at tt, keeps every corner trimming, and is caught by the
       pole shift row (3.03 % at tt, 3.78 % at fast with the 100 nA X-Z
       tail, extracted core).
   * - The sensor-fault bench found no vector ``xdut.xcore.y``.
     - The channel joins the core's ports y and ys on its own net, so Y is
       ``xdut.y``; X is inside the core, ``xdut.xcore.x``.
     - The bench probes ``xdut.y`` and ``xdut.xcore.x``.

3. Model
========

The failures below were in the Verilog-A model of the VCII and its sweeps.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The model channel's pole was 13.8 % below the transistor channel's at
       tt (9.29 against 10.78 kHz) with alpha, beta, r_y, r_x, C_x, r_z,
       L_y and L_z alone.
     - Alpha and beta of the VCII alone each lag by about 3.3 degrees at
       10 kHz, and alpha peaks by 2 % there. A flat alpha and beta leave
       that phase out of the integrator loop, which moves the pole by 13 %.
     - Alpha and beta each pass through a fitted roll-off
       (1 + s tz)/(1 + s t1 + (s t2)^2). The pole error is +0.26 % at tt,
       +0.20 % at slow and +0.45 % at fast (model bench).
   * - The held-code window at slow was 35 K while the held code was
       already 3.8 % off at the search temperature.
     - The temperature sweep held the transistor channel's code. The model
       reads one step differently at slow, so the sweep measured that step
       as well as the drift.
     - The sweep holds the code of the model's own search at the corner
       temperature. The window is 16.0 K at slow.

4. Stock flow
=============

The failures below were met while the stock OpenROAD flow of the trim logic
was set up (``flow/``, ``sourwood/flow.py``). Each fix is recorded beside the
setting in those files. They were not rerun one by one for this note.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The filled design broke the kit's rule M1.b.
     - The platform's decap cells.
     - ``FILL_CELLS`` holds the plain fillers sg13g2_fill_1 and
       sg13g2_fill_2 only.
   * - Detailed routing was slow.
     - The platform's own tracks miss the cells' pin grid (0.48 um sites,
       rows of nine 0.42 um tracks).
     - ``flow/make_tracks.tcl`` lays the tracks on that grid, which cuts
       detailed routing to about a third of the time.
   * - yosys-abc hung.
     - A long TMPDIR with TERM unset or dumb.
     - ``sourwood/flow.py`` runs the flow with TMPDIR=/tmp.
