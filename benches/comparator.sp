comparator decision, input offset and idle current
* ============================================================================
* comparator.sp  --  comparator decision, offset and idle current
* ============================================================================

* Supply and device
vsup vdd 0 {vdd}
xcmp vdd 0 clk inp inn cmp comparator
cload cmp 0 10f

* Clock
* Starts high (reset), fires on the falling edges at 1 us and 101 us.
vclk clksource 0 pulse({vdd} 0 1u 20n 20n 49.98u 100u)
rclk clksource clk 1k

* Inputs at 0.3 V common mode
* The difference turns from first_mv to second_mv at 55 us, after the first
* read. The offset search moves first_mv and runs past the first firing only.
.param first_mv = 1 second_mv = -1
vinp inpsource 0 pwl(0 {0.3 + first_mv/2000} 55u {0.3 + first_mv/2000}
+                    56u {0.3 + second_mv/2000})
vinn innsource 0 pwl(0 {0.3 - first_mv/2000} 55u {0.3 - first_mv/2000}
+                    56u {0.3 - second_mv/2000})
rinp inpsource inp 10k
rinn innsource inn 10k

* Latch state before the first firing
* The operating point would leave the set-reset latch metastable, and a firing
* from there shows about 1 mV of false offset at tt. The latch starts from a
* decision instead (prior = 1 for high), as it does in the channel.
.param prior = 0
.ic v(xcmp.q)={prior*vdd} v(xcmp.qb)={(1 - prior)*vdd}

.csparam vdd_level = {vdd}

.control
* Search bounds live in the constant plot, which outlasts each analysis.
let half_level = vdd_level/2
let low_mv = -10
let high_mv = 10
let trial_mv = 0
let step = 0
let prior_state = 0
let threshold = vector(2)

* ----------------------------------------------------------------------------
* Decision at +1 mV and -1 mV, read 1 us after the clock returns high
* ----------------------------------------------------------------------------
save v(cmp) i(vsup)
tran 10n 160u
meas tran cmp_first find v(cmp) at=52u
meas tran cmp_second find v(cmp) at=152u
let cmp_pos = cmp_first gt half_level
let cmp_neg = cmp_second gt half_level
echo "cmp_pos = $&cmp_pos"
echo "cmp_neg = $&cmp_neg"

* Idle current with the clock held high, and in evaluate for comparison
meas tran current_reset avg i(vsup) from=70u to=98u
meas tran current_evaluate avg i(vsup) from=20u to=48u
let idle_na = -current_reset*1e9
let idle_evaluate_na = -current_evaluate*1e9
echo "idle_na = $&idle_na"
echo "idle_evaluate_na = $&idle_evaluate_na"

* ----------------------------------------------------------------------------
* Input offset by binary search over the first firing
* ----------------------------------------------------------------------------
* Each step keeps the run's mismatch draw. The threshold moves by up to
* 0.1 mV with the decision that the latch holds, so it is searched from both
* and the midpoint is the offset. Eleven halvings of 20 mV leave 10 uV.
save v(cmp)
while prior_state < 2
  let low_mv = -10
  let high_mv = 10
  let step = 0
  alterparam prior = $&prior_state
  while step < 11
    let trial_mv = (low_mv + high_mv)/2
    alterparam first_mv = $&trial_mv
    reset
    tran 10n 2u
    meas tran decision find v(cmp) at=1.9u
    if decision > half_level
      let high_mv = trial_mv
    else
      let low_mv = trial_mv
    end
    let step = step + 1
  end
  let threshold[prior_state] = (low_mv + high_mv)/2
  let prior_state = prior_state + 1
end
let offset_mv = (threshold[0] + threshold[1])/2
let hysteresis_mv = threshold[1] - threshold[0]
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
