VCII operating point, gains and junction bias
* ============================================================================
* vcii_dc.sp  --  VCII operating point, gains and junction bias
* ============================================================================

* ----------------------------------------------------------------------------
* Low-pass filter around the VCII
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

xbias    vdd 0 ibias vpb vgp bias_mirror
xdut     vdd 0 y y x z z vcm vpb vgp vcii

* ----------------------------------------------------------------------------
* Test fixture: X held, Y fed by a current
* ----------------------------------------------------------------------------
vddt     vddt     0        {vdd}
ibt      vddt     ibiast   250n
vcmt     vcmt     0        0.6
vxt      xt       0        0.6
iyt      0        yt       0
czt      zt       0        2p

xbiast   vddt 0 ibiast vpbt vgpt bias_mirror
xfix     vddt 0 yt yt xt zt zt vcmt vpbt vgpt vcii

.control
set noaskquit

* filter
op
let vout = v(z)
let gain_error_pct = 100*(abs(vout - 0.6)/0.3 - 1)
let supply_ua = -1e6*i(vdd)
echo "vout_v = $&vout"
echo "gain_error_pct = $&gain_error_pct"
echo "supply_ua = $&supply_ua"

* beta and r_y, +-50 nA into Y
dc iyt -50n 50n 100n
let beta = -(i(vxt)[1] - i(vxt)[0])/100n
let r_y_kohm = 1e-3*(v(yt)[1] - v(yt)[0])/100n
echo "beta = $&beta"
echo "r_y_kohm = $&r_y_kohm"

* alpha, X from 0.5 to 0.7 V
dc vxt 0.5 0.7 0.2
let alpha = (v(zt)[1] - v(zt)[0])/0.2
echo "alpha = $&alpha"

* junction bias, follower over 0.1 to 0.7 V
dc vxt 0.1 0.7 0.01
let fb_follower = vecmax(v(xfix.t2) - v(xt))
let fb_zs = vecmax(v(xfix.t2) - v(zt))
if fb_zs > fb_follower
  let fb_follower = fb_zs
end
set fb_follower = "$&fb_follower"

* junction bias, Y-X input at vcm -+0.15 V
alter vxt dc = 0.6
dc vcmt 0.45 0.75 0.01
let fb_buffer = vecmax(v(xfix.t1) - v(yt))
let fb_cm = vecmax(v(xfix.t1) - v(vcmt))
if fb_cm > fb_buffer
  let fb_buffer = fb_cm
end
let fb_follower = $fb_follower
let fb = fb_buffer
if fb_follower > fb
  let fb = fb_follower
end
let fb_follower_mv = 1e3*fb_follower
let fb_buffer_mv = 1e3*fb_buffer
let forward_bias_mv = 1e3*fb
echo "fb_follower_mv = $&fb_follower_mv"
echo "fb_buffer_mv = $&fb_buffer_mv"
echo "forward_bias_mv = $&forward_bias_mv"
.endc
.end
