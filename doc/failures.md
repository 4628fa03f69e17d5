# Design failures

Each entry is a failure met in simulation, with its cause and the fix or its status.

## VIC capacitance compressed at a = +-0.9
The first VIC used Nx=1 splitters. At 2.66 mA the heavy splitter sits at the fT knee, and its ohmic drop cut the effective a to about 0.5 for the 76 mV of control that ideal diodes would need. Fix: Nx=2 splitters, and emitter resistance in D1 and D2 of tune_ctrl scaled to match the splitters' ohmic drop.

## Oscillation at 8.2 GHz
With no fixed tank capacitance the tank resonated with its parasitics alone and the core locked at 8.2 GHz. Fix: a 0.95 pF MIM across the tank in the top level, so the tank capacitance at a = 0 is about 1.15 pF at code 0.

## NIC compression took the VIC's drive
With R1 = 120 Ohm and the swing unregulated (0.7 to 1.2 V), Q7 and Q8 ran out of tail current, their emitters stopped following, and the tuning range fell from 1.32 (small signal) to 1.04. The amplitude must be set by a loss outside the NIC, because any limit inside the NIC sets k = R1 G_loss at steady state. Fix: the amplitude loop drives a PMOS shunt across the tank and the NIC tails stay constant.

## Amplitude loop limit cycle and ringing
A proportional error amplifier with high gain around the envelope, which is an integrator, gave a relaxation oscillation with the shunt switching fully on and off. A transconductor into a series RZ and CG (PI) settled, but rang 42 to 59% after a VF step. Raising RZ made it worse (67 to 95% for 8 to 16 kOhm), so the zero sat too close to the pole of the shunt gate. Fix: RZ = 2 kOhm and CG = 2 pF, which gave 9.9% typical, 15.6% slow and 7.3% fast in the agc bench before the sign-off run.

## Shunt gate could not go low enough
The error pair's collector drove the shunt gate directly and saturated near 1.5 V, which left the shunt too weak at VF = 1.2 V (0.73 V swing, unregulated). Fix: two mirrors so the gate swings from rail to rail.

## Oscillation collapses after a full-band VF step
A 1 ns VF step from 1.2 V to 2.4 V turns the VIC from gain to loss while the shunt is still on, and the envelope decays in about 10 ns, faster than the loop releases the shunt (about 55 mV/ns at the gate). The simulator has no noise, so the oscillator does not restart. Fix: the feed-forward shunt, which moves with VF (see below). The step bench now holds 329 to 425 mV 30 ns after each step at the four corners (sign-off run in the work tree at commit cc8abdb).

## No start-up at a = +0.9
At code 0 and VF = 2.4 V the kick decayed, first at the slow corner and, once the trim bank and buffer loaded the tank, at typical too. The NIC conductance with R1 = 120 Ohm did not cover the inductor loss plus the VIC loss at a = +0.9. Fix: R1 = 80 Ohm and 3.5 mA tails, which keep Q7 and Q8 out of cut-off at the 3.3 mA peak of R1 current.

## Full-circuit operating point
ngspice finds no DC solution for the whole circuit from its own start, because the bandgap transistors begin at zero current and the self-heating nodes of the HBTs go to NaN, most of all at -40 C. The same happens with EN low, where the core HBTs carry no current. Fix in the testbenches: the self-heating node of every HBT starts at zero and the bandgap nodes at their typical levels for the operating point only (.ic, released at t = 0), VF starts at mid-scale and moves in the first 1.5 ns, and the start-up bench drops EN after the operating point and raises it again 12 ns later. Holding the tank and NIC base nodes too made the fast corner fail, so they are left free. The operating point still failed once in the trim bench at fast, 27 C, 3.3 V with gmin = 1e-11 and passed with 1e-10 or 1e-12 (same frequency to 2 kHz), so the trim bench tries a failed operating point once more with gmin = 1e-10.

## Start-up overshoot over 1.5 V VCE
Every run starts from a kick, and at VF = 1.2 V the envelope reached 1.46 V differential before the loop acted, which took Q7, Q8, the splitters and the output followers to 1.6 to 1.94 V VCE. A diode clamp across the tank (QC1, QC2) held the overshoot near 1.0 V, but the VCE maximum stayed at 1.57 to 1.72 V. The clamp is gone; the feed-forward shunt below replaced it.

## Error pair over 1.5 V VCE
QE1 of the amplitude loop had its collector on the shunt gate, which idles near VCC, and reached 1.79 V VCE. Fix: the cascode MCAS with its gate on VCC.

## Ringing measure read a dip as the crossing
The frequency meter took the sign of the first excursion from the first deviation over 1%, so a small dip just after the VF step set the crossing before the real excursion and the result was infinite. Fix: the first excursion is the largest deviation after the step, and the second is the largest of the other sign after it. tests/test_fmeter.tcl has a case with such a dip.

## Amplitude loop gate floated with EN low
With EN low the transconductor is off and the shunt gate had no DC path, which made the operating point singular. Fix: MOFF pulls the gate to VCC while EN is low.

## Blocks
- Bandgap oscillation: a 0.15 pF Miller capacitor was far too small for the core transconductance. Fix: 5 pF with a 2 kOhm zero resistor.
- Bandgap start-up released early at slow and cold when it sensed VREF through an NMOS threshold, and the cell rested near zero current (VREF 0.74 V). Fix: the start-up senses the core current through a PMOS mirror copy.
- tune_ctrl V-to-I dead at first: the transconductor output was taken from the wrong drain. Fix: the drain of the VREF-gated device.
- Output buffer CML pair at 1.56 V VCE on a 0.55 V overshoot, slow and cold. The collectors lag the tail, so the off device's collector peaks as the tail dips. Fix: more collector drop and a narrower tail switch (40u instead of 120u, 148 fF on the tail), which also removed 0.72 V of base-collector forward bias.
- Output buffer worst VCE is at fast process and -40 C, not slow, because bcs rppd cuts the collector drop while the cold Vbe stays. Checked as an extra corner.

## Build
- bias and tune_ctrl failed to netlist from a clean tree (xschem exit 10) while a stale netlist hid it in the work tree. Their symbols declared pins in and out, the schematics inout. Fix: every block symbol declares its pins inout.

## Bias current pumped by the oscillation and by EN
NBIAS was a diode-connected 5u/1u device behind 1 kOhm with about 5 pF of sink gates on it. Each EN edge kicked it by 0.1 to 0.15 V (the tail switches move the sink drains by about 2 V), and it recovered over 30 ns. While the core oscillated, the swing on the sink drains pumped it up from 0.97 to 1.06 to 1.09 V, so the first landing's benches ran the tails 15 to 30% above their design currents without showing it. Fix: an NMOS follower drives NBIAS from the IBIAS node with 200 uA (MNF, MNFB), CND is the dominant pole of that loop, and CN grows to 40 x 40 um. NBIAS now settles in about 3 ns after an edge and stays at 1.04 V while oscillating. The real currents are lower, so the NIC tails were raised (next entry).

## No start at slow_hot, code 7, VF = 2.4 V
With the bias settled, the small-signal excess conductance at this point was zero (net -0.05 mS from an AC run of the whole core with the tank). Fix: NIC tails 4.5 mA and R1 60 Ohm, which keep k near 0.62 and give -1.5 mS there with every shunt off. The shunt that the loop adds must therefore be nearly off at this point, which the feed-forward design below respects.

## Amplitude loop: shunt late at start-up, overshoot to 1.0 to 1.5 V
The first loop drove one PMOS shunt from a PI network to ground. At enable the gate sat at VCC, so the shunt acted about 7 ns late, and the loss that the shunt must carry moves by 10 mS across VF. Attempts, each run at the four corners at the points code 0 / VF = 1.2 V and code 7 / VF = 2.4 V in build/explore (not kept):
1. One shunt whose gate is a feed-forward level F from a PMOS replica, with the PI capacitor returned to F. F is a 9 kOhm node, so the loop's own current moved it by 0.45 V and F jumped when EN rose. Regulation failed at VF = 1.8 V (0.99 V peak).
2. The same with the OTA current mirrored back into F to cancel it. Half of the current charged the shunt gate instead of the capacitor, so F still moved. Overshoot 0.74 to 1.19 V, no regulation by 55 ns at several points.
3. Two shunts: MSF driven open loop from VF through a follower (GF, always biased), and MSL driven by the PI loop. A fast attack pair, a reset of the loop gate to a replica of MSL's turn-on (GON, from CT) and a clamp that keeps G at or below GON. This regulates at every point tried, including slow_hot code 7 at VF = 2.4 V, with an overshoot of 0.45 to 0.8 V peak at enable. It is the landed design.
The remaining overshoot comes from the enable transient itself: the tank common mode drops by 0.45 V when the core current starts, and the coupling capacitors CC pull the NIC bases down with it for about 2 ns. RENS now slows the ENS edge to about 4 ns, which took the Q5 and Q6 peaks at enable from 1.77 to 1.51 V at slow.

## Loop gate reset too slow from the operating point
The reset switches tie G to GON through 20 uA, so after an operating point with EN high (G at its clamp) the reset takes about 30 ns. The start-up bench now holds EN low for 40 ns before enabling, as a part that has been disabled would be.

## Error amplifier offset
With three mirrors the OTA's output balances with about 5% of current mismatch, which at 0.4 kOhm degeneration moves the regulated swing by 40 to 50 mV across corners. The set point current (MPO) was raised from 15 to 19 uA to centre it; lower degeneration made the loop ring.

## CML pair over 1.5 V at enable
At enable the follower emitters and the CML tail drop by the rise of two Vbe (about 0.2 V each, from microamps to their working currents) and by the fall of the tank common mode, before the CML current has pulled OUTP and OUTN down through their loads. The pair then sees about 1.7 V for some 0.3 ns at slow. Attempts, each a startup bench at slow on the extracted core (build/explore, not kept):
1. ENS edge slowed to 4 and 8 ns (RENS): 1.71 and 1.70 V.
2. Follower switches narrowed to the CML switch's width per milliamp: 1.69 V.
3. Standing bleed of 10 to 30 uA in the followers and the tail: 1.70 V.
4. The buffer switched by the fast edge ENSF ahead of the core: 1.51 V with the 4 ns core edge, 1.66 V with a 6 ns one. Kept with the 4 ns edge.
Status: open (vce_max_startup in signoff/pending). A cascode on the CML pair, or loads returned to a node that falls with the tank common mode, are the next candidates; the second costs the pair its headroom hot.

