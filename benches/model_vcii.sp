VCII alone, small-signal parameters at the channel levels
* ============================================================================
* model_vcii.sp  --  VCII alone, small-signal parameters at the channel levels
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
vground  vss      0        0
ibench   vdd      ibias_in 250n
rbias    ibias_in ibias    1k
vcommon  vcm_in   0        0.6
rcommon  vcm_in   vcm      100

* ----------------------------------------------------------------------------
* Probes and loads
* ----------------------------------------------------------------------------
* Y takes a test current with no DC, as in the channel, where R1 and Rf
* cancel at Y. X is held at its channel level. Z carries the channel's load
* current through 800 kOhm to vcm, where Y sits, and the ADC's 2 pF.
iprobe   0        y        dc 0 ac 0
vforce   x_src    0        dc 0.3 ac 0
rforce   x_src    x        1k
iload    0        z        dc 0 ac 0
rload    z        vcm      800k
cload    z        0        2p

xbias    vdd vss ibias vpb vgp bias_mirror
xdut     vdd vss y y x z z vcm vpb vgp vcii

.csparam vdd_level = {vdd}

.control
set noaskquit
set num_threads=1
save v(y) v(x) v(z) i(vforce)

* X and Z at 0.30 V (R1 = 800 kOhm) and 0.525 V (R1 = 3.2 MOhm)
foreach point 800k 3200k
  let level = 0.3
  if $point = 3200k
    let level = 0.525
  end
  alter vforce dc = $&level
  op
  echo "operating point $point: y = $&v(y) x = $&v(x) z = $&v(z)"

  * current into Y
  alter iprobe acmag = 1
  ac dec 20 1 1meg
  wrdata model_y_$point v(y) i(vforce) v(x)
  alter iprobe acmag = 0

  * voltage at X
  alter vforce acmag = 1
  ac dec 20 1 1meg
  wrdata model_x_$point v(x) v(z) i(vforce)
  alter vforce acmag = 0

  * current into Z
  alter iload acmag = 1
  ac dec 20 1 1meg
  wrdata model_z_$point v(z) v(x)
  alter iload acmag = 0
end

* follower range, X swept across the supply
dc vforce 0 $&vdd_level 2m
wrdata model_range v(x) v(z) i(vforce)
.endc
.end
