bandgap start-up from a discharged circuit
.option method=gear reltol=1e-4
.param tramp=10n
Vcc vcc 0 PWL(0 0 {tramp} {vdd})
Iib vcc ibias 50u
X1 vcc ibias 0 nbias pbias vref ens ensb ensf 0 bias
Cvref vref 0 1p

.control
save v(vref)
set failed = 0

* FAST RAMP
tran 1n 3u uic
let outside = abs(v(vref) - 1.8) gt 0.018
let settle_fast = vecmax(outside * time) - 10e-9
let vref_v = v(vref)[length(time) - 1]
if outside[length(time) - 1] > 0
  set failed = 1
end

* SLOW RAMP
alterparam tramp=2u
reset
tran 2n 5u uic
let outside = abs(v(vref) - 1.8) gt 0.018
let settle_slow = vecmax(outside * time) - 2e-6
if outside[length(time) - 1] > 0
  set failed = 1
end

* REPORT
* Settling counts from the end of each ramp. A run that never settles reads as settling at
* the end of the transient, which fails the row, and says so.
if $failed > 0
  echo "VREF did not settle within 1% of 1.80 V by the end of the run"
end
let settle_ns = 1e9 * max(max(tran1.settle_fast, settle_slow), 0)
let vref_v = tran1.vref_v
print settle_ns vref_v
.endc
.end
