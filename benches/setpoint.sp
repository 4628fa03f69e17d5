boxwood set-point step bench: a current step into the set-point tap PKS, envelope ringing
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include benches/fixture.spice
.param vf=1.8 code=4 tstep=50n
.save v(xdut.tankp) v(xdut.tankn) v(xdut.xagc.g)

* SET-POINT STEP
* 10 uA taken out of RTS's 100 uA lowers VSET by about 17 mV, so the swing settles some 30 mV
* lower; VREF stays put, so tune_ctrl and the feed-forward do not move with the step.
iset xdut.xagc.pks 0 pwl(0 0 {tstep} 0 {tstep+1n} -10u)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 110n 0 10p
write setpoint.raw
.endc
.end
