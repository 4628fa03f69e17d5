# Bias block notes

## VREF drift in the measurement window

The row vref_settled read 0.043% typical, 0.044% slow, 0.029% fast and 0.167% at slow_hot (limit 0.1%) with the bandgap of commit c7b3178 (CC 58 x 58 um, about 5 pF, RZ 7.4 um). Every run folder named below is under build/explore/bias (not kept).

### Cause

VREF starts to fall at t = 0, before the kick at 1 ns, and it falls by the same amount whether the core oscillates or not. The benches hold the bias block's nodes at the levels of the block alone, which has no load on VREF. In the oscillator the bases of Q10A to Q10D in tune_ctrl draw 0.8 uA from VREF at VF = 1.8 V and 1.8 uA at VF = 1.2 V, so the bandgap sees a load step at t = 0 and a second one while VF moves (0.5 to 1.5 ns). The loop crosses over at only 1.7 MHz at slow_hot, so VREF takes about 100 ns to recover from a 3 mV dip. NBIAS, PBIAS and the IBIAS node do not feed the bandgap and stay within 4 mV, and the supply is an ideal source in the benches. The HBT thermal nodes move by 3 mK, which is worth a few microvolts of VBE.

| Run | Corner | Point | vref_error_pct | Folder |
| --- | --- | --- | --- | --- |
| Whole oscillator, 100 and 150 ns, bias probes | slow_hot | code 0, VF 1.2 V | 0.167 | d1_sh_c0_vf1.2, d2_sh_c0_vf1.2 |
| Whole oscillator, 150 ns, bias probes | slow_hot | code 7, VF 2.4 V | 0.065 | d1_sh_c7_vf2.4 |
| Whole oscillator, 100 ns, no VF step | slow_hot | code 0, VF 1.8 V | 0.115 | d2_sh_c0_vf1.8 |
| Whole oscillator, 100 ns, no VF step, no kick | slow_hot | code 0, VF 1.8 V | 0.115 | d3_sh_c0_vf1.8_nokick |
| Bias block alone, 1 uA step on VREF at 1 ns | slow_hot | | 0.143 | b0_sh |

Without the kick the oscillation starts 10 to 20 ns later, and the window error is unchanged to 0.0001%. The bias block alone reproduces the drift with a 1 uA current step on VREF from the held levels (benches in build/explore/bias/blk.sp and blkv.sp).

### Attempts

1. CC swept with RZ at 7.4 um, bias block alone with a 1 uA step (folders s1_*, bv_cc*). The window error at slow_hot is 0.143% with 58 um, 0.056% with 36 um, 0.019% with 30 um and +0.005% with 26 um. The dip itself stays at 0.19 to 0.21%, because it is set by the output device and the VREF capacitance, not by CC.
2. Loop gain broken at the HBT bases (build/explore/bias/lg.sp, folders lg_*). With CC at 30 um and RZ at 7.4 um the phase margin is 63 degrees at fast and 68 degrees at slow_hot, and with 22 um it falls to 48 degrees at fast. The 0.15 pF of the first design oscillated for the same reason. The cascodes take their gates from VREF, so the broken loop keeps an inner path and these margins are a guide only. The step responses agree with them.
3. RZ raised to 12 and 16 um with CC at 30 um. The phase margin rises to 67 and 71 degrees at fast, but 16 um leaves a slower tail in the window (0.027% at slow_hot against 0.024% with 12 um). CC 28 um with RZ 12 um overshoots by 3% at fast.
4. CC 30 x 30 um (1.35 pF) with RZ 12 um, committed. The loop crosses over at 6.0 to 9.4 MHz with a phase margin of 67 to 76 degrees at the four corners, and of 66 to 77 degrees at six more corners with -40 and 85 C, 3.0 and 3.6 V and the wcs and bcs passives (folders lgf_*). The gain is at least 13 dB below unity where the phase first reaches -180 degrees. A first version put the new reason into the existing Miller note, which broke the context of the planted fault tests/faults/bandgap_divider.patch, so the reason now has a note of its own beside RZ. With the patch applied, refstart still reads VREF 1.677 V and never settles (a5_fault_refstart_typ).

The levels were regenerated (make bandgap-levels). CC and RZ carry no DC current, and the settled VREF moved by at most 1 uV.

A 3 pF output capacitor had been tried before (build/explore/vref, not kept). It slowed the output pole further and so only slowed the drift.

### Results

Full tuning bench with its post script (folders a3_tuning_CORNER). The two points are read from the raw files with vref_window of benches/post/common.tcl.

| Corner | Code 0, VF 1.2 V (%) | Code 7, VF 2.4 V (%) | vref_error_pct, worst of 8 (%) | Before (%) |
| --- | --- | --- | --- | --- |
| typ | 0.0019 | 0.0046 | 0.0046 | 0.043 |
| slow | 0.0048 | 0.0071 | 0.0071 | 0.044 |
| fast | 0.0001 | 0.0016 | 0.0016 | 0.029 |
| slow_hot | 0.0238 | 0.0157 | 0.0240 | 0.167 |

The previous circuit gives 0.167% at slow_hot in the same bench (a0_tuning_slow_hot_cc58). The frequencies move by up to 0.6 MHz, and swing and VCE are unchanged (slow_hot vce_max_v 1.543 V before and after).

| Bench | typ | slow | fast | slow_hot | Folders |
| --- | --- | --- | --- | --- | --- |
| refstart settle_ns, new | 44 | 57 | 77 | 77 | a2_refstart_CORNER |
| refstart settle_ns, before | 169 | 211 | 129 | 307 | a0_refstart_CORNER |
| bias_step undershoot_mv (20 uA), new | 51.8 | 49.4 | 52.8 | 61.6 | a4_bias_step_CORNER |
| bias_step undershoot_mv (20 uA), before | 57.4 | 54.1 | 59.2 | 68.2 | a0_bias_step_CORNER |

bias_dc reads the same VREF, supply current and line spread as before at every corner (a4_bias_dc_CORNER), and bias_step shows no overshoot in the recovery. At slow_hot the step bench reads vref_error_pct 0.018% (a6_step_slow_hot) and the agc bench 0.019% with ringing_pct 13.1% (a6_agc_slow_hot).
