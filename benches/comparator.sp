comparator decision and idle current
* ============================================================================
* comparator.sp  --  comparator decision at +-1 mV and idle current
* ============================================================================

* Supply and device
vsup vdd 0 {vdd}
xcmp vdd 0 clk inp inn cmp comparator
cload cmp 0 10f

* Clock
* Starts high (reset), fires on the falling edges at 50 us and 150 us.
vclk clksource 0 pulse({vdd} 0 50u 20n 20n 49.98u 100u)
rclk clksource clk 1k

* Inputs at 0.3 V common mode
* The difference turns from +1 mV to -1 mV at 102 us, after the first read.
vinp inpsource 0 pwl(0 0.3005 102u 0.3005 103u 0.2995)
vinn innsource 0 pwl(0 0.2995 102u 0.2995 103u 0.3005)
rinp inpsource inp 10k
rinn innsource inn 10k

.control
save v(cmp) v(vdd) i(vsup)
tran 10n 210u

* Decision read 1 us after the rising edge
meas tran cmp_first find v(cmp) at=101u
meas tran cmp_second find v(cmp) at=201u
meas tran supply find v(vdd) at=101u
let cmp_pos = cmp_first gt supply/2
let cmp_neg = cmp_second gt supply/2

* Idle current, clock low after the decision and clock high
meas tran current_held avg i(vsup) from=70u to=98u
meas tran current_reset avg i(vsup) from=120u to=148u
let idle_held_na = -current_held*1e9
let idle_reset_na = -current_reset*1e9
let idle_na = (idle_held_na + idle_reset_na + abs(idle_held_na - idle_reset_na))/2

echo "cmp_pos = $&cmp_pos"
echo "cmp_neg = $&cmp_neg"
echo "idle_held_na = $&idle_held_na"
echo "idle_reset_na = $&idle_reset_na"
echo "idle_na = $&idle_na"
.endc
.end
