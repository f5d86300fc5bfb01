.. ===========================================================================
.. datasheet.rst  --  sourwood-sense channel datasheet
.. ===========================================================================

==========================
sourwood-sense datasheet
==========================

1. Design
=========

sourwood-sense is a trimmed front end for a resistive sensor on the
battery-thermistor pin of a charger PMIC, in IHP SG13G2 with sg13_lv devices.
It is the type-1 first-order low-pass of the VCII filter family (Jaikla et
al., "Reconfigurable Voltage-Mode First-Order Multifunction Filter Employing
Second-Generation Voltage Conveyor (VCII) With Complete Standard Functions
and Electronically Controllable Modification", Section II-C). The thermistor
R1 runs from the excitation to Y, the trimmed feedback resistor Rf from Z to
Y, and 20 pF from X to the common mode. A current entering Y is drawn out of
X, and X integrates until no current enters Y, so

.. code-block:: text

   Vout = vcm - (Rf/R1) * Vexc          fp = alpha*beta / (2*pi*C*Rf*)
   Rf*  = Rf + r_y*(1 + Rf/R1)

The DC gain depends on Rf/R1 alone. Alpha, beta and r_y move only the pole.
The low-impedance Z terminal drives the ADC's 2 pF sampling capacitor
without a buffer.

The block diagram shows the leaf cells (xschem schematics, in brackets) and
the channel that joins them (SPICE).

.. code-block:: text

    exc --R1-- snsr --+                       +--[trim_array Rf]--+
    exc -Rref-- rref -+-[mux]--Riso-- y ------+                   |
                                              [vcii]  x --[cap_x 20p]-- vcm
                 ibias --[bias_mirror]--------+  z ----+----------+---- vout (2 pF ADC)
                                                       +-RC-[comparator]-RC- vcmp
                                                              |
                                    clk, cmp_en -[nand2b]-----+   cmp --> trim_search.sv
                                                                         (d_cosim, Verilator)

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
(MR) above Z, is the Z boost. When the ADC's sampling capacitor pulls Z down,
MF's current grows exponentially until Z is back, without waiting for the
first stage.

A 5-bit successive-approximation search trims Rf against the external
800 kOhm reference. The mux puts the reference on Y, and the comparator tests
Z against vcmp = vcm - 0.3 V. The half-step segment is shorted during the
search and inserted at its end, so the residual is half a step. The search is
synthesisable SystemVerilog (``rtl/trim_search.sv``), which the benches run
inside ngspice through d_cosim.

2. Pins
=======

The channel subcircuit ``channel`` in ``spice/channel.spice`` has these pins.
The symbol ``xschem/channel.sym`` carries the same pins.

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

3. Operating conditions
=======================

The channel is specified and simulated under the conditions in the table.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Die temperature
     - -20 to 85 C
   * - Common mode vcm
     - 0.6 V, from a 100 Ohm source
   * - Excitation
     - 0.3 V above vcm, from a 100 Ohm source
   * - Sensor R1
     - 800 kOhm to 3.2 MOhm, 10 pF at the sensor pin
   * - Reference Rref
     - 800 kOhm external, 10 pF at its pin
   * - Bias current
     - 250 nA into ibias
   * - Comparator level vcmp
     - vcm - 0.3 V, from a 1 kOhm source
   * - Load at vout
     - 2 pF ADC sampling capacitor, 5 us track phase at 20 kS/s
   * - Trim clock
     - 10 kHz

4. Electrical characteristics
=============================

Each row of the table below holds at the corners tt, slow and fast, and over
10 fixed-seed mismatch samples where the row has them. The Where column names
the corner of the worst value and what it was simulated on. The channel is
simulated with the drawn core (vcii and bias_mirror) extracted from its
layout and the other leaf cells as schematics. The model row compares the
Verilog-A model channel (section 12) with that circuit, the logic rows run on
the RTL (section 13), and the flow rows read the routed logic of the stock
flow. The table is generated by ``scripts/results_table.py`` (``make
results``) from the ``values.csv`` of the whole run named below it.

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
     - -0.3684 %
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - Gain error after a transistor trim search, every corner, nominal devices
     - -4 to 4 %
     - 2.034 %
     - slow, schematic, bias_mirror and vcii extracted where used
     - met
   * - Gain error \|Vo-0.6\|/Vexc - 1 at R1 = 800 kOhm after trim, over mismatch
     - -4 to 4 %
     - 2.173 %
     - slow sample 5, schematic, bias_mirror and vcii extracted where used
     - met
   * - Deviation from (Rref/R1)\*Vexc at R1 = 1.6 and 3.2 MOhm after trim, offset included, over mismatch
     - at most 12 mV
     - 8.584 mV
     - slow sample 5, schematic, bias_mirror and vcii extracted where used
     - met
   * - Largest source-bulk forward bias of the bulk-driven input pairs over the whole trim run
     - at most 300 mV
     - 251.4 mV
     - slow, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole frequency after trim
     - 7 to 14 kHz
     - 8.95 kHz
     - slow, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole shift as R1 steps from 800 kOhm to 3.2 MOhm
     - at most 3 %
     - 1.835 %
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Pole shift as R1 steps from 800 kOhm to 3.2 MOhm, stretch goal
     - at most 1 %
     - 1.835 %
     - fast, schematic, bias_mirror and vcii extracted where used
     - stretch missed
   * - Phase margin of the X-Z follower loop with 2 pF at Z
     - at least 50 deg
     - 71.15 deg
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Phase margin of the Y-X current buffer loop with a 10 pF sensor pin
     - at least 50 deg
     - 56.16 deg
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Integrated output noise from 10 Hz to 10 kHz at R1 = 800 kOhm, from .noise
     - at most 250 uV
     - 164.4 uV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Power at 1.2 V, typical, 27 C, trim idle, excitation current excluded
     - at most 4 uW
     - 3.296 uW
     - tt, schematic, bias_mirror and vcii extracted where used
     - met
   * - THD of a 200 mVpp, 1 kHz tone on a 150 mV excitation, stretch goal
     - at most -46 dB
     - -61.94 dB
     - slow, schematic, bias_mirror and vcii extracted where used
     - stretch met
   * - Verilog-A model pole against the transistor pole at the same corner
     - -5 to 5 %
     - 0.1754 %
     - tt, Verilog-A model against schematic, bias_mirror and vcii extracted where used
     - met
   * - Failed checks of the self-checking trim search bench around the model
     - at most 0
     - 0
     - tt, RTL
     - met
   * - Outputs that are unknown after reset in the Icarus reset test
     - at most 0
     - 0
     - tt, RTL
     - met
   * - Worst setup slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 49998 ns
     - tt, routed logic of the stock flow
     - met
   * - Worst hold slack of the routed trim logic at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.0978 ns
     - tt, routed logic of the stock flow
     - met
   * - Detailed-routing violations of the trim logic after the stock flow
     - at most 0
     - 0
     - tt, routed logic of the stock flow
     - met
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
     - 0.2844 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Sample error at the end of a 5 us track phase, sampler holding the last sample, R1 = 800 kOhm
     - -0.2 to 0.2 mV
     - 0.0275 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - met
   * - Smallest vds - vdsat of the VCII and bias mirror devices meant to be saturated, X stack aside, at 800 kOhm, 3.2 MOhm and Z near 0.11 V
     - at least 50 mV
     - -29.37 mV
     - fast, schematic, bias_mirror and vcii extracted where used
     - pending
   * - Pole shift as R1 steps from 800 kOhm to 3.2 MOhm, typical devices at 1.32 V and 85 C
     - at most 3 %
     - 1.663 %
     - tt temp=85 vdd=1.32, schematic, bias_mirror and vcii extracted where used
     - met
   * - Comparator input offset, 3 sigma over mismatch, comparator alone
     - at most 2 mV
     - 1.632 mV
     - fast, 3sigma of 10 samples, schematic, bias_mirror and vcii extracted where used
     - met

.. results channel: end

The drawn core alone is judged by its own configuration, with DRC and LVS
of both cells and the row below.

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
     - 75.61 deg
     - tt, layout
     - met

.. results core: end

5. Offset and gain error
========================

The output offset before trim is read in the trim bench with zero
excitation, code 0 and the reference selected (``offset_before_trim_mv``).
In the whole run named in section 4 it is 3.2 mV at tt, 5.5 mV at slow and
2.6 mV at fast with nominal devices, and at most 8.9 mV (tt), 12.3 mV (slow)
and 8.2 mV (fast) in magnitude over the 10 mismatch samples (extracted
core).

The gain error after trim is |Vout - vcm|/Vexc - 1 at R1 = 800 kOhm after a
transistor trim search. Its worst values are in the first three rows of
section 4. The search leaves at most half a trim step, and the offsets of the
Y-X buffer and of the comparator move the point at which it stops.

6. Noise
========

ngspice has no periodic noise analysis, and its devices make no noise in a
transient. The noise figure is therefore an estimate from ``.noise`` on the
channel held in its trimmed state after a DC trim search, with the comparator
stopped (noise bench). It integrates the output noise from 10 Hz to 10 kHz at
R1 = 800 kOhm, and was 152 uV at tt, 144 uV at slow and 164 uV at fast in
the whole run named in section 4. The
sampler's kT/C noise and the comparator's firings are not in the estimate.

7. Power by block
=================

The table gives the supply current of each block in the power bench's run
(1.5 ms transient, trim idle at code 16 with the half step inserted, clock
running, excitation current excluded), from ``make power-blocks``
(``doc/results/power_blocks.txt``, extracted core, nominal devices). Each
instance of the channel is fed through its own 0 V source for this run. The
power row adds the 250 nA bias current and the channel's vcm and vcmp
currents, all counted at vdd.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (nA)
     - slow (nA)
     - fast (nA)
   * - vcii
     - 2224.9
     - 2314.1
     - 2142.2
   * - bias_mirror
     - 253.6
     - 230.4
     - 275.3
   * - kit logic cells (buffers, inverters, clock gate)
     - 16.2
     - 1.4
     - 171.5
   * - comparator (idle, in reset)
     - 0.6
     - 0.06
     - 25.1
   * - trim_array gates
     - 0.02
     - 0.001
     - 5.2
   * - mux
     - 0.005
     - 0.001
     - 1.4
   * - all blocks
     - 2495.3
     - 2546.0
     - 2620.7
   * - power row (uW)
     - 3.296
     - 3.021
     - 3.792

The power row is specified at tt only (at most 4 uW).

8. ADC interface
================

vout is the Z terminal, and the ADC samples it on 2 pF with a 5 us track
phase at 20 kS/s. The sampler bench runs such a sampler of kit switches on Z
after a DC trim search, at 800 kOhm and 3.2 MOhm, once with the sampling
capacitor reset to vss before each track phase and once holding the last
sample. The error at the end of the track phase is in the two sampler rows
of section 4.

A sampling capacitor that connects at another level pulls Z away, and the
current that Rf then carries from Y is integrated at X with the filter's
time constant. The Z boost returns Z within a few hundred nanoseconds, so the
error left at X stays small. A sampler reset to vss is the worst case.

The ADC must not sample while a trim search runs. The search moves vout over
its range, and a firing of the comparator inside a recovery would see Z low.

9. Trim sequence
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
     - half inserted, done set, sat set when the code is 0 or 31, sensor
       selected

The search takes 18 periods (1.8 ms). The figure shows one trim run at tt
(``make plots``, which runs ``signoff sim signoff/channel.toml trim --corner
tt --samples 0``, extracted core). It shows the trial codes 16, 8, 12, 10 and
11, the comparator enable pulses, and vout at R1 = 800 kOhm, 1.6 MOhm and
3.2 MOhm after ``done``.

.. image:: plots/trim_tt.png

The held code drifts with the rhigh temperature coefficient of Rf against
the external reference. The model's temperature sweep (``make model-sweeps``,
``doc/results/model_temperature_*.txt``) runs the model's own search at each
corner's temperature, then holds that code from -20 to 85 C. The VCII's
parameters stay at the corner temperature in this sweep, and the other cells
follow the sweep temperature. The table gives the drift and the temperature
change after which the held code leaves the 4 % gain-error limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - Drift (%/K)
     - Window (K)
   * - tt
     - 11, half inserted
     - -0.227
     - 11.5
   * - slow
     - 2, half inserted
     - -0.201
     - 16.0
   * - fast
     - 27, half inserted
     - -0.247
     - 16.4

