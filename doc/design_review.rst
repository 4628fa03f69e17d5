Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
set of cases came from a later reading of the plan and the specification. The table keeps
every finding with the run that covers it. Results name the run that made them; a case
with no result yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result so far
   * - 1
     - Q5 and Q6 hang on the NIC emitters, so the VIC adds k a C1 with k of 0.64 to 0.90, and
       code 7 at +-0.9 reaches only 1.10 to 1.14 in fmax/fmin.
     - serious
     - C1 raised to 0.55 pF. The small-signal k measured 0.66 at 2.5 GHz in an AC run of
       the core with ideal control during design (R1 = 120 Ohm, typical).
     - tuning bench, codes 0 and 7, every corner (tuning_ratio): 1.143 to 1.178 in the CI run of commit 2122dea, met.
       The AC run of k is not kept as a bench yet.
   * - 2
     - With AC-coupled bases the collector-base knee cannot set the swing; VCE(Q7) reaches
       1.55 V at the top of code 0.
     - serious
     - The swing is regulated by the agc block. Bases stay AC coupled with VB about
       0.2 V below VCC.
     - tuning bench: swing 386 to 405 mV in the CI run of commit 2122dea, met. vce_max 1.58 to 1.73 V and
       vce_max_startup 1.66 V, missed, from the start-up overshoot (see A2).
   * - 3
     - Output emitter followers reach 1.53 to 1.65 V VCE at slow and cold.
     - serious
     - rppd collector resistors of 1.4 kOhm drop 0.39 to 0.47 V.
     - out_buffer_tran block bench: 1.13 to 1.36 V at 0.40 V input over five corners,
       1.42 V at 0.55 V input, fast and -40 C. vce_max over every HBT in the tuning bench.
   * - 4
     - Q9 has no VCE window under a fixed cascode over VF 1.2 to 2.4 V.
     - serious
     - Cascode gates follow VF and VREF through PMOS source followers.
     - tune_ctrl_dc block bench: Q9 VCE 0.54 to 0.91 V typical, 0.32 to 0.97 V slow, so the
       0.8 V aim is missed at VF = 2.4 V and 3.0 V (listed).
   * - 5
     - The a = 0 point and the slope move with rppd and VCC when VREF is IBIAS times a resistor.
     - serious
     - VREF from a Brokaw bandgap scaled to 1.80 V. The translinear sum current is
       4 VREF/RS with RS the width of R2.
     - tune_ctrl_dc: VF at a = 0 of 1.802, 1.813 and 1.788 V (typical, slow, fast).
       refstart bench (ref_startup). gain bench at every corner.
   * - 6
     - Bias wake-up from 50 uA takes 8 to 14 ns, so t90 is 26 to 39 ns.
     - serious
     - Mirrors stay biased while IBIAS is present; EN only drives series switches.
     - startup bench prints ens_delay_ns (0.8 ns at slow) with t90_ns (8.5 ns at slow in
       the CI run of commit 2122dea, met).
   * - 7
     - Currents sized for 0.45 V do not carry the real swing; adding current breaks power.
     - serious
     - Swing regulated at about 0.40 V, NIC tails 3.0 mA, I1 = I2 = 2.8 mA, no current
       steering by the loop.
     - codes bench: 61.0 mW at typical in the CI run of commit 2122dea, met. The NIC tails were later raised to
       3.5 mA (see A1).
   * - 8
     - The after-trim budget counted the trim offset once and assumed a symmetric range.
     - moderate
     - The trim procedure centres each code's geometric range on 2.498 GHz.
     - trim bench at three processes and three supplies (after_trim_low, after_trim_high):
       highest fmin 2385 MHz and lowest fmax 2613 MHz, both at slow, in the CI run of commit
       2122dea, met; tests/test_trim.tcl.
   * - 9
     - The splitters' emitter resistance compresses a at the VF ends to 0.78 to 0.84.
     - moderate
     - Splitters Nx=2, and 340 Ohm of emitter resistance in D1 and D2 matches their ohmic
       drop at 1/14 of the current.
     - tune_ctrl_dc with real splitters: a of -0.907 and +0.906 typical, linearity 1.0%
       typical, 2.5% slow, 3.5% fast.
   * - 10
     - The translinear's own compression uses the gain-deviation margin.
     - moderate
     - Not done yet: a is linear, without the planned mild expansion.
     - gain bench: 9.5% fast, 19.8% typical, 29.3% slow, and up to 26.9% over 8 mismatch
       samples in the CI run of commit 2122dea, missed (listed).
   * - 11
     - 20 s a transient is not assured.
     - moderate
     - Timed: a 55 ns whole-circuit transient takes 22 to 32 s on one thread, and the whole
       sign-off run 11 to 14 minutes on 8 cores.
     - CI wall time, printed by .ci/run.
   * - A1
     - Regulating the NIC tails collapses the VIC drive, because at steady state
       k = R1 G_loss, so k falls to 0.375 or less and code 0 reaches only 1.10.
     - serious
     - NIC tails are constant (3.5 mA, R1 = 80 Ohm). The agc block holds the swing with a
       PMOS shunt across the tank, off at start-up, through a PI loop.
     - tuning bench at every corner (tuning_ratio): met, see 1. agc bench (agc_stability):
       13.4% typical, 8.2% slow and 0.008% slow_hot, met, and 31.1% fast, missed (listed), in
       the full sign-off run in the work tree at commit e1bc4fc.
   * - A2
     - Collector-emitter overshoot at enable is not checked where it is largest
       (-40 C, code 0, VF = 1.2 V).
     - serious
     - Every steady-state bench starts from a kick with the loop idle, and tuning.vce_max_v
       is taken over the whole transient at both VF ends and every corner. A diode clamp
       holds the overshoot near 1.0 V differential.
     - vce_max 1.158 to 1.332 V at typical, slow and fast, and 1.477 V at slow_hot at code 0, VF = 1.2 V, in the full sign-off run in the work tree at commit e1bc4fc, met. The step bench reports VCE over its whole run (step_vce).
   * - A3
     - A bandgap that never starts passes a row that measures settling to its own final value.
     - serious
     - refstart measures settling to the designed 1.80 V from a discharged circuit, with a
       10 ns and a 2 us VCC ramp, and fails the run when VREF never gets there.
     - refstart bench (ref_startup): 44.0 to 76.6 ns after the ramp at the four corners in the full sign-off run in the work tree at commit e1bc4fc, met.
   * - B1
     - The NIC does not cover the loss hot: at ss, 85 C, 3.0 V, code 7 at VF = 2.4 V does not
       start.
     - serious
     - NIC tails 4.5 mA and R1 60 Ohm. The bias is now buffered (see failures), so the tails
       run at their design current. slow_hot is a corner of the lock.
     - tuning bench at slow_hot: every code-0 and code-7 point oscillates, least swing 340.3 mV, in the full sign-off run in the work tree at commit e1bc4fc, met.
       benches/blocks/core_tuning_ac.sp prints the net conductance of the core with the tank
       against a; at typical, code 4 it is -9.3 mS at VF = 1.2 V and -4.3 mS at 2.4 V.
   * - B2
     - Start-up overshoot from a late loop and a clamp at one Vbe; VCE 1.58 to 1.73 V.
     - serious
     - The diode clamp is gone. A feed-forward shunt MSF is biased before EN, the loop gate
       resets to a replica of the loop shunt's turn-on (GON, referred to the centre tap) and
       never rises above it, a fast attack pair acts above 0.55 V, and the PI capacitor
       returns to the centre tap. R_CT is rppd like the NIC base bias, so B - T holds.
       The buffer switches on with the fast enable edge, ahead of the core. With no swing
       the loop gate now rests a little over the higher of GF and GON - 0.05 V, close to its
       working level at every VF, through two clamps in series (MCF, MCG).
     - startup bench (startup, vce_max_startup) and tuning bench (vce_max) at every corner: startup 8.63 ns and 1.492 V at slow, met; vce_max 1.477 V at slow_hot, met, in the full sign-off run in the work tree at commit e1bc4fc.
   * - B3
     - A shunt fed forward as (1 - a)/2 with a PTAT law adds loss at the weakest point.
     - serious
     - The feed-forward follows VF through a degenerated NMOS pair with resistor ratios
       (RA against RFA, RFB), and is set so that MSF is off at VF = 2.4 V at every corner;
       the loop shunt covers the rest. No TRIM term was needed: code 0 and code 7 differ by
       about 0.05 V of loop gate, inside the loop's range.
     - tuning bench swing: least 321.9 mV at fast and 340.3 mV at slow_hot, in the full sign-off run in the work tree at commit e1bc4fc, met.
   * - B4
     - The shunt's channel capacitance near threshold enters the tuning law and the phase
       noise.
     - serious
     - Partly fixed. The loop shunt MSL is half the old width and its gate is clamped at its
       turn-on level, so it never goes far below threshold; the feed-forward shunt MSF does
       pass through threshold near VF = 2.4 V. The tuning ratio and gain rows hold with it.
     - tuning and gain benches at every corner: tuning ratio 1.147 at slow_hot to 1.200 at fast, gain deviation 5.58 to 14.65%, in the full sign-off run in the work tree at commit e1bc4fc, met. The noise bench reads -102.7 to -106.8 dBc/Hz at 1 MHz (an estimate) in the same run.
   * - B5
     - A full-band VF step stops the oscillation.
     - serious
     - The feed-forward shunt moves with VF, so the loop only trims after a step. A pole of
       2 kOhm and 1 pF on VF ahead of tune_ctrl and the feed-forward keeps the VIC's change
       from running ahead of the shunt that carries it.
     - step bench (step_swing, step_vce), project rows of signoff/boxwood.toml: least swing 20 to 30 ns after the steps 325.0 to 416.5 mV, met; VCE 1.123 to 1.390 V, met, in the full sign-off run in the work tree at commit e1bc4fc.
   * - B6
     - The gain bathtub comes from the splitters' small-signal split.
     - serious
     - Splitters and Q5, Q6 of four Nx=1 units each, RD for the small-signal split, and an
       expansion of a in tune_ctrl (a quarter of Q10 feeds VX through MCX).
     - gain bench at every corner and under 8 mismatch samples: 6.15% typical, 5.58% slow, 14.65% fast, 5.65% slow_hot, and 4.9 to 16.3% over the samples, in the full sign-off run in the work tree at commit e1bc4fc, met. make mc with 30 samples (commit 1d8bb82, the circuit before commit 5d2d6ec) missed in one sample (26.4%), which follows the bandgap's VREF offset (listed).
   * - B7
     - Drawing the core costs range that the margins do not have.
     - serious
     - The core is drawn and every oscillator bench simulates it extracted. The wiring is 2 to
       8 times the old estimates (doc/vco_core_layout.md); C1 was raised from 0.55 to
       0.57 pF to hold the range at slow_hot.
     - tuning bench on the extracted core: 1.179 typical, 1.154 slow, 1.200 fast, 1.147 slow_hot in the full sign-off run in the work tree at commit e1bc4fc, met. The schematic margin of 1.17 was not kept,
       because the benches no longer run the core as a schematic.
   * - B8
     - Benches measure before VREF settles.
     - moderate
     - The bandgap starts from the settled levels of its own process, temperature and supply
       (make bandgap-levels), and every steady-state bench prints VREF in its window.
     - vref_settled, a project row on the tuning bench: 0.0055% typical, 0.0078% slow, 0.0025% fast, 0.026% slow_hot in the full sign-off run in the work tree at commit e1bc4fc, met.
   * - B9
     - The trim procedure's parameters are stale and it accepts a part it cannot centre.
     - moderate
     - tools/trim.params is written by make trim-params from the circuit, and trim.tcl exits
       1 when no code covers the band.
     - tests/test_trim.tcl (FMEAS = 2.2e9 at CODE = 0 now fails); trim bench rows: highest fmin 2325.9 MHz and lowest fmax 2700.6 MHz over three processes and three supplies, in the full sign-off run in the work tree at commit e1bc4fc, met.
   * - C1
     - The swing's set point follows IBIAS and the resistor corner: 313, 389.5 and 455.5 mV at
       40, 50 and 60 uA (typical), 274.5 mV with ss MOS and bcs passives at 85 C, 3.0 V.
     - serious
     - The detector's decay current is VREF over an rppd resistor copied 1:4, and it drops
       across a second rppd resistor between the hold node and the error pair, so the set
       point is VREF times a resistor ratio. A replica HBT on the tank's common mode at the
       detector's mean current is the other input.
     - ibias_swing, ibias_vce, and opposite_swing, opposite_vce of signoff/opposite.toml. In make modes at commit 8aacd76 (doc/modes.md) the swing at typical reads 424.7 mV at 45 uA and 399.7 mV at 55 uA, and 370.2 and 373.6 mV with ss MOS and bcs passives at 85 C, so it no longer follows IBIAS or the resistor corner. In the CI run of commit c47589f: 272.3 mV at slow_hot, code 7, VF = 2.4 V and 45 uA, missed, where the loop sits at its quiet end; 410.2 mV at ff with wcs passives, -40 C, met; 1.549 and 1.609 V of VCE in the start from the held operating point, missed (signoff/pending).
   * - C2
     - The loop can quench the oscillation during a power-up (ff with wcs passives, -40 C,
       3.6 V, code 0, VF = 1.2 V, and ss with bcs passives, 85 C, code 7).
     - serious
     - Not fixed. The set-point V-to-I runs on a resistor tail, so the set point is up with
       VREF, but the feed-forward shunt reaches its full level while the core's tails are
       still rising. Five attempts are in doc/failures.md ("Quench during power-up").
     - powerup_swing_after, powerup_swing_final, powerup_vce, and shunt_quench_margin on the window bench. Missed: the oscillation still dies after passing 300 mV at code 0, VF = 1.2 V at typ, slow, fast and at two opposite corners in make modes at commit 8aacd76 (doc/modes.md); the quench margin is negative at every point of the window grid (signoff/pending). On the circuit of commit c47589f (tools/simdeck of the power-up bench, and its CI run for the quench margin): least swing 0.0 mV at typical, missed; final swing 401.5 mV and VCE 1.488 V at slow, code 7, met; quench margin -16.08 mS at fast, missed.
   * - C3
     - A wake-up after 50 ns of standby puts Q7 and Q8 at 1.595 V VCE at slow_hot and the swing
       overshoots to 762 mV.
     - serious
     - The reset switches of the loop gate were removed, so CG holds G against the tank's common
       mode through standby, and a weak PMOS (0.5 by 20 um) draws G to GON over microseconds.
       The detector and its replica stay on in standby.
     - wakeup_t90, wakeup_vce, wakeup_long_t90, wakeup_long_vce, wakeup_powerup_t90, wakeup_powerup_vce. After 50 ns of standby the VCE at slow_hot, code 0 fell from 1.595 to 1.349 V and the peak from 762 to 619 mV; the four sign-off corners read 1.298 to 1.457 V in make modes at commit 8aacd76 (doc/modes.md), met. Missed: t90 of 44 ns at slow_hot, code 7, 1.567 V after 1 us of standby at typ, code 7, and the first enable after a power-up, late at slow and slow_hot and up to 1.612 V (signoff/pending). In the CI run of commit c47589f: 44.03 ns, 1.457 V, 47.02 ns, 1.467 V, no restart within 100 ns and 1.695 V, each at its row's point.
   * - C4
     - agc_stability at fast (31.1%) is the integrator paying back the feed-forward's error.
     - serious
     - The set point on VREF raised the swing at fast from 330 to 385 mV, where the NIC's
       compression damps the envelope, and RTS was set from three lengths against the ringing
       at typical, slow and fast. The integral time constant stays at RZ 1 kOhm and CG 3 pF.
       A set-point step bench shows the loop's own damping.
     - agc_stability at every corner, setpoint_ringing, step_swing. In the CI run of commit c47589f: agc_stability 6.71% typical, 19.26% slow, 12.28% fast, 0.0002% slow_hot, met; setpoint_ringing 5.43% at slow_hot, met; step_swing 340.0 to 401.5 mV, met. The integral time constant near 10 ns that the plan asks for was not taken, because the fifth round of doc/failures.md met the row with 3 pF.
   * - C10
     - A 100 mV VCC step in 1 ns moves VREF by 3.3% and the frequency by about 160 MHz/V.
     - serious
     - The bandgap's Miller capacitor returns to Q1's emitter and a small capacitor ties MO's
       gate to VCC, so MO's current stays put through a step (doc/failures.md, "VREF follows
       fast supply steps").
     - vref_step_pct of the bias block bench, 0.087 to 0.094% at six corners (doc/failures.md), and supply_step_pushing, supply_step_swing. The whole oscillator's pushing after a step is 72.9 to 92.3 MHz/V at code 0, VF = 1.2 V over the four corners, worst at fast (doc/grids.md, make grids at commit fcd4b3c, missed, signoff/pending), and 16.2 to 23.0 MHz/V at code 7, with 317.1 mV of least swing at slow_hot. supply_step_pushing and supply_step_swing in the CI run of commit c47589f: 76.5 MHz/V at slow, code 0, missed, and 317.1 mV at slow_hot, code 7.
   * - C11
     - The set-point amplifier oscillates near 115 MHz, and the ripple reaches the tank.
     - serious
     - CS 1.5 pF to VCC with RC 1.7 kOhm in series.
     - setpoint_amp_margin: 57.3 to 65.3 degrees, CI run of commit c47589f, met.
   * - P1
     - A loop reach bounded by the weakest point cannot regulate cold, and the window between
       quench and saturation is narrower than the feed-forward's error.
     - serious
     - Not fixed. The window bench forces the loop gate to each end and prints both margins.
       The feed-forward still follows VF, not the VIC's real control and a reference-conductance
       replica, and the NIC's temperature coefficient is not cancelled at R1.
     - shunt_quench_margin and shunt_saturation_margin on the window bench. The window grid (doc/grids.md, make grids at commit fcd4b3c, 24 points) reads a quench margin of -5.13 to -21.43 mS, missed everywhere, and a saturation margin of at least 5.48 mS. In the CI run of commit c47589f: quench margin -16.08 mS at fast, code 7, VF = 1.2 V, missed; saturation margin 5.77 mS at slow_hot, code 0, met.
   * - P2
     - A reset to the power-up level recreates the overshoot, and the integrator alone is too
       slow for the envelope.
     - serious
     - Partly fixed. The loop gate is held by CG in standby rather than reset, and the
       detector, its replica and the set point stay alive. The proportional path is RZ in
       series with CG. The first enable after a power-up with EN held low is still late.
     - the wake-up rows as for C3. After 50 ns of standby every sign-off corner meets 20 ns and 1.5 V except t90 at slow_hot, code 7 in make modes at commit 8aacd76 (doc/modes.md); the first enable after a power-up misses at slow and slow_hot (signoff/pending). Figures in the CI run of commit c47589f as for C3.
