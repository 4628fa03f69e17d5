bias block settled node levels for the oscillator benches
.option method=gear reltol=1e-4
Vcc vcc 0 PWL(0 0 1u {vdd})
Iib vcc ibias PWL(0 0 1u 50u)
Ven en_drive 0 PWL(0 0 1u {vdd})
Ren en_drive en 1k
X1 vcc ibias en nbias pbias vref ens ensb ensf 0 bias

.control
save v(vref) v(x1.vb) v(x1.c1) v(x1.c2) v(x1.e1) v(x1.et) v(x1.pd) v(x1.x) v(x1.sn) v(nbias) v(ibias) v(pbias) v(x1.xq1.t) v(x1.xq2.t) v(vcc)
tran 10n 20u uic

* LAST POINT, AND THE DRIFT OVER THE LAST 10 US
let last = length(time) - 1
let vref_v = v(vref)[last]
let vb_v = v(x1.vb)[last]
let c1_v = v(x1.c1)[last]
let c2_v = v(x1.c2)[last]
let e1_v = v(x1.e1)[last]
let et_v = v(x1.et)[last]
let pd_below_vcc_v = v(vcc)[last] - v(x1.pd)[last]
let x_below_vcc_v = v(vcc)[last] - v(x1.x)[last]
let sn_below_vcc_v = v(vcc)[last] - v(x1.sn)[last]
let nbias_v = v(nbias)[last]
let ibias_below_vcc_v = v(vcc)[last] - v(ibias)[last]
let pbias_below_vcc_v = v(vcc)[last] - v(pbias)[last]
let q1_rise_k = v(x1.xq1.t)[last]
let q2_rise_k = v(x1.xq2.t)[last]
meas tran vref_10us find v(vref) at=10u
let vref_drift_ppm = 1e6 * (vref_v - vref_10us) / vref_v
print vref_v vb_v c1_v c2_v e1_v et_v pd_below_vcc_v x_below_vcc_v sn_below_vcc_v nbias_v ibias_below_vcc_v pbias_below_vcc_v q1_rise_k q2_rise_k vref_drift_ppm
.endc
.end
