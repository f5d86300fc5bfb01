trim array code sweep
* ============================================================================
* trim_sweep.sp  --  trim array resistance over all 32 codes
* ============================================================================

* Supply and device
vsup vdd 0 {vdd}
xtrim vdd 0 a b t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb trim_array

* Measuring ports, Z side at 0.3 V and Y side at 0.6 V
va a 0 dc 0.3
vb b 0 dc 0.6

* Code bits through 1 kOhm
vbit0 t0source 0 dc 0
vbit1 t1source 0 dc 0
vbit2 t2source 0 dc 0
vbit3 t3source 0 dc 0
vbit4 t4source 0 dc 0
vbar0 t0bsource 0 dc {vdd}
vbar1 t1bsource 0 dc {vdd}
vbar2 t2bsource 0 dc {vdd}
vbar3 t3bsource 0 dc {vdd}
vbar4 t4bsource 0 dc {vdd}
vhalf halfsource 0 dc 0
vhalfb halfbsource 0 dc {vdd}
rt0 t0source t0 1k
rt1 t1source t1 1k
rt2 t2source t2 1k
rt3 t3source t3 1k
rt4 t4source t4 1k
rt0b t0bsource t0b 1k
rt1b t1bsource t1b 1k
rt2b t2bsource t2b 1k
rt3b t3bsource t3b 1k
rt4b t4bsource t4b 1k
rhalf halfsource half 1k
rhalfb halfbsource halfb 1k

.control
op
let supply = v(vdd)
set high = "$&supply"

* Results live in the const plot, since every op opens a plot of its own.
setplot const
let resistance = vector(32)
let gate_worst = 0
let code = 0
let k = 0

* Code loop
repeat 32
  let k = 0
  repeat 5
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let level = bit*$high
    let levelb = (1 - bit)*$high
    alter vbit$&k dc = $&level
    alter vbar$&k dc = $&levelb
    let k = k + 1
  end
  op
  let current = -i(vb)
  let resistance[code] = (v(b) - v(a))/current

  * Closed gates, voltage across each shorted segment over the string current
  let across = vector(5)
  let across[4] = v(xtrim.nbit4) - v(xtrim.nbit3)
  let across[3] = v(xtrim.nbit3) - v(xtrim.nbit2)
  let across[2] = v(xtrim.nbit2) - v(xtrim.nbit1)
  let across[1] = v(xtrim.nbit1) - v(xtrim.nbit0)
  let across[0] = v(xtrim.nbit0) - v(a)
  let k = 0
  repeat 5
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let gate = (1 - bit)*across[k]/current
    if gate > gate_worst
      let gate_worst = gate
    end
    let k = k + 1
  end
  let gate = (v(xtrim.nhalf) - v(xtrim.nbit4))/current
  if gate > gate_worst
    let gate_worst = gate
  end
  let code = code + 1
end

* Code 0 with the half segment inserted
let k = 0
repeat 5
  alter vbit$&k dc = 0
  alter vbar$&k dc = $high
  let k = k + 1
end
alter vhalf dc = $high
alter vhalfb dc = 0
op
let resistance_half = (v(b) - v(a))/(-i(vb))

* Figures
let steps = resistance[1,31] - resistance[0,30]
let step_mean = (resistance[31] - resistance[0])/31
let worst_step_lsb = vecmax(abs(steps - step_mean))/step_mean
let monotonic = vecmin(steps) gt 0
let r_code0_kohm = resistance[0]/1e3
let r_code31_kohm = resistance[31]/1e3
let r_half_kohm = (resistance_half - resistance[0])/1e3
let lsb_kohm = step_mean/1e3
let gate_kohm = gate_worst/1e3
echo "r_code0_kohm = $&r_code0_kohm"
echo "r_code31_kohm = $&r_code31_kohm"
echo "r_half_kohm = $&r_half_kohm"
echo "lsb_kohm = $&lsb_kohm"
echo "worst_step_lsb = $&worst_step_lsb"
echo "monotonic = $&monotonic"
echo "gate_kohm = $&gate_kohm"
.endc
.end
