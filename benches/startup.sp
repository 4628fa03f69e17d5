boxwood startup bench: EN step with a 1 mV kick, code 0, VF at its top
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
* EN stays low for 40 ns, as long as the amplitude loop's reset takes to settle from the operating point
.param vf=2.4 code=0 ten=40n kick=13u enlow=0
.save v(xdut.tankp) v(xdut.tankn) v(xdut.ens)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 85n 0 10p
write startup.raw
* bias wake-up: ENS at 90% of the supply
meas tran ens_at when v(xdut.ens)=2.7 rise=1 from=39n
let ens_delay_ns = (ens_at - 40e-9)*1e9
echo "ens_delay_ns = $&ens_delay_ns"
.endc
.end
