boxwood step bench: code 4, full-band VF steps of 1 ns up and back
.include spice/boxwood_vco.spice
.include build/extracted/merged/vco_core.spice
.include build/netlist/hbt_save.inc
.include benches/fixture.spice
.param vf=1.2 code=4 tstep=60n vfstep=2.4 tback=100n
.csparam step_up={tstep} step_down={tback}
.save v(xdut.tankp) v(xdut.tankn)

.control
option method=gear reltol=1e-4 gmin=1e-11
alterparam bgtemp=$temp
reset
tran 10p 130n 0 10p
write step.raw
let up_ns = 1e9*step_up
let down_ns = 1e9*step_down
echo "step_up_ns = $&up_ns"
echo "step_down_ns = $&down_ns"
.endc
.end
