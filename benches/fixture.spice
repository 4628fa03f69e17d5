* SUPPLY AND BIAS
vcc vcc 0 {vdd}
ibias vcc ibias {ibias}
.param ibias=50u

* CONTROL PINS THROUGH 1 KOHM
* EN can be dropped after the operating point, because the DC solution with EN low does not converge
ven ens0 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} {enlow} {ten} {enlow} {ten+100p} {vdd})
ren ens0 en 1k
* VF starts at mid-scale, where the operating point converges at every corner, and moves in the first 1.5 ns
vvf vf0 0 pwl(0 1.8 0.5n 1.8 1.5n {vf} {tstep} {vf} {tstep+1n} {vfstep} {tback} {vfstep} {tback+1n} {vf})
rvf vf0 vf 1k
vt2 t2s 0 {vdd*floor(code/4)}
rt2 t2s t2 1k
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1s t1 1k
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt0 t0s t0 1k

xdut vcc 0 ibias en vf t2 t1 t0 outp outn boxwood_vco

* KICK AT THE ENABLE EDGE
.param ten=1n kick=0.3m tstep=1 vfstep={vf} tback=2 enlow={vdd} toff=0.2n
ikick xdut.tankn xdut.tankp pulse(0 {kick} {ten} 50p 50p 100p)

* BANDGAP START
* The full circuit has no DC solution from ngspice's own start, because the bandgap
* transistors begin at zero current. The bandgap nodes and the self-heating of its two
* HBTs are held at the settled levels of the run's own process, temperature and supply
* for the operating point only, and released at t = 0. Every deck sets bgtemp from
* $temp before its first analysis; typical levels at slow or fast settle for over 100 ns.
.include benches/bandgap_levels.spice
.include build/netlist/hbt_init.inc
.ic v(xdut.vref)={bg_vref} v(xdut.xbias.vb)={bg_vb} v(xdut.xbias.c1)={bg_c1} v(xdut.xbias.c2)={bg_c2}
+ v(xdut.xbias.e1)={bg_e1} v(xdut.xbias.et)={bg_et} v(xdut.xbias.pd)={vdd-bg_pd}
+ v(xdut.xbias.x)={vdd-bg_x} v(xdut.xbias.sn)={vdd-bg_sn}
+ v(xdut.xbias.xq1.t)={bg_q1t} v(xdut.xbias.xq2.t)={bg_q2t}
.nodeset v(xdut.nbias)={bg_nbias} v(xdut.pbias)={vdd-bg_pbias} v(ibias)={vdd-bg_ibias}

* SETTLED VREF
* Two isolated sources carry the settled VREF of the levels and their temperature into
* the raw file, so the post scripts can tell how far VREF is from it in their window.
* The settled level is the end of the 20 us runs of the bias block alone. A 400 ns run
* of the whole oscillator (slow_hot, code 4, VF = 1.8 V) ended within 0.002% of it,
* after a dip of 0.12% in the first 5 ns that took about 100 ns to recover.
vbgfinal bgfinal 0 {bg_vref}
vbgtemp bgtemp 0 {bgtemp}
.save v(xdut.vref) v(bgfinal) v(bgtemp)
