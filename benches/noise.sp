boxwood noise bench: phase-noise estimate at 1 MHz from .noise of the linearised loop, code 4, mid-scale VF
.include build/extracted/merged/vco_core.spice
.include benches/bandgap_levels.spice
* These options sit on a .option line because the reset in the control section drops what its
* option command sets. The loop gate's bisection below drives G far from its working level, where
* some operating points failed with the sign-off's gmin of 1e-11 at one corner or another; 1e-12
* converges at all four. KLU has no noise analysis in ngspice 45; Sparse is its default, and is
* named here so that a header asking for KLU cannot void the run.
.option gmin=1e-12 sparse

* DEVICE NOISE
* benches/blocks/noise_devices.sp shows rppd, rsil and a fully-on sg13_hv_nmos switch giving
* 4kT/R within 1% in .noise at typ, slow and fast, positive and finite, so no device is
* corrected here. The 1 GOhm resistor on each HBT's thermal node makes a noise of its own
* that has no physical meaning; it is below 1e-13 of the total at f0 and is left in.

* SUPPLY AND BIAS
* The whole oscillator has no DC solution with the bandgap in it, so NBIAS comes from a
* 50 uA diode of the bias block's density and VREF from a source at the settled level of
* this corner (benches/bandgap_levels.spice). The bias block's own noise is left out.
vcc vcc 0 {vdd}
ibias vcc nbias 50u
xmn1 nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmn2 pbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=1
xmp3 pbias pbias vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
vref vref0 0 {bg_vref}
rref vref0 vref 1k

* ENABLES AS FROM THE BIAS BLOCK
vensf ensf 0 {vdd}
XRENS ensf ens 0 rppd w=1e-6 l=4e-6 m=1 b=0
vensb ensb 0 0

* CONTROL PINS THROUGH 1 KOHM
.param code=4 vf=1.8
vvf vf0 0 {vf}
rvf vf0 vf 1k
vt2 t2s 0 {vdd*floor(code/4)}
rt2 t2s t2 1k
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1s t1 1k
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt0 t0s t0 1k

* TANK AS IN THE TOP LEVEL
L1 ct lp 1.5n
RL1 lp tankp 2.36
L2 ct ln 1.5n
RL2 ln tankn 2.36
XRCT vcc ct 0 rppd w=88e-6 l=10e-6 m=1 b=0
XCT tankp tankn cap_cmim w=25.1e-6 l=25.1e-6 m=1

* BLOCKS AS IN THE TOP LEVEL
XRVF vf vfi 0 rppd w=1e-6 l=7.7e-6 m=1 b=0
XCVF vfi 0 cap_cmim w=26e-6 l=26e-6 m=1
XCORE vcc tankp tankn vcp vcn nbias ens 0 vco_core
XTUNE vcc vfi vref vcp vcn nbias pbias ens ensb 0 tune_ctrl
XAGC vcc tankp tankn ct vfi vref nbias ens ensb 0 agc
XTRIM tankp tankn t0 t1 t2 0 trim_bank
XBUF vcc tankp tankn outp outn nbias ensf 0 out_buffer

* TEST CURRENT ACROSS THE TANK
* Its pulse starts the transient, and its AC unit gives the transimpedance for .noise.
iin tankn tankp dc 0 ac 1 pulse(0 0.3m 1n 50p 50p 100p)

* AMPLITUDE LOOP HOLD
* With no swing the loop drives its shunt off, so for the small-signal runs its gate is held
* at the mean level of the transient through 1 MOhm. The resistor is open during the
* transient, and its noise is taken out of the total by name.
vhold hold 0 0
rhold hold xagc.g 1e12

* LOADS WITHOUT THE CORE
* A copy of the tank and of every load but the core, hung from the same centre tap once the
* transient is done, gives the loss that the core must cancel in oscillation. Its devices
* are left out of the noise total by name. Until then 1 kOhm gives the copy's centre tap its
* DC level, because the copy's detector, replica and GON reference draw some 30 uA from it and
* nothing else feeds it; that moves the real centre tap by about 1 mV.
rlink ct ctr 1k
L1R ctr lpr 1.5n
RL1R lpr tankpr 2.36
L2R ctr lnr 1.5n
RL2R lnr tanknr 2.36
XCTR tankpr tanknr cap_cmim w=25.1e-6 l=25.1e-6 m=1
XAGCR vcc tankpr tanknr ctr vfi vref nbias ens ensb 0 agc
XTRIMR tankpr tanknr t0 t1 t2 0 trim_bank
XBUFR vcc tankpr tanknr outpr outnr nbias ensf 0 out_buffer
vholdr holdr 0 0
rholdr holdr xagcr.g 1e12
iinr tanknr tankpr dc 0 ac 0

