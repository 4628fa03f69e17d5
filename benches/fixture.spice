* SUPPLY AND BIAS
vcc vcc 0 {vdd}
ibias vcc ibias 50u

* CONTROL PINS THROUGH 1 KOHM
* EN can be dropped after the operating point, because the DC solution with EN low does not converge
ven ens0 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} {enlow} {ten} {enlow} {ten+100p} {vdd})
ren ens0 en 1k
* VF starts at mid-scale, where the operating point converges at every corner, and moves in the first 1.5 ns
vvf vf0 0 pwl(0 1.8 0.5n 1.8 1.5n {vf} {tstep} {vf} {tstep+1n} {vfstep})
rvf vf0 vf 1k
vt2 t2s 0 {vdd*floor(code/4)}
rt2 t2s t2 1k
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 t1s t1 1k
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt0 t0s t0 1k

xdut vcc 0 ibias en vf t2 t1 t0 outp outn boxwood_vco

* KICK AT THE ENABLE EDGE
.param ten=1n kick=0.3m tstep=1 vfstep={vf} enlow={vdd} toff=0.2n
ikick xdut.tankn xdut.tankp pulse(0 {kick} {ten} 50p 50p 100p)

* The full circuit has no DC solution from ngspice's own start, because the bandgap
* transistors begin at zero current. The bandgap nodes are held at their typical
* levels for the operating point only and released at t = 0.
.ic v(xdut.vref)=1.802 v(xdut.xbias.vb)=1.033 v(xdut.xbias.c1)=0.882 v(xdut.xbias.c2)=0.877
+ v(xdut.xbias.e1)=0.323 v(xdut.xbias.et)=0.267 v(xdut.xbias.pd)={vdd-1.525}
+ v(xdut.xbias.x)={vdd-1.245} v(xdut.xbias.sn)={vdd-0.03}
.include build/netlist/hbt_init.inc
.nodeset v(xdut.nbias)=1.05 v(xdut.pbias)={vdd-1.06}
