channel with the sensor open, shorted and its pin grounded
* ============================================================================
* sensor_faults.sp  --  sensor open, shorted and pin grounded after trim
* ============================================================================
* After a DC trim search at R1 = 800 kOhm, the sensor opens (1 TOhm), shorts
* (1 Ohm from the excitation), and the sensor pin is shorted to vss. Each
* state is a DC operating point, and the last one returns to 800 kOhm. The
* forward bias is the largest source-bulk voltage of the two input pairs.
* Run by make sensor-faults, and no row reads it.

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* excitation 300 mV above vcm
vexc   exc_in 0 dc 0.9
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

* pin-to-vss fault, open by default
rpinfault snsr_pin 0 1e15

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit
set num_threads=1
save vout vcm exc snsr_pin xdut.y xdut.xcore.x xdut.xcore.xvcii.t1 xdut.xcore.xvcii.t2

* nominal
op
let node_y = v(xdut.y)
let node_x = v(xdut.xcore.x)
let bias = 1e3*max(max("xdut.xcore.xvcii.t1" - "xdut.y", "xdut.xcore.xvcii.t1" - v(vcm)), max("xdut.xcore.xvcii.t2" - v(vout), "xdut.xcore.xvcii.t2" - "xdut.xcore.x"))
echo "nominal_vout_v = $&v(vout)"
echo "nominal_y_v = $&node_y"
echo "nominal_x_v = $&node_x"
echo "nominal_forward_bias_mv = $&bias"

* sensor open
alter rsens = 1e12
op
let node_y = v(xdut.y)
let node_x = v(xdut.xcore.x)
let bias = 1e3*max(max("xdut.xcore.xvcii.t1" - "xdut.y", "xdut.xcore.xvcii.t1" - v(vcm)), max("xdut.xcore.xvcii.t2" - v(vout), "xdut.xcore.xvcii.t2" - "xdut.xcore.x"))
echo "open_vout_v = $&v(vout)"
echo "open_y_v = $&node_y"
echo "open_x_v = $&node_x"
echo "open_forward_bias_mv = $&bias"

* sensor shorted
alter rsens = 1
op
let node_y = v(xdut.y)
let node_x = v(xdut.xcore.x)
let bias = 1e3*max(max("xdut.xcore.xvcii.t1" - "xdut.y", "xdut.xcore.xvcii.t1" - v(vcm)), max("xdut.xcore.xvcii.t2" - v(vout), "xdut.xcore.xvcii.t2" - "xdut.xcore.x"))
let pin_current = 1e6*(v(exc) - v(snsr_pin))
echo "short_vout_v = $&v(vout)"
echo "short_y_v = $&node_y"
echo "short_x_v = $&node_x"
echo "short_forward_bias_mv = $&bias"
echo "short_pin_ua = $&pin_current"

* sensor pin shorted to vss
alter rsens = 800k
alter rpinfault = 1
op
let node_y = v(xdut.y)
let node_x = v(xdut.xcore.x)
let bias = 1e3*max(max("xdut.xcore.xvcii.t1" - "xdut.y", "xdut.xcore.xvcii.t1" - v(vcm)), max("xdut.xcore.xvcii.t2" - v(vout), "xdut.xcore.xvcii.t2" - "xdut.xcore.x"))
let pin_current = 1e6*v(snsr_pin)
echo "pin_grounded_vout_v = $&v(vout)"
echo "pin_grounded_y_v = $&node_y"
echo "pin_grounded_x_v = $&node_x"
echo "pin_grounded_forward_bias_mv = $&bias"
echo "pin_grounded_pin_ua = $&pin_current"

* fault removed
alter rpinfault = 1e15
op
echo "recovered_vout_v = $&v(vout)"
.endc
.end
