trim_bank differential capacitance and Q at 2.5 GHz for every code
* SUPPLY AND TANK BIAS
VCC vcc 0 {vdd}
VT tbias 0 {vdd-0.4}
RT tbias tcm 30
VP TANKP tcm dc 0 ac 0.5
VN TANKN tcm dc 0 ac 0.5 180

* TRIM CODE
VTR0 TRIM0 0 dc 0
VTR1 TRIM1 0 dc 0
VTR2 TRIM2 0 dc 0

XDUT TANKP TANKN TRIM0 TRIM1 TRIM2 0 trim_bank

.control
set filetype=binary
op
let vsupply = v(vcc)
set vhigh = "$&vsupply"

* CODE SWEEP
foreach n 0 1 2 3 4 5 6 7
  let b0 = $n - 2*floor($n/2)
  let b1 = floor($n/2) - 2*floor($n/4)
  let b2 = floor($n/4)
  alter @vtr0[dc] = b0*$vhigh
  alter @vtr1[dc] = b1*$vhigh
  alter @vtr2[dc] = b2*$vhigh
  ac lin 1 2.5e9 2.5e9
  let y = -i(vp)
  let cdiff = imag(y)/(2*pi*2.5e9)*1e15
  let qdiff = imag(y)/real(y)
  echo c_code{$n}_ff = $&cdiff
  echo q_code{$n} = $&qdiff
  let gdiff = real(y)
  set c{$n} = "$&cdiff"
  set g{$n} = "$&gdiff"
end

* BIT STEPS
let cbit = $c1 - $c0
let qbit = cbit*1e-15*2*pi*2.5e9/($g1 - $g0)
echo c_bit0_ff = $&cbit
echo q_bit0 = $&qbit
let cbit = $c2 - $c0
let qbit = cbit*1e-15*2*pi*2.5e9/($g2 - $g0)
echo c_bit1_ff = $&cbit
echo q_bit1 = $&qbit
let cbit = $c4 - $c0
let qbit = cbit*1e-15*2*pi*2.5e9/($g4 - $g0)
echo c_bit2_ff = $&cbit
echo q_bit2 = $&qbit
.endc
.end