The window depends on where the search left the error. With the worst gain
error after trim in section 4 (about 2.2 %) and a drift of 0.25 %/K, the
window is about 7 K. The search must run again whenever the die temperature
has moved by 5 K since the last search, and after every power-up.

.. image:: plots/held_temperature.png

10. Sensor open and shorted
===========================

``make sensor-faults`` (``doc/results/sensor_faults.txt``, extracted core,
nominal devices) trims the channel at R1 = 800 kOhm by a DC search, then
opens the sensor (1 TOhm), shorts it (1 Ohm from the excitation) and shorts
the sensor pin to vss. Each state is a DC operating point. The table gives
vout and the largest source-bulk forward bias of the two bulk-driven input
pairs.

.. list-table::
   :header-rows: 1

   * - State
     - vout tt (V)
     - vout slow (V)
     - vout fast (V)
     - Forward bias (mV), tt / slow / fast
   * - trimmed, 800 kOhm
     - 0.301
     - 0.294
     - 0.301
     - 91 / 185 / -15
   * - sensor open
     - 0.604
     - 0.604
     - 0.608
     - 91 / 185 / -17
   * - sensor shorted
     - 0.048
     - 0.036
     - 0.070
     - 294 / 357 / 217
   * - sensor pin at vss
     - 0.889
     - 0.789
     - 0.812
     - 558 / 652 / 452

