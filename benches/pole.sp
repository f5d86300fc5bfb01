filter pole after a DC trim search
* ============================================================================
* pole.sp  --  filter pole after a DC trim search
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* excitation 300 mV above vcm, AC on top
vexc   exc_in 0 dc 0.9 ac 1
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit

* pole at 800 kOhm and 3.2 MOhm
alter rsens = 800k
op
ac dec 40 100 1meg
let gain = vdb(vout)
meas ac corner when gain = gain[0]-3 fall = 1
set pole_low = "$&corner"

alter rsens = 3.2meg
op
ac dec 40 100 1meg
let gain = vdb(vout)
meas ac corner when gain = gain[0]-3 fall = 1
set pole_high = "$&corner"

let pole = $pole_low/1e3
let shift = 100*abs($pole_high - $pole_low)/$pole_low
echo "pole_khz = $&pole"
echo "pole_shift_pct = $&shift"
.endc
.end
