bias block enable edges and reference load step
.option method=gear reltol=1e-4
Vcc vcc 0 PWL(0 0 1u {vdd})
Iib vcc ibias PWL(0 0 1u 50u)
Ven en_drive 0 PWL(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Ren en_drive en 1k
X1 vcc ibias en nbias pbias vref ens ensb ensf 0 bias
Cens ens 0 4p
Censf ensf 0 0.5p
Censb ensb 0 1p

* LOAD STEP
* 20 uA switched on at 5 us and off at 7 us through a resistor from a 0 V node.
Vld ld 0 PWL(0 1.8 5u 1.8 5.01u 0 7u 0 7.01u 1.8)
Rld vref ld 90k

.csparam vh={vdd/2} vhi={0.9*vdd} vlo={0.1*vdd}

.control
save v(en_drive) v(en) v(ens) v(ensb) v(vref) v(vcc)
tran 1n 9u uic

* ENABLE EDGES
meas tran ens_rise_ns trig v(en_drive) val=$&vh rise=1 targ v(ens) val=$&vhi rise=1
meas tran ensb_fall_ns trig v(en_drive) val=$&vh rise=1 targ v(ensb) val=$&vlo fall=1
meas tran ens_fall_ns trig v(en_drive) val=$&vh fall=1 targ v(ens) val=$&vlo fall=1
meas tran ensb_rise_ns trig v(en_drive) val=$&vh fall=1 targ v(ensb) val=$&vhi rise=2
let ens_rise_ns = 1e9 * ens_rise_ns
let ensb_fall_ns = 1e9 * ensb_fall_ns
let ens_fall_ns = 1e9 * ens_fall_ns
let ensb_rise_ns = 1e9 * ensb_rise_ns
print ens_rise_ns ensb_fall_ns ens_fall_ns ensb_rise_ns

* LOAD STEP RESPONSE
meas tran vref_before find v(vref) at=4.99u
meas tran vref_dip min v(vref) from=5u to=7u
meas tran vref_loaded find v(vref) at=6.99u
meas tran vref_peak max v(vref) from=7u to=9u
meas tran vref_recovery_max max v(vref) from=5.2u to=6.99u
let step_mv = 1e3 * (vref_before - vref_loaded)
let undershoot_mv = 1e3 * (vref_loaded - vref_dip)
let overshoot_mv = 1e3 * (vref_peak - vref_before)
let recovery_overshoot_mv = 1e3 * (vref_recovery_max - vref_loaded)
print step_mv undershoot_mv overshoot_mv recovery_overshoot_mv
.endc
.end
