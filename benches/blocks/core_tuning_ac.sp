vco_core across the tank: Im(Y)/w and Re(Y) at 2.5 GHz against a, small signal
* SUPPLY AND BIAS
* The bandgap has no DC solution from ngspice's own start, so NBIAS comes from a
* 50 uA diode as in the bias block and VREF from a source at its designed level.
vcc vcc 0 {vdd}
ibias vcc nbias 50u
xmn1 nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmn2 pbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmp3 pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
vref vref0 0 1.8
rref vref0 vref 1k
vens ens 0 {vdd}
vensb ensb 0 0
vvf vf0 0 1.8
rvf vf0 vf 1k

* TANK AS IN THE TOP LEVEL
L1 CT LP 1.5n
RL1 LP TANKP 2.36
L2 CT LN 1.5n
RL2 LN TANKN 2.36
XRCT VCC CT 0 rppd w=88e-6 l=10e-6 m=1 b=0
XCT TANKP TANKN cap_cmim w=25.1e-6 l=25.1e-6 m=1
.param code=4
vt2 t2 0 {vdd*floor(code/4)}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
XTRIM TANKP TANKN T0 T1 T2 0 trim_bank

* CORE AND CONTROL
* The VIC's own share is the change of the net admittance from its value at a = 0,
* since the NIC, the tank and the bank do not move with VF.
XCORE VCC TANKP TANKN VCP VCN NBIAS ENS 0 vco_core
XTUNE VCC VF VREF VCP VCN NBIAS PBIAS ENS ENSB 0 tune_ctrl
iac TANKN TANKP dc 0 ac 1

.control
option gmin=1e-11
set units = ( a b c d )
echo "row vf a cnet_ff gnet_ms f0_mhz"
foreach vf 1.2 1.32 1.4 1.512 1.6 1.704 1.8 1.896 2.0 2.088 2.2 2.28 2.4
  alter vvf dc = $vf
  op

* SPLITTER DC CURRENTS
  let ibase_p = 0
  let ibase_n = 0
  foreach u $units
    let ibase_p = ibase_p + @q.xcore.xq1{$u}.qnpn13g2[ic] + @q.xcore.xq3{$u}.qnpn13g2[ic]
    let ibase_n = ibase_n + @q.xcore.xq2{$u}.qnpn13g2[ic] + @q.xcore.xq4{$u}.qnpn13g2[ic]
  end
  let split = (ibase_p - ibase_n) / (ibase_p + ibase_n)
  set a = "$&split"

* ADMITTANCE AT 2.5 GHZ
  ac lin 141 1.8e9 3.2e9
  let w = 2*pi*frequency
  let ynet = 1 / (v(tankp) - v(tankn))
  let cnet = imag(ynet) / w * 1e15
  let gnet = real(ynet) * 1e3
  let bnet = imag(ynet)
  meas ac cnet_ff find cnet at=2.5e9
  meas ac gnet_ms find gnet at=2.5e9
  meas ac f0 when bnet=0
  let f0_mhz = f0 / 1e6
  echo "row $vf $a $&cnet_ff $&gnet_ms $&f0_mhz"
  destroy all
end
.endc
.end
