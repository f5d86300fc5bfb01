ADC sampler on Z after a DC trim search
* ============================================================================
* sampler.sp  --  2 pF ADC sampler on Z, from vss and from the last sample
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
* Sampler, 20 kS/s, 5 us track
* ----------------------------------------------------------------------------
* Track from 45 us in every 50 us period. The reset switch discharges the
* sampling capacitor to vss for 1 us ahead of each track phase; with its
* drive held low the capacitor keeps the last sample instead.
vtrack  track_in  0 pulse(0 {vdd} 45u 20n 20n 5u 50u)
vtrackb trackb_in 0 pulse({vdd} 0 45u 20n 20n 5u 50u)
vreset  reset_pulse 0 pulse(0 1 43u 20n 20n 1u 50u)
vresetdrive reset_drive 0 dc {vdd}
breset  reset_in  0 v = v(reset_pulse)*v(reset_drive)
rtrack  track_in  track  1k
rtrackb trackb_in trackb 1k
rreset  reset_in  reset  1k
xsn     vout track  sample vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsp     vout trackb sample vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xsr     sample reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
csample sample 0 2p

.control
set noaskquit
* The sampler replaces the static ADC load of the board.
alter cadc = 10f
save vout sample xdut.xcore.x xdut.xcore.xvcii.t2

foreach resistance 800k 3.2meg
  alter rsens = $resistance
  set suffix = ""
  if $resistance > 1meg
    set suffix = "_3200k"
  end
  foreach drive 1 0
    let drive_level = $drive*vdd_level
    alter vresetdrive dc = $&drive_level
    set mode = hold
    if $drive > 0
      set mode = reset
    end
    op
    let settled_dc = v(vout)
    set settled = "$&settled_dc"

    * The board ramps the supply, so the channel starts up first and the
    * eighth sample is read.
    tran 10n 400u 0 100n
    meas tran held find v(sample) at = 399.9u
    let error = 1000*(held - $settled)
    echo "sampler_{$mode}_error_mv{$suffix} = $&error"

    * Z dip and X-Z pair forward bias in the eighth track phase
    meas tran z_min min v(vout) from = 395u to = 400u
    let low = v(vout) lt $settled - 0.01
    meas tran low_time integ low from = 395u to = 400u
    let bias_m5 = v(xdut.xcore.xvcii.t2) - v(vout)
    let bias_m6 = v(xdut.xcore.xvcii.t2) - v(xdut.xcore.x)
    let bias = (bias_m5 + bias_m6 + abs(bias_m5 - bias_m6))/2
    meas tran bias_max max bias from = 395u to = 400u
    let above = bias gt 0.3
    meas tran above_time integ above from = 395u to = 400u
    let low_ns = 1e9*low_time
    let bias_mv = 1000*bias_max
    let above_ns = 1e9*above_time
    echo "z_min_v_{$mode}{$suffix} = $&z_min"
    echo "z_low_ns_{$mode}{$suffix} = $&low_ns"
    echo "sampler_bias_mv_{$mode}{$suffix} = $&bias_mv"
    echo "sampler_bias_above_ns_{$mode}{$suffix} = $&above_ns"
  end
end
.endc
.end
