X-Z loop gain of the VCII core alone
* ============================================================================
* core_loop.sp  --  X-Z loop of the drawn core by Tian's method
* ============================================================================

* ----------------------------------------------------------------------------
* Core with Y and X held
* ----------------------------------------------------------------------------
* X is held at the channel's levels for R1 = 800 kOhm and 3.2 MOhm, and Z
* drives 2 pF and about 800 kOhm of rhigh into Y at vcm.
vdd      vdd      0        {vdd}
ib       vdd      ibias    250n
vcm      vcm      0        0.6
vy       y        0        0.6
vx       x        0        0.30
cz       z        0        2p
xrz      z        y        0        rhigh w=0.5e-6 l=246e-6 m=1 b=0

* probes: series source from the sense pin to Z, current source on Z
vprobe_xz zs      z        dc 0 ac 0
iprobe_xz z       0        dc 0 ac 0

xbias    vdd 0 ibias vpb vgp bias_mirror
xdut     vdd 0 y y x z zs vcm vpb vgp vcii

.control
set noaskquit

foreach level 300m 525m
  alter vx dc = $level
  op
  let z_mv = 1000*v(z)
  echo "z_mv_$level = $&z_mv"

  alter vprobe_xz acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vprobe_xz acmag = 0
  alter iprobe_xz acmag = 1
  ac dec 40 100 100meg
  alter iprobe_xz acmag = 0
  let va = {$voltage_run}.v(z)
  let vb = {$voltage_run}.i(vprobe_xz)
  let vc = v(z)
  let vd = i(vprobe_xz)
  wrdata core_loop_{$level}_xz.txt va vb vc vd
end
.endc
.end
