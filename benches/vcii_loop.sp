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

* probes: series source from the sense pin to the driven pin, current out of the driven pin
vpy      ys       y        dc 0 ac 0
ipy      y        0        dc 0 ac 0
vpz      zs       z        dc 0 ac 0
ipz      z        0        dc 0 ac 0

xbias    vdd 0 ibias vpb vgp bias_mirror
xdut     vdd 0 y ys x z zs vcm vpb vgp vcii

.control
set noaskquit
let pole_values = vector(2)
let index = 0

foreach resistance 800k 3.2meg
  alter r1 = $resistance
  op

  * filter pole, exc to z with both loops closed
  alter vexc acmag = 1
  ac dec 100 10 1meg
  alter vexc acmag = 0
  let response = db(v(z)/v(exc))
  let response = response - response[0]
  meas ac pole_hz when response=-3 fall=1
  let pole_values[index] = pole_hz
  let index = index + 1

  * Y-X loop, probe runs for Tian's method
  alter vpy acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vpy acmag = 0
  alter ipy acmag = 1
  ac dec 40 100 100meg
  alter ipy acmag = 0
  let va = {$voltage_run}.v(y)
  let vb = {$voltage_run}.i(vpy)
  let vc = v(y)
  let vd = i(vpy)
  wrdata vcii_loop_{$resistance}_yx.txt va vb vc vd

  * X-Z loop
  alter vpz acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vpz acmag = 0
  alter ipz acmag = 1
  ac dec 40 100 100meg
  alter ipz acmag = 0
  let va = {$voltage_run}.v(z)
  let vb = {$voltage_run}.i(vpz)
  let vc = v(z)
  let vd = i(vpz)
  wrdata vcii_loop_{$resistance}_xz.txt va vb vc vd
end

let pole_khz = pole_values[0]/1e3
let pole_shift_pct = 100*abs(pole_values[1] - pole_values[0])/pole_values[0]
echo "pole_khz = $&pole_khz"
echo "pole_shift_pct = $&pole_shift_pct"
.endc
.end
