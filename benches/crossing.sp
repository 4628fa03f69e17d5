boxwood crossing bench: one extreme point of the band, code and VF from the run's parameters
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 55n 0 10p
write crossing.raw
.endc
.end
