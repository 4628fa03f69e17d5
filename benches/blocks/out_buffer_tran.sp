out_buffer large-signal output swing, supply current and HBT VCE
* SUPPLIES AND BIAS
VCC vcc 0 {vdd}
VCCB vccb 0 {vdd}
IB vccb NBIAS 100u
XMB NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=2
RENS vccb ENS 1

* TANK DRIVE
VT tbias 0 {vdd-0.4}
RT tbias tcm 30
VP TANKP tcm SIN(0 0.2 2.5e9)
VN TANKN tcm SIN(0 -0.2 2.5e9)

XDUT vcc TANKP TANKN OUTP OUTN NBIAS ENS 0 out_buffer

.option method=gear reltol=1e-4
.save v(OUTP) v(OUTN) v(TANKP) v(TANKN) i(VCC) v(xdut.cfp) v(xdut.fp) v(xdut.cfn) v(xdut.fn) v(xdut.tail)

.control
set filetype=binary

* NOMINAL SWING, 0.40 V PEAK DIFFERENTIAL
tran 1p 8n
let vd = v(OUTP) - v(OUTN)
meas tran vdiff_max max vd from=4n to=8n
meas tran vdiff_min min vd from=4n to=8n
meas tran icc avg i(VCC) from=4n to=8n
let vout_pk_v = (vdiff_max - vdiff_min)/2
let icc_ma = -icc*1e3
let vce_q1_v = vecmax(v(xdut.cfp) - v(xdut.fp))
let vce_q2_v = vecmax(v(xdut.cfn) - v(xdut.fn))
let vce_q3_v = vecmax(v(OUTP) - v(xdut.tail))
let vce_q4_v = vecmax(v(OUTN) - v(xdut.tail))
let vce_max_v = max(max(vce_q1_v, vce_q2_v), max(vce_q3_v, vce_q4_v))
let vbc_q3_v = vecmax(v(xdut.fn) - v(OUTP))
let vbc_q4_v = vecmax(v(xdut.fp) - v(OUTN))
let vbc_pair_max_v = max(vbc_q3_v, vbc_q4_v)
print vout_pk_v icc_ma vce_q1_v vce_q2_v vce_q3_v vce_q4_v vce_max_v vbc_pair_max_v

* START-UP OVERSHOOT, 0.55 V PEAK DIFFERENTIAL
alter @vp[sin] = [ 0 0.275 2.5e9 ]
alter @vn[sin] = [ 0 -0.275 2.5e9 ]
tran 1p 8n
let vce_q1_v = vecmax(v(xdut.cfp) - v(xdut.fp))
let vce_q2_v = vecmax(v(xdut.cfn) - v(xdut.fn))
let vce_q3_v = vecmax(v(OUTP) - v(xdut.tail))
let vce_q4_v = vecmax(v(OUTN) - v(xdut.tail))
let vce_max_overshoot_v = max(max(vce_q1_v, vce_q2_v), max(vce_q3_v, vce_q4_v))
print vce_max_overshoot_v
.endc
.end
