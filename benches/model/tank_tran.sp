boxwood model: fundamental admittance of the blocks on the tank at the oscillation swing
* SUPPLY AND BIAS
* The bandgap has no DC solution from ngspice's own start, so NBIAS and PBIAS come from a
* 50 uA diode and mirror as in the bias block, and VREF from a source at its designed level.
vcc vcc 0 {vdd}
ibias vcc nbias 50u
xmn1 nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmn2 pbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmp3 pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
vref vref0 0 1.8
rref vref0 vref 1k
vens ens0 0 {vdd}
rens ens0 ens 1k
vensb ensb0 0 0
rensb ensb0 ensb 1k
vvf vf0 0 1.8
rvf vf0 vf 1k

* TANK DRIVE
* The tank common mode comes through the top level's R_CT; the swing is forced through 1 Ohm
* on each side, and the admittances are taken from the pin voltages.
.param swing=0.4 fdrive=2.5e9
XRCT VCC CT 0 rppd w=88e-6 l=10e-6 m=1 b=0
vdp dp CT dc 0 sin(0 {swing/2} {fdrive})
vdn dn CT dc 0 sin(0 {-swing/2} {fdrive})
rdp dp TANKP 1
rdn dn TANKN 1

* BLOCKS, EACH BEHIND ITS OWN AMMETERS
vcorep TANKP CP 0
vcoren TANKN CN 0
XCORE VCC CP CN VCP VCN NBIAS ENS 0 vco_core
XTUNE VCC VF VREF VCP VCN NBIAS PBIAS ENS ENSB 0 tune_ctrl
vagcp TANKP AP 0
vagcn TANKN AN 0
XAGC VCC AP AN CT VF VREF NBIAS ENS ENSB 0 agc
vbufp TANKP BP 0
vbufn TANKN BN 0
XBUF VCC BP BN OUTP OUTN NBIAS ENS 0 out_buffer

.save v(xagc.pks) v(xagc.pr) v(tankp) v(tankn) i(vcorep) i(vcoren) i(vagcp) i(vagcn) i(vbufp) i(vbufn)
.control
option gmin=1e-11
foreach vf 1.2 1.4 1.6 1.8 2.0 2.2 2.4
  alter vvf dc = $vf
  tran 2p 10n 0 2p
  let w = 2*pi*2.5e9
  let s = sin(w*time)
  let c = cos(w*time)
  let vd = v(tankp) - v(tankn)
  let icore = (i(vcorep) - i(vcoren)) / 2
  let iagc = (i(vagcp) - i(vagcn)) / 2
  let ibuf = (i(vbufp) - i(vbufn)) / 2
  let x = vd*s
  meas tran vs integ x from=6n to=10n
  let x = vd*c
  meas tran vc integ x from=6n to=10n
  let x = icore*s
  meas tran cores integ x from=6n to=10n
  let x = icore*c
  meas tran corec integ x from=6n to=10n
  let x = iagc*s
  meas tran agcs integ x from=6n to=10n
  let x = iagc*c
  meas tran agcc integ x from=6n to=10n
  let x = ibuf*s
  meas tran bufs integ x from=6n to=10n
  let x = ibuf*c
  meas tran bufc integ x from=6n to=10n
  let x = v(xagc.pks) - v(xagc.pr)
  meas tran detector avg x from=6n to=10n
  echo "harmonic $vf $&vs $&vc $&cores $&corec $&agcs $&agcc $&bufs $&bufc $&detector"
  destroy all
end
.endc
.end
