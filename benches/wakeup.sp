boxwood wake-up bench: EN low through 1 kOhm from a settled oscillation for the standby time, then high, code 0 at VF = 1.2 V
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
.param code=0 vf=1.2 standby=50n toff=40n ten={toff+standby} enlow=0 kick=13u
.csparam en_off={toff} en_on={ten}
.save v(xdut.tankp) v(xdut.tankn)

* START KICK
* The fixture's kick (1 mV, as in the start-up bench) comes at the EN edge of the wake-up, so the
* oscillation that is put to standby gets its own kick after the operating point.
ikickrun xdut.tankn xdut.tankp pulse(0 0.3m 1n 50p 50p 100p)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset

* The step stays at 10 ps or less over a standby of 1 us too. The truncation error does not hold
* the step while the swing grows from the kick, and 50 ps made t90 2.4 ns longer at typical.
let stop = en_on + 100e-9
tran 10p $&stop 0 10p
write wakeup.raw
let off_ns = 1e9*en_off
let on_ns = 1e9*en_on
let end_ns = 1e9*stop
echo "en_off_ns = $&off_ns"
echo "en_on_ns = $&on_ns"
echo "run_end_ns = $&end_ns"
.endc
.end
