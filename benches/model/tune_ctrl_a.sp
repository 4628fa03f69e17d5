boxwood model: tune_ctrl split a against VF, with the splitter load and the bias block
* The bandgap in the bias block defeats the DC solver, so the sweep is a slow transient
* ramp of VF after a supply ramp, as in the tune_ctrl block bench. At 50 mV/us the lag
* is negligible.
Vcc vcc 0 PWL(0 0 1u {vdd})
Vens ens 0 PWL(0 0 1u {vdd})
Vensb ensb 0 0
Ven en 0 0
Vf vf 0 PWL(0 1.2 3u 1.2 27u 2.4)

* BIAS
Iib vcc ibias PWL(0 0 1u 50u)
Xbias vcc ibias en nbias pbias vref ens_bias ensb_bias ensf_bias 0 bias

* DUT
X1 vcc vf vref vcp vcn nbias pbias ens ensb 0 tune_ctrl

* SPLITTER LOAD
Vcol col 0 PWL(0 0 1u {vdd-0.4})
XS1 colp1 vcp tail1 0 npn13G2 Nx=1
XS2 coln1 vcn tail1 0 npn13G2 Nx=1
XS3 colp2 vcp tail2 0 npn13G2 Nx=1
XS4 coln2 vcn tail2 0 npn13G2 Nx=1
* tails ramp from inside the supply ramp, because a corner of both PWLs at 1 us stopped
* some runs on the load HBTs
It1 tail1 0 PWL(0 0 0.5u 0 2u 2.8m)
It2 tail2 0 PWL(0 0 0.5u 0 2u 2.8m)
Vp1 col colp1 0
Vp2 col colp2 0
Vn1 col coln1 0
Vn2 col coln2 0

.control
save v(vf) i(Vp1) i(Vp2) i(Vn1) i(Vn2)
* 2 ns steps at most, as in the block bench
tran 20n 27.2u 0 2n uic
let ip = i(Vp1) + i(Vp2)
let in = i(Vn1) + i(Vn2)
let a = (ip - in) / (ip + in)
foreach vf 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4
  let t = 3u + ($vf - 1.2) / 0.05e6
  meas tran asplit find a at=$&t
  meas tran vfat find v(vf) at=$&t
  echo "split $&vfat $&asplit"
end
.endc
.end