An open sensor leaves vout a few millivolts above vcm, the reading of an
infinite resistance. A shorted sensor drives vout to within 80 mV of vss. A
sensor pin shorted to vss puts vout above vcm, which never happens in normal
operation, so the ADC can flag it. With the pin at vss the Y-X pair's wells
sit near 0.04 V, and its sources forward-bias them by up to 0.65 V, so the
400 nA tail flows into the wells. At slow the shorted sensor also takes the
X-Z pair to 357 mV of forward bias, past the 300 mV held in normal operation.
When each fault is removed, the operating point returns to the trimmed vout.
The recovery in time was not simulated.

11. Blocks and area
===================

Each leaf cell is one xschem schematic with the reason for every size beside
the device. The table gives the main sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias_mirror
     - NMOS diode at 250 nA, 100 nA PMOS reference ``vpb``, 100 nA NMOS gate
       bias ``vgp`` from a weak 0.5u/40u diode, no self-biased loop and so no
       start-up circuit
   * - vcii
     - Y-X with a 400 nA tail, bulk-driven pair 48u/4u in 12u fingers, mirror
       0.5u/20u, M8 4u/2u, cascode M16 2u/4u, M3 and M4 10u/40u, loads M11
       and M12 5u/8u. X-Z with a 100 nA tail, pair 3u/8u with gates at vss,
       mirror 1u/4u, M7 16u/6u with an 800 nA source M15. Z boost follower
       MF 10u/4u at about 0.5 uA, replica diode MR 0.5u/4u fed with 6 nA,
       2 pF cap_cmim holding MF's gate
   * - mux
     - transmission gates 20u and 80u, parking gates on the idle pin, Riso
       rppd 0.5u by 58.65u, sized for Riso + Ron of 30 kOhm at tt
   * - trim_array
     - 53 rhigh unit strips of 26.8 kOhm (1u by 18.02u), Rbase of 20 units,
       bit k of 2^k units, half step of two units in parallel, gates 20u and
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

