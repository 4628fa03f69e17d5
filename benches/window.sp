boxwood window bench: tank conductance with the loop gate held at each end of its range, code and VF from the run's parameters
.include build/extracted/merged/vco_core.spice
.include benches/bandgap_levels.spice

* SUPPLY AND BIAS
* NBIAS and PBIAS come from a 50 uA diode and mirror as in the bias block. The bandgap has no DC
* solution from ngspice's own start, so VREF is a source at the corner's settled level.
vcc vcc 0 {vdd}
ibias vcc nbias 50u
xmn1 nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmn2 pbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmp3 pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
vref vref0 0 {bg_vref}
rref vref0 vref 1k
vens ens0 0 {vdd}
rens ens0 ens 1k
vensb ensb0 0 0
rensb ensb0 ensb 1k

* CONTROL PINS
vvf vf0 0 {vf}
rvf vf0 vf 1k
vt2 t2s 0 {vdd*floor(code/4)}
rt2 t2s t2 1k
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1s t1 1k
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt0 t0s t0 1k

* TANK AS IN THE TOP LEVEL
vtankp TANKP TP 0
vtankn TANKN TN 0
L1 CT LP 1.5n
RL1 LP TP 2.36
L2 CT LN 1.5n
RL2 LN TN 2.36
XRCT VCC CT 0 rppd w=88e-6 l=10e-6 m=1 b=0
XCT TP TN cap_cmim w=25.1e-6 l=25.1e-6 m=1

* BLOCKS, EACH BEHIND ITS OWN AMMETERS
vcorep TANKP CP 0
vcoren TANKN CN 0
XCORE VCC CP CN VCP VCN NBIAS ENS 0 vco_core
XTUNE VCC VF VREF VCP VCN NBIAS PBIAS ENS ENSB 0 tune_ctrl
vtrimp TANKP MP 0
vtrimn TANKN MN 0
XTRIM MP MN T0 T1 T2 0 trim_bank
vbufp TANKP BP 0
vbufn TANKN BN 0
XBUF VCC BP BN OUTP OUTN NBIAS ENS 0 out_buffer
vagcp TANKP AP 0
vagcn TANKN AN 0
XAGC VCC AP AN CT VF VREF NBIAS ENS ENSB 0 agc

* LOOP GATE
* G is tied to a source through rhold: 1 TOhm leaves it to the agc, 1 mOhm holds it.
.param gate=0 hold=1e12
vgate gateset 0 {gate}
rhold gateset xagc.g {hold}

* DRIVE
* The swing is forced from the centre tap through rdrive on each side, 1 TOhm while idle.
* 0.1 Ohm keeps the tank within 1 mV of the drive.
.param drive=1e12 swing=0.4 fdrive=2.5e9
vdp dp CT dc 0 sin(0 {swing/2} {fdrive})
vdn dn CT dc 0 sin(0 {-swing/2} {fdrive})
rdp dp TANKP {drive}
rdn dn TANKN {drive}
iac TANKN TANKP dc 0 ac 1

.save v(tankp) v(tankn) i(vdp) i(vdn) i(vagcp) i(vagcn) i(vtankp) i(vtankn) i(vcorep) i(vcoren)
+ i(vtrimp) i(vtrimn) i(vbufp) i(vbufn) v(ct) v(xagc.g) v(xagc.gf) v(xagc.gon) v(xagc.ce1) v(xagc.c1n)
+ v(xagc.ce2) v(xagc.m3)

.control
alterparam bgtemp=$temp
reset

* RELEASE END
* With no swing the detector reads its lowest, so G goes as high as the loop can take it, onto
* the clamps MCL and MCF with MCG. The share of the error pair's current on the release side is
* printed with it, since the clamps hold G a little lower when that share is short of 1.
op
let gatehigh = v(xagc.g)
let drop1 = v(xagc.ce1) - v(xagc.c1n)
let drop2 = v(xagc.ce2) - v(xagc.m3)
let share = drop2 / (drop1 + drop2)
let gf = v(xagc.gf)
let gon = v(xagc.gon)
let ct = v(ct)
echo "gate_high_v = $&gatehigh"
echo "release_side_share = $&share"
echo "gf_v = $&gf"
echo "gon_v = $&gon"
echo "ct_v = $&ct"
set high = "$&gatehigh"
destroy all

