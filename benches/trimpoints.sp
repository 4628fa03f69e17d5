boxwood trim points: code 4 at both ends and the middle of VF
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include benches/fixture.spice
.param vf=1.8 code=4
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
foreach v 1.2 1.8 2.4
  alterparam vf=$v
  reset
  tran 10p 55n 0 10p
  write trimpoints_vf{$v}.raw
end
.endc
.end