The drawn core cells have the areas below, as ``signoff run
signoff/core.toml`` reports them (``CELL.area_um2``). The 36 um square
cap_cmim of the Z boost lies over the vcii's lower rows, so it adds no area of
its own. The other cells are not drawn. cap_x alone is 13,290 um2 of
cap_cmim, and the two comparator input capacitors add 3,730 um2. No area is
specified.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - vcii
     - 10,032
   * - bias_mirror
     - 816.9

The picture shows the drawn core (``make layout-plot``).

.. image:: plots/core_layout.png

Magic extracts no n-well capacitance, so the wells of the bulk-driven inputs
are estimated from the drawn GDS by ``scripts/well_cap.py`` (``make
well-cap``). The kit models no plain n-well diode, so the zero-bias area and
perimeter values of its isolation box's outer junction, n-type well to
substrate (``diodes.lib``, ``ddnwpsub``), are taken: 0.070 fF/um2 and
0.471 fF/um. Reverse bias only lowers them. The estimates are listed in the
table, and ``make wells`` runs the loop margins with them
(``doc/results/wells.txt``).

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
     - 53.2
     - 48.6
     - 26.7
   * - x
     - 1
     - 53.7
     - 43.3
     - 24.2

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

The kit NAND2B gate forms gclk = clk OR NOT cmp_en, so the gated clock is
held high and the comparator rests in reset while the enable is low. The
enable changes only on the rising edge of clk, while the clock is high, which
keeps runt evaluate pulses out of the gated clock. The idle comparator draws
the currents in the table (comparator bench, schematic, nominal devices).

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

