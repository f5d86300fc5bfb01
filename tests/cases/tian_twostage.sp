* Tian probe on a two-stage loop for the loop tests
* =============================================================================
* tian_twostage.sp  --  Tian probe runs on a known two-stage loop
* =============================================================================

.param vac=1 iac=0

* loop
g1  n1 0  in 0 10u
r1  n1 0  10meg
c1  n1 0  100p
g2  0  x  n1 0 100u
r2  x  0  1meg
c2  x  0  0.1p
rf  y  in 1meg
rg  in 0  1meg
cin in 0  0.5p

* probe
vi  y  x  dc 0 ac {vac}
ii  x  0  dc 0 ac {iac}

* The vectors are not named a to d, because ngspice resolves c as the speed
* of light and wrdata then writes a single row for it.
.control
ac dec 20 10 100meg
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 100meg
let va = ac1.v(x)
let ia = ac1.i(vi)
let vb = ac2.v(x)
let ib = ac2.i(vi)
wrdata tian_twostage.txt va ia vb ib
.endc
.end
