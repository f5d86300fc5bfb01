output noise after a DC trim search
* ============================================================================
* noise.sp  --  integrated output noise at R1 = 800 kOhm
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* excitation 300 mV above vcm
vexc   exc_in 0 dc 0.9 ac 1
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit

* 10 Hz to 10 kHz, sparse solver (KLU breaks .noise)
op
noise v(vout) vexc dec 20 10 10k
let total = onoise_total*1e6
echo "noise_uvrms = $&total"
.endc
.end