## Power over 66 mW with the 4.5 mA NIC
The codes bench at typical read 67.7 mW (signoff sim at commit 37adce8). Fix: the output buffer's CML tail from 3.4 to 2.6 mA, with its loads raised from 660 to 860 Ohm so the collector drop stays at 1.1 V. The output swing falls by about a quarter; the specification sets no output level.

## Tuning range at slow_hot on the extracted core
With the drawn wiring (SHP and SHN 68 fF, EP and EM about 40 fF) the code-7 range at slow_hot fell to 1.145 (signoff sim of the tuning bench at commit 37adce8). Fix: C1 from 0.55 to 0.57 pF.

## Amplitude loop rings after a VF step
With the feed-forward shunt the agc bench (VF step from 1.6 to 2.0 V at code 4) rings at about 220 MHz of envelope: 71% at slow, 66% typical, 61% fast, 13% slow_hot (limit 25%, full sign-off run in the work tree at commit cc8abdb). The first landing's 2 kOhm RZ gave its loop a proportional path that is now too fast against the envelope. Attempts, one agc bench each at slow (build/explore/agcv, not kept): RZ 1 kOhm 45.6%; RZ 4 kOhm 89.9%; CG 4 pF 80.4%; fast attack off 56.0%; RZ 0.5 kOhm 35.5%; RZ 1 kOhm with the attack off 31.5%; RZ 0.24 kOhm with the attack off 23.4%, with the regulated swing up from 427 to 455 mV; CG 1 pF with RZ 0.24 kOhm 58.0%. A second round, one tools/simdeck run of the agc bench each on the extracted core (build/explore/agcr, not kept), showed that the ringing is the loop's proportional path: the first excursion is the dip of about 75 mV that the VF step itself causes, and the G node then overshoots before the integrator catches it. RZ 0.24 kOhm with CG 4 pF read 19.0% slow, 17.7% typical and 26.1% fast. RZ 0.24 kOhm with CG 6 pF read 10.8% slow, 8.7% typical, 16.9% fast and 1.6% slow_hot, and 10.3% slow and 17.7% fast under signoff sim, with the regulated swing unchanged (427 mV slow). Moving the attack pair's output to the feed-forward shunt gate did not help start-up and raised the fast swing to 403 mV. The 6 pF loop was withdrawn before landing. Without the proportional path the loop shunt releases too slowly after the full-band step from VF = 1.2 to 2.4 V, and at slow_hot the oscillation died within 2 ns of the step and took 35 ns to come back (step bench, one tools/simdeck run, build/explore/mcl, not kept). A loop that is fast to release and slow to pull was the next candidate.

A third round kept the slow small-signal loop and gave the shunt gate two large-signal paths of its own, a release below the set point and the attack above it, each tripped by a comparator so that the dip of an in-band step does not reach them. Attempts, one tools/simdeck run per point in build/explore (not kept), mostly the agc bench at typical and fast and the step bench at slow_hot:
1. RZ 0.24 kOhm and CG 6 pF alone (slow6): 4.4% at slow, but the oscillation died after the full-band step at slow_hot (0.9 mV 30 ns after it).
2. The same with a comparator on copies of the OTA mirrors that tied G to GON through an NMOS follower (rel1): 3.9% at slow, step 13.8 mV. The detector tripped 8 ns late, and GON is too low a level, because at slow_hot, code 4, VF = 2.4 V the tank regrows only with G about 0.1 V above GON.
3. A release pair QB1, QB2 comparing PK with PRL, 0.1 V under PR through RL, on 50 uA taken from the attack tail, mirrored 1:4 into G, with RG (2 kOhm) between G and the integrator (rb): step 390 mV, but 16.0% slow, 28.9% typical and 38.5% fast, because the degenerated pair already conducted inside the dip. With MCL on G the operating point wound G1 up to 2.55 V.
4. MCL on G1, the release limited to GON by a replica cascode, threshold 0.12 V, no degeneration (rb2): 6.5% slow, 18.6% typical, 37.4% fast, step 281 mV.
5. The attack pair's output moved from C1N to G through a mirror chain (rb3): 48.6% typical and 75.9% fast, because the attack's standing current became a proportional path.
6. A current threshold after each comparator (MXT, MYT) and one-way devices onto G (rb4): 0.02% slow, 0.03% typical, 40.4% fast, step 328 mV.
7. A 2 kOhm, 0.15 pF filter on PK for the comparators (rb5): 39.9% fast. A current probe then showed QA1 carrying 40 uA of the 134 uA attack tail at slow_hot, 100 mV under its threshold, where a DC run of the pair alone gives 5 uA. QA2 was saturated, because MAD (10u) left AD only 0.02 V above EA. The landed loop has the same fault, and its QA1 current into C1N is part of its set point.
8. MAD 40u (rb6): 0.02% typical, 5.9% fast, 1.2% slow_hot, but the step fell to 97 mV, because the release passed a PMOS diode that left it no headroom at 3.0 V.
9. The release through the NMOS follower MRF on G (rb7): step 394 mV at slow_hot, but QA1 reached 1.58 V VCE in the start-up bench while EN was low, with AC one threshold under VCC.
10. X held at most one threshold over CT by MXC, and a 2.5 uA bleed MACB on AC (rb8): 0.02% slow, 0.02% typical, 5.9% fast, step 387 mV at slow_hot and 405 mV at fast, start-up 8.1 ns and 1.46 V.
11. A class-AB follower for GF, so that MSF turns on as fast as it lets go (rb9): step 138 mV and 1.68 V at slow_hot.
12. A second clamp on G1, 70u, switched on by X (rb10): step 17 mV, because it held G1 under the level that VF = 2.4 V needs.
13. The set point lowered with MPO at 7.5u and 6.5u (rb11, rb13): 1.624 and 1.614 V at code 0, VF = 1.2 V, slow_hot, against 1.632 V, 15.0% fast at 6.5u and step 275 mV at 7.5u.
14. The attack returned to C1N with its degeneration and MAD 10u (rb12): 18.5% fast and 1.739 V at code 0, VF = 1.2 V, slow_hot.
15. The attack chain at 0.45 um length with a 1:4 output and MYT 25u (rb14): 3.1% fast, step 378 mV and 1.64 V at slow_hot, 1.567 V at code 0, VF = 1.2 V, slow_hot, start-up 8.5 ns and 1.46 V.
16. MACB switched by ENSB in place of a standing bleed, and MYD 20u (rb16, and signoff sim in build/explore/final_a before it was rerun): QA1 at 1.78 V in the start-up bench as EN fell, because AC floats up in the operating point.
17. The fifteenth under signoff sim (build/explore/final_a and final_b, not kept): agc 0.02, 0.02, 3.1 and 0.9% (typical, slow, fast, slow_hot), step 379 to 451 mV, power 65.62 mW, but tuning_ratio fell to 1.1345 at slow_hot. Without QA1's accidental current in C1N the swing at code 7 rose to 496 and 435 mV at VF = 1.2 and 2.4 V, against 372 and 347 mV in the landed loop (1.1469), and the VIC's range shrinks with swing.
18. MPO 7.5u (rbP1): 1.1374, step 280 mV, agc 9.9% fast.
19. QB1's collector on C1N, so the release pair's 50 uA lowers the set point while it idles (rbC1): 1.1477 with 373 mV at code 7, step 372 mV, but 27.3% fast at 329 mV.
20. The same with a 35 uA release tail (rbC2): 1.1448 and 19.8% fast, but step 286 mV. With MBO 1:2 and MXT 20 uA (rbC4): step 409 mV, 19.8% fast.
21. rbC4 under signoff sim (build/explore/final_c, not kept): tuning_ratio 1.1448, but 61.6% at slow_hot. The lower set point lets the in-band dip reach 145 mV there, the release trips and the envelope overshoots to 549 mV.
22. RL 5.6 um, so the release trips 0.16 V under PR (rbC5): 23.7% slow_hot, 19.8% fast, 11.3% typical, but step 39 mV at slow_hot.
23. MPO 9.5u with QB1 on C1N (rbC6): tuning_ratio 1.1423 (two tools/simdeck runs at code 7, slow_hot), step 415 mV, but still 58.0% at slow_hot with 422 mV of swing. Near its threshold the undegenerated release pair moves its current between C1N and BD, which adds its own gain to the integrator, so the set point alone does not cure the ringing.

Neither of the last two candidates was landed, and the landed loop stays that of commit cc8abdb (RZ 1.9 kOhm, CG 2 pF). The twentieth (rbC4) has RZ 0.24 kOhm and CG 6 pF, with RG (2 kOhm) separating the gate G from the integrator node G1, so the two comparators move G at once without charging CG. Its release trips when PK falls about 0.13 V under PR and drives G through MRF to about 0.15 V over GON at slow_hot, the level that VF = 2.4 V needs there. Its attack trips about 80 mV over PR and pulls G down by up to 0.5 V. MAD is 40u, so QA2 no longer saturates, and QB1 returns the release pair's 35 uA to C1N to set the swing where QA1's current used to. Its sign-off figures (signoff sim, build/explore/final_c, not kept) are below, beside those of the fifteenth (final_a and final_b).

| Row | Limit | typ | slow | fast | slow_hot | fifteenth, worst |
|---|---|---|---|---|---|---|
| agc_stability (%) | 25 | 12.0 | 3.5 | 19.8 | 61.6 | 3.1 fast |
| step_swing (mV) | 300 | 378 | 394 | 349 | 409 | 379 slow_hot |
| step_vce (V) | 1.5 | 1.33 | 1.38 | 1.23 | 1.61 | 1.64 slow_hot |
| vce_max (V) | 1.5 | 1.35 | 1.42 | 1.25 | 1.56 | 1.57 slow_hot |
| swing, least (mV) | 300 | 355 | 382 | 337 | 375 | 398 fast |
| tuning_ratio | 1.14 | 1.183 | 1.160 | 1.197 | 1.145 | 1.1345 slow_hot |
| power (mW) | 66 | 65.67 | | | | 65.62 |

