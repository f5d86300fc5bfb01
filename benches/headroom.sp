VCII and bias mirror saturation margins after a DC trim search
* ============================================================================
* headroom.sp  --  vds - vdsat of the VCII and bias mirror devices
* ============================================================================
* A template for sourwood.headroom, which fills in the device probes found in
* the simulated netlist. Devices of an extracted cell are renumbered, so they
* are found by their nets.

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
set probes    = ( {PROBES} )
set stack_m4  = ( {STACK_M4} )
set stack_m16 = ( {STACK_M16} )

* R1 = 800 kOhm and 3.2 MOhm, and 490 kOhm for Z near 0.11 V
foreach resistance 800k 3.2meg 490k
  alter rsens = $resistance
  op
  let z_level = v(vout)
  echo "z_level $resistance = $&z_level"
  foreach device $probes
    let margin = @n.{$device}[vsat]
    echo "margin device $resistance $device = $&margin"
  end
  foreach device $stack_m4
    let margin = @n.{$device}[vsat]
    echo "margin m4 $resistance $device = $&margin"
  end
  foreach device $stack_m16
    let margin = @n.{$device}[vsat]
    echo "margin m16 $resistance $device = $&margin"
  end
end

* r_x at X = 0.29 V
dc vxfixture 0.28 0.30 0.02
let r_x_mohm = 1e-6*0.02/abs(i(vxfixture)[1] - i(vxfixture)[0])
echo "r_x_mohm = $&r_x_mohm"
.endc
.end
