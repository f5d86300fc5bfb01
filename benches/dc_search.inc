* ============================================================================
* dc_search.inc  --  DC trim search in the control block
* ============================================================================
* Needs trim_dc.inc. The trial keeps its bit while
* vout stays above vcmp, as the logic does with the comparator.

* comparator clock held low
vclkoff clkoff 0 0
rclkoff clkoff clk 1k

.csparam vdd_level = {vdd}

.control
* successive approximation on the reference
alter vsel dc = $&vdd_level
let code = 0
let weight = 16
while weight >= 1
  let trial = code + weight
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  let l4 = b4*vdd_level
  let l3 = b3*vdd_level
  let l2 = b2*vdd_level
  let l1 = b1*vdd_level
  let l0 = b0*vdd_level
  alter vt4 dc = $&l4
  alter vt3 dc = $&l3
  alter vt2 dc = $&l2
  alter vt1 dc = $&l1
  alter vt0 dc = $&l0
  op
  if v(vout) > v(vcmp)
    let code = trial
  end
  let weight = weight/2
end

* sensor selected, half step inserted
alter vsel dc = 0
alter vhalf dc = $&vdd_level
echo "code = $&code"
.endc
