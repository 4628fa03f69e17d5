boxwood pushing bench: code 4 at mid-scale VF, two supplies
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include benches/fixture.spice
.param vf=1.8 code=4
.save v(xdut.tankp) v(xdut.tankn) v(vcc)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 55n 0 10p
write pushing_a.raw
let supply_a = v(vcc)[0]
* the second supply stays inside 3.0 to 3.6 V
let supply_b = supply_a + 0.1 - 0.2*(supply_a gt 3.45)
echo "supply_a_v = $&supply_a"
echo "supply_b_v = $&supply_b"
set supply = $&supply_b
alterparam vdd=$supply
reset
tran 10p 55n 0 10p
write pushing_b.raw
.endc
.end
