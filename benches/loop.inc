* ============================================================================
* loop.inc  --  Y-X and X-Z loop gains by Tian's method
* ============================================================================

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
.include benches/dc_search.inc

* excitation 300 mV above vcm
vexc   exc_in 0 dc 0.9
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

* ----------------------------------------------------------------------------
* Probes at the sense pins
* ----------------------------------------------------------------------------
* Each probe is a series source from the sense pin to the driven net and a
* current source on the driven net; both are zero at DC.
vprobe_yx ys   ynet dc 0 ac 0
iprobe_yx ynet 0    dc 0 ac 0
vprobe_xz zs   vout dc 0 ac 0
iprobe_xz vout 0    dc 0 ac 0

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin ynet ys vout zs clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel_core

.control
set noaskquit

* both loops at R1 = 800 kOhm and 3.2 MOhm
foreach sensor 800k 3.2meg
  alter rsens = $sensor
  op

  * Y-X loop
  alter vprobe_yx acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vprobe_yx acmag = 0
  alter iprobe_yx acmag = 1
  ac dec 40 100 100meg
  alter iprobe_yx acmag = 0
  let va = {$voltage_run}.v(ynet)
  let vb = {$voltage_run}.i(vprobe_yx)
  let vc = v(ynet)
  let vd = i(vprobe_yx)
  wrdata loop_{$sensor}_yx.txt va vb vc vd

  * X-Z loop
  alter vprobe_xz acmag = 1
  ac dec 40 100 100meg
  set voltage_run = $curplot
  alter vprobe_xz acmag = 0
  alter iprobe_xz acmag = 1
  ac dec 40 100 100meg
  alter iprobe_xz acmag = 0
  let va = {$voltage_run}.v(vout)
  let vb = {$voltage_run}.i(vprobe_xz)
  let vc = v(vout)
  let vd = i(vprobe_xz)
  wrdata loop_{$sensor}_xz.txt va vb vc vd
end
.endc
