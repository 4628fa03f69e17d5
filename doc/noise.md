# Phase-noise estimate

ngspice has no periodic noise analysis, so the phase noise of boxwood-tune is an estimate. We take the oscillator's small-signal circuit at its operating point, find the noise current across the tank at the resonance with `.noise`, and put it into Leeson's form. The bench is benches/noise.sp with its post script benches/post/noise.tcl, and the stretch row phase_noise reads its figure noise.pn_1mhz_dbc.

## Method

The bench builds the whole oscillator as in the top level (tank, drawn core from its extraction, tune_ctrl, agc, trim_bank at code 4, out_buffer), with VF at mid-scale (1.8 V) and the corner's temperature and supply. The bandgap has no DC solution in the whole circuit, so NBIAS comes from a 50 uA diode of the bias block's density and VREF from a source at the corner's settled level through 1 kOhm, as in benches/blocks/core_tuning_ac.sp. The bias block's own noise is therefore not in the estimate.

- A 55 ns transient of the same circuit, started by a current pulse across the tank, gives the swing. The peak differential swing is taken from 45 to 55 ns, and the swing from 35 to 45 ns is printed beside it to show that the amplitude has settled.
- The tail currents need no hold. The drop across the centre-tap resistor, which carries every core current, is the same at the operating point and in oscillation within 0.3%.
- The amplitude loop does need one. With no swing, its loop shunt is driven off, while in oscillation its gate sits 0.7 V lower. For the small-signal runs the gate is held at its mean level in oscillation through 1 MOhm, with the source found by bisection. With the hold, the net conductance across the tank at the resonance comes to nearly zero, as it must for a loop that is just sustaining.
- f0 is where the susceptance across the tank crosses zero, and the effective capacitance is half the slope of the susceptance there.
- The loaded loss is the conductance of a copy of the tank and every load except the core, hung from the same centre tap, with its own loop gate held at the same level. Q_L is 2 pi f0 C_eff over that conductance. The core's own passive losses (the base bias network) are not in it, so Q_L is slightly high.
- `.noise` from a unit current source across the tank gives the input-referred noise current density at f0, which is the total noise current across the tank. F is that density over 4kT/R_p, where R_p is the parallel loss resistance of the tank alone (Q = 10 inductor, 2.36 Ohm per 1.5 nH half), 458.9 Ohm at f0.
- L(1 MHz) = 10 log10[(2 F k T / P_s) (1 + (f0 / (2 Q 1 MHz))^2)] with P_s = V_peak^2 / (2 R_p) and Q the tank's own (9.81 at f0). F, P_s and Q are all taken on the tank's own loss. Taking them all on the loaded loss gives the same figure, because F and the loaded Q scale together.

The per-device noise of `.noise` is read at f0. The extracted core's parallel devices are summed into groups named after the schematic devices with the same nets, and the shares are of the IP's own noise at the output. The hold resistors and the copy of the loads are left out by name, and their share (below 1e-6 %) is taken out of the input-referred density.

Two checks come first. benches/blocks/noise_devices.sp puts one rppd, one rsil and one fully-on sg13_hv_nmos switch (as in trim_bank) across a test source at a time. Each gives 4kT/R within 1% at typ, slow and fast, positive and finite, so no device needs a correction term. The 1 GOhm resistor on each HBT's thermal node makes a noise that has no physical meaning, but it is below 1e-13 of the total and is left in. The ngspice 45 on this machine uses the Sparse solver unless `option klu` is given, and with KLU `.noise` stops with an error. The deck names Sparse on a .option line (the control section's reset would drop an option command), so a header that asks for KLU cannot void the run. The same line sets gmin to 1e-12, because the bisection drives the loop gate far from its working level, and with the sign-off's 1e-11 some of those operating points failed at one corner or another (doc/failures.md).

The estimate is of the noise across the tank at f0. The 2 kOhm of the VF pole in the top level is in the circuit, but its noise reaches the tank as frequency modulation at the offset, which `.noise` at f0 does not see. By hand, 4kTR of 2 kOhm at 27 C (5.8 nV/sqrt(Hz)) times the mean tuning gain at typical (383 MHz/V) gives -116 dBc/Hz at 1 MHz, which would move the typical figure by about 0.3 dB. The source resistance of whatever drives VF adds in the same way.

## Results

The figures below are from the noise bench at typical in the whole sign-off run in the work tree at commit e1bc4fc (tt, 27 C, 3.3 V, drawn core extracted with wiring capacitance only, the other blocks as schematics). The same run gives -106.8 dBc/Hz at slow, -102.7 at fast and -105.3 at slow_hot.

| Figure | Value |
|---|---|
| Phase noise at 1 MHz, estimate (noise.pn_1mhz_dbc) | -105.0 dBc/Hz |
| Noise factor against the tank's own loss (noise.f_factor) | 43.4 |
| Tank Q (noise.q_tank) and loaded Q (noise.q_loaded) | 9.81, 2.26 |
| Peak differential swing, 45 to 55 ns (noise.swing_mv) | 405.1 mV |
| Swing, 35 to 45 ns | 404.3 mV |
| f0 of the linearised loop, and f of the transient | 2456.8 MHz, 2455.5 MHz |
| Loss of the tank and loads | 9.55 mS |
| Net conductance across the tank with the loop held | -0.079 mS |
| Effective tank capacitance | 1.40 pF |

The three largest contributors at f0 are the VIC's current splitters, whose collectors sit on the tank. The other splitter quad (xq2a to xq2d) follows with 16.5%, and the NIC pair halves (xq7a/b and xq8a/b) with 7.4% each.

| Rank | Devices | Share of the IP's noise at f0 |
|---|---|---|
| 1 | xcore.xq1a to xq1d (splitter quad, 4 devices) | 16.7% |
| 2 | xcore.xq3a to xq3d (splitter quad, 4 devices) | 16.7% |
| 3 | xcore.xq4a to xq4d (splitter quad, 4 devices) | 16.5% |

The noise factor of 43 is high because the tank and its loads present 9.6 mS against the tank's own 2.2 mS. Nearly all of the 7.4 mS of load is the agc, whose two shunts hold the swing by burning conductance, and the NIC and VIC make up that loss with noisy current. An earlier version of the bench put the loaded Q beside F and P_s taken on the tank's own loss, which double-counts the load and read -92.2 dBc/Hz at commit 426be9c. Neither figure holds the upconversion of flicker noise or the cyclostationary noise of the switching NIC, which `.noise` cannot see.
