VCII and bias mirror saturation margins after a DC trim search
* ============================================================================
* headroom.sp  --  vds - vdsat of the VCII and bias mirror devices
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* excitation 300 mV above vcm
vexc   exc_in 0 dc 0.9
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

* ----------------------------------------------------------------------------
* Fixture for r_x: a second VCII with X held, Y closed on itself
* ----------------------------------------------------------------------------
ifixture vdd_bias ibias_fixture 250n
xfixbias vdd vss ibias_fixture vpb_fixture vgp_fixture bias_mirror
xfixture vdd vss y_fixture y_fixture x_fixture z_fixture z_fixture vcm
+ vpb_fixture vgp_fixture vcii
vxfixture x_fixture 0 0.29
czfixture z_fixture 0 2p

.control
set noaskquit

* Devices meant to be saturated, apart from the X stack M4 and M16. Diodes
* are left out, because their vds is their vgs.
set nmos   = ( xm10 xm8 xm14 xm7 xmf )
set pmos   = ( xmt1 xm1 xm2 xm11 xm12 xmt2 xm5 xm6 xm15 xmir )

* Results live in the const plot, since every op opens a plot of its own.
setplot const
let worst = 1
set worst_device = none

* R1 = 800 kOhm and 3.2 MOhm, and 490 kOhm for Z near 0.11 V
foreach resistance 800k 3.2meg 490k
  alter rsens = $resistance
  op
  let z_level = v(vout)
  echo "z_level_v = $&z_level"
  foreach device $nmos
    let margin = @n.xdut.xcore.xvcii.{$device}.nsg13_lv_nmos[vsat]
    if margin < worst
      let worst = margin
      set worst_device = "$device"
    end
  end
  foreach device $pmos
    let margin = @n.xdut.xcore.xvcii.{$device}.nsg13_lv_pmos[vsat]
    if margin < worst
      let worst = margin
      set worst_device = "$device"
    end
  end
  let margin = @n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vsat]
  if margin < worst
    let worst = margin
    set worst_device = "xmn1"
  end
  let margin = @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[vsat]
  if margin < worst
    let worst = margin
    set worst_device = "xmp1"
  end

  * X stack
  let m4_mv = 1000*@n.xdut.xcore.xvcii.xm4.nsg13_lv_nmos[vsat]
  let m16_mv = 1000*@n.xdut.xcore.xvcii.xm16.nsg13_lv_nmos[vsat]
  echo "x_stack_m4_mv = $&m4_mv"
  echo "x_stack_m16_mv = $&m16_mv"
end
let worst_mv = 1000*worst
echo "saturation_margin_mv = $&worst_mv"
echo "saturation_worst: $worst_device"

* r_x at X = 0.29 V
dc vxfixture 0.28 0.30 0.02
let r_x_mohm = 1e-6*0.02/abs(i(vxfixture)[1] - i(vxfixture)[0])
echo "r_x_mohm = $&r_x_mohm"
.endc
.end
