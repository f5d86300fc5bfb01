channel AC at 800 kOhm and 3.2 MOhm at a given trim state
* ============================================================================
* model_channel.sp  --  channel AC at 800 kOhm and 3.2 MOhm
* ============================================================================
* A template for sourwood.model, which puts in the trim state and the sensor
* values. The trim state is the DC trim search on the transistor channel, or
* the transistor channel's final code and half step on the model channel.
* The search runs at 800 kOhm, ahead of the sensor values.

.include benches/board.inc
.include benches/trim_dc.inc
.include spice/channel.spice
{TRIM}

* excitation 300 mV above vcm, AC on top
vexc   exc_in 0 dc 0.9 ac 1
rexc   exc_in exc 100
rsens  exc snsr_pin 800k

xdut vdd vss ibias vcm vcmp snsr_pin rref_pin vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel

.control
set noaskquit
set num_threads=1
save v(vout) v(exc)

foreach sensor {SENSORS}
  alter rsens = $sensor
  op
  echo "vout_dc_$sensor = $&v(vout)"
  ac dec 100 100 1meg
  wrdata channel_ac_$sensor v(vout) v(exc)
end
.endc
.end
