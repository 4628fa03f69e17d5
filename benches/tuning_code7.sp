boxwood tuning bench at code 7 alone, for mismatch samples
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
.param vf=1.8 code=7
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
foreach v 1.2 1.6 2.0 2.4
  alterparam vf=$v
  reset
  tran 10p 55n 0 10p
  write tuning_c7_vf{$v}.raw
end
.endc
.end
