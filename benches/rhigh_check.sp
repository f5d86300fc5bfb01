rhigh sheet and noise check
* ============================================================================
* rhigh_check.sp  --  rhigh sheet and thermal noise check
* ============================================================================

* rhigh strip, 0.5 um by 50 um
ib1 0 a dc 1u ac 1
xr1 a 0 0 rhigh w=0.5e-6 l=50e-6 m=1 b=0

* rppd strip, 0.5 um by 20 um
ib2 0 p dc 1u
xr2 p 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0

* plain resistor, set to the rhigh value below
ib3 0 q dc 0 ac 1
rplain q 0 100k

.control
op
let r_rhigh = v(a)/1u
let sheet = r_rhigh/100
let r_rppd = v(p)/1u/40
echo "sheet_ohm_sq = $&sheet"
echo "rppd_sheet_ohm_sq = $&r_rppd"

* rhigh noise against a plain resistor of equal value
alter rplain = $&r_rhigh
noise v(a) ib1 lin 3 1k 10k
noise v(q) ib3 lin 3 1k 10k
let ratio = noise1.onoise_spectrum[1]/noise3.onoise_spectrum[1]
echo "noise_ratio = $&ratio"
.endc
.end
