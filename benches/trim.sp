whole channel trim search through d_cosim
* ============================================================================
* trim.sp  --  channel trim search and sensor steps
* ============================================================================

.include benches/board.inc
.include spice/channel.spice

* ----------------------------------------------------------------------------
* Excitation and sensor
* ----------------------------------------------------------------------------
* The excitation stays at vcm until 160 us so that the untrimmed output
* offset can be read, then rises to 300 mV above vcm.
vexc   exc_in 0 pwl(0 0.6 160u 0.6 180u 0.9)
rexc   exc_in exc 100

* Time since done, 1 V per ms, steps the sensor 800k, 1.6M, 3.2M
bsince 0 since i = v(done) > {vdd/2} ? 1e-9 : 0
csince since 0 1p
rsince since 0 1e15
bsens  exc snsr_pin i = v(exc, snsr_pin) / (v(since) < 0.25 ? 800k : v(since) < 0.5 ? 1.6meg : 3.2meg)

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
* The clock is made digital and reaches the logic directly. An analog clock
* read back through an adc_bridge stopped ngspice with "timestep too small"
* at comparator edges.
vrate  rate 0 1
aclock rate clk_d clock_10k
.model clock_10k d_osc cntl_array=[0 2] freq_array=[10k 10k] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n
aclkout [clk_d] [clk_in] clock_out
.model clock_out dac_bridge out_low=0 out_high={vdd} t_rise=200n t_fall=200n
rclk   clk_in clk 1k
vrst   rst_n  0 pwl(0 0 250u 0 250.02u {vdd})

* ----------------------------------------------------------------------------
* Trim search logic
* ----------------------------------------------------------------------------
.model trim_logic d_cosim simulation="$ROOT/build/logic/trim_search_cosim.so" delay=100n
.model logic_in   adc_bridge in_low={0.33*vdd} in_high={0.67*vdd} rise_delay=10n fall_delay=10n
.model logic_out  dac_bridge out_low=0 out_high={vdd} t_rise=50n t_fall=50n

alogic_in  [rst_n cmp] [rst_n_d cmp_d] logic_in
alogic     [cmp_d rst_n_d clk_d]
+          [sat_d done_d en_d half_d sel_d t4_d t3_d t2_d t1_d t0_d] trim_logic
alogic_out [sat_d done_d en_d half_d sel_d t4_d t3_d t2_d t1_d t0_d]
+          [sat done en_o half_o sel_o t4_o t3_o t2_o t1_o t0_o] logic_out

rt4   t4_o   trim4   1k
rt3   t3_o   trim3   1k
rt2   t2_o   trim2   1k
rt1   t1_o   trim1   1k
rt0   t0_o   trim0   1k
rhalf half_o half    1k
rsel  sel_o  sel_ref 1k
ren   en_o   cmp_en  1k

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.csparam vdd_level = {vdd}

.control
set noaskquit
save vout exc vcm done sat trim4 trim3 trim2 trim1 trim0 cmp cmp_en
+ v(xdut.xcore.xvcii.t1) v(xdut.xcore.xvcii.t2) v(xdut.y) v(xdut.xcore.x)
+ v(xdut.xcore.gclk)
tran 0.5u 2.9m
wrdata trim_wave.txt v(vout) v(done) v(cmp_en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* untrimmed output offset, zero excitation, code 0
let out_offset = v(vout) - v(vcm)
meas tran offset avg out_offset from=130u to=150u
let offset_mv = 1000*offset
echo "offset_before_trim_mv = $&offset_mv"

* final code
let half_level = vdd_level/2
meas tran t_done when v(done) = $&half_level rise = 1
let t_read = t_done + 100u
meas tran b4 find v(trim4) at = $&t_read
meas tran b3 find v(trim3) at = $&t_read
meas tran b2 find v(trim2) at = $&t_read
meas tran b1 find v(trim1) at = $&t_read
meas tran b0 find v(trim0) at = $&t_read
meas tran sat_level find v(sat) at = $&t_read
let code = 16*(b4 gt half_level) + 8*(b3 gt half_level) + 4*(b2 gt half_level) + 2*(b1 gt half_level) + (b0 gt half_level)
let saturated = sat_level gt half_level
let done_ms = t_done*1e3
echo "code = $&code"
echo "sat = $&saturated"
echo "done_ms = $&done_ms"

* comparator firings, falling edges of the gated clock
let gate_high = "xdut.xcore.gclk" gt half_level
let last = length(gate_high) - 1
let gate_falls = gate_high[0,last-1]*(1 - gate_high[1,last])
let after_done = time[1,last] gt t_done
let firings = floor(mean(gate_falls*(1 - after_done))*last + 0.5)
let firings_after_done = floor(mean(gate_falls*after_done)*last + 0.5)
echo "firings = $&firings"
echo "firings_after_done = $&firings_after_done"

* output at each sensor value, last 50 us of each 250 us step
let from_800k  = t_done + 200u
let to_800k    = t_done + 250u
let from_1600k = t_done + 450u
let to_1600k   = t_done + 500u
let from_3200k = t_done + 700u
let to_3200k   = t_done + 750u
meas tran vo_800k  avg v(vout) from = $&from_800k  to = $&to_800k
meas tran vo_1600k avg v(vout) from = $&from_1600k to = $&to_1600k
meas tran vo_3200k avg v(vout) from = $&from_3200k to = $&to_3200k
let excitation = v(exc) - 0.6
meas tran vexc avg excitation from = $&from_800k to = $&to_3200k

let gain_error = 100*(abs(vo_800k - 0.6)/vexc - 1)
let deviation_1600k = 1000*abs(abs(vo_1600k - 0.6) - vexc*800k/1.6meg)
let deviation_3200k = 1000*abs(abs(vo_3200k - 0.6) - vexc*800k/3.2meg)
echo "gain_error_pct = $&gain_error"
echo "deviation_mv = $&deviation_1600k"
echo "deviation_mv = $&deviation_3200k"

* largest source-bulk forward bias of the four bulk-driven inputs
let window = time gt 100u
* Dotted node names must be quoted in expressions.
let fb_m1 = "xdut.xcore.xvcii.t1" - "xdut.y"
let fb_m2 = "xdut.xcore.xvcii.t1" - v(vcm)
let fb_m5 = "xdut.xcore.xvcii.t2" - v(vout)
let fb_m6 = "xdut.xcore.xvcii.t2" - "xdut.xcore.x"
let fb_all = vecmax(fb_m1*window - (1 - window))
let fb_all = max(fb_all, vecmax(fb_m2*window - (1 - window)))
let fb_all = max(fb_all, vecmax(fb_m5*window - (1 - window)))
let fb_all = max(fb_all, vecmax(fb_m6*window - (1 - window)))
let forward_bias = 1000*fb_all
echo "forward_bias_mv = $&forward_bias"
.endc
.end
