boxwood model: capacitance of the amplitude loop's shunt against its conductance
* The shunt device of the agc block is placed alone across the tank at its common mode,
* its gate stepped through 1 kOhm from off to well inverted.
vcc vcc 0 {vdd}
vt tbias 0 {vdd-0.42}
rt tbias tcm 30
vp TANKP tcm dc 0 ac 0.5
vn TANKN tcm dc 0 ac 0.5 180
vg g0 0 {vdd-drop}
.param drop=0
rg g0 G 1k
SHUNT

.control
foreach drop 0 0.6 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3
  alterparam drop=$drop
  reset
  op
  ac lin 1 2.5e9 2.5e9
  let y = -i(vp)
  let c = imag(y) / (2*pi*2.5e9)
  let g = real(y)
  echo "shunt $drop $&g $&c"
  destroy all
end
.endc
.end
