boxwood power-up bench: VCC ramp of 30 ns from a discharged circuit, EN tied to VCC, code 0 at VF = 1.2 V
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture_ramp.spice
* The core comes on 50 to 100 ns after the ramp, so the 1 mV kick repeats every 10 ns from the end
* of the ramp in place of noise. At slow_hot code 7 first passes 300 mV only at 242 ns, so the run
* lasts 350 ns.
.param code=0 vf=1.2 kickperiod=10n tstop=350n
.csparam run_end={tstop}
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
* A 10 ps step limit stopped on the kick's falling edge at typical, 130 ns in
tran 10p $&run_end 0 5p uic
write powerup.raw
let end_ns = 1e9*run_end
echo "run_end_ns = $&end_ns"
.endc
.end
