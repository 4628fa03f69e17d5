* SUPPLY AND BIAS RAMP
* Every source starts at 0 V, for a run from a discharged circuit (tran ... uic). IBIAS is a real
* current from VCC, and its value ramps with VCC.
vcc vcc 0 pwl(0 0 {tramp} {vdd})
ibias vcc ibias pwl(0 0 {tramp} {ibias})

* CONTROL PINS THROUGH 1 KOHM
* EN follows VCC (tied to it) while enlow = vdd, else it stays at enlow until ten
ven ens0 0 pwl(0 0 {tramp} {enlow} {ten} {enlow} {ten+100p} {vdd})
ren ens0 en 1k
vvf vf0 0 pwl(0 0 {tramp} {vf})
rvf vf0 vf 1k
vt2 t2s 0 pwl(0 0 {tramp} {vdd*floor(code/4)})
rt2 t2s t2 1k
vt1 t1s 0 pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
rt1 t1s t1 1k
vt0 t0s 0 pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})
rt0 t0s t0 1k

xdut vcc 0 ibias en vf t2 t1 t0 outp outn boxwood_vco

* KICK
* A run from a discharged circuit has no noise, so 1 mV is put on the tank at tkick, and again
* every kickperiod where the deck cannot know when the core starts
ikick xdut.tankn xdut.tankp pulse(0 {kick} {tkick} 50p 50p 100p {kickperiod})
.param tramp=30n ibias=50u enlow={vdd} ten=1 kick=13u tkick={tramp} kickperiod=1

* SETTLED VREF
* The settled VREF of the bias block alone at the run's process, temperature and supply, for the
* post scripts (see benches/fixture.spice). With uic these sources start at their level only
* through their own .ic.
.include benches/bandgap_levels.spice
.include build/netlist/hbt_init.inc
vbgfinal bgfinal 0 {bg_vref}
vbgtemp bgtemp 0 {bgtemp}
.ic v(bgfinal)={bg_vref} v(bgtemp)={bgtemp}
.save v(xdut.vref) v(bgfinal) v(bgtemp)
