# sourwood-sense

sourwood-sense is a trimmed resistive-sensor front end for the battery-thermistor pin of a charger PMIC, in IHP SG13G2 with sg13_lv devices. The thermistor is the input resistor R1 of a first-order low-pass built on a bulk-driven second-generation voltage conveyor (VCII), after the type-1 circuit of Jaikla et al., "Reconfigurable Voltage-Mode First-Order Multifunction Filter Employing Second-Generation Voltage Conveyor (VCII) With Complete Standard Functions and Electronically Controllable Modification", IEEE Access, Section II-C. The output is vcm - (Rf/R1)·Vexc with a pole near 10 kHz set by C and Rf alone, and the low-impedance Z terminal drives the ADC's 2 pF sampling capacitor directly. A 5-bit rhigh array trims Rf against an external 800 kOhm reference with a StrongARM comparator and a successive-approximation search written in SystemVerilog, which runs inside ngspice through d_cosim and Verilator.

The whole channel is at transistor level. Leaf cells are xschem schematics (`xschem/`), and the channel above them is SPICE (`spice/channel.spice`).

```
 exc --R1-- snsr --+                       +--[trim_array Rf]--+
 exc -Rref-- rref -+-[mux]--Riso-- y ------+                   |
                                           [vcii]  x --[cap_x 20p]-- vcm
              ibias --[bias_mirror]--------+  z ----+----------+---- vout (2 pF ADC)
                                                    +-RC-[comparator]-RC- vcmp
                                                           |
                                 clk, cmp_en -[nand2b]-----+   cmp --> trim_search.sv
                                                                      (d_cosim, Verilator)
```

## 1. Results

The figures are the worst over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), and over 10 fixed-seed mismatch samples at each corner where a row has them. The channel is simulated with the drawn core (vcii and bias_mirror) as extracted from its layout and the other leaf cells as schematics. The tables are written by `make results` from the `values.csv` of the last whole `signoff run` of each configuration, which the Where column names.

The channel's rows are listed below.

<!-- results channel: begin -->
<!-- results channel: end -->

The drawn core alone is judged in `signoff/core.toml`, with DRC and LVS of both cells and the row below.

<!-- results core: begin -->
<!-- results core: end -->

Every unmet row and every part not built yet is listed with its reason in `signoff/pending`, which CI prints. The design failures met so far are in `doc/failures.rst`, and the findings of the reviews with the run that covers each are in `doc/design_review.rst`. The crossings of the specification's ranges (`make crossings`) and the loop margins with estimated n-well capacitance (`make wells`) are recorded in `doc/results/`.

## 2. Running it

Two commands set up a fresh machine and run it, from the project's root, as root (they install Debian and Python packages):

| Purpose | Command |
|---|---|
| Main job: build, then one trim search of the whole channel at the typical corner | `bash .ci/setup && make trim` |
| Tests: build, pytest, then `signoff run` on every configuration in `signoff/` | `bash .ci/setup && make test` |

`.ci/run` is the second command. A whole CI run (`.ci/run` in a fresh clone with an empty HOME) takes about 2.5 minutes on 8 cores, of which `signoff run` takes about 2 minutes. One trim run at tt takes about 26 s of CPU (`signoff sim signoff/channel.toml trim --corner tt --samples 0`). Other targets are `make trim-sweep` (all 32 trim codes at each corner, recorded in `doc/results/trim_sweep.txt`) `make blocks` (VCII block benches and the rhigh check, recorded in `doc/results/blocks.txt`), `make layout` (GDS of the drawn core in `build/layout/`) `make layout-plot` (its picture, `doc/plots/core_layout.png`) `make rule-check` (LU.b and the wide-metal spacing rules on the drawn GDS, measured by the project's own script) and `make well-cap` (n-well capacitance of the vcii's bulk-driven inputs, estimated from the GDS).

## 3. Tools

The project needs these tools on the machine, and `.ci/setup` stops if one is missing:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner and holds each figure to the specification |
| ngspice 45 with XSPICE, OSDI, d_cosim and `vlnggen` | every simulation |
| Verilator | builds the trim logic into the shared object that d_cosim loads |
| Icarus Verilog | the logic's reset test (not written yet) |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Magic | draws the core cells and writes their GDS |
| KLayout Python module (`$PYTHON_EXE`) | marks rhigh layers in the core GDS and draws its picture |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols and standard cells |
| Python 3 with numpy, pytest and the klayout module | measurement code (`sourwood/`), the rule check and their tests |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this release candidate, and SIGNOFF FAIL means that a check failed outside that list.

## 4. Layout of the project

The table lists where each part lives.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias_mirror, vcii, mux, trim_array, comparator, cap_x |
| `scripts/` | generator of the regular trim array schematic (`gen_trim_array.py`) |
| `scripts/rule_check.py`, `mk/rules.mk` | the project's own check of LU.b and wide-metal spacing |
| `spice/channel.spice` | the channel, hand-written |
| `rtl/trim_search.sv`, `mk/logic.mk` | trim search logic and its d_cosim build |
| `layout/`, `mk/layout.mk` | Magic Tcl of the drawn core (bias_mirror, vcii) on shared row procs (`units.tcl`) |
| `benches/` | ngspice decks run by `signoff` |
| `sourwood/`, `tests/` | measurement code (THD, loop gain by Tian's method, saturation margins) and its pytest tests |
| `scripts/results_table.py` | results tables of README and the datasheet from a run's `values.csv` |
| `signoff/crossings/` | configuration of the crossings, run outside CI by `make crossings` |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | datasheet, failures, design review, recorded results |
