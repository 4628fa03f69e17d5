boxwood model: admittance of every block on the tank against VF, small signal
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

* TANK AS IN THE TOP LEVEL
L1 CT LP 1.5n
RL1 LP TANKP 2.36
L2 CT LN 1.5n
RL2 LN TANKN 2.36
XRCT VCC CT 0 rppd w=88e-6 l=10e-6 m=1 b=0
XCT FP FN cap_cmim w=25.1e-6 l=25.1e-6 m=1

* BLOCKS, EACH BEHIND ITS OWN AMMETERS
vfp TANKP FP 0
vfn TANKN FN 0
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
iac TANKN TANKP dc 0 ac 1

.control
option gmin=1e-11
foreach vf 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4
  alter vvf dc = $vf
  op
  ac lin 1 2.5e9 2.5e9
  let w = 2*pi*frequency
  let vd = v(tankp) - v(tankn)
  let yct = (i(vfp) - i(vfn)) / 2 / vd
  let ycore = (i(vcorep) - i(vcoren)) / 2 / vd
  let yagc = (i(vagcp) - i(vagcn)) / 2 / vd
  let ybuf = (i(vbufp) - i(vbufn)) / 2 / vd
  let cct = imag(yct) / w * 1e15
  let ccore = imag(ycore) / w * 1e15
  let gcore = real(ycore) * 1e3
  let cagc = imag(yagc) / w * 1e15
  let gagc = real(yagc) * 1e3
  let cbuf = imag(ybuf) / w * 1e15
  let gbuf = real(ybuf) * 1e3
  echo "point $vf $&cct $&ccore $&gcore $&cagc $&gagc $&cbuf $&gbuf"
  destroy all
end
.endc
.end