Neither version could land. The fifteenth meets agc_stability with margin but loses tuning_ratio at slow_hot, and the twentieth keeps tuning_ratio but rings at slow_hot. Both come from the regulated swing, which the landed loop set partly through QA2's saturation, hot and at 3.0 V most of all. The next step is a set point that falls at slow_hot only, or a release threshold that follows the set point, and then a check of both rows together. The attack chain and QB1's return to C1N add about 0.17 mW at typical, which should be won back before landing (MACB's bleed is mirrored four times).

Status: open (agc_stability, vce_max and step_vce in signoff/pending, with the landed loop's figures). The landed loop keeps the saturated QA2 of attempt 7.

## Control range short of 0.9 at 85 C
The block crossings (doc/block_crossings.md, commit 03ef47b) run tune_ctrl alone with the splitter load of the drawn core. At -40 C a spans -0.96 to +0.99, but at 85 C the low end reaches only -0.873 to -0.894 at every process, against the design's +-0.9. The tuning range that this costs is held by the tuning_ratio row, which is met at slow_hot (1.147, sign-off run in the work tree at commit 1e046a4).

A copy of the block with ammeters in every leg (tt, 3.0 V) split the loss of range in two. The diode legs follow VT ln((1 + ad)/(1 - ad)) plus 263 Ohm (Id1 + Id2) ad, where 263 Ohm is RD with the emitter resistance of one unit. At the ends the ohmic term is 55 to 61 mV, larger than the VT term, and it does not grow with temperature while VT grows by 54% from -40 to 85 C, which costs about 0.04 of a hot. The other 0.03 is in the V-to-I stage, where Q9 carries only 41 uA of its 192 uA tail at VF = 1.2 V.

Attempts, each the figure of a at VF = 1.2 V from a DC copy of the block bench that reads it to 0.001, at ff with wcs passives, 85 C and 3.6 V (the worst crossing), with the gain bench at fast where a candidate got that far (work tree of a helper, build/explore/tune, not kept):
1. RD in rsil (1 x 31 um) with one diode unit: -0.896.
2. Eight diode units and sixteen Q9 and Q10 units, RD rsil 36 to 40 um: -0.902 to -0.916, but the gain deviation at fast rose from 14.7 to 18.7% (36 um) and 20.5% (38 um), because every change that widens the ends of a steepens it in the middle of VF.
3. The same with MT10 29 um: -0.914, with the middle of a steeper still. Larger Q9 and Q10 tails (1.3 times) reached -0.899 but cost 140 uA against 0.5 mW of power margin, and resistors scaled by 4/3 lost the high end (0.865).
Status: open (block_crossings_tune_ctrl in signoff/pending), with the landed circuit kept. The same runs showed that the kit draws HBT mismatch as one area factor per instance whatever its Nx, so only separate units average. With eight diode units and sixteen V-to-I units the sigma of a at VF = 1.9 V falls from 0.059 to 0.032 (100 samples each), which is the way to more margin on gain_deviation_mc if it is ever needed.

## Block bench of tune_ctrl loaded it with one splitter unit a side
benches/blocks/tune_ctrl_dc.sp drove one Nx = 1 device a splitter at the full 2.8 mA, while the drawn core has four. The load ran at four times the diodes' current density, so a read -0.71 to +0.83 at typical and the bench failed to converge at four crossings during the supply ramp. Fix: four units a splitter in the bench, and at most 5 ns steps through the ramp. a then reads -0.92 to +0.97 at typical.

## Phase-noise form double-counted the load
The first noise bench took the noise factor and the signal power on the tank's own loss but put the loaded Q into Leeson's form, which counts the load twice and read -92.2 dBc/Hz at typical (commit 426be9c). Fix: the tank's own Q beside them, which gives the same figure as taking all three on the loaded loss, -105.0 dBc/Hz (doc/noise.md).

## Loop gate 0.4 V above its reset level with the tank quiet
With EN high and no swing the OTA drives G up, and the clamp MCL (10u) that holds G at the replica level GON needs 0.4 V more gate drive to sink the OTA's full output. Every steady-state bench starts that way from its operating point, so the loop shunt comes about 12 ns late and the start-up overshoot reached 714 to 825 mV, with 1.64 to 1.65 V VCE at slow and slow_hot (one tools/simdeck run each at code 0, VF = 1.8 V at slow, fast and slow_hot, build/explore/gon, not kept). MCL 80u held G within 0.1 V of GON and cut the overshoot to 572 to 668 mV, but then the shunt conducted on the swing's peaks where the loop wants it off, and code 7 at VF = 2.4 V fell to 249 mV at slow_hot (tuning bench, .ci/run of commit 7f4662f). MCL 22u gave 324 mV there and still 1.65 V VCE at code 0, VF = 1.2 V (one tools/simdeck run each). MCL stays 10u. The clamp needs a reference that follows the swing, or the overshoot another limiter.

The candidate loops of the entry above (release and attack onto G through RG, MCL on G1) leave this as it was. The operating point still holds G1 about 0.48 V over GON, and at code 0, VF = 1.2 V, slow_hot the envelope grows from 30 to 750 mV within 1.5 ns, before any comparator can act, because the shunt starts that far from its working level of about 1.25 V. One tools/simdeck run at that point (build/explore, not kept) read 1.543 V for the landed loop, 1.632 V with the first attack chain onto G (attempt 10 above), 1.739 V with the attack through C1N (attempt 14) and 1.567 V with the faster chain (attempt 15). A second clamp on G1, switched on by the release, held G1 under the level that VF = 2.4 V needs and stopped the restart after the full-band step (attempt 12). The tuning bench under signoff sim read 1.56 V at slow_hot with the twentieth. The quiet level of G would have to follow VF, because the working level moves from about 1.25 V at VF = 1.2 V to 1.75 V at VF = 2.4 V at slow_hot, which is close to GF at both ends. Fixed by the quiet-level clamp of the entry below.

## Output buffer over 1.5 V VCE at enable and through the overshoot
Two causes remained after the four attempts above. The CML pair saw the outputs at VCC while its tail fell at enable, and the follower collectors swung by 0.6 V through R1 and R2 in phase with the emitter's trough, because the pair's base current is large at 2.5 GHz. A 2.0 kOhm follower load in place of 1.4 kOhm moved the followers by only 0.02 V for that reason (1.58 V at slow, code 0, VF = 1.8 V). Fix: the cascode Q5, Q6 with its bases 0.5 V below VCC and 460 Ohm loads, and CF1, CF2 across R1 and R2. With the landed amplitude loop, one tools/simdeck run each (build/explore/final, not kept) then read 1.49 V in the start-up bench at slow, on the peak detector QD1, QD2 at enable, and the NIC pair was the highest at slow_hot, 1.54 V for code 0 at VF = 1.2 V and after the step back in the step bench. No buffer device was above 1.46 V in those runs.

## VREF drift in the measurement window
The benches hold the bias block at the levels of the block alone, which has no load on VREF, while in the oscillator the bases of Q10A to Q10D in tune_ctrl draw 0.8 uA at VF = 1.8 V and 1.8 uA at VF = 1.2 V. The bandgap sees that load step at t = 0 and again while VF moves, and with a 5 pF Miller capacitor its loop crossed over at 1.7 MHz at slow_hot, so VREF took about 100 ns to recover from a 3 mV dip and read 0.167% off its settled level in the window (limit 0.1%). The core's start was not the cause: without the kick the window error was the same to 0.0001%. A 3 pF output capacitor only slowed the drift. Attempts, with the bias block alone under a 1 uA step and with the whole oscillator at slow_hot (build/explore/bias in the helper's work tree, not kept):
1. CC 36, 30 and 26 um square with RZ 7.4 um: 0.056, 0.019 and 0.005% in the window, with the phase margin falling to 48 degrees at fast for 22 um.
2. RZ 12 and 16 um with CC 30 um: 67 and 71 degrees at fast, but 16 um left a slower tail.
3. CC 30 x 30 um (1.35 pF) with RZ 12 um: crossover 6.0 to 9.4 MHz, 66 to 77 degrees over ten corners (loop broken at the HBT bases, which leaves the cascodes' inner path, so a guide only; the step responses agree).
Fix: the third. The tuning bench reads 0.0046% typical, 0.0071% slow, 0.0016% fast and 0.024% slow_hot, and the bandgap settles after the supply ramp in 44 to 77 ns in place of 129 to 307 ns. The settled VREF moved by at most 1 uV.

## Gain deviation under mismatch follows VREF
`make mc` with 30 samples (doc/mismatch.md, commit 1d8bb82) met the gain row in 29 samples and missed it in sample 27 (26.4%). Across the samples the deviation correlates with the distance of VREF from nominal (0.77). The six samples with VREF over 3% off read 15.6% on average and 26.4% at worst, the fourteen within 1% read 8.1% and 11.1%. Ic9 - Ic10 follows VF - VREF, so a VREF offset moves a(VF) along VF and one end of the bathtub into the compressed part of a. The bias block alone under 30 samples (bias_dc block bench, a scratch signoff configuration in a second work tree, not kept) gives VREF a sigma of 36 mV (2.0%). The kit draws HBT mismatch as one area factor per instance, so the 8:1 Brokaw pair as two instances carries 14% of area error, which is about 3.7 mV of delta Vbe and 30 mV of VREF.
Attempts:
1. Q1 and Q2 as 8 and 1 separate units: sigma 34 mV.
2. 16 and 2 units: 27 mV.
3. 32 and 4 units: 17 mV, the rest from the PMOS mirror MP1, MP2. R1 and R2 twice as wide changed nothing. The nominal VREF fell to about 1.73 V with unit devices, so RA and RB would need a new ratio, and the 34 extra HBTs slow every oscillator bench.
4. In tune_ctrl, D1 and D2 as eight units and Q9, Q10 as sixteen, with RD 1.75 um for the lower emitter resistance: sigma of a halves in the block alone, but the nominal gain deviation rose to 7.0% typical and 15.9% fast (from 6.3% and 14.7%), one tools/simdeck run each (not kept).
Status: not changed. The locked eight-sample row is met (15.2% worst), and the 30-sample miss is listed in signoff/pending. A bandgap pair of many units with a retuned RA, RB is the next step, with the cost in simulation time measured first.

## tune_ctrl block bench stopped at one crossing
The block crossings of this session stopped the tune_ctrl bench at ff with wcs passives, 85 C, 3.6 V with "timestep too small" on a load HBT at 1.0026 us, where the supply ramp ends and the splitter tails start. Tails started at 1.2 us moved the failure to 1.2025 us at another crossing, and 2 ns steps alone moved it to a third. Fix: the tails ramp from 0.5 us, inside the supply ramp, with 2 ns steps at most, so no two PWL corners meet. All 100 block crossings then finished (doc/block_crossings.md), and a at the three crossings tried matches the earlier runs to the fourth digit.

## Operating point at ff, -40 C, 3.6 V
`make crossings` at commit 0b27500 could not run either band end at ff, -40 C, 3.6 V. The operating point failed in gmin and source stepping, with the self-heating limiter of the NIC device X406 receiving NaN, although every self-heating node starts at zero. The crossings of commit cc8abdb converged there because tools/simdeck did not yet pass the sign-off's options (gear, reltol 1e-4, gmin 1e-11) on a .option line, and the deck's own option command is dropped by its reset, so those runs took ngspice's defaults. Our first attempts changed that option command and so changed nothing (build/explore/xop, not kept). Options on a .option line after the fixture, one tools/simdeck run each at code 0, VF = 1.2 V: method=trap alone still failed, while reltol 1e-3 (3108.4 MHz) or gmin 1e-12 (3129.0 MHz, 361 mV) converged. The point converges with the sign-off's options at 3.5 V and at -30 C (3130.9 and 3129.6 MHz). Fix: tools/crossings.tcl runs a point whose operating point failed once more with gmin 1e-12 and marks it in doc/crossings.md, as the trim bench does with 1e-10. The sign-off corners do not include this point.

## NIC pair over 1.5 V VCE at slow_hot, at start-up and after the step back
At slow_hot Q7 and Q8 reached 1.543 V at code 0, VF = 1.2 V in the tuning bench and 1.539 V in the step bench after the step back to VF = 1.2 V (full sign-off run in the work tree at commit c5d66b3). Runs of the crossing and step decks with the loop nodes saved (tools/simdeck, build/explore/s3, not kept) showed two causes.
- After the step back, a reached its new value within 0.7 ns, while the feed-forward gate GF fell at about 0.22 V/ns, the slew of MNFS's current into MSF's gate. The VIC's gain came about 1.5 ns before the shunt that carries it, and the envelope grew from 0.35 to 0.82 V.
- At start-up the loop gate rested about 0.45 V over GON, 0.8 V over its working level at VF = 1.2 V. The envelope reached 0.77 V, and the NIC bases then rectified down through CC7 and CC8 for another 2 ns, so the VCE peak came after the envelope's.

Attempts, each at slow_hot unless named:
1. A clamp of G at about 0.1 V over GF, a PMOS (MCF) with its gate on a PMOS diode from GF: 1.31 V at start-up and 1.52 V after the step back. At fast the working G lies 0.13 V over GF at VF = 1.2 V, so the clamp held the loop shunt on and the oscillation died in the step bench (6 mV).
2. A pole of 2 kOhm and 1 pF on VF ahead of tune_ctrl and the feed-forward, with the first clamp: 1.30 V in the step bench.
3. The pole alone: the step bench read 1.461 V at slow_hot, 1.33 V at slow, 1.28 V at typical and 1.18 V at fast, with at least 328 mV of swing after each step. The start-up at code 0, VF = 1.2 V stayed at 1.54 V.
4. The pole, with MCF in series with a second clamp MCG whose gate sits 0.15 V under MCL's (RGO 14.4 um), so that G rests at the higher of GF and GON - 0.15 V: 1.369 V at start-up, and 1.31, 1.23 and 1.10 V at slow, typical and fast. MFD's 20 uA comes out of MNFS, so GF and the power stay where they were. The full sign-off run of this version (work tree before commit 5d2d6ec, with RGO 14.4 um and the loop of commit cc8abdb) met both VCE rows at every corner (1.390 V and 1.321 V at worst) but read the least swing at 302.2 mV, code 7 at VF = 1.2 V at fast, where the loop needs G nearer GON.
5. RGO 4.8 um, so the second level is GON - 0.05 V: 322 mV at that point, 387 mV at typical, and 1.404 V at start-up at slow_hot. Landed.

Fix: the fifth, with the loop of the next entry. Together they read 1.477 V in the tuning bench at slow_hot (code 0, VF = 1.2 V, Q7), 1.39 V in the step bench and 1.492 V in the start-up bench at slow (full sign-off run in the work tree at commit 5d2d6ec). The slower loop costs the tuning bench about 0.07 V against the fourth attempt's. The pole sits near 80 MHz, well above the bandwidth of a clock PLL around this oscillator, and the datasheet names it. Its 2 kOhm adds frequency noise of about -116 dBc/Hz at 1 MHz at typical, an estimate by hand from 4kTR and the mean tuning gain, which the .noise estimate does not include (doc/noise.md).

## Amplitude loop rings after a VF step, fourth round
With the VF pole and the quiet-level clamp above, the landed loop (RZ 1.9 kOhm, CG 2 pF) read 39.4% typical, 43.3% slow, 28.6% fast and 0.01% slow_hot in the full sign-off run of attempt 4 above, against 69.7, 72.2, 60.9 and 13.1% before. Attempts, one tools/simdeck run of the agc bench each, and of the step bench at slow_hot (build/explore/s3, not kept):
1. RZ 0.24 kOhm, CG 6 pF: 10.1% typical, 0.06% slow, 32.2% fast, 6.8% slow_hot, but the oscillation died after the step up at slow_hot (2.7 mV), as in the third round.
2. RZ 0.5 kOhm, CG 4 pF: 14.0% typical, 35.6% fast, and 112 mV after the step at slow_hot.
3. RZ 1 kOhm, CG 3 pF: 13.4% typical, 8.2% slow, 31.1% fast, 0.008% slow_hot, and 325 to 416 mV with at most 1.39 V in the step bench at every corner. Landed.
4. The third with tune_ctrl's VF delayed 0.5 and 1 ns behind the feed-forward's: 29.3 and 26.0% fast, but 39.0 and 35.5% typical.
At fast the ratio stays near 30% over a fivefold range of CG. With the integrator frozen (CG as an ideal 1 nF, charged to its working level) the envelope dips by 44 mV after the step and recovers with no overshoot (4.6%), so the overshoot is the integrator's charge from the dip, not a ringing of the proportional path. The dip comes from the feed-forward's transient mismatch against the VIC, whose sign differs between corners (the fourth attempt). Status: open (agc_stability in signoff/pending, fast only).

## Noise bench operating points with the clamp stack
The noise bench finds the loop gate's hold source by bisection, 18 operating points from -470 V through 1 MOhm, which drive G far from its working level. With the clamp stack of the entries above, some of these operating points, or the one before the transient, failed with the sign-off's gmin of 1e-11, and the sign-off took the run as failed: at typical and slow before commit 5d2d6ec, and at slow at that commit (full sign-off runs in the work tree). Attempts:
1. MCXB, about 1 uA from the stack's middle node CX to ground, so that CX does not float while both clamps are off (commit 3474b4d): the noise bench then failed at fast instead, and the whole oscillator had no operating point at ff, -40 C, 3.6 V, in the trim bench at fast with gmin 1e-11 and 1e-10 and in `make crossings` with 1e-11 and 1e-12. Withdrawn at commit 6c34ee4, after which both crossings at ff, -40 C, 3.6 V converged with the sign-off's gmin.
2. gmin 1e-12 on a .option line of the noise deck: every operating point converged at the four corners (one tools/simdeck run each), -105.0 dBc/Hz at typical as before. Kept.
The trim bench also retries a failed operating point with gmin 1e-12 after 1e-10 now, as the crossings do.

## VREF follows fast supply steps
At slow_hot, code 0, VF = 1.2 V, a 100 mV VCC step in 1 ns moved VREF by 3.3% and the frequency by +16 MHz (design review, C10). The Miller capacitor CC held MO's gate X to VREF, so when VCC stepped MO's gate stood still while its source moved, and MO put the extra current of 100 mV more Vsg into VREF until the loop caught up. VREF's supply rejection was 0 dB near 10 MHz. The bias block alone (benches/blocks/bias_supply_step.sp) read 3.8 to 4.1% at every corner in the table below.

The attempts were copies of the bias netlist in build/explore (not kept), each run through the block bench and an AC deck that breaks the loop at MO's drain (Middlebrook's voltage and current injection, so every path through VREF is in the loop):
1. CC from VREF to Q1's emitter E1 through RZ, and CX (20 um) from X to VCC: 0.08% at slow_hot and fast, but 22 degrees of phase margin.
2. The same without CX: the loop oscillated.
3. RZ removed, CC 30, 45 and 60 um against CX 10, 20 and 30 um at slow_hot: the margin grows with CC and falls with CX. CC 45 um with CX 10 um gave 69 degrees at 39 MHz and 0.08%.
4. The third with MS3 as it was (1 um): refstart settled in 150 to 315 ns in place of 44 to 77 ns, because MS3 charges the extra 3 pF against the divider's current. MS3 at 8 um settled in 74 to 96 ns, but the 1 us ramp at ss, 85 C, 3.0 V, bcs then ended with VREF at 2.76 V.
5. That rest state was already in the circuit of e183d4f: its refstart ends at 2.76 V after the 2 us ramp at tt and ss, 85 C, 3.0 V, bcs. With VB high, Q1 draws more through R1 than the 8 um mirror can source at 3.0 V, so X stays low and MO stays on, with both HBTs saturated. Started in that state at 85 C with bcs, the cell stayed there with MP1 and MP2 at 8 um and left it with 12 and 16 um at every supply from 2.5 to 3.0 V. 12 um moves the settled VREF by -0.3 to -1.1 mV, 16 um by -0.4 to -1.6 mV.

Fix (commit 88d1e29): CC 45 x 45 um from VREF to E1, so VREF's current returns through Q1 and MC1 into X, CX 10 x 10 um from X to VCC, RZ removed, MP1 and MP2 12 um wide, MS3 4 um wide. X now follows VCC, and MO's current stays put through the step. The settled VREF moved by -0.25 to -1.13 mV over the 18 points of benches/bandgap_levels.spice (commit dcc138f). refstart settled in 77 to 145 ns at all 28 combinations of tt, ss and ff, -40 and 85 C, 3.0 and 3.6 V and wcs and bcs passives, with no rest state.

| Corner | vref_step_pct before | after | loop crossover | phase margin | refstart before | after | 20 uA load step, dip before | after |
|---|---|---|---|---|---|---|---|---|
| typ | 3.94% | 0.091% | 47 MHz | 70 deg | 44 ns | 91 ns | 51.8 mV | 14.4 mV |
| slow | 4.02% | 0.094% | 51 MHz | 70 deg | 57 ns | 103 ns | 49.4 mV | 13.7 mV |
| fast | 3.87% | 0.089% | 44 MHz | 68 deg | 77 ns | 83 ns | 52.8 mV | 14.7 mV |
| slow_hot | 3.85% | 0.087% | 39 MHz | 69 deg | 77 ns | 145 ns | 61.6 mV | 17.1 mV |
| ss, 85 C, 3.0 V, bcs | 3.83% | 0.091% | 42 MHz | 67 deg | | | | |
| ff, -40 C, 3.6 V, wcs | 4.08% | 0.093% | 54 MHz | 70 deg | | | | |

The load step of benches/blocks/bias_step.sp recovers with no overshoot at the four corners, before and after. With a 90 kOhm load on VREF in place of 1 MOhm, the block bench reads 0.091% at slow_hot. Commands, one thread each: `tools/simdeck CORNER benches/blocks/bias_supply_step.sp`, `tools/simdeck CORNER benches/refstart.sp` and `tools/simdeck CORNER benches/blocks/bias_step.sp` at commit dcc138f, and the same decks on the netlist of e183d4f for the figures before.

The whole oscillator (benches/supply_step.sp, VCC up at 40 ns and back at 80 ns, frequency over 4 cycles, `POST='tclsh benches/post/supply_step.tcl' tools/simdeck CORNER benches/supply_step.sp RUNDIR code=C vf=V`, and `signoff sim signoff/boxwood.toml supply_step` at commit 3c3300b for the two rows):

| Point | mhz_per_v before | after | swing_min_mv before | after | vref_excursion_pct before | after |
|---|---|---|---|---|---|---|
| slow_hot, code 0, VF = 1.2 V | 232.5 | 66.9 | 342 | 366 | 4.34 | 0.23 |
| fast, code 7, VF = 2.4 V | 181.7 | 12.4 | 313 | 314 | 4.42 | 0.21 |
| fast, code 0, VF = 1.2 V | 360.4 | 66.8 | 303 | 325 | 4.42 | 0.21 |

Status: the pushing row is met at code 7 and missed at code 0, VF = 1.2 V, where the rest is not VREF's. With VREF held by an ideal source in the deck (a diagnosis only) the runs read 67.3 MHz/V at slow_hot and 64.8 at fast, and holding PBIAS to VCC or NBIAS to its level as well changed nothing. With the nodes saved at slow_hot, tune_ctrl's VCP - VCN moved by under 1 mV, while the agc's shunt gates GF and G swung by about 30 mV against the tank common mode with a period near 30 ns after each step, and were already drifting that way before it. Only VF = 1.2 V uses the feed-forward shunt, so the agc's supply path is the next place to look (supply_step_pushing in signoff/pending).

## Swing set point followed IBIAS and the resistor corner
The loop compared the detector's hold node PK with a replica PR whose base sat on the tank's common-mode tap lifted by 21 uA of PBIAS into 10 kOhm of rppd. The set point was a mirrored current into a resistor, so the swing followed IBIAS (313, 389.5 and 455.5 mV at 40, 50 and 60 uA, typical) and the rppd corner against the MOS corner (274 mV at ss with bcs passives, 85 C). The lifting PMOS also ran with under 0.2 V across it, in triode. Fix (commit d4d889f): the detector's decay current is VREF over RS (72 kOhm rppd) copied 1:4, 100 uA, and drops across RTS between PK and the error pair's input PKS, so VSET = VREF x RTS / RS x 4 and the swing hangs on VREF and an rppd ratio. The replica QR now sits on the bare common-mode tap at half the decay current, one detector HBT's mean current. The attack pair reads PKA, RTA (about 0.1 V) below PKS. The RS loop rang at 0.15 pF on PSET and looked settled at 1 pF in transients from the held operating point, which cannot show it ("Set-point amplifier oscillated" below). RTS was set from three lengths, one agc bench each at typical and slow (build/explore, not kept): 5.4, 5.9 and 6.4 um gave 371, 399 and 426 mV at typical, and 348, 373 and 399 mV at slow. With the collector drops of the next entry the 6.4 um resistor gives 416 mV at typical, 402 mV slow, 404 mV fast and 381 mV slow_hot.

## Amplitude loop rings after a VF step, fifth round
With the set point on VREF the swing at fast rose from 330 to 385 mV, and the ringing at fast fell from 31% to 15% with the loop of the fourth round (RZ 1 kOhm, CG 3 pF) unchanged. The ringing falls as the swing rises at every corner, because the NIC's compression damps the envelope more at a larger swing. Attempts, one agc bench each (tools/simdeck, build/explore, not kept), ringing at typical / slow / fast:
1. CG 10 pF, old set point: 25.8 / - / 12.6%, and the step bench at slow_hot died after the step up (22 mV).
2. RZ 2 kOhm, CG 5 pF, old set point: fast 27.0%.
3. New set point at 1.2 kOhm of RTS with CG 10 pF: typical 37.0% with 273 mV, the V-to-I of RS ringing at 0.15 pF.
4. RTS 5.4 um, CG 10 pF: 30.1 / - / 2.4%.
5. The fourth with the error pair undegenerated: 34.1 / - / 2.0%; with CG 3 pF 49.5 / - / 24.9%.
6. A 0.15 pF capacitor across the feed-forward pair's sources, so GF leads: 21.3 / - / 64.9% undegenerated, 6.5 / - / 73.1% degenerated. The lead that helps at typical overshoots at fast.
7. RTS 5.4 um, CG 3 pF (the fourth round's loop): 22.8 / 35.0 / 15.0%, slow_hot 0.04%.
8. RTS 5.9 um: 14.0 / 26.4% at typical and slow.
9. RTS 6.4 um: 6.6 / 19.5 / 7.2%, slow_hot 0.02%.
Fix: the ninth, with the loop of the fourth round. With the collector drops and the stiffer quiet-level clamp of the next entries, the agc bench reads 6.9 / 19.2 / 12.4%, and 0.0002% at slow_hot (one tools/simdeck run each at commit 6f29c2a). Slow has the least margin.

## Error and replica pairs over 1.5 V at enable
With the replica on the bare common-mode tap, PR sits 0.15 V lower than before, and the start-up bench at slow read 1.58 V on QE2, 1.57 V on QA2 and 1.55 V on QR. At EN the tank common mode falls by about 0.7 V within a nanosecond. The replica's sink switched on with EN and pulled PR down with it, while PK, held by CH, fell at the decay slew of 0.2 V/ns, so the error pair saw about 0.5 V of imbalance and QE2's collector stayed near VCC with its emitter pulled down. Attempts, start-up bench at slow (tools/simdeck, build/explore, not kept):
1. Collector drops of about 0.3 V on the detector (RKD with CKD), the replica (RKR with CKR), the error pair (RCE1, RCE2) and QA2 (RCA2): 1.571 V, QE2, because a pair that carries no current drops nothing.
2. The detector's decay and the replica's sink always on, so PK and PR both follow the tank in standby: 1.494 V, still QE2.
3. CHR, 0.25 pF on PR, so the replica holds and decays like the detector (half the capacitance for half the current): 1.460 V on the splitters, where the earlier circuit stood, and t90 7.15 ns.
Fix: all three.

## Start-up overshoot from the quiet level with the new set point
With the set point on VREF the loop gate rested at 1.70 V at slow_hot, code 0, VF = 1.2 V, 0.17 V over the higher of GF and GON - 0.05 V, because at zero swing the error pair is fully unbalanced and pushes its whole 200 uA into MCF and MCG. The start-up from the operating point then reached 728 mV and 1.527 V on Q7 (crossing deck, tools/simdeck, build/explore, not kept), against 693 mV and 1.477 V for the earlier loop. Fix: MCF and MCG 240 um wide in place of 80 um, and their switch MCFS 30 um, so the clamp holds G within 0.07 V of GF: the overshoot fell to 675 mV and 1.465 V.

## Wake-up from standby over 1.5 V VCE
EN low for 50 ns and then high put Q7 and Q8 at 1.605 V at slow_hot, code 0, VF = 1.2 V, with a peak swing of 763 mV (wake-up bench, tools/simdeck, with the set point on VREF). The loop gate was reset to GON while EN was low, 0.47 V above its working level there (G - CT about -1.43 V), so the loop shunt woke up off and took some 10 ns to come back. Attempts, one tools/simdeck run each at slow_hot, code 0, VF = 1.2 V (build/explore, not kept):
1. The reset switches MRSTN and MRSTP removed, so CG holds G against CT through standby: 1.346 V, peak 619 mV, t90 12.8 ns.
2. MRW, a 0.5 by 20 um PMOS from G to GON while EN is low (about 0.5 MOhm, 1.5 us with CG), so G has a DC level in standby: 1.349 V after 50 ns and 1.430 V after 1 us of standby, t90 12.9 and 11.4 ns.
3. The first EN after a power-up with EN held low: G starts at the top of its range, and the oscillation did not start for 50 ns, because tune_ctrl's output stayed near a = 0 for about 40 ns after EN while the feed-forward shunt stood at its VF = 1.2 V level; it then overshot to 665 mV.
Fix: the second (commit 6f29c2a). Status: the first EN after a power-up with EN low stays open (wakeup_powerup in signoff/pending); the feed-forward must follow the VIC's real control, not VF.

## Quench during power-up
Power-up from a discharged circuit at ff with wcs passives, -40 C, 3.6 V, code 0, VF = 1.2 V: the swing passed 300 mV at 123 ns and died by 136 ns (power-up bench, tools/simdeck, build/explore, not kept). Attempts:
1. The set point on VREF (commit d4d889f): the same, dead at 207 ns. The set point's V-to-I took its tail from NBIAS and slewed its 1 pF slowly, so the detector's decay current came some 70 ns after the core, PK hung at its power-up level and the loop read a swing that was not there.
2. The V-to-I on a resistor tail with 0.4 pF (commit 6f29c2a): the set point is up with VREF and the loop reads "too small" through the event, but the oscillation still dies at 136 ns. The feed-forward shunt reaches its full level (GF - CT from -0.5 to -1.1 V) while NBIAS, and the core's tails with it, are still rising (0.76 to 0.85 V of 0.99 V), and the VIC's gain is not yet there. It comes back at 220 ns from the bench's kicks.
3. The feed-forward's tail through an 80 ns RC: no quench (least 247 mV), but the swing rang from 250 to 690 mV for 100 ns while the loop chased the slow feed-forward.
4. The feed-forward referenced to CT, with a VREF-derived tail and an offset current from the set-point V-to-I, so that its shunt no longer grows as VCC - CT falls: the agc bench improved to 0.34% typical, 0.82% slow, 3.7% fast and 0.02% slow_hot, but the power-up still died at 136 ns, and the step bench at slow_hot died after the step up (41 mV).
5. The feed-forward as a differential pair on NBIAS, CT-referenced: 60.7% ringing at slow, and the power-up dead at 250 ns, the feed-forward alone beyond the excess at that corner.
6. The start-up pull on CND of the second attempt under "First enable after a power-up with EN low" (MU1 to MU3, so the bias is up some 60 ns sooner): at typical the swing passes 300 mV at 45 ns and dips to 298.9 mV, but VCE reaches 1.579 V; at fast it passes at 37 ns, dips to 269.0 mV and reaches 1.638 V; at ff with wcs, -40 C, 3.6 V it still dies, after 1.940 V (power-up bench at code 0, VF = 1.2 V, one tools/simdeck run each on commit 8aacd76 with that patch, not kept). A bias that is up sooner takes most of the quench away at typical and fast, and leaves the loop gate's overshoot.

Status: open (powerup_swing_after in signoff/pending). The third to sixth were withdrawn. The window bench shows the cause in full: with the loop gate at ground the shunts take 10.5 to 30.7 mS against an excess of 1.2 to 11.3 mS, and the feed-forward's error over corners is larger than the window between quench and saturation. The feed-forward must follow the VIC's real control and its tail current, through a reference-conductance replica, as the design review's P1 asks.

## Model against the transistors at fast, code 0, VF = 1.2 V
With the set point on VREF the swing at fast, code 0, VF = 1.2 V rose from 328 to 405 mV and the transistors' frequency there fell from 3082 to 3058 MHz, and the model bench read 3.20% at fast (limit 3%; `signoff sim signoff/boxwood.toml model --corner fast`, commit 6f29c2a). The model took the core's conductance at the 2.5 GHz of its fit at every frequency, while the VIC's part goes as w^2 C1^2 (Chen and Wu, Section II), so at 3.06 GHz the model's VIC gave too little gain, its loop shunt too little conductance and so too little channel capacitance. Fix (commit 5f6d385): the terms in a of the core's conductance are carried from the fit's frequency to the tank's own as (w0 / w_fit)^2. The model bench then reads 2.61% at fast and 1.73% at typical (1.88% before).

## Swing at IBIAS = 45 uA held by the shunts' quiet levels
`signoff sim signoff/boxwood.toml crossing --corner slow_hot` at commit aed7e17 read 272.3 mV at IBIAS = 45 uA and 350.9 mV at 55 uA for code 7 at VF = 2.4 V (ibias_swing, at least 300 mV). The same run read 1.609 V on ibias_vce at 55 uA for code 0 at VF = 1.2 V, in the start-up overshoot.

With the loop nodes saved (tools/simdeck, build/explore, not kept), the amplitude loop sits at its quiet end at 45, 50 and 55 uA alike. PKS stays 85, 60 and 52 mV below PR, QE2 carries 126, 124 and 130 uA against 41, 60 and 71 uA in QE1, and MCL with the GF clamp holds G at 1.76, 1.66 and 1.55 V, 0.82 to 0.94 V below CT. GF stands at 1.72 to 1.80 V, 0.76 to 0.78 V below CT, because the follower MNF leaves it no higher at VF = 2.4 V and 3.0 V. The set point is therefore not in play. The swing settles where the core's excess, which follows IBIAS through NBIAS, meets the conductance that both shunts still take on the swing's peaks at their quiet levels. Diagnosis runs at 45 uA on copies of the agc netlist:
- MSL's gate at VCC: 431 mV. MSF's gate at VCC: 365 mV. Both: 762 mV.
- 50 and 100 mV in series with MSF's gate: 318 and 342 mV. 50 mV on MSL's gate: 311 mV.

Tails from VREF over a resistor cannot help at this corner. rppd at wcs and 85 C is 11% over typical, so VREF over rppd falls as far as IBIAS does at 45 uA, and any mix of the two reads like 45 uA.

Attempts, each at slow_hot, code 7, VF = 2.4 V, IBIAS = 45 uA (work tree of a helper, not kept):
1. A copy of the bandgap's PTAT current added to IBIAS: MPT (10.7 by 2 um, gate PD) into the IBIAS node, MN1 9 um so that NBIAS stays put at typical, and MNFB 16 um to return the 40 uA. `signoff sim signoff/boxwood.toml crossing --corner slow_hot -j 1` (uncommitted tree) read 319.0 mV at 45 uA and 349.5 mV at 55 uA, and 1.416 and 1.571 V on ibias_vce. The typical supply current fell from 19.90 to 19.76 mA (crossing deck, code 4, VF = 1.8 V). Against the landed circuit, the typical swing read 416.6 mV (415.7), fast at code 0, VF = 1.2 V 389.1 mV and 1.245 V (405.3 mV, 1.254 V), the start-up bench at slow 7.40 ns and 1.419 V (7.26 ns, 1.451 V), agc ringing at fast 21.4% (11.8%) and refstart 86 to 147 ns (83 to 145 ns). The tails now follow temperature and the resistor corner, +12% at fast and -12% at slow against the landed bias (bias block alone, a 10 um copy of NBIAS). Forty mismatch samples of the bias block alone at typical gave that copy a sigma of 3.93% in place of 1.70%, because the 8:1 pair's area error, about 3.7 mV of delta Vbe, moves the PTAT current by about 7%. With MPT at 10.8 um the fast run at code 0, VF = 1.2 V stopped at 1.5 ns with a timestep too small on QE2, and ran at 10.7 um or at IBIAS = 50.1 uA.
2. The same with 25 uA (MPT 6.75 um, MN1 7.5 um, MNFB 17.5 um): 312.8 mV, agc ringing at fast 19.6%, sigma 3.13%, typical supply current 19.89 mA.
3. Nine 5 um fingers a side moved from the VIC tails to the NIC tails in a copy of the extracted core, same total current: 338.8 mV at 45 uA and 366.3 mV at 50 uA. The VIC's lower current narrows the band, and code 7 at 50 uA read 2384.3 / 2086.9 MHz = 1.1425 against 1.1473 (tuning_ratio at least 1.14). The layout would have to be redrawn.

Status: open, 272.3 mV with the landed circuit. The first and third meet the row, but the first doubles the reference's mismatch and nearly doubles the ringing at fast, and the third takes most of the tuning-ratio margin at slow_hot. The cause is the shunts' quiet levels at the top of VF, where 50 mV on either gate is worth 38 to 46 mV of swing at 45 uA, so the fix belongs to the agc rework that bounds the loop's reach (shunt_quench_margin in signoff/pending).

## Supply pushing at code 0, VF = 1.2 V after the loop's rework
The supply step bench read 106.9 MHz/V at slow_hot, code 0, VF = 1.2 V on the circuit of aed7e17 (+5.7 MHz after the step up, -10.7 MHz after the step back, limit 60), against 66.9 MHz/V on the circuit of 3c3300b. We ran a copy of the deck with the agc's nodes saved (build/explore, not kept). Four paths in the agc move the shunts' Vgs against the tank when VCC steps:
- RA hangs from VCC, while the tank sits RCT x I_core below it. VCC - CT swung by up to 10 mV after each step and settled 2.5 mV higher per 100 mV.
- MNF has its body on ground, so its Vgs grows as GF rises above ground. GF - GI fell by 15 mV per 100 mV of VCC.
- MFDS runs in triode at slow_hot, with GFB only 85 mV above ground, because MFD's Vsg carries its body effect from VCC. With the agc alone and a quiet tank its current rose from 7.7 to 11.9 uA per 100 mV, and it comes out of MNF.
- MFT, MNFS and MFDS copy NBIAS, which dips by 4 mV at the step back and recovers in about 10 ns. GI moved by 6 mV with it.

In all, GF - CT fell by 13 mV per 100 mV within the 1 ns edge, and the loop took some 20 ns to move G by the 25 to 30 mV that makes up for it in MSL. At the step back the swing rose by 12 mV and the frequency fell by 9 MHz with it. The set-point V-to-I also rings near 100 MHz after each step (SS by up to 18 mV, PSET - VCC by up to 7 mV) for over 40 ns, and the decay current, and so VSET, moves with PSET.

Attempts, one run each at slow_hot, code 0, VF = 1.2 V (`POST='tclsh benches/post/supply_step.tcl' tools/simdeck slow_hot DECK build/explore/NAME code=0 vf=1.2`, with a copy of the deck that includes a changed agc netlist, uncommitted tree at aed7e17, not kept):

| Attempt | Change | mhz_per_v | f_after_up_mhz | f_after_down_mhz | swing_min_mv |
|---|---|---|---|---|---|
| 1 | MNF in an isolated p-well (isolbox 14 x 9 um, n-well on CT) with its body on GF, RA from CT at 11.0 um | 86.6 | 5.27 | -8.66 | 369 |
| 2 | The first with 4.2 kOhm in series with CS | 96.8 | 5.78 | -9.68 | 367 |
| 3 | The first with the bodies of MFD and MCF on their sources, so MFDS stays saturated (GFB 0.64 V), RA 10.7 um | 72.3 | 4.32 | -7.23 | 373 |
| 4 | The third with MFT, MNFS and MFDS fed from NBIAS through 52 kOhm and 1.35 pF | 70.2 | 3.96 | -7.02 | 370 |
| 5 | The fourth with CS at 1.8 pF | 70.7 | 3.02 | -7.07 | 366 |
| 6 | The fifth with RA at 14.5 um from CT and about 20 uA of the set-point current (MVF, 7.8 um on PSET) into GI | 74.5 | 3.17 | -7.45 | 369 |
| 7 | The fourth with RA at 14.5 um from CT and about 17 uA from VCC into GI (MNO, 1.7 um on the filtered NBIAS, mirrored by MPO and MPF) | 67.4 | 3.67 | -6.74 | 370 |
| 8 | The seventh with the isolated box's n-well on VCC in place of CT | 67.9 | 3.73 | -6.79 | 372 |

Attempts 1 to 5 change the feed-forward's law, because a shorter RA also cuts its slope against VF. With the agc alone and a quiet tank at slow_hot, GF - CT at VF = 2.4 V lies 103 mV lower than before in attempt 4. The sixth to eighth keep RA's slope and set the level with a current into GI, so the law at slow_hot holds within 7 mV at VF = 1.2, 1.8 and 2.4 V. Their level still moves against the present circuit at the other corners, because the old level leaned on MNF's body effect and on VCC - CT. For the eighth, GF - CT lies 55 to 63 mV higher at fast, 25 to 30 mV higher at typical and within 6 mV at slow (agc alone with a quiet tank, VCC - CT taken as 0.47 V at each corner). The sixth and seventh found no operating point at fast, code 0, VF = 1.2 V (gmin and source stepping failed). With the current into GI, GF can rise over CT while the operating point is sought and forward the isolated box's junction to its n-well, so the eighth ties that n-well to VCC, and it converges.

Checks of attempts 4 and 8 at other points, for information only, with the present circuit for comparison (one tools/simdeck run each on copies of the decks, uncommitted tree at aed7e17):

| Run | Present circuit | Attempt 4 | Attempt 8 |
|---|---|---|---|
| supply_step, fast, code 0, VF = 1.2 V: mhz_per_v / swing_min_mv | 113.0 / 393 | 61.8 / 397 | 62.0 / 399 |
| supply_step, fast, code 7, VF = 2.4 V: mhz_per_v / swing_min_mv | 25.5 / 404 | 19.7 / 403 | 18.4 / 405 |
| window, slow_hot, code 0, VF = 1.2 V: saturation_margin_ms / quench_margin_ms | 5.77 / -5.92 | 6.00 / -6.17 | 5.94 / -6.11 |

The agc bench, the start-up bench and the window bench at fast, code 7, VF = 1.2 V (the quench row's point) were not run on any attempt.

The rest of the miss is not in the agc's supply path. With MNF's body on GF, RA from CT and NBIAS held by an ideal source (a diagnosis only), the bench read 63.1 MHz/V. At 40 ns the loop is still settling from the start-up. G starts at the quiet level, 0.48 V over its working level at this point, the swing overshoots to 647 mV, and G then undershoots by 26 mV and comes back with a time constant near 15 ns. The bench's reference window (36 to 40 ns) therefore reads 3 MHz above the settled frequency, which alone is 30 MHz/V. With the steps moved to 120 and 160 ns (tup=120n tdown=160n, the deck run to 205 ns) the present circuit reads 76.1 MHz/V, the fourth attempt 53.4 MHz/V and the eighth 50.9 MHz/V, with a meter spread of 0.04 MHz or less in place of 0.3 MHz. At the step back the core's swing still dips by 10 mV as NBIAS dips, and the loop's answer to it sets the remaining excursion.

Status: open (supply_step_pushing in signoff/pending). The best figure at the row's point is 67.4 MHz/V (attempt 7, no operating point at fast), or 67.9 MHz/V with the law kept and the fast corner converging (attempt 8). No circuit change was committed, and the sign-off regression checks were not run, because no attempt met the row. Closing the row needs the eighth attempt or its equal, together with a start-up tail that has settled by 40 ns and an NBIAS that holds through the step.

The supply step bench now steps VCC at 120 and 160 ns and runs to 205 ns, so it measures a settled loop. On it, with one tools/simdeck run at each point at commit 8aacd76, code 0 at VF = 1.2 V reads 113.5 MHz/V typical, 143.8 slow, 98.5 fast and 76.1 slow_hot, and code 7 at VF = 2.4 V 23.5 to 25.7 MHz/V. The least swing after the steps is 318.3 mV at slow_hot, code 7, and 369.5 to 404.1 mV elsewhere. The pushing row now runs at slow, code 0, and the swing row at slow_hot, code 7. The attempts above were all made at slow_hot.
## First enable after a power-up with EN low
The power-up wake-up bench (VCC and IBIAS ramp in 30 ns from a discharged circuit with EN low, EN high at 150 ns) read t90 53.7 ns, a peak of 664 mV and 1.419 V at slow_hot, code 0, VF = 1.2 V, and 53.7 ns, 596 mV and 1.586 V (the agc's QE1, at the edge) at slow. At code 7, VF = 2.4 V slow gave 9.25 ns and 1.612 V (QE1), and at slow_hot the oscillation had not come back 100 ns after the edge (1.4 mV). These are one tools/simdeck run each at commit aed7e17 with `tclsh benches/post/wakeup.tcl wakeup_powerup`, from a copy of benches/wakeup_powerup.sp that saves more nodes (build/explore, not kept), as are the attempts below.

We found two causes, the first the larger:
- The bias block has not settled at 150 ns. After the ramp only IBIAS charges CND (3 pF) to about 2.2 V, which takes until about 220 ns at slow and slow_hot. At the edge NBIAS stood at 0.89 to 0.91 V against 1.10 V, and PBIAS about 0.9 V above its level, so MB1, MB2, MB9 and MB10 were off. VCP and VCN then both sat near VCC on RC1 and RC2 (a near 0), and at code 7 Q9 saturated under its low cascode gate and pulled VFI from 2.40 to 1.86 V through its base.
- PG is tied to VCC by CG, and nothing sets it while the tail of MA and MB is switched off. After a power-up it starts at VCC, and the 20 uA tail slews it by 1.2 V in about 50 ns. Until then MR1, MR2 and MVC carry too little, and VCP - VCN swings to -0.63 V against its -0.11 V. With EN at 400 ns, the bias settled, slow read t90 7.2 ns, and VCP - VCN still took 40 ns to settle.

Attempts, at slow_hot, code 0, VF = 1.2 V where no point is given:
1. The states of tune_ctrl held through standby: MSO removed, so the sum loop runs, and MW9 and MW10 removed, so the cascode gates follow VF and VREF. 53.5 ns, 650 mV, 1.419 V. Nothing moves while the bias is not up. MWV must stay in as a closed switch (gate on ground): without it PG sits 28 mV higher than MR1, MR2 and MVC need, and VCP - VCN moved by 9 mV at code 7.
2. A start-up pull on CND in the bias block. MU3 sources from VCC into IBIAS while MU1, a long PMOS to ground, holds its gate SU high, until NBIAS passes the threshold of MU2 (5/1 um, on SU). MU3 2/1 um with MU1 0.5/20 um gave 17.3 ns, MU3 10/0.45 um 12.9 ns, and MU3 20/0.45 um with MU1 1/10 um 9.86 ns, 670 mV and 1.493 V on Q6, with NBIAS within 2 mV of its level at the edge and SU resting at 22 mV. The last at the other points: slow 6.38 ns and 1.601 V on Q5, typical 8.21 ns and 1.549 V on Q5, typical code 7 9.90 ns and 1.590 V on Q6. PG still slews for 40 ns, and the wrong VCP - VCN overdrives the VIC.
3. The second and the first together, with the cascode gates held by a 1 um share of MB9 and MB10 (MB9S and MB10S, always on, beside switched 9 um parts) in place of the whole sources. t90, peak and VCE: 6.21 ns, 759 mV and 1.589 V on Q8; slow 3.90 ns, 760 mV, 1.581 V (QA1 at the edge); typical 4.21 ns, 667 mV, 1.473 V; fast 5.06 ns, 578 mV, 1.399 V; typical code 7 8.36 ns, 577 mV, 1.473 V; slow_hot code 7 49.5 ns, 338 mV, 1.443 V. VCP - VCN is at its level within 5 ns of the edge at every point. The wake-up after 50 ns of standby at slow_hot read 12.9 ns and 1.347 V (unchanged), `signoff sim signoff/boxwood.toml startup --corner slow` 7.22 ns and 1.4485 V (7.26 ns and 1.4509 V at aed7e17), and `signoff sim signoff/boxwood.toml tuning --corner slow_hot` a tuning_ratio of 1.1473. The sum loop in standby costs 57 uA at slow_hot and 91 uA at fast: I(VCC) from 40 to 49 ns into the standby of the wake-up bench, IBIAS included, went from 1.024 to 1.115 mA at fast, which is over the 1 mA of the standby row.
4. The second with MB9S and MB10S alone, the sum loop switched as before: typical code 7 8.46 ns and 1.473 V, slow 3.75 ns and 1.582 V, but slow_hot 5.62 ns, 858 mV and 1.700 V on Q7. Typical read 3.98 ns and 1.472 V, fast 4.51 ns and 1.396 V, the wake-up after 50 ns at slow_hot 13.1 ns and 1.349 V, start-up at slow 7.22 ns and 1.4491 V, tuning_ratio at slow_hot 1.1473, and the standby current at fast rose by 15 uA (1.039 mA).

Status: open (nothing committed in xschem/). The third is the best: both rows at their sign-off points (3.90 ns at slow, 1.473 V at typical code 7), but 1.589 V on Q8 at slow_hot, code 0, and the standby current over its limit at fast. What is left:
- Once the VIC is right at the edge the oscillation starts within a few ns, while the loop gate stands at GON (2.24 V at slow_hot, G - CT = -0.76 V against -1.38 V running), as after a long standby. The loop shunt wakes up off and the swing overshoots. MRW ten times stronger, tried in the netlist alone, gave 1.592 V, so G is already at GON and the fault is GON as the standby level (see "Wake-up from standby over 1.5 V VCE").
- PG needs a cheaper hold. A replica diode at a tenth of the current would give the level, but its 5 uA would take some 200 ns to bring PG and about 0.85 pF down from VCC after a power-up (an estimate, not run).
- At slow_hot, code 7 the swing grows slowly from the kick even with every state at its level (49.5 ns here, 44.0 ns after 50 ns of standby at aed7e17).
- QE1 and QA1 of the agc reach 1.58 to 1.61 V at the EN edge at slow after a power-up, before and after these changes.

On the circuit with the set-point amplifier mended (CI run of commit c47589f) the first enable at slow, code 7, VF = 2.4 V restarts in 9.4 ns, but QE1 reaches 1.695 V (1.612 V before), and at slow, code 0, VF = 2.4 V it reads 1.694 V (tools/simdeck). slow_hot, code 7 still does not restart within 100 ns. No attempt has been made on this circuit yet.

## Modes grid on the circuit with the set point on VREF
`make modes` at commit 8aacd76 (doc/modes.md) ran both band ends at the four sign-off corners and at the four opposite corners, 104 runs, and 42 of them miss a limit. The rows of signoff/boxwood.toml and signoff/opposite.toml now run at the worst point of the sign-off corners and of the opposite corners, and each missed row stands in signoff/pending. What we saw, beyond the entries above:
- Power-up (design review C2) dies after passing 300 mV at code 0, VF = 1.2 V at typ, slow, fast, ss with bcs at 85 C and ff with wcs at -40 C, and the swing comes back only from the bench's kicks. At slow, code 7, VF = 2.4 V it dips to 290.1 mV and is still at 295.9 mV at the end of the 350 ns run.
- The wake-up at slow_hot, code 7, VF = 2.4 V takes 44 to 47 ns to 90%. The swing there is 335 mV with the loop at its quiet end (entry on IBIAS = 45 uA above), so the envelope's last 10% grows on a small net excess.
- After 1 us of standby, typ at code 7, VF = 2.4 V reads 1.567 V and slow at code 0 1.511 V, where 50 ns of standby reads 1.372 and 1.457 V. Over the microsecond MRW draws the loop gate toward GON.
- At ff with wcs passives, -40 C, 3.6 V the steady swing is 251 to 288 mV at both band ends and every IBIAS. QE1 still carries a large part of the error pair's tail at the end of the run (0.22 V across RCE1), so the loop is regulating to a lower swing there, not resting at its quiet end. The cause is not found yet.
- The steady-state runs' VCE maxima of 1.52 to 1.61 V (ff with wcs at -40 C, and slow_hot at 55 uA) fall in the first 40 ns, while the oscillation starts from the held operating point. After 40 ns they read 1.17 to 1.30 V (crossing post on the grid's raw files). The rows keep the whole run, because a start from a quiet tank with the bias settled is a real event.

Status: open. No attempt has been made yet at the wake-up t90, the 1 us wake-up VCE, the opposite corners' swing or the start from the operating point at 55 uA; the first enable after a power-up, the IBIAS swing and the supply step have the entries of their own.
## Shunts not off at their quiet levels
At slow_hot, code 7, VF = 2.4 V, IBIAS = 45 uA the swing was 272 mV (ibias_swing, at least 300 mV) with the loop at its quiet end. G rested at 1.758 V, 0.82 V below CT, where MCL and the MCF path held it just under GF (1.797 V), and GF itself is the feed-forward's level at the top of VF. Both shunts still took conductance on the peaks. The power-up from a discharged circuit at typical, code 0, VF = 1.2 V still quenched (swing_after_mv 0). There G stayed within 0.1 V of CT from 100 to 150 ns, because MON and MON2 were not yet biased, so MSL was off. The shunt that quenched was MSF, whose gate fell from 3.03 V to 1.87 V (1.15 V below CT) from 100 to 150 ns while NBIAS was at 0.82 to 0.96 V of its final 1.04 V.

The attempts below were run with one tools/simdeck run each on an uncommitted tree (build/explore, not kept). The crossing is `POST='tclsh benches/post/crossing.tcl' tools/simdeck slow_hot benches/crossing.sp RUNDIR code=7 vf=2.4 ibias=45u`, the check at code 0 is the same at `code=0 vf=1.2 ibias=55u`, and the power-up is `POST='tclsh benches/post/powerup.tcl' tools/simdeck typ benches/powerup.sp RUNDIR code=0 vf=1.2`. The node levels came from copies of the decks that also save G, GF, GON, GFB, GI and CT.
1. MCL 4 um wide in place of 10 um, so its cap sits higher: 282 mV. G rose by only 7 mV, because the MCF path then held it just under GF.
2. The first, and RFO (7.5 kOhm) in MFD's diode, so MCF's gate sits 0.15 V higher and G rests further over GF: 340 mV with G at 1.821 V. The power-up was unchanged (quenched at 148 ns), and from the operating point at code 0 G rested 77 mV higher and the crossing read 1.653 V VCE against 1.609 V.
3. The second, and MCFS a PMOS on ENSB whose drain is GF, so the clamp's current lifts GF when the loop is at its quiet end: 353 mV, and the power-up at typical no longer quenched (least 310 mV after 150 ns, 1.473 V against 1.373 V). At code 0 and VF = 1.2 V the operating point then had G 0.25 V and GF 0.15 V higher, and the crossing read 1.789 V. At ff with wcs passives, -40 C, 3.6 V the power-up read least 215 mV, final 223 mV and 1.520 V, against 0 mV, 258 mV and 1.601 V.
4. MLF, a 10 um PMOS from G into GF with its gate on GONB, so GF is lifted only when G rises over MCL's level: 266 mV, and 1.608 V at code 0. MLF is a copy of MCL and only shares its current.
5. MFB's drain through MFP, a 48 um diode, and MFQ (8 um) returning a sixth of MFB's current into GFB, with MCL 4 um: MFD's current then falls as VF rises, so MCF's reference rises with VF. 328 mV, but 1.622 V at code 0, because MFB still carries a large part of the tail at VF = 1.2 V.
6. The fifth with MCL at 10 um: 315 mV, 1.620 V at code 0.
7. MFQ 24 um and MFDS 4.6 um, so the extra sink cancels MFQ's current at VF = 1.2 V and MFD runs near its old 20 uA there, and near 2 uA at VF = 2.4 V: 325 mV with G at 1.790 V, and 1.608 V at code 0 with G 4 mV higher at the operating point.

The third and the seventh were taken through the regression checks (startup and agc with `signoff sim signoff/boxwood.toml BENCH --corner C -j 1`, wake-up with `POST='tclsh benches/post/wakeup.tcl' tools/simdeck slow_hot benches/wakeup.sp RUNDIR code=0 vf=1.2`, power-up as above), against commit aed7e17 for the figures before:

| Check | aed7e17 | third | seventh |
|---|---|---|---|
| ibias_swing, slow_hot, code 7, VF = 2.4 V, 45 uA | 272 mV | 353 mV | 325 mV |
| power-up at typical, least swing after 300 mV / VCE | 0 mV / 1.373 V | 310 mV / 1.473 V | 0 mV / 1.405 V |
| power-up at ff, wcs, -40 C, 3.6 V, least / final / VCE | 0 / 258 mV / 1.601 V | 215 / 223 mV / 1.520 V | 0 / 251 mV / 1.606 V |
| crossing at slow_hot, code 0, VF = 1.2 V, 55 uA, VCE | 1.609 V | 1.789 V | 1.608 V |
| startup at slow, t90 / VCE | 7.26 ns / 1.451 V | 6.92 ns / 1.467 V | 7.27 ns / 1.450 V |
| wake-up at slow_hot, VCE | 1.349 V | 1.356 V | 1.345 V |
| agc ringing at fast | 11.8% | 2.7% | 18.9% |
| agc ringing at slow | 17.4% | not run | 21.6% |

Status: open, nothing kept (best figure 353 mV with the third, which fails the crossing at code 0). Every quiet level here is set by the MCF path over GF, at VF = 1.2 V as at 2.4 V, so a higher level at the top of VF also raises it where the start-up from the operating point already reads 1.609 V. The seventh makes the rise follow VF and leaves the code-0 crossing alone, but it rings more at fast and slow and cancels MFQ against MFDS, a PMOS mirror against an NMOS sink, which was checked at slow_hot only. The power-up quench is MSF's and not the loop's. Lifting GF from the clamp cures it, but the operating point at VF = 1.2 V is also a quiet end with no swing and gets the same lift, so the cure belongs to a feed-forward that follows the core's tails.

## Trim bench operating point at ff, -40 C, 3.3 V
The CI run of commit 7ff159f stopped on the trim bench at fast and 3.3 V. The run at -40 C with code 5 found no operating point with gmin 1e-11, 1e-10 or 1e-12, with X406's self-heating limiter again receiving NaN, as in the entry on ff, -40 C, 3.6 V. The same deck converged with gmin 1e-13 (ngspice on a copy of the run's deck). Fix (commit 0cc9d0c): the trim bench's retry ladder goes on to 1e-13 before it counts the run as failed.

## Set-point amplifier oscillated
The set point's V-to-I (MVA, MVB and the MLA, MLB mirror into PSET, then MV into RS at SS) is a two-stage amplifier, but CS (0.4 pF from VCC to PSET) was sized as if gm(MVA)/CS alone set the crossover. MV into RS multiplies it by about 6, so the loop crossed unity near 124 MHz, above the pole of RS at SS. With its loop broken at MVB's gate (double injection, the agc alone at its working levels) it read -2.4 degrees of phase margin at typical, -3.0 slow, -2.0 fast and +2.6 slow_hot, and it sat in a limit cycle of about 0.43 V peak to peak on SS. The ripple reached the tank through MVC and ND, the detector's decay current. Every oscillator bench starts from an operating point where the loop is balanced, and at -3 degrees the oscillation grows from numerical noise too slowly to show in 110 ns. The first enable after a power-up showed it (294.6 mV least cycle peak at slow, code 4, VF = 2.28 V).

Attempts, the agc alone at the four corners, phase margin at typical / slow / fast / slow_hot (build/explore, not kept; three figures where the operating point at slow_hot did not converge without the nodesets that the bench now gives):
1. Miller capacitor from SS to PSET through a nulling resistor, CS removed. 0.5 pF with 10 kOhm gave 29 / 48 / 13 degrees. 1 pF with 10 kOhm gave 47 / 65 / 29 degrees. 0.5 pF with 20 kOhm gave 65 / 52 / 63 / 77 degrees, but PSET then follows SS rather than VCC, and a 100 mV, 1 ns VCC step moved ND by 62 to 80 mV for about 10 ns against under 8 mV with CS to VCC.
2. The Miller capacitor of the first attempt beside the 0.4 pF CS: 20 / 31 / 11 / 19 degrees, because the nulling resistor and CS put a third pole near 40 MHz.
3. CS alone at 1.5 and 2.3 pF: 26 / 24 / 27 / 32 and 37 / 35 / 39 degrees.
4. CS with a series rppd resistor RC, whose zero takes back the phase of the pole at SS: 1.0 pF with 3.2 kOhm 40 / 35 / 43 degrees, 1.5 pF with 2.2 kOhm 57 / 54 / 58 / 65, 1.5 pF with 1.7 kOhm 59 / 59 / 57 / 65, and 2.0 pF with 1.7 kOhm 67 / 66 / 67 / 75. With more CS the set point comes up later at power-up, 126 ns at 1.5 pF and 141 ns at 2.0 pF at typical against 92 ns before (ND within 1% of its final level, VREF ramped from 20 to 100 ns).

Fix: CS is 1.5 pF (31.6 um square) from VCC to PC, and RC (rppd, 0.5 by 3 um, 1.7 kOhm) joins PC to PSET. The setamp bench and the row setpoint_amp_margin (at least 45 degrees) read 58.8, 58.7, 57.3 and 65.3 degrees at the four corners (`signoff sim signoff/boxwood.toml setamp`), and 53.8 to 61.3 degrees at the four corners of signoff/opposite.toml, which now runs the same row. Over 30 mismatch samples at typical it reads a mean of 58.84 degrees with s = 0.172 degrees, 80.3 s above the limit (`signoff sim signoff/boxwood.toml setamp --corner typ --samples 30`, commit fcd4b3c). The same row on the previous circuit reads -2.4, -3.0, -2.0 and +2.6 degrees. The first enable after a power-up at slow, code 4, VF = 2.28 V now holds 402.4 mV of least cycle peak from 60 to 100 ns after EN (tools/simdeck, wakeup_powerup bench), and its VCE of 1.674 V is the open fault of "First enable after a power-up with EN low".

## Power-up bench stopped on a time step at typical
In the CI run of commit c47589f the power-up bench at typical, code 0, VF = 1.2 V stopped at 130.15 ns with "Timestep too small" on tune_ctrl's Q10A, at the falling edge of the repeated 1 mV kick, just after the oscillation had first passed 300 mV. gmin 1e-10 and 1e-12 stopped at the same instant. reltol 5e-5 ran typical through but stopped at slow, code 7 on the kick edge at 160.2 ns, in the core's X432. Fix: the transient's step limit is 5 ps instead of 10 ps, which ran both points through (tools/simdeck, build/explore, not kept) and left the slow, code 7 figures within 0.7 mV and 0.01 mV of the CI run's (final swing 401.5 mV, VCE 1.488 V). The run takes about 6 minutes instead of 4.

