boxwood power-up wake-up bench: VCC ramp of 30 ns from a discharged circuit with EN low, then EN high once the bias has settled, code 0 at VF = 1.2 V
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture_ramp.spice
.param code=0 vf=1.2 enlow=0 ten=150n tkick={ten}
.csparam en_on={ten}
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
let stop = en_on + 100e-9
tran 10p $&stop 0 10p uic
write wakeup_powerup.raw
let on_ns = 1e9*en_on
let end_ns = 1e9*stop
echo "en_on_ns = $&on_ns"
echo "run_end_ns = $&end_ns"
.endc
.end
