model channel sweep points
* ============================================================================
* model_sweep.sp  --  model channel sweep points
* ============================================================================
* A template for sourwood.model_sweeps, which puts in the temperature, the
* trim state and the control lines of each sweep point.

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.temp {TEMP}
{TRIM}

* excitation 300 mV above vcm, AC on top
vexc   exc_in 0 dc 0.9 ac 1
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit
set num_threads=1
save v(vout) v(exc)
{RUNS}
.endc
.end
