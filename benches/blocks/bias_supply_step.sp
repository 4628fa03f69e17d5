bias block VREF through 1 ns supply steps of +100 mV and -100 mV
.option method=gear reltol=1e-4
.param tup=6u tdown=8u tend=10u dsupply=0.1
Vcc vcc 0 PWL(0 0 1u {vdd} {tup} {vdd} {tup+1n} {vdd+dsupply} {tdown} {vdd+dsupply} {tdown+1n} {vdd})
Iib vcc ibias PWL(0 0 1u 50u)
Ven en_drive 0 PWL(0 0 1u {vdd})
Ren en_drive en 1k
X1 vcc ibias en nbias pbias vref ens ensb ensf 0 bias
Cens ens 0 4p
Censf ensf 0 0.5p
Censb ensb 0 1p

* VREF LOAD
* about the tune_ctrl bases at VF = 1.2 V
Rvref vref 0 1Meg
Cvref vref 0 1p

.csparam step_up={tup} step_down={tdown} run_end={tend}

.control
save v(vref) v(vcc)
tran 0.1n $&run_end 0 2n uic

* EXCURSIONS AGAINST THE SETTLED LEVEL
meas tran vref_settled find v(vref) at=$&step_up
meas tran vref_up_max max v(vref) from=$&step_up to=$&step_down
meas tran vref_up_min min v(vref) from=$&step_up to=$&step_down
meas tran vref_down_max max v(vref) from=$&step_down to=$&run_end
meas tran vref_down_min min v(vref) from=$&step_down to=$&run_end
let up_rise_pct = 100 * (vref_up_max - vref_settled) / vref_settled
let up_dip_pct = 100 * (vref_settled - vref_up_min) / vref_settled
let down_rise_pct = 100 * (vref_down_max - vref_settled) / vref_settled
let down_dip_pct = 100 * (vref_settled - vref_down_min) / vref_settled
let vref_step_pct = max(max(up_rise_pct, up_dip_pct), max(down_rise_pct, down_dip_pct))
print up_rise_pct up_dip_pct down_rise_pct down_dip_pct
print vref_step_pct
.endc
.end
