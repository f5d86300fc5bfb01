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
save vout i(vsupply) i(vbiasrail)
tran 0.5u 1.5m

* supply and bench reference, averaged over 1 ms after settling
let supply = -(i(vsupply) + i(vbiasrail))
meas tran current avg supply from = 0.5m to = 1.5m
let power = 1e6*vdd_level*current
echo "power_uw = $&power"
.endc
.end
