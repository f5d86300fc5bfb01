loop gain of both VCII loops and the filter pole
* ============================================================================
* vcii_loop.sp  --  both VCII loop gains and the filter pole
* ============================================================================

* ----------------------------------------------------------------------------
* Low-pass filter around the VCII, loops broken at ys and zs
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ib       vdd      ibias    250n
vcm      vcm_src  0        0.6
rcm      vcm_src  vcm      1k
vexc     exc_src  0        0.9
rexc     exc_src  exc      1k

r1       exc      snsr     800k
cpin     snsr     0        10p
riso     snsr     y        30k
rf       z        y        800k
cx       x        vcm      20p
cz       z        0        2p

* probes: series source from the driven pin to the sense pin, current into the sense pin
vpy      ys       y        dc 0 ac 0
ipy      0        ys       dc 0 ac 0
vpz      zs       z        dc 0 ac 0
ipz      0        zs       dc 0 ac 0

xbias    vdd 0 ibias vpb vgp bias_mirror
xdut     vdd 0 y ys x z zs vcm vpb vgp vcii

.control
set noaskquit
let pm_xz_deg = 360
let pm_yx_deg = 360
let r1_values = vector(2)
let r1_values[0] = 800k
let r1_values[1] = 3.2meg
let pole_values = vector(2)
let index = 0

while index < 2
  let r1_now = r1_values[index]
  alter r1 = $&r1_now
  op

  * filter pole, exc to z with both loops closed
  alter vexc acmag = 1
  ac dec 100 10 1meg
  alter vexc acmag = 0
  let response = db(v(z)/v(exc))
  let response = response - response[0]
  let pole_hz = 0
  meas ac pole_hz when response=-3 fall=1
  let pole_values[index] = pole_hz
  let fp = pole_hz/1e3
  echo "pole_khz_r1_$&index = $&fp"

  * Y-X loop
  alter vpy acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vpy acmag = 0
  alter ipy acmag = 1
  ac dec 40 100 100meg
  let tv = -{$voltage_run}.v(y)/{$voltage_run}.v(ys)
  let ti = i(vpy)/(1 - i(vpy))
  alter ipy acmag = 0
  let t = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(t)
  let phase = 180/pi*cph(t)
  meas ac f_unity when gain=0 fall=1
  meas ac phase_unity find phase at=f_unity
  let margin = 180 + phase_unity - 360*floor((180 + phase_unity + 180)/360)
  if margin < pm_yx_deg
    let pm_yx_deg = margin
  end
  let fc = f_unity/1e3
  echo "fc_yx_khz_r1_$&index = $&fc"
  echo "pm_yx_deg_r1_$&index = $&margin"

  * X-Z loop
  alter vpz acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vpz acmag = 0
  alter ipz acmag = 1
  ac dec 40 100 100meg
  let tv = -{$voltage_run}.v(z)/{$voltage_run}.v(zs)
  let ti = i(vpz)/(1 - i(vpz))
  alter ipz acmag = 0
  let t = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(t)
  let phase = 180/pi*cph(t)
  meas ac f_unity when gain=0 fall=1
  meas ac phase_unity find phase at=f_unity
  let margin = 180 + phase_unity - 360*floor((180 + phase_unity + 180)/360)
  if margin < pm_xz_deg
    let pm_xz_deg = margin
  end
  let fc = f_unity/1e3
  echo "fc_xz_khz_r1_$&index = $&fc"
  echo "pm_xz_deg_r1_$&index = $&margin"

  let index = index + 1
end

let pole_khz = pole_values[0]/1e3
let pole_shift_pct = 100*abs(pole_values[1] - pole_values[0])/pole_values[0]
echo "pole_khz = $&pole_khz"
echo "pole_shift_pct = $&pole_shift_pct"
echo "pm_yx_deg = $&pm_yx_deg"
echo "pm_xz_deg = $&pm_xz_deg"
.endc
.end
