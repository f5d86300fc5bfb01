channel supply power with the trim idle
* ============================================================================
* power.sp  --  supply power, trim idle, typical corner
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice

* excitation and sensor, excitation current not counted
vexc   exc_in 0 dc 0.9
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

* search finished: mid code, half inserted, sensor selected, clock running
vclkrun clkrun_in 0 pulse(0 {vdd} 50u 200n 200n 50u 100u)
rclkrun clkrun_in clk 1k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.csparam vdd_level = {vdd}

.control
set noaskquit
alter vt4 dc = $&vdd_level
alter vhalf dc = $&vdd_level
save vout exc rref_pin i(vsupply) i(vbiasrail) i(vcommon) i(vlevel)
tran 0.5u 1.5m

* Supply and bench reference, plus the channel's own vcm and vcmp currents
* counted as if drawn from vdd, averaged over 1 ms after settling. The parked
* reference pin returns excitation current into vcm, which is added back so
* that it does not hide the channel's draw.
let supply = -(i(vsupply) + i(vbiasrail))
let parked = (v(exc) - v(rref_pin))/800k
let references = abs(parked - i(vcommon)) + abs(i(vlevel))
meas tran current avg supply from = 0.5m to = 1.5m
meas tran reference_current avg references from = 0.5m to = 1.5m
let power = 1e6*vdd_level*(current + reference_current)
echo "power_uw = $&power"
.endc
.end
