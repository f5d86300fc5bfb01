* ============================================================================
* dc_search.inc  --  DC trim search in the control block
* ============================================================================
* Needs trim_dc.inc and a sensor rsens of 800 kOhm on a 0.3 V excitation.
* The trial keeps its bit while vout stays above vcmp, as the logic does with
* the comparator.

* comparator clock held low
vclkoff clkoff 0 0
rclkoff clkoff clk 1k

.csparam vdd_level = {vdd}

.control
* successive approximation on the reference, then one last pass in the
* final state of the logic: code, half inserted, sensor selected
alter vsel dc = $&vdd_level
alter vhalf dc = 0
let code = 0
let weight = 16
while weight >= 0.5
  if weight >= 1
    let trial = code + weight
  else
    let trial = code
    alter vsel dc = 0
    alter vhalf dc = $&vdd_level
  end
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
  if weight >= 1
    if v(vout) > v(vcmp)
      let code = trial
    end
  end
  let weight = weight/2
end

* Stop before any analysis unless the channel converts: the trimmed Rf is
* within a few percent of the 800 kOhm reference, so |vout - vcm| must lie
* within 10 % of the excitation at R1 = 800 kOhm.
let vout_dc = v(vout)
let conversion = abs(v(vout) - 0.6)/0.3
let half_state = v(half) gt vdd_level/2
let sensor_state = v(sel_ref) lt vdd_level/2
echo "code = $&code"
echo "half_inserted = $&half_state"
echo "sensor_selected = $&sensor_state"
echo "vout_dc = $&vout_dc"
if abs(conversion - 1) > 0.1
  echo "dc_search: vout $&vout_dc V does not convert at code $&code, stopping"
  quit 1
end
.endc
