# boxwood-tune

boxwood-tune is a 2.5 GHz LC oscillator IP for the clock PLL of an optical-link transceiver, on IHP SG13G2, from a 3.0 to 3.6 V supply over -40 to 85 C. A cross-coupled negative-impedance converter (NIC) cancels the loss of a lumped tank inductor. The varactor is a variable-impedance converter (VIC) that emulates a differential capacitance a*C1, with a set linearly from the control voltage VF by a translinear control, after W.-Z. Chen and J.-T. Wu, "A 2-V 2-GHz BJT Variable Frequency Oscillator" (Sections II and III). A 3-bit MIM bank moves the band. The swing is held near 0.4 V peak by two PMOS shunts across the tank, so the NIC currents, and with them the VIC's drive, stay constant. One shunt follows VF open loop, because the VIC turns from gain to loss across the tuning range, and the other is driven by an amplitude loop that only trims the rest. The loop compares a peak detector with a matched replica on the tank's common mode, and its set point is VREF times a ratio of rppd resistors, so the swing does not follow IBIAS or the resistor corner. VF reaches tune_ctrl and the feed-forward through one internal pole, so a fast edge on VF reaches the VIC no sooner than the shunt that carries its gain.

```
                      VCC
                       |
                     R_CT
                       |
          +-- L 1.5 nH + 1.5 nH (Q 10, model) --+
          |                                     |
  TANKP --+------+--------+---------+--------+--+-- TANKN
          |      |        |         |        |
       [vco_core]   [trim_bank] [out_buffer] [agc]
        NIC + VIC   TRIM[2:0]   EF + CML     feed-forward shunt from VF,
        (drawn)                  |           peak detector, PI loop shunt
          ^                      +--> OUTP/OUTN (100 ohm on chip)
          |   VCP/VCN
          |      ^
          |  [tune_ctrl] <-- VF
  IBIAS, EN --> [bias] --> NBIAS (buffered), PBIAS, VREF (bandgap), ENS, ENSB, ENSF
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | single supply; VCC rises from 0 in 30 ns or more; faster ramps overstress the HBTs |
| GND | ground | 0 V | ground and substrate |
| IBIAS | input | 50 uA +-10% into the pin | reference current from a source tied to VCC; power follows it |
| EN | input | 0 or VCC | high runs the oscillator; low is standby, with the bias, the bandgap and the amplitude loop's set point alive and the loop gate held |
| VF | input | 1.2 to 2.4 V | frequency control, mid-scale 1.8 V; rising VF lowers f; internal pole near 80 MHz (2 kOhm, 1 pF) |
| TRIM2, TRIM1, TRIM0 | input | 0 or VCC | static trim code; code 0 is the highest band |
| OUTP, OUTN | output | | CML output across the on-chip 100 ohm load |

## Results

Every figure below comes from the CI run of commit c47589f on a clean clone (`bash .ci/run`, 2562 s of wall time on 8 cores), unless its source says otherwise. boxwood.toml ended SIGNOFF OPEN, with every missed row in signoff/pending, and vco_core.toml SIGNOFF PASS. opposite.toml ended SIGNOFF FAIL in that run only because its swing row, now met, still stood in signoff/pending, and the power-up bench stopped on a time step at typical (both mended since, see below). The wall time is over the 30 minutes that the CI may take. The drawn core ran extracted from its layout (wiring capacitance) and the other blocks as schematics.

### Locked rows

| Row | Limit | Typical | Slow | Fast | Slow hot | Status |
|---|---|---|---|---|---|---|
| Frequency at mid-scale VF, code 4 (MHz) | 2400 to 2600 | 2451.0 | | | | met |
| Codes that oscillate and step down, of 8 | at least 8 | 8 | 8 | 8 | 8 | met |
| Tuning fmax/fmin, worse of codes 0 and 7 | at least 1.14 | 1.175 | 1.157 | 1.191 | 1.147 | met |
| Highest fmin after trim, -40 to 85 C, worst supply (MHz) | at most 2400 | 2297.3 | 2326.6 | 2304.0 | | met |
| Lowest fmax after trim, -40 to 85 C, worst supply (MHz) | at least 2600 | 2710.4 | 2700.4 | 2746.5 | | met |
| Tuning-gain deviation, code 4 (%) | at most 20 | 5.27 | 6.57 | 13.95 | 6.48 | met |
| Tuning-gain deviation, 8 mismatch samples (%) | at most 20 | 5.69 to 11.13 | | | | met |
| Start-up to 90% of swing, code 0 at VF = 2.4 V, from the enabled operating point after 40 ns of EN low (ns) | at most 20 | | 7.27 | | | met |
| Highest VCE during start-up, the same start (V); from a settled standby see the first-enable rows of the project rows | at most 1.5 | | 1.451 | | | met |
| Differential tank swing, peak, least (mV) | at least 300 | 407.1 | 398.0 | 368.3 | 334.6 | met |
| Highest VCE of any HBT (V) | at most 1.5 | 1.368 | 1.397 | 1.255 | 1.465 | met |
| Supply power, code 4, mid-scale VF (mW) | at most 66 | 65.67 | | | | met |
| Model against transistors (%) | at most 3 | 1.73 | 1.27 | 2.62 | 1.02 | met |
| Bandgap settling after the VCC ramp (ns) | at most 1000 | 91.1 | 102.8 | 83.3 | 144.7 | met |
| Amplitude loop ringing after a VF step (%) | at most 25 | 6.71 | 19.26 | 12.28 | 0.0002 | met |
| Supply pushing (MHz/V, stretch) | at most 60 | 12.92 | 12.89 | 11.78 | 11.51 | met |
| Phase noise at 1 MHz, estimate (dBc/Hz, stretch) | at most -100 | -105.1 | -105.7 | -104.1 | -105.1 | met |

Slow is ss, -40 C, 3.0 V with wcs passives and HBTs; fast is ff, 85 C, 3.6 V with bcs; slow hot is ss, 85 C, 3.0 V with wcs. The trim rows run at 3.0, 3.3 and 3.6 V at each process and set their own temperatures. Every locked row is met on its own bench, and the start-up VCE fails from a settled standby. The three planted circuit faults were caught in the same run (a trim bit's capacitor of the wrong size by trim_weights, a bandgap divider slip by ref_startup, and the set-point amplifier's CS at 0.28 pF by setpoint_amp_margin).

### Project rows

Each project row runs at the worst point of its grid only. The grids of the mode and IBIAS rows and of the opposite corners are in doc/modes.md (`make modes`, commit 8aacd76). That circuit's set-point amplifier oscillated, so the grid's worst points may have moved, and it has not been rerun since the amplifier was mended in commit c47589f. The grids of the supply-step, set-point and window rows are in doc/grids.md (`make grids`, commit fcd4b3c).

| Row | Limit | Point | Figure | Status |
|---|---|---|---|---|
| Swing after a full-band VF step, code 4 (mV) | at least 300 | four corners | 340.0 to 401.5 | met |
| Highest VCE over the VF steps (V) | at most 1.5 | four corners | 1.255 to 1.397 | met |
| VREF in the measurement window (%) | at most 0.1 | four corners | 0.0006 at most | met |
| Bit weights of the trim bank (%) | at most 5 | four corners | 1.16 to 1.27 | met |
| Phase margin of the agc's set-point amplifier (degrees) | at least 45 | four corners | 57.3 to 65.3 | met |
| Phase margin of the agc's set-point amplifier, opposite corners (degrees) | at least 45 | four opposite corners | 53.8 to 61.3 (`signoff sim signoff/opposite.toml setamp`, commit fcd4b3c) | met |
| Frequency excursion after a 100 mV supply step (MHz/V) | at most 60 | slow, code 0, VF = 1.2 V | 76.5 | missed |
| Least swing after the supply steps (mV) | at least 300 | slow hot, code 7, VF = 2.4 V | 317.1 | met |
| Second envelope excursion of a set-point step (%) | at most 25 | slow hot | 5.43 | met |
| Shunt window, quench margin (mS) | at least 0 | fast, code 7, VF = 1.2 V | -16.08 | missed |
| Shunt window, saturation margin (mS) | at least 0 | slow hot, code 0, VF = 1.2 V | 5.77 | met |
| Wake-up after 50 ns of standby, t90 (ns) | at most 20 | slow hot, code 7, VF = 2.4 V | 44.03 | missed |
| Wake-up after 50 ns of standby, VCE (V) | at most 1.5 | slow, code 0, VF = 1.2 V | 1.457 | met |
| Wake-up after 1 us of standby, t90 (ns) | at most 20 | slow hot, code 7, VF = 2.4 V | 47.02 | missed |
| Wake-up after 1 us of standby, VCE (V) | at most 1.5 | typical, code 7, VF = 2.4 V | 1.467 | met |
| First enable after a power-up with EN low, t90 (ns) | at most 20 | slow hot, code 7, VF = 2.4 V | none, no restart within 100 ns | missed |
| First enable after a power-up with EN low, VCE (V) | at most 1.5 | slow, code 7, VF = 2.4 V | 1.695 | missed |
| Power-up, least swing after passing 300 mV (mV) | at least 300 | typical, code 0, VF = 1.2 V | 0.0 | missed |
| Power-up, final swing (mV) | at least 300 | slow, code 7, VF = 2.4 V | 401.5 | met |
| Power-up, highest VCE (V) | at most 1.5 | slow, code 7, VF = 2.4 V | 1.488 | met |
| Swing at IBIAS = 45 uA (mV) | at least 300 | slow hot, code 7, VF = 2.4 V | 272.3 | missed |
| Highest VCE at IBIAS = 55 uA (V) | at most 1.5 | slow hot, code 0, VF = 1.2 V | 1.609 | missed |
| Swing, passives and HBTs opposite the MOS corner (mV) | at least 300 | ff, wcs, -40 C, 3.6 V, code 7, VF = 2.4 V | 410.2 | met |
| Highest VCE, passives and HBTs opposite the MOS corner (V) | at most 1.5 | ff, wcs, -40 C, 3.6 V, code 7, VF = 2.4 V | 1.549 | missed |

At code 0 a full-band step up nearly quenches the oscillation at slow hot (fails). The three power-up rows come from tools/simdeck runs of the power-up bench with its 5 ps step limit, on the circuit of commit c47589f. The supply-step grid reads its most at fast, code 0, VF = 1.2 V (92.3 MHz/V, doc/grids.md), where the row now runs. Under mismatch the set-point amplifier's margin at typical reads a mean of 58.84 degrees with s = 0.172 degrees over 30 samples, so (limit - mean)/s = -80.3 (`signoff sim signoff/boxwood.toml setamp --corner typ --samples 30`, commit fcd4b3c). The missed project rows stand in signoff/pending with their causes, and their attempts are in doc/failures.md. The opposite corners run in signoff/opposite.toml, a configuration of project rows only. The highest VCE of the locked rows is the NIC pair Q7, Q8 at slow hot, at code 0 and VF = 1.2 V, in the start-up overshoot.

The drawn core (signoff/vco_core.toml) passes on its own: zero DRC errors, LVS match, 17727 um2, and its core_ac row; the planted layout fault is caught by LVS. Records outside CI:
- `make modes` (doc/modes.md, commit 8aacd76, before the set-point amplifier was mended; not run since): 104 runs, 42 of them miss a limit, most at ff with wcs passives and in the power-up.
- `make mc` (doc/mismatch.md, commit 1d8bb82, the circuit before the VF pole, the loop changes of commit 5d2d6ec and the set-point amplifier's repair; not run since): 30 samples of the code-7 tuning ratio all meet 1.14 (1.168 worst); the gain deviation meets 20% in 29 of 30 samples, and sample 27 reads 26.4%. The tail follows the bandgap's VREF offset under mismatch (doc/failures.md), and signoff/pending lists it.
- `make crossings` (doc/crossings.md, commit e1bc4fc, an earlier amplitude loop; not run since) ran both band ends at every process, temperature and supply corner, 24 points, all met then.
- `make block-crossings` (doc/block_crossings.md, commit 06ed855, tune_ctrl unchanged since): every block alone at twenty crossings; tune_ctrl's a falls short of +-0.9 at 85 C at ten of them, which signoff/pending lists.
- The phase-noise estimate and its three largest contributors are in doc/noise.md (commit e1bc4fc, an earlier amplitude loop); the CI run above gives the estimate of this circuit.
- doc/datasheet.md and its plots are the output of `make model` and `make datasheet RUN_COMMIT=c47589f`, from the CI run of that commit, so its power-up row shows the time step of that run.

## Use

Required tools: ngspice, OpenVAF, xschem, tclsh with tcllib, make, Magic, gnuplot (for the datasheet), the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module named by `$PYTHON_EXE`, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` and `SIGNOFF FAIL` do not.