.control
alterparam bgtemp=$temp
reset

* OPERATING POINT
op
let ct_drop_dc_mv = 1e3 * (v(vcc) - v(ct))
let agc_gate_dc_v = v(xagc.g)
let shunt_gate_dc_v = v(xagc.gf)
print ct_drop_dc_mv agc_gate_dc_v shunt_gate_dc_v

* SWING IN OSCILLATION
* The save list holds every vector that the later runs read, because it binds them all.
save v(tankp) v(tankn) v(ct) v(vcc) v(xagc.g) v(xagc.gf) v(xagcr.g) v(tankpr) v(tanknr)
tran 10p 55n 0 10p
write noise.raw v(tankp) v(tankn) v(ct) v(vcc) v(xagc.g) v(xagc.gf)
meas tran agc_gate_osc_v avg v(xagc.g) from=45n to=55n
meas tran ct_osc_v avg v(ct) from=45n to=55n
let ct_drop_osc_mv = 1e3 * (v(vcc)[0] - ct_osc_v)
print ct_drop_osc_mv
set target = "$&agc_gate_osc_v"
setplot const

* HOLD AT THE LEVEL IN OSCILLATION
* Each gate is a current-mirror output, steep against its hold source, so the sources are
* found by bisection, 18 steps from -470 V (gate near ground) to +10 V.
alter rhold = 1e6
alter rholdr = 1e6
alter rlink = 1e-3
set sources = ( vhold vholdr )
set gates = ( xagc.g xagcr.g )
foreach index 1 2
  set low = -470
  set high = 10
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter $sources[$index] dc = $middle
    op
    let level = v($gates[$index])
    if level > $target
      set high = $middle
    else
      set low = $middle
    end
    setplot const
  end
  alter $sources[$index] dc = $middle
  set hold$index = $middle
end
set hold = $hold1
set holdcopy = $hold2
op
let agc_gate_held_v = v(xagc.g)
let copy_gate_held_v = v(xagcr.g)
print agc_gate_held_v copy_gate_held_v
echo "hold sources $hold V and $holdcopy V through 1 MOhm"
setplot const

* RESONANCE AND CAPACITANCE
ac lin 401 1.8e9 3.2e9
let ynet = 1 / (v(tankp) - v(tankn))
let bnet = imag(ynet)
let gnet = real(ynet)
meas ac f0 when bnet=0
let dbdw = deriv(bnet) / (2*pi)
meas ac slope find dbdw at=f0
meas ac gnet_s find gnet at=f0
let c_eff_pf = 1e12 * slope / 2
let g_net_ms = 1e3 * gnet_s
let f0_mhz = f0 / 1e6
print f0_mhz c_eff_pf g_net_ms
set fres = "$&f0"
set ceff = "$&c_eff_pf"
setplot const

* LOSS OF THE LOADS
alter iin acmag = 0
alter iinr acmag = 1
ac lin 1 $fres $fres
let g_loss_ms = 1e3 * real(1 / (v(tankpr) - v(tanknr)))
let q_loaded = 2*pi*$fres * $ceff * 1e-12 / (g_loss_ms * 1e-3)
print g_loss_ms q_loaded
setplot const

* NOISE AT THE RESONANCE
* The noise operating point does not converge after the transient, so the circuit is
* reset and the holds are laid on again.
reset
alter rhold = 1e6
alter rholdr = 1e6
alter rlink = 1e-3
alter vhold dc = $hold
alter vholdr dc = $holdcopy
let flow = $fres - 1e6
let fhigh = $fres + 1e6
noise v(tankp, tankn) iin lin 3 $&flow $&fhigh 1
* the spectrum is the plot before the integrated one
setplot previous
set filetype=ascii
write noise_devices.raw
let in2 = inoise_spectrum[1]^2
let vn2 = onoise_spectrum[1]^2
print in2 vn2
.endc
.end
