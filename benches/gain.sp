boxwood gain bench: code 4, six points over the middle 80% of VF
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include benches/fixture.spice
.param vf=1.8 code=4
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
foreach v 1.32 1.512 1.704 1.896 2.088 2.28
  alterparam vf=$v
  reset
  tran 10p 55n 0 10p
  write gain_vf{$v}.raw
end
.endc
.end