Build the netlists and run the tests, then sign off:

```
make all && make test
signoff run signoff/boxwood.toml
signoff run signoff/opposite.toml
signoff run signoff/vco_core.toml
```

`bash .ci/run` does the same from a clean clone, installing the Debian packages it needs, and prints signoff/pending and its wall time.

| Target | What it does |
|---|---|
| `make` | xschem netlists of every block, the vco_core layout and its extraction, and the list of HBTs for the VCE maximum |
| `make test` | tests of the frequency meter, the trim procedure, the model fit, the bank weights, the noise estimate, the datasheet generator and the rule check |
| `make sim-typ` | the tuning bench at the typical corner, f against VF at codes 0 and 7 |
| `make corners` | the whole sign-off run at its four corners |
| `make mc` | the gain bench and the code-7 tuning bench with 30 fixed-seed mismatch samples each, summarised in doc/mismatch.md (`SAMPLES=N` for fewer) |
| `make modes` | the wake-up, power-up and IBIAS benches and the steady state at passives opposite the MOS corner, both band ends at eight corners (104 runs, 3 at a time), recorded in doc/modes.md |
| `make grids` | the supply-step and set-point benches at the four corners and the window bench at six, at each row's own points (36 runs, 6 at a time), recorded in doc/grids.md |
| `make crossings` | code 0 at VF = 1.2 V and code 7 at VF = 2.4 V at tt, ss and ff, -40 and 85 C, 3.0 and 3.6 V (24 runs, 6 at a time), recorded in doc/crossings.md |
| `make block-crossings` | each block's own shortest bench in benches/blocks at tt, ss and ff, -40 and 85 C, 3.0 and 3.6 V, with passives following and opposing the process (100 runs, 2 at a time), recorded in doc/block_crossings.md |
| `make trim FMEAS=2.46e9 CODE=4` | the production trim code for a measurement at mid-scale VF; exits 1 when no code covers 2400 to 2600 MHz |
| `make bandgap-levels` | the settled node levels of the bias block (benches/bandgap_levels.spice), which every oscillator bench holds for its operating point |
| `make trim-params` | tools/trim.params from the trim_bank AC bench and code-4 runs of the oscillator at typical; run it after `make bandgap-levels` whenever the circuit changes |
| `make layout` | draws vco_core in Magic, signs it off with signoff/vco_core.toml (DRC, LVS, extraction, core_ac row, planted fault) and runs tools/rulecheck.py |
| `make layout-picture` | redraws doc/vco_core_layout.png from the layout |
| `make model` | builds the Verilog-A model with OpenVAF, runs the model bench at typical through `signoff sim` and prints the model against the transistors; writes build/model/typ/compare.csv (18 points) and build/model/typ/curves.csv (every code, 25 VF points, model alone) |
| `make datasheet` | doc/datasheet.md and its plots (gnuplot) from the sign-off run in `SIGNOFF_RUN` (default build/signoff/boxwood) and the model's records in `MODEL_RECORDS` (default build/model/typ); `RUN_COMMIT` names the run's commit when its inputs match several |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one schematic per block; vco_core is a leaf of the NIC and VIC devices |
| layout/ | Magic Tcl script of the vco_core layout, EXTBlock fix and picture script |
| spice/boxwood_vco.spice | hand-written top level with the tank |
| model/ | Verilog-A model of the oscillator (boxwood_vco.va) |
| benches/ | ngspice decks, their post scripts in benches/post/, the trim and model benches, the set-point amplifier's loop-gain bench (setamp.tcl), the model's block decks in benches/model/ |
| tools/ | frequency meter, trim procedure, model fit and curves, HBT list, simdeck for one deck at one corner, merging of the extracted core's MOS fingers, own rule check, crossings and block crossings with their job runner, mismatch runs, datasheet generator and its plots |
| signoff/ | sign-off configurations (boxwood.toml with the locked limits, opposite.toml for passives opposite the MOS corner, vco_core.toml for the drawn core), the pending list |
| doc/ | design review, design failures, vco_core layout note, generated datasheet with its plots |
| tests/ | tests of the tools, with their cases |