In a DC operating point alone, with no transient before it, the comparator's
set-reset latch can settle at its balance point and draw tens of
microamperes (74 uA at fast after the DC trim search). Supply currents are
therefore read from transients only.

12. Verilog-A model
===================

``model/vcii.va`` is a small-signal model of the VCII, compiled by OpenVAF
(``make model``). It keeps the cell's ports, so it replaces the vcii
subcircuit in the channel netlist. Voltages are taken from vcm (ref), and
every terminal current returns through vss. Its equations are

.. code-block:: text

   V_Y = V_ref + r_y*I_Y + L_y*dI_Y/dt
   I_X = H_beta(s)*beta*I_Y + (V_X - V_ref)/r_x + C_x*d(V_X - V_ref)/dt
         - i_knee*exp((x_low - V_X)/v_knee)
   V_Z = V_ref + H_alpha(s)*alpha*(V_X - V_ref) + r_z*I_Z + L_z*dI_Z/dt

   H(s) = (1 + s*tz)/(1 + s*t1 + (s*t2)^2)

Y and Z are the outputs of loops without a compensation capacitor, and the
VCII alone shows an inductive reactance at both near 10 kHz, where it moves
the pole. L_y and L_z carry it. Alpha and beta each lag by about 3 degrees at
10 kHz, and alpha peaks there. Without the roll-off H the model's pole was
13.8 % low (``doc/failures.rst``, section 3).

The model bench (``model``) simulates the VCII alone with the bias mirror
(``benches/model_vcii.sp``) at each corner, with X held at 0.30 V and at
0.525 V, the levels of Z at R1 = 800 kOhm and 3.2 MOhm. A unit AC current
into Y, a unit AC voltage at X and a unit AC current into Z give five
terminal responses, which ``sourwood/model.py`` solves from the model's own
equations. A DC sweep of X gives its compliance. The table defines each
parameter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Definition
   * - alpha
     - V_Z/V_X with Z unloaded, real part at 10 Hz
   * - beta
     - I_X/I_Y with X held, real part at 10 Hz
   * - r_y, L_y
     - real part of V_Y/I_Y at 10 Hz, and its imaginary part at 10 kHz over
       2 pi 10 kHz
   * - r_x, C_x
     - inverse of the real part of I_X/V_X at 10 Hz, less the slope of the
       compliance term, and its imaginary part at 10 kHz over 2 pi 10 kHz
   * - r_z, L_z
     - real part of the Z output impedance at 10 Hz, and its imaginary part
       at 10 kHz over 2 pi 10 kHz
   * - x_low, v_knee
     - X level below the operating point where the X sink falls 10 nA
       (i_knee) short of its line, and the voltage over which the shortfall
       grows e-fold, from the 10 nA and 100 nA levels
   * - tz, t1, t2
     - roll-off of alpha and beta relative to 10 Hz, matched at 10 kHz, with
       complex poles for a transfer that peaks and a pole and a zero for one
       that falls faster than its lag gives

