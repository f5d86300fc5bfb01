* wrdata layouts of ngspice for the reader tests
* =============================================================================
* wrdata_formats.sp  --  real and complex wrdata layouts
* =============================================================================

vin in  0 dc 0 ac 1 sin(0 1 1k)
r1  in  out 1k
c1  out 0 159.155n

.control
ac dec 2 100 10k
wrdata ac_default.txt v(out) v(in)
set wr_vecnames
wrdata ac_named.txt v(out) v(in)
set wr_singlescale
wrdata ac_named_single.txt v(out) v(in)
unset wr_vecnames
unset wr_singlescale

tran 100u 1m 0 100u
wrdata tran_default.txt v(out) v(in)
.endc
.end
