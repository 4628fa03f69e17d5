thermal noise of the kit resistors and of a fully-on switch in .noise, against 4kT/R
* One device at a time sits across a 0 A test current source, so the input-referred
* noise of each .noise run is the device's own noise current and reads against 4kT/R.
.param dev=1
irppd 0 nr dc 1u ac 1
XR1 nr 0 0 rppd w=0.5e-6 l=80e-6 m=1 b=0
isil 0 ns dc 1u ac 1
XR2 ns 0 0 rsil w=1e-6 l=7.5e-6 m=1 b=0
isw 0 nw dc 1u ac 1
vgate gate 0 {vdd}
XM1 nw gate 0 0 sg13_hv_nmos w=100u l=0.45u ng=20 m=1

.control
option sparse
op
let tk = $temp + 273.15
let r_rppd = v(nr) / 1u
let r_rsil = v(ns) / 1u
let r_switch = v(nw) / 1u
print r_rppd r_rsil r_switch
let g_rppd = 4 * 1.380649e-23 * tk / r_rppd
let g_rsil = 4 * 1.380649e-23 * tk / r_rsil
let g_switch = 4 * 1.380649e-23 * tk / r_switch
set expected = ( $&g_rppd $&g_rsil $&g_switch )

* INPUT-REFERRED NOISE OF EACH DEVICE
set sources = ( irppd isil isw )
set index = 1
foreach node nr ns nw
  set source = $sources[$index]
  noise v($node) $source lin 3 1e9 3e9
  let plot = 2 * $index - 1
  setplot noise$&plot
  let density = inoise_spectrum[1]^2
  let ratio = density / $expected[$index]
  echo "device $source inoise2 $&density expected $expected[$index] ratio $&ratio"
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