The values at X = 0.30 V (R1 = 800 kOhm) are listed below, from ``make
model-bench`` (``doc/results/model.txt``, extracted core, nominal devices).
The second set at 0.525 V is in the same file. The model channel takes the
set whose level is nearer Z.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - alpha
     - 0.9948
     - 0.9965
     - 0.9876
   * - beta
     - 0.9873
     - 0.9871
     - 0.9917
   * - r_y (kOhm)
     - 7.97
     - 6.18
     - 19.0
   * - L_y (mH)
     - 40.4
     - 33.0
     - 52.5
   * - r_x (MOhm)
     - 249
     - 80.5
     - 96.0
   * - C_x (fF)
     - 93.9
     - 104
     - 106
   * - r_z (kOhm)
     - 5.93
     - 4.20
     - 13.4
   * - L_z (mH)
     - 60.9
     - 47.6
     - 75.1
   * - x_low (V)
     - 0.128
     - 0.117
     - 0.151
   * - v_knee (mV)
     - 35.7
     - 34.4
     - 42.8
   * - t1, t2 of alpha (us)
     - 0.747, 0.543
     - 0.843, 0.882
     - 3.20, 0
   * - t1, t2 of beta (us)
     - 0.901, 0.361
     - 0.790, 0.325
     - 0.994, 0.194

tz is 0 in every set at tt and slow. At fast alpha has a zero at both
levels (tz 2.21 us at 0.30 V, and tz 3.93 us with t1 5.40 us and t2 0 at
0.525 V).

The model bench then runs the transistor channel's AC after a DC trim search
and the model channel's AC at the same code and half step, and compares the
-3 dB frequencies. The row ``model_pole`` holds the error at 800 kOhm to
5 %. The table gives both points (``doc/results/model.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, half
     - Transistor pole (kHz), 800k / 3.2M
     - Model pole (kHz), 800k / 3.2M
     - Error (%), 800k / 3.2M
   * - tt
     - 11, 1
     - 10.248 / 10.395
     - 10.266 / 10.410
     - +0.18 / +0.14
   * - slow
     - 3, 1
     - 8.950 / 8.954
     - 8.958 / 8.977
     - +0.10 / +0.26
   * - fast
     - 28, 1
     - 11.311 / 11.520
     - 11.317 / 11.512
     - +0.05 / -0.07

``make model-sweeps`` runs the model channel at each corner
(``doc/results/model_sweeps.txt`` and the tables
``doc/results/model_{sensor,codes,temperature}_CORNER.txt``). The sensor
sweep holds the transistor channel's code and steps R1 from 400 kOhm to
25.6 MOhm, four steps to an octave. The deviation from (Rref/R1)*Vexc stays
within 12 mV from 566 kOhm upward at tt and fast, and from 476 kOhm at slow.
Below that, X falls under its compliance level x_low and vout flattens
toward vss. From 800 kOhm to 3.2 MOhm the largest
deviation is 5.1 mV at tt, 11.5 mV at slow and 8.4 mV at fast, and the pole
moves by at most 1.4 % (tt), 0.7 % (slow) and 1.7 % (fast) from its value
at 800 kOhm.

.. image:: plots/sensor_transfer.png

The trim-code sweep runs all 32 codes with the half step shorted and
inserted, at R1 = 800 kOhm. The pole falls from 17.5 kHz at code 0 to a
minimum of 7.73 kHz at tt. At the high codes of slow and the low codes of
fast the model leaves its range, because the output runs into vss or the pole
moves far above the 10 kHz at which the model was fitted. The same sweep
compares the transistor channel at codes 0 and 31. The model pole is 0.2 %
low and 9.6 % high at tt, 0.3 and 22 % high at slow, and 8.4 % low and
0.6 % high at fast. The model is meant for codes near the one the search
finds.

.. image:: plots/pole_code.png

13. Trim logic
==============

``rtl/trim_search.sv`` has the ports in the table. ``rtl/trim_search_cosim.sv``
packs them into the one input vector and one output vector that d_cosim
takes, and the trim bench runs it through vlnggen and Verilator.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 kHz trim clock
   * - rst_n
     - input
     - asynchronous reset, low active
   * - cmp
     - input
     - comparator decision
   * - trim[4:0]
     - output
     - trim code
   * - half
     - output
     - half step inserted
   * - sel_ref
     - output
     - reference selected
   * - cmp_en
     - output
     - comparator clock enable, changes on the rising edge of clk
   * - done
     - output
     - search finished
   * - sat
     - output
     - search ended at code 0 or 31

The logic bench (``benches/logic/trim_search_tb.sv``, Verilator) runs the
search around a behavioural channel whose comparator answers from the code
and the target. It runs every target across the range and past both ends, a
reset in the middle of a search and a stopped clock, and checks the final
code, half, done and sat, and that cmp_en changes only while clk is high. It
made 36,870 checks over 195 searches with 0 failures (``make logic-bench``). The reset test
(``benches/logic/reset_test.sv``, Icarus) checks every output on every edge
after reset and found 0 unknown outputs over 60 edges.

The kit's stock OpenROAD flow (``flow/config.mk``, ``flow/trim_search.sdc``,
run by ``sourwood/flow.py``) places and routes the search in 135 cells
on a die of 145 um square with a core of 104.64 by 102.06 um (``make flow``).
It repairs and reports timing at the kit's slow and fast Liberty corners with
a 5 % derate (early 0.95, late 1.05). Its slacks and routing violations are
the three flow rows of section 4. The setup slack is large because the
comparator's answer arrives half a 100 us period before it is sampled.

