distortion of a 1 kHz tone after a DC trim search
* ============================================================================
* thd.sp  --  THD of a 200 mVpp 1 kHz tone on 150 mV
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* trim at 300 mV, then the tone: 150 mV excitation, 100 mV amplitude
vexc   exc_in 0 dc 0.9 sin(0.75 0.1 1k)
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit
save vout
tran 1u 6m 2m 4u
wrdata thd.txt v(vout)
.endc
.end
