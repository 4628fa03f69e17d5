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
       7.3 to 15.6% in the CI run of commit 2122dea, met.
   * - A2
     - Collector-emitter overshoot at enable is not checked where it is largest
       (-40 C, code 0, VF = 1.2 V).
     - serious
     - Every steady-state bench starts from a kick with the loop idle, and tuning.vce_max_v
       is taken over the whole transient at both VF ends and every corner. A diode clamp
       holds the overshoot near 1.0 V differential.
     - The case holds: tuning bench vce_max 1.58 to 1.73 V in the CI run of commit 2122dea, missed (listed). The agc
       bench does not report VCE yet.
   * - A3
     - A bandgap that never starts passes a row that measures settling to its own final value.
     - serious
     - refstart measures settling to the designed 1.80 V from a discharged circuit, with a
       10 ns and a 2 us VCC ramp, and fails the run when VREF never gets there.
     - refstart bench (ref_startup): 129 to 211 ns after the ramp in the CI run of commit 2122dea, met.
