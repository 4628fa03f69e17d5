# boxwood-tune

boxwood-tune is a 2.5 GHz LC oscillator IP for the clock PLL of an optical-link transceiver, on IHP SG13G2, from a 3.0 to 3.6 V supply over -40 to 85 C. A cross-coupled negative-impedance converter (NIC) cancels the loss of a lumped tank inductor. The varactor is a variable-impedance converter (VIC) that emulates a differential capacitance a*C1, with a set linearly from the control voltage VF by a translinear control, after W.-Z. Chen and J.-T. Wu, "A 2-V 2-GHz BJT Variable Frequency Oscillator" (Sections II and III). A 3-bit MIM bank moves the band. The swing is held near 0.4 V peak by two PMOS shunts across the tank, so the NIC currents, and with them the VIC's drive, stay constant. One shunt follows VF open loop, because the VIC turns from gain to loss across the tuning range, and the other is driven by an amplitude loop that only trims the rest.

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
| VCC | supply | 3.0 to 3.6 V | single supply |
| GND | ground | 0 V | ground and substrate |
| IBIAS | input | 50 uA into the pin | reference current from a source tied to VCC |
| EN | input | 0 or VCC | switches every core current on |
| VF | input | 1.2 to 2.4 V | frequency control, mid-scale 1.8 V; rising VF lowers f |
| TRIM2, TRIM1, TRIM0 | input | 0 or VCC | static trim code; code 0 is the highest band |
| OUTP, OUTN | output | | CML output across the on-chip 100 ohm load |

## Results

The landed circuit has not been through a whole sign-off run. The last `.ci/run` on a fresh clone ran commit 7f4662f and was stopped after its codes, tuning and trim benches, because it could not finish inside the session. That commit's amplitude loop had RZ 0.24 kOhm, CG 6 pF and the clamp MCL at 80u. That loop was withdrawn (doc/failures.md) and the landed one is the loop of commit cc8abdb with RZ 1.9 kOhm, CG 2 pF and MCL 10u, beside the output buffer's new cascode and follower bypass. Rows whose figure is a frequency, a trim result or power are quoted from the 7f4662f run (the gain rows from the `.ci/run` of commit 41dcc04, stopped after its gain bench, with the same loop), where the loop enters only through the swing. The swing at typical, slow and fast is also quoted from it, with its withdrawn loop. The rows of the loop's dynamics and of VCE are quoted from single-point tools/simdeck runs of the landed circuit (build/explore/final, not kept) or, for the loop's ringing, the bandgap settling, pushing and the swing at slow hot, from the sign-off run in the work tree at cc8abdb, which had the landed loop and the earlier buffer. Every row ran with the drawn core extracted from its layout (wiring capacitance only) and the other blocks as schematics.

| Row | Limit | Typical | Slow | Fast | Slow hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Frequency at mid-scale VF, code 4 | 2400 to 2600 MHz | 2450.4 | | | | 7f4662f | met |
| Codes that oscillate and step down, of 8 | at least 8 | 8 | 8 | 8 | 8 | 7f4662f | met |
| Tuning fmax/fmin, worse of codes 0 and 7 | at least 1.14 | 1.179 | 1.154 | 1.200 | 1.153 | 7f4662f | met |
| Highest fmin after trim, -40 to 85 C, worst supply | at most 2400 MHz | 2287.8 | 2314.6 | 2294.5 | | 7f4662f | met |
| Lowest fmax after trim, -40 to 85 C, worst supply | at least 2600 MHz | 2714.5 | 2701.4 | 2760.8 | | 7f4662f | met |
| Tuning-gain deviation, code 4 | at most 20% | 6.9 | 5.1 | 15.2 | 3.0 | 41dcc04 | met |
| Tuning-gain deviation, 8 mismatch samples | at most 20% | 5.2 to 21.1 | | | | 41dcc04, 7 of 8 samples | missed in one sample |
| Start-up to 90% of swing (slow, code 0, VF 2.4 V) | at most 20 ns | | 9.96 | | | simdeck, landed | met |
| Highest VCE during start-up | at most 1.5 V | | 1.49 | | | simdeck, landed | met |
| Differential tank swing, peak | at least 300 mV | 381.1 | 419.4 | 325.1 | 346.3 | 7f4662f (typ, slow, fast), cc8abdb (slow hot) | met |
| Highest VCE of any HBT | at most 1.5 V | | | | 1.54 | simdeck, landed, code 0 at VF 1.2 V | missed |
| Supply power, code 4, mid-scale VF | at most 66 mW | 65.5 | | | | 7f4662f | met |
| Model against transistors | at most 3% | 1.68 | | 1.97 | 1.11 | signoff sim at 288bfa3 | met where run |
| Bandgap settling after the VCC ramp | at most 1000 ns | 168.8 | 211.0 | 129.3 | 307.0 | cc8abdb | met |
| Amplitude loop ringing after a VF step | at most 25% | 66.4 | 71.4 | 61.4 | 13.2 | cc8abdb | missed |
| Swing 30 ns after a full-band VF step (project row) | at least 300 mV | | | | 352.8 | simdeck, landed | met where run |
| Highest VCE over the VF steps (project row) | at most 1.5 V | | | | 1.54 | simdeck, landed | missed |
| VREF in the measurement window (project row) | at most 0.1% | 0.043 | 0.044 | 0.029 | 0.167 | 7f4662f | missed at slow hot |
| Bit weights of the trim bank (project row) | at most 5% | 1.21 | 1.16 | 1.27 | 1.17 | simdeck at 720e66e | met |
| Supply pushing (stretch) | at most 60 MHz/V | 13.2 | 10.3 | 14.8 | 10.8 | cc8abdb | met |
| Phase noise at 1 MHz, estimate (stretch) | at most -100 dBc/Hz | -105.0 | | -102.7 | -105.3 | signoff sim at 9600ff7 (typical) and 288bfa3 | met where run |

