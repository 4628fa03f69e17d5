boxwood codes bench: every trim code at mid-scale VF
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
.param vf=1.8 code=4
.save v(xdut.tankp) v(xdut.tankn) i(vcc) v(vcc)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 10p 55n 0 10p
  write codes_c{$c}.raw
  if $c = 4
    meas tran icc avg i(vcc) from=45n to=55n
    let power = -1000*icc*mean(v(vcc))
    echo "power_mw = $&power"
  end
end
.endc
.end
