boxwood power-up bench: VCC ramp of 30 ns from a discharged circuit, EN tied to VCC, code 0 at VF = 1.2 V
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture_ramp.spice
* The core comes on some 80 ns after the ramp, at a time that moves with the corner, so the 1 mV
* kick repeats every 10 ns from the end of the ramp in place of noise
.param code=0 vf=1.2 kickperiod=10n
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 250n 0 10p uic
write powerup.raw
.endc
.end
