trim_bank off-switch junction bias under a 0.40 V peak tank swing
* TANK DRIVE
VCC vcc 0 {vdd}
VT tbias 0 {vdd-0.4}
RT tbias tcm 30
VP TANKP tcm SIN(0 0.2 2.5e9)
VN TANKN tcm SIN(0 -0.2 2.5e9)

* TRIM CODE, START AT CODE 0
VTR0 TRIM0 0 dc 0
VTR1 TRIM1 0 dc 0
VTR2 TRIM2 0 dc 0

XDUT TANKP TANKN TRIM0 TRIM1 TRIM2 0 trim_bank

.option method=gear reltol=1e-4
.save v(vcc) v(xdut.sp0) v(xdut.sn0) v(xdut.sp1) v(xdut.sn1) v(xdut.sp2) v(xdut.sn2) v(TANKP) v(TANKN)

.control
set filetype=binary
op
let vsupply = v(vcc)
set vhigh = "$&vsupply"

* CODE 0, EVERY SWITCH OFF
tran 2p 20n
let vj0 = max(max(vecmax(-v(xdut.sp0)), vecmax(-v(xdut.sn0))), max(vecmax(-v(xdut.sp1)), vecmax(-v(xdut.sn1))))
let vj_code0_v = max(vj0, max(vecmax(-v(xdut.sp2)), vecmax(-v(xdut.sn2))))
print vj_code0_v

* CODE 7, EVERY SWITCH ON
alter @vtr0[dc] = $vhigh
alter @vtr1[dc] = $vhigh
alter @vtr2[dc] = $vhigh
tran 2p 20n
let vj7 = max(max(vecmax(-v(xdut.sp0)), vecmax(-v(xdut.sn0))), max(vecmax(-v(xdut.sp1)), vecmax(-v(xdut.sn1))))
let vj_code7_v = max(vj7, max(vecmax(-v(xdut.sp2)), vecmax(-v(xdut.sn2))))
print vj_code7_v
.endc
.end
