tune_ctrl sweep of VF with the splitter load and the bias block
* The bandgap in the bias block defeats the DC solver, so the sweep is a slow
* transient ramp of VF after a supply ramp. At 50 mV/us the lag is negligible.
.option method=gear reltol=1e-4
Vcc vcc 0 PWL(0 0 1u {vdd})
Vens ens 0 PWL(0 0 1u {vdd})
Vensb ensb 0 0
Ven en 0 0
Vf vf 0 PWL(0 1.2 3u 1.2 27u 2.4)

* BIAS
Iib vcc ibias PWL(0 0 1u 50u)
Xbias vcc ibias en nbias pbias vref ens_bias ensb_bias ensf_bias 0 bias

* DUT
Vmeas vcc vcc_tc 0
X1 vcc_tc vf vref vcp vcn nbias pbias ens ensb 0 tune_ctrl

* SPLITTER LOAD
Vcol col 0 PWL(0 0 1u {vdd-0.4})
* four units a splitter, as drawn in vco_core
XS1A colp1 vcp tail1 0 npn13G2 Nx=1
XS1B colp1 vcp tail1 0 npn13G2 Nx=1
XS1C colp1 vcp tail1 0 npn13G2 Nx=1
XS1D colp1 vcp tail1 0 npn13G2 Nx=1
XS2A coln1 vcn tail1 0 npn13G2 Nx=1
XS2B coln1 vcn tail1 0 npn13G2 Nx=1
XS2C coln1 vcn tail1 0 npn13G2 Nx=1
XS2D coln1 vcn tail1 0 npn13G2 Nx=1
XS3A colp2 vcp tail2 0 npn13G2 Nx=1
XS3B colp2 vcp tail2 0 npn13G2 Nx=1
XS3C colp2 vcp tail2 0 npn13G2 Nx=1
XS3D colp2 vcp tail2 0 npn13G2 Nx=1
XS4A coln2 vcn tail2 0 npn13G2 Nx=1
XS4B coln2 vcn tail2 0 npn13G2 Nx=1
XS4C coln2 vcn tail2 0 npn13G2 Nx=1
XS4D coln2 vcn tail2 0 npn13G2 Nx=1
* tails ramp from inside the supply ramp, because a corner of both PWLs at 1 us stopped
* some runs hot on the load HBTs
It1 tail1 0 PWL(0 0 0.5u 0 2u 2.8m)
It2 tail2 0 PWL(0 0 0.5u 0 2u 2.8m)
Vp1 col colp1 0
Vp2 col colp2 0
Vn1 col coln1 0
Vn2 col coln2 0

.control
save v(vf) v(vref) v(vcc) v(vcp) v(vcn) v(x1.k9) v(x1.e9) v(x1.k10) v(x1.e10) v(x1.u1) v(x1.u2)
+ i(Vp1) i(Vp2) i(Vn1) i(Vn2) i(Vmeas)
* 2 ns steps at most, because longer ones failed on the load HBTs during the ramps at some
* crossings
tran 20n 27u 0 2n uic

* GAIN FACTOR
let ip = i(Vp1) + i(Vp2)
let in = i(Vn1) + i(Vn2)
let a = (ip - in) / (ip + in)
meas tran a_low find a at=3u
meas tran a_mid find a at=15u
meas tran a_high find a at=27u
let window = time ge 3u
let line = a_low + (a_high - a_low) * (v(vf) - 1.2) / 1.2
let linearity_pct = 100 * vecmax(window * abs(a - line)) / (a_high - a_low)
meas tran t_a0 when a=0 from=3u
let vf_a0 = 1.2 + (t_a0 - 3u) * 0.05e6
print linearity_pct vf_a0

* LEVELS
let cm = (v(vcp) + v(vcn)) / 2 - v(vcc)
meas tran cm_min min cm from=3u to=27u
meas tran cm_max max cm from=3u to=27u
let vce9 = v(x1.k9) - v(x1.e9)
let vce10 = v(x1.k10) - v(x1.e10)
meas tran vce9_min min vce9 from=3u to=27u
meas tran vce9_max max vce9 from=3u to=27u
meas tran vce10_min min vce10 from=3u to=27u
meas tran vce10_max max vce10 from=3u to=27u
let vds_source = min(v(x1.u1) - v(vcp), v(x1.u2) - v(vcn))
meas tran vds_pmos_min min vds_source from=3u to=27u
meas tran supply_a find i(Vmeas) at=15u
let supply_ma = 1e3 * abs(supply_a)
meas tran vref_v find v(vref) at=15u
print supply_ma
.endc
.end