Slow is ss, -40 C, 3.0 V with wcs passives and HBTs; fast is ff, 85 C, 3.6 V with bcs; slow hot is ss, 85 C, 3.0 V with wcs. The trim rows run at 3.0, 3.3 and 3.6 V at each process and set their own temperatures. The remaining VCE excess is the NIC pair Q7, Q8 in the start-up overshoot and after the step back to VF = 1.2 V at slow_hot. The 7f4662f run's swing at slow hot (249 mV at code 7, VF = 2.4 V) and VCE belong to the withdrawn loop and are not quoted. One 55 ns transient of the whole oscillator takes about 2 minutes on one thread with the extracted core, and a whole `.ci/run` takes well over an hour on 8 cores, against the 30-minute aim; no whole run finished in this session.

The drawn core (signoff/vco_core.toml) passes: zero DRC errors, LVS match, 17727 um2, and a negative conductance at mid-scale of 8.90, 8.92, 9.11 and 7.11 mS at typical, slow, fast and slow hot against the 2.2 mS row (work tree at cc8abdb); the planted layout fault is caught by LVS. `make crossings` (doc/crossings.md, commit cc8abdb) ran both band ends at every process, temperature and supply corner, and every point oscillates with 322 to 440 mV. `make block-crossings` (doc/block_crossings.md, commit 03ef47b) ran each block alone at twenty crossings; tune_ctrl's control range falls short of +-0.9 at 85 C, which signoff/pending lists. The model figures come from `signoff sim signoff/boxwood.toml model` in the work tree at 288bfa3. Each finished all 18 points and printed model.error_pct. The largest error is at code 0 and VF = 1.2 V at every corner. Runs of the model and noise benches at slow were started but had not finished when this was written; the noise run at slow was still in its transient after 26 minutes, against about 4 at typical. Both planted circuit faults are caught: `signoff run signoff/boxwood.toml --only faults` in the work tree at 288bfa3, stopped during its clean baseline, read 51.3 to 52.9% bit-weight error with tests/faults/trim_bit_capacitor.patch (row trim_weights, at most 5%) and a bandgap that never settles (3000 ns, the end of the run) with tests/faults/bandgap_divider.patch (row ref_startup), at all four corners. The phase-noise estimate and its three largest contributors are in doc/noise.md. The datasheet, doc/datasheet.md, is generated by `make datasheet` from the sign-off run it names, which is that of cc8abdb, so it has neither the model's curves nor the noise estimate yet.

## Use

Required tools: ngspice, OpenVAF, xschem, tclsh with tcllib, make, Magic, gnuplot (for the datasheet), the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module named by `$PYTHON_EXE`, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` and `SIGNOFF FAIL` do not.

Build the netlists and run the tests, then sign off:

```
make && make test
signoff run signoff/boxwood.toml
```

`bash .ci/run` does the same from a clean clone, installing the Debian packages it needs.

| Target | What it does |
|---|---|
| `make` | xschem netlists of every block, the vco_core layout and its extraction, and the list of HBTs for the VCE maximum |
| `make test` | tests of the frequency meter, the trim procedure, the model fit, the bank weights, the noise estimate, the datasheet generator and the rule check |
| `make sim-typ` | the tuning bench at the typical corner, f against VF at codes 0 and 7 |
| `make corners` | the whole sign-off run at its four corners |
| `make mc` | the gain bench and the code-7 tuning bench with 30 fixed-seed mismatch samples each, summarised in doc/mismatch.md (`SAMPLES=N` for fewer) |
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
| benches/ | ngspice decks, their post scripts in benches/post/, the trim and model benches, the model's block decks in benches/model/ |
| tools/ | frequency meter, trim procedure, model fit and curves, HBT list, simdeck for one deck at one corner, own rule check, block crossings, datasheet generator and its plots |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review, design failures, vco_core layout note, generated datasheet with its plots |
| tests/ | tests of the tools, with their cases |