* REACH END
* Nothing clamps G from below while EN is high: with the error pair saturated, M4 is off and
* M6 pulls G to ground. A swing of 0.6 V driven for 120 ns with G free left it at 0.09 V, the
* pair at 70:30 (typical, code 0, VF = 1.2 V).
echo "gate_low_v = 0"

* EACH END OF THE RANGE
set end = low
foreach level 0 $high
  alterparam gate=$level
  alterparam hold=1e-3
  alterparam drive=1e12
  reset

  * small signal at the frequency where Im[Y] of the whole tank crosses zero
  op
  ac lin 401 1.5e9 3.5e9
  let b = imag(1/(v(tankp) - v(tankn)))
  meas ac fosc when b=0
  set fosc = "$&fosc"
  ac lin 1 $fosc $fosc
  let vd = v(tankp) - v(tankn)
  let fmhz = real(frequency) / 1e6
  let gnet = real(1/vd) * 1e3
  let gtank = real((i(vtankp) - i(vtankn)) / 2 / vd) * 1e3
  let gcore = real((i(vcorep) - i(vcoren)) / 2 / vd) * 1e3
  let gtrim = real((i(vtrimp) - i(vtrimn)) / 2 / vd) * 1e3
  let gbuffer = real((i(vbufp) - i(vbufn)) / 2 / vd) * 1e3
  let gshunt = real((i(vagcp) - i(vagcn)) / 2 / vd) * 1e3
  echo "f_{$end}_mhz = $&fmhz"
  echo "g_net_{$end}_ms = $&gnet"
  echo "g_tank_{$end}_ms = $&gtank"
  echo "g_core_{$end}_ms = $&gcore"
  echo "g_trim_{$end}_ms = $&gtrim"
  echo "g_buffer_{$end}_ms = $&gbuffer"
  echo "g_shunt_{$end}_ms = $&gshunt"
  destroy all

  * fundamental conductance at the swing, at the same frequency
  * The NIC's base bias (xcore.vb) moves under the swing with a time constant near 6 ns, so the
  * eight cycles are taken from 20 ns, where the needed conductance is within 0.01 mS of its
  * value at 36 ns (typical, code 0, VF = 1.2 V).
  alterparam drive=0.1
  alterparam fdrive=$fosc
  reset
  let start = 20e-9
  let stop = start + 8 / $fosc
  set start = "$&start"
  set stop = "$&stop"
  tran 5p $stop 0 5p
  let w = 2 * pi * $fosc
  let s = sin(w * time)
  let c = cos(w * time)
  let vd = v(tankp) - v(tankn)
  let iall = (i(vdn) - i(vdp)) / 2
  let iagc = (i(vagcp) - i(vagcn)) / 2
  let x = vd * s
  meas tran vs integ x from=$start to=$stop
  let x = vd * c
  meas tran vc integ x from=$start to=$stop
  let x = iall * s
  meas tran alls integ x from=$start to=$stop
  let x = iall * c
  meas tran allc integ x from=$start to=$stop
  let x = iagc * s
  meas tran agcs integ x from=$start to=$stop
  let x = iagc * c
  meas tran agcc integ x from=$start to=$stop
  let norm = vs^2 + vc^2
  let gall = (allc * vc + alls * vs) / norm * 1e3
  let gshunt = (agcc * vc + agcs * vs) / norm * 1e3
  let needed = gshunt - gall
  let peak = 2 * sqrt(norm) / ($stop - $start)
  echo "swing_{$end}_v = $&peak"
  echo "shunt_{$end}_ms = $&gshunt"
  echo "needed_{$end}_ms = $&needed"
  destroy all
  set end = high
end
.endc
.end
