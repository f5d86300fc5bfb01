* ============================================================================
* board.inc  --  board around the channel, shared by the benches
* ============================================================================

* supply ramp, no operating point needed
vsupply  vdd_in 0   dc {vdd} pwl(0 0 20u {vdd})
rsupply  vdd_in vdd 2
vground  vss 0      0

* references
ibench   vdd_bias ibias_in 250n
vbiasrail vdd_bias 0 {vdd}
rbench   vdd_bias ibias_in 1g
rbias    ibias_in ibias 1k
vcommon  vcm_in 0   0.6
rcommon  vcm_in vcm 100
vlevel   vcmp_in 0  0.3
rlevel   vcmp_in vcmp 1k

* reference resistor and pins
rref     exc rref_pin 800k
cref     rref_pin 0 10p
csensor  snsr_pin 0 10p
cadc     vout 0 2p
