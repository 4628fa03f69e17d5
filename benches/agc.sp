boxwood agc bench: VF step in mid-band, envelope ringing
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include benches/fixture.spice
.param vf=1.6 code=4 tstep=50n vfstep=2.0
.save v(xdut.tankp) v(xdut.tankn) v(xdut.xagc.g)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 110n 0 10p
write agc.raw
.endc
.end
