out_buffer differential input admittance at 2.5 GHz
* SUPPLIES AND BIAS
VCC vcc 0 {vdd}
VCCB vccb 0 {vdd}
IB vccb NBIAS 100u
XMB NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=2
RENS vccb ENS 1

* TANK BIAS AND DIFFERENTIAL PROBE
VT tbias 0 {vdd-0.4}
RT tbias tcm 30
VP TANKP tcm dc 0 ac 0.5
VN TANKN tcm dc 0 ac 0.5 180

XDUT vcc TANKP TANKN OUTP OUTN NBIAS ENS 0 out_buffer

.control
set filetype=binary
ac lin 1 2.5e9 2.5e9
let y = -i(vp)
let cin_ff = imag(y)/(2*pi*2.5e9)*1e15
let rin_ohm = 1/real(y)
print cin_ff rin_ohm
.endc
.end
