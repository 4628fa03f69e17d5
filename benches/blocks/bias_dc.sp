bias block operating point and line regulation
* The self-biased bandgap defeats the DC solver at some corners, so the operating
* point is taken at the end of a supply ramp, and the line points are held steps.
.option method=gear reltol=1e-4
Vcc vcc 0 PWL(0 0 1u {vdd} 4u {vdd} 4.5u 3.0 6.5u 3.0 7u 3.2 9u 3.2 9.5u 3.4 11.5u 3.4 12u 3.6 14u 3.6)
Iib vcc ibias 50u
Ven en_drive 0 {vdd}
Ren en_drive en 1k
X1 vcc ibias en nbias pbias vref ens ensb ensf 0 bias
Rload vref 0 90k

.control
save v(nbias) v(pbias) v(vref) i(Vcc)
tran 10n 14u uic
meas tran nbias_v find v(nbias) at=3.9u
meas tran pbias_v find v(pbias) at=3.9u
meas tran vref_v find v(vref) at=3.9u
meas tran supply_a find i(Vcc) at=3.9u
let supply_ua = -1e6 * supply_a
print supply_ua

* LINE
meas tran vref_3v0 find v(vref) at=6.4u
meas tran vref_3v2 find v(vref) at=8.9u
meas tran vref_3v4 find v(vref) at=11.4u
meas tran vref_3v6 find v(vref) at=13.9u
compose line values vref_3v0 vref_3v2 vref_3v4 vref_3v6
let line_spread_mv = 1e3 * (vecmax(line) - vecmin(line))
print line_spread_mv
.endc
.end
