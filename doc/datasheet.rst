.. ===========================================================================
.. datasheet.rst  --  sourwood-sense channel datasheet
.. ===========================================================================

==========================
sourwood-sense datasheet
==========================

1. Design
=========

The channel is the type-1 first-order low-pass of the VCII filter family
(Jaikla et al., "Reconfigurable Voltage-Mode First-Order Multifunction Filter
Employing Second-Generation Voltage Conveyor (VCII) With Complete Standard
Functions and Electronically Controllable Modification", Section II-C). The
thermistor R1 runs from the excitation to Y, the trimmed feedback resistor Rf
from Z to Y, and 20 pF from X to the common mode. A current entering Y is drawn
out of X, and X integrates until no current enters Y, so

.. code-block:: text

   Vout = vcm - (Rf/R1) * Vexc          fp = alpha*beta / (2*pi*C*Rf*)
   Rf*  = Rf + r_y*(1 + Rf/R1)

The DC gain depends on Rf/R1 alone. Alpha, beta and r_y move only the pole.

The VCII is bulk-driven. Its Y-X current buffer and X-Z follower are each a
closed-loop two-stage amplifier with no compensation capacitor, and each
input is a tailed PMOS pair whose signal drives the n-well while the gates sit
at a bias. In the Y-X buffer the first stage drives a small NMOS (M8) that
sinks the Y current into a diode M3. M4 mirrors M3 under a cascode M16, a copy
of M8, to give the high-impedance X terminal. The loop's own gate node is M8's,
so it stays small while M3 and M4 are large for matching. The follower's
output device M7 pulls Z down against the current source M15, and the
follower takes its margin from the dominant pole at M7's gate. A follower MF
from vdd to Z, whose gate is held on a 2 pF MIM capacitor one replica Vgs
(MR) above Z, is the Z boost: when the ADC's sampling capacitor pulls Z down,
MF's current grows exponentially until Z is back, without waiting for the
first stage. Above the corner of its gate, MF's conductance also lifts the
second pole at Z.

A 5-bit successive-approximation search trims Rf against the external
800 kOhm reference. The mux puts the reference on Y, and the comparator tests
Z against vcmp = vcm - 0.3 V. The half-step segment is shorted during the
search and inserted at its end, so the residual is half a step.

2. Pins
=======

The channel subcircuit ``channel`` in ``spice/channel.spice`` has these pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ibias
     - input
     - 250 nA into the bias mirror
   * - vcm
     - input
     - 0.6 V common mode, VCII reference and bottom plate of C
   * - vcmp
     - input
     - comparator level, vcm - 0.3 V
   * - snsr, rref
     - analog
     - sensor pin and reference-resistor pin, 10 pF each on the board
   * - vout
     - output
     - Z, drives the 2 pF ADC sampling capacitor
   * - clk, cmp_en
     - input
     - 10 kHz trim clock and comparator clock enable (kit NAND2B gate
       inside)
   * - cmp
     - output
     - comparator decision, high when vout is above vcmp
   * - trim4 to trim0, half, sel_ref
     - input
     - trim code, half-step segment, reference select (kit cells inside)

3. Blocks
=========

Each leaf cell is one xschem schematic with the reason for every size beside
the device. The table gives the main sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias_mirror
     - NMOS diode at 250 nA, 100 nA PMOS reference ``vpb``, 100 nA NMOS gate
       bias ``vgp`` from a weak 0.5u/40u diode; no self-biased loop, so no
       start-up circuit
   * - vcii
     - Y-X: 400 nA tail, bulk-driven pair 48u/4u in 12u fingers, mirror
       0.5u/20u, M8 4u/2u, cascode M16 2u/4u, M3 and M4 10u/40u, loads M11
       and M12 5u/8u. X-Z: 50 nA tail, pair 1.5u/8u with gates at vss, mirror
       0.5u/4u, M7 16u/6u with an 800 nA source M15. Z boost: follower MF
       10u/4u at about 0.5 uA, replica diode MR 0.5u/4u fed with 6 nA, 2 pF
       cap_cmim holding MF's gate
   * - mux
     - transmission gates 20u and 80u, parking gates on the idle pin, Riso
       rppd 0.5u by 58.65u, sized for Riso + Ron of 30 kOhm at tt
   * - trim_array
     - 53 rhigh unit strips of 26.8 kOhm (1u by 18.02u): Rbase of 20 units,
       bit k of 2^k units, half step of two units in parallel; gates 20u and
       80u
   * - comparator
     - PMOS-input StrongARM (pair 192u/1u, regenerative pairs 16u/2u and
       16u/4u, reset devices 2u/2u) with a NOR set-reset latch
   * - cap_x
     - 16 cap_cmim units of 28.82 um square, sized for 20 pF at tt

In the channel both comparator inputs sit behind 1 MOhm of rhigh with 2.8 pF
of cap_cmim. The kickback of the StrongARM then lands on equal capacitors as
common mode and reaches Z only slowly. Every device that sets the margin of
either VCII loop is inside the vcii cell.

Split devices carry their finger count in the schematic, because the kit's
PSP model gives a single PMOS finger wider than about 16 um a higher
threshold (0.464 V for one 48 um finger against 0.345 V for 12 um fingers at
tt) than the units that the layout draws.

4. Trim sequence
================

The search runs on the 10 kHz clock as the table gives. Period 0 starts on
the first rising edge after reset release.

.. list-table::
   :header-rows: 1

   * - Periods
     - Action
   * - 0 to 1
     - reference selected, code 0, half shorted, Z settles
   * - 2 + 3k
     - trial bit 4 - k set on the rising edge
   * - 4 + 3k
     - cmp_en set on the rising edge, comparator fired on the falling edge
   * - 5 + 3k
     - cmp sampled, bit kept when cmp = 1, next trial set, cmp_en cleared
   * - 17
     - half inserted, done and sat set, sensor selected

The search takes 18 periods. The trim bench steps the sensor on ``done``.
The figure shows one trim run at tt (``make plots``, which
runs ``signoff sim signoff/channel.toml trim --corner tt --samples 0``): the
trial codes 16, 8, 12, 10 and 11, the comparator enable pulses, and vout at
R1 = 800 kOhm, 1.6 MOhm and 3.2 MOhm after ``done``.

.. image:: plots/trim_tt.png

5. Offset, gain error and area
==============================

The output offset before trim is read in the trim bench with zero
excitation, code 0 and the reference selected (``offset_before_trim_mv``,
``signoff run signoff/channel.toml --only spec``, extracted core). It is 3.2 mV at tt, 5.6 mV at slow
and 2.8 mV at fast with nominal devices, and up to 8.9 mV (tt), 12.3 mV (slow)
and 7.3 mV (fast) in magnitude over the 10 mismatch samples. The gain error after
trim is given in section 7.

The drawn core cells have the areas below, as ``signoff run
signoff/core.toml`` reports them (``CELL.area_um2``). The 36 um square
cap_cmim of the Z boost lies over the vcii's lower rows, so it adds no area of
its own. cap_x alone is 13,290 um2 of cap_cmim, and the two comparator input
capacitors add 3,730 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - vcii
     - 9,955.5
   * - bias_mirror
     - 816.9

Magic extracts no n-well capacitance, so the wells of the bulk-driven inputs
are estimated from the drawn GDS by ``scripts/well_cap.py`` (``make
well-cap``). The kit models no plain n-well diode, so the zero-bias area and
perimeter values of its isolation box's outer junction, n-type well to
substrate (``diodes.lib``, ``ddnwpsub``), are taken: 0.070 fF/um2 and
0.471 fF/um. Reverse bias only lowers them. The estimates are listed in the
table.

.. list-table::
   :header-rows: 1

   * - Net
     - Wells
     - Area (um2)
     - Perimeter (um)
     - Capacitance (fF)
   * - ys
     - 3
     - 285.6
     - 122.9
     - 78.0
   * - vcm
     - 2
     - 288.0
     - 96.6
     - 65.7
   * - zs
     - 2
     - 39.3
     - 45.6
     - 24.3
   * - x
     - 1
     - 39.6
     - 41.8
     - 22.5

The comparator's own input offset is found in the comparator bench by a
binary search over the input difference, one firing per step, from either
decision held in the latch. The table gives it over the 10 mismatch samples
(``signoff sim signoff/channel.toml comparator``, schematic). The row
``comparator_offset`` holds the larger of mean plus and minus 3 sigma to the
2 mV of the gain-error budget.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - 3 sigma
     - Mean plus 3 sigma
   * - tt
     - 0.20 mV
     - 1.15 mV
     - 1.35 mV
   * - slow
     - 0.17 mV
     - 0.98 mV
     - 1.15 mV
   * - fast
     - 0.25 mV
     - 1.38 mV
     - 1.63 mV

6. Verification
===============

Every row of the specification is judged by ``signoff run`` on
``signoff/channel.toml`` at the corners tt, slow and fast. The benches are
listed in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - trim
     - supply ramp, zero-excitation offset, trim search through d_cosim, then
       R1 = 800k, 1.6M and 3.2M stepped on done
     - gain_error_pct, deviation_mv (twice), forward_bias_mv, code, sat,
       offset_before_trim_mv, firings, firings_after_done
   * - pole
     - DC trim search in the control block, AC at 800k and 3.2M
     - pole_khz, pole_shift_pct
   * - loop
     - DC trim search, Tian's probes at ys and zs, at 800k and 3.2M
     - pm_yx_deg, pm_xz_deg (each value judged)
   * - noise
     - DC trim search, ``.noise`` at 800k from 10 Hz to 10 kHz
     - noise_uvrms
   * - power
     - transient with the trim idle and the clock running
     - power_uw (supply, bench reference, and the channel's vcm and vcmp
       currents counted at vdd)
   * - thd
     - DC trim search, 1 kHz tone, THD from the last whole periods
     - thd_db
   * - comparator
     - fires at +1 mV and -1 mV and reads cmp half a period later, then
       finds the input offset by binary search from either latch state
     - cmp_pos, cmp_neg, offset_mv, hysteresis_mv, idle_na
   * - sampler
     - DC trim search, 20 kS/s 2 pF sampler on Z with kit switches, reset to
       vss or holding the last sample, at 800k and 3.2M
     - sampler_reset_error_mv, sampler_hold_error_mv, the dip of Z and the
       X-Z pair's forward bias during track
   * - headroom
     - command bench (``sourwood.headroom``): DC trim search, operating
       points at 800k, 3.2M and 490k (Z near 0.11 V), devices found by their
       nets in the simulated netlist
     - saturation_margin_mv, x_stack_m4_mv, x_stack_m16_mv, r_x_mohm
   * - trim_sweep
     - trim array alone, all 32 codes (``make trim-sweep``)
     - r_code0_kohm, lsb_kohm, worst_step_lsb, monotonic, gate_kohm

The noise bench gives the estimate of a continuous-time circuit from
``.noise``. Transient runs carry no device noise.

The kit NAND2B gate forms gclk = clk OR NOT cmp_en, so the gated clock is
held high and the comparator rests in reset while the enable is low. The
enable changes only on the rising edge of clk, while the clock is high, which
keeps runt evaluate pulses out of the gated clock. The trim bench counts the
falling edges of the gated clock in the transistor transient: five during the
search and none after done at every corner. The idle comparator draws the
currents in the table (comparator bench, schematic, nominal devices).

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle, clock held high (reset)
     - Clock held low (evaluate), for comparison
   * - tt
     - 0.69 nA
     - 48.8 nA
   * - slow
     - 0.10 nA
     - 5.0 nA
   * - fast
     - 28.1 nA
     - 539 nA

7. Electrical characteristics
=============================

The channel's rows are judged with the drawn core (vcii and bias_mirror)
extracted from its layout and the other leaf cells as schematics. The table
is generated from the last whole run, named below it.

.. results channel: begin

Generated by ``scripts/results_table.py`` from ``signoff run signoff/channel.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Gain error after a transistor trim search, typical corner, nominal devices
     - -4 to 4 %
     - -0.3702 %
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Gain error after a transistor trim search, every corner, nominal devices
     - -4 to 4 %
     - 2.035 %
     - slow, schematic, bias_mirror and vcii extracted where used
     - met
   * - Gain error \|Vo-0.6\|/Vexc - 1 at R1 = 800 kOhm after trim, over mismatch
     - -4 to 4 %
     - 2.174 %
     - slow sample 7, schematic, bias_mirror and vcii extracted where used
     - met
   * - Deviation from (Rref/R1)\*Vexc at R1 = 1.6 and 3.2 MOhm after trim, offset included, over mismatch
     - at most 12 mV
     - 6.595 mV
     - fast sample 5, schematic, bias_mirror and vcii extracted where used
     - met
   * - Largest source-bulk forward bias of the bulk-driven input pairs over the whole trim run
     - at most 300 mV
     - 251.7 mV
     - slow, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole frequency after trim
     - 7 to 14 kHz
     - 11.94 kHz
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole shift as R1 steps from 800 kOhm to 3.2 MOhm
     - at most 3 %
     - 2.788 %
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole shift as R1 steps from 800 kOhm to 3.2 MOhm, stretch goal
     - at most 1 %
     - 2.788 %
     - fast, schematic, bias_mirror and vcii extracted where used
     - stretch missed
   * - Phase margin of the X-Z follower loop with 2 pF at Z
     - at least 50 deg
     - 70.61 deg
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Phase margin of the Y-X current buffer loop with a 10 pF sensor pin
     - at least 50 deg
     - 55.87 deg
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Integrated output noise from 10 Hz to 10 kHz at R1 = 800 kOhm, from .noise
     - at most 250 uV
     - 181.8 uV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Power at 1.2 V, typical, 27 C, trim idle, excitation current excluded
     - at most 4 uW
     - 3.231 uW
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - THD of a 200 mVpp, 1 kHz tone on a 150 mV excitation, stretch goal
     - at most -46 dB
     - -62.02 dB
     - slow, schematic, bias_mirror and vcii extracted where used
     - stretch met
   * - Verilog-A model pole against the transistor pole at the same corner
     - -5 to 5 %
     - 
     - 
     - pending
   * - Failed checks of the self-checking trim search bench around the model
     - at most 0
     - 
     - 
     - pending
   * - Outputs that are unknown after reset in the Icarus reset test
     - at most 0
     - 
     - 
     - pending
   * - Worst setup slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 
     - 
     - pending
   * - Worst hold slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 
     - 
     - pending
   * - Detailed-routing violations of the trim logic after the stock flow
     - at most 0
     - 
     - 
     - pending
   * - Falling edges of the gated comparator clock during the trim search
     - 5 to 5
     - 5
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Falling edges of the gated comparator clock after done
     - at most 0
     - 0
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Comparator output read half a period after firing at +1 mV (1 = high)
     - at least 1
     - 1
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Comparator output read half a period after firing at -1 mV (1 = high)
     - at most 0
     - 0
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Sample error at the end of a 5 us track phase, sampler reset to vss, R1 = 800 kOhm
     - -2 to 2 mV
     - 1.495 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Sample error at the end of a 5 us track phase, sampler holding the last sample, R1 = 800 kOhm
     - -0.2 to 0.2 mV
     - 0.1635 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Smallest vds - vdsat of the VCII and bias mirror devices meant to be saturated, X stack aside, at 800 kOhm, 3.2 MOhm and Z near 0.11 V
     - at least 50 mV
     - -30.14 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - pending
   * - Comparator input offset, 3 sigma over mismatch, comparator alone
     - at most 2 mV
     - 1.632 mV
     - fast, 3sigma of 10 samples, schematic, bias_mirror and vcii extracted where used
     - met

.. results channel: end

The drawn core alone is judged by its own configuration.

.. results core: begin

Generated by ``scripts/results_table.py`` from ``signoff run signoff/core.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Phase margin of the X-Z follower loop of the VCII core alone, 2 pF at Z, at the channel's 800 kOhm and 3.2 MOhm load currents
     - at least 50 deg
     - 77.43 deg
     - tt, layout
     - met

.. results core: end
