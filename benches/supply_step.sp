boxwood supply step bench: VCC up 100 mV in 1 ns and back down 40 ns later, once the loop has settled
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
* code and vf come from the run's parameters
* The steps come at 120 ns because the loop settles from the held operating point with a
* time constant near 15 ns; steps at 40 ns read that settling as pushing.
.param tup=120n tdown=160n dsupply=0.1
.csparam supply={vdd} step_up={tup} step_down={tdown} step_v={dsupply}
.save v(xdut.tankp) v(xdut.tankn) v(vcc)

.control
alterparam bgtemp=$temp
reset

* SUPPLY STEPS
* The fixture's supply is a DC source, so the steps are written onto it as a PWL after the reset.
let high = supply + step_v
let up_end = step_up + 1n
let down_end = step_down + 1n
alter @vcc[pwl] = [ 0 $&supply $&step_up $&supply $&up_end $&high $&step_down $&high $&down_end $&supply ]

tran 10p 205n 0 10p
write supply_step.raw
let up_ns = 1e9*step_up
let down_ns = 1e9*step_down
let step_mv = 1e3*step_v
echo "step_up_ns = $&up_ns"
echo "step_down_ns = $&down_ns"
echo "step_mv = $&step_mv"
.endc
.end
