vco_core differential admittance at the tank pins, 2.5 GHz, mid-scale control
* SUPPLY, TANK COMMON MODE AND AC DRIVE
VCC vcc 0 {vdd}
RT vcc tcm 15
VP TANKP tcm dc 0 ac 0.5
VN TANKN tcm dc 0 ac 0.5 180

* BIAS: 50 uA into a 5u/1u diode, the density of the bias block's NBIAS device
IB vcc nbias 50u
XMB nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
RENS vcc ens 1k

* CONTROL AT MID-SCALE: both splitter bases at the same level through 1 kOhm
VC vc 0 {vdd-0.75}
RCP vc vcp 1k
RCN vc vcn 1k

XDUT vcc TANKP TANKN vcp vcn nbias ens 0 vco_core

.control
op
ac lin 1 2.5e9 2.5e9
let y = -i(vp)
let gneg = -real(y)*1e3
let cdiff = imag(y)/(2*pi*2.5e9)*1e15
echo gneg_ms = $&gneg
echo "core capacitance $&cdiff fF"
.endc
.end