14. Verification
================

Every row of the specification is judged by ``signoff run`` on
``signoff/channel.toml`` at the corners tt, slow and fast. The project's row
``pole_shift_hot`` runs the pole bench once more with typical devices at
1.32 V and 85 C, where the pole moves most with R1 at typical process. The
benches are listed in the table.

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
     - command bench (``sourwood.headroom``), DC trim search, operating
       points at 800k, 3.2M and 490k (Z near 0.11 V), devices found by their
       nets in the simulated netlist
     - saturation_margin_mv, x_stack_m4_mv, x_stack_m16_mv, r_x_mohm
   * - model
     - command bench (``sourwood.model``), VCII alone, parameter extraction,
       transistor and model channel AC
     - every parameter at both levels, both poles, pole_error_pct
   * - logic
     - command bench (``sourwood.logic``), Verilator logic bench and Icarus
       reset test on the RTL, no corners
     - failures, unknown_outputs
   * - flow
     - command bench (``sourwood.flow``), stock OpenROAD flow and timing at
       slow and fast, no corners
     - setup_slack_ns, hold_slack_ns, route_violations

The benches ``trim_sweep``, ``vcii_dc``, ``vcii_loop``, ``rhigh_check``,
``loop_wells``, ``model_sweeps``, ``power_blocks`` and ``sensor_faults`` feed
no row. Make targets run them and record their results in ``doc/results/``.

Six planted faults are ``[[fault]]`` entries. Each is a patch that signoff
applies to a copy of the project, and each must make the named check fail.
``vcii_mirror_ratio`` is a listed miss in ``signoff/pending``. Its slip moves
the trim code so far that the DC search at slow finds no code, and a stopped
run does not count as a catch (``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``comparator_nand_latch.patch``
     - comparator latch built of NAND gates
     - row ``comparator_above``
   * - ``vcii_mirror_ratio.patch``
     - M4 20u wide, twice M3, in the vcii schematic and layout, which moves
       the model bench's beta to about 2.4
     - row ``pole`` (listed miss)
   * - ``vcii_mirror_length.patch``
     - M9 and M10 2 um long instead of 20 um in the vcii schematic and
       layout, which moves the model bench's r_y from 8.0 to 24.5 kOhm at tt
     - row ``pole_shift``
   * - ``vcii_tail_length.patch``
     - MT2 40 um long instead of 4 um in the vcii schematic and layout, which
       cuts the X-Z tail to about a tenth and moves the model bench's alpha
       to 0.938 and r_z to 15.3 kOhm at tt
     - row ``pole_shift_hot``
   * - ``vcii_well_to_vdd.patch`` (``signoff/core.toml``)
     - one unit of M6 with its well tied to vdd instead of x, in the layout
     - LVS of the core
   * - ``logic_cmp_falling_edge.patch``
     - cmp sampled on the falling edge of clk
     - row ``logic_bench``

Not run: the crossings of the specification's ranges other than those
recorded in ``doc/results/crossings.txt``, comparator offset over mismatch on
the extracted core, and the recovery in time from the sensor faults.
