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

The figures below come from `signoff run signoff/boxwood.toml` in the work tree at commit cc8abdb (signoff 1.6c), with the drawn core extracted from its layout (wiring capacitance only) and the other blocks as schematics. That run's codes and tuning benches at typical hit the 30-minute bench limit, which is now 90 minutes, so their typical cells are empty; the power figure is read from the code-4 transient of that run, which had finished. The CI run of the landing repeats the whole sign-off. Its verdict is SIGNOFF OPEN at best: the rows marked missed stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Slow hot | Status |
|---|---|---|---|---|---|---|
| Frequency at mid-scale VF, code 4 | 2400 to 2600 MHz | 2460.0 (make trim-params at ff3aceb) | | | | met |
| Codes that oscillate and step down, of 8 | at least 8 | | | 8 | 8 | met |
| Tuning fmax/fmin, worse of codes 0 and 7 | at least 1.14 | | | 1.200 | 1.146 | met |
| Highest fmin after trim, -40 to 85 C, worst supply | at most 2400 MHz | 2287.2 | 2323.9 | 2292.5 | | met |
| Lowest fmax after trim, -40 to 85 C, worst supply | at least 2600 MHz | 2711.1 | 2697.6 | 2758.7 | | met |
| Tuning-gain deviation, code 4 | at most 20% | 6.7 | 5.9 | 14.8 | 5.1 | met |
| Tuning-gain deviation, 8 mismatch samples | at most 20% | 4.5 to 20.8 | | | | missed in one sample |
| Start-up to 90% of swing (slow, code 0, VF 2.4 V) | at most 20 ns | | 9.9 | | | met |
| Highest VCE during start-up | at most 1.5 V | | 1.62 | | | missed |
| Differential tank swing, peak | at least 300 mV | | | 327.5 | 346.3 | met |
| Highest VCE of any HBT | at most 1.5 V | | | 1.30 | 1.54 | missed at slow_hot |
| Supply power, code 4, mid-scale VF | at most 66 mW | 65.2 | | | | met |
| Model against transistors | at most 3% | | | | | not built |
| Bandgap settling after the VCC ramp | at most 1000 ns | 168.8 | 211.0 | 129.3 | 307.0 | met |
| Amplitude loop ringing after a VF step | at most 25% | 66.4 | 71.4 | 61.4 | 13.2 | missed |
| Swing 30 ns after a full-band VF step (project row) | at least 300 mV | 385.7 | 425.0 | 328.6 | 353.1 | met |
| Highest VCE over the VF steps (project row) | at most 1.5 V | 1.42 | 1.56 | 1.27 | 1.54 | missed |
| VREF in the measurement window (project row) | at most 0.1% | | | 0.029 | 0.167 | missed at slow_hot |
| Supply pushing (stretch) | at most 60 MHz/V | 13.2 | 10.3 | 14.8 | 10.8 | met |
| Phase noise at 1 MHz (stretch) | at most -100 dBc/Hz | | | | | not built |

Slow is ss, -40 C, 3.0 V with wcs passives and HBTs; fast is ff, 85 C, 3.6 V with bcs; slow hot is ss, 85 C, 3.0 V with wcs. The trim rows run at 3.0, 3.3 and 3.6 V at each process and set their own temperatures. The VCE maximum comes from the start-up overshoot (about 0.7 V peak in the first few nanoseconds) and, at enable, from the output buffer's CML pair; steady state stays at or below 1.33 V. That run took 4560 s for its spec check on 8 cores, while `make crossings` ran beside it on two; one 55 ns transient of the whole oscillator takes about 1.7 minutes on one thread with the extracted core.

The drawn core (signoff/vco_core.toml) passes in the same tree: zero DRC errors, LVS match, 17727 um2, and a negative conductance at mid-scale of 8.90, 8.92, 9.11 and 7.11 mS at typical, slow, fast and slow hot against the 2.2 mS row; the planted layout fault is caught by LVS. `make crossings` (doc/crossings.md, commit cc8abdb) ran both band ends at every process, temperature and supply corner: every point oscillates with 322 to 440 mV. Twelve of the 24 exceed 1.5 V VCE in their start-up, eleven of them at -40 C and one at ss, 85 C, 3.0 V, and the two code-0 points at ss and 85 C miss the 0.1% VREF settling.

## Use

Required tools: ngspice, xschem, tclsh, make and Magic, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module named by `$PYTHON_EXE`, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` and `SIGNOFF FAIL` do not.

Build the netlists and run the tests, then sign off:

```
make && make test
signoff run signoff/boxwood.toml
```

`bash .ci/run` does the same from a clean clone, installing the Debian packages it needs.

| Target | What it does |
|---|---|
| `make` | xschem netlists of every block, the vco_core layout and its extraction, and the list of HBTs for the VCE maximum |
| `make test` | tests of the frequency meter, the trim procedure and the rule check |
| `make sim-typ` | the tuning bench at the typical corner, f against VF at codes 0 and 7 |
| `make corners` | the whole sign-off run at its four corners |
| `make mc` | the gain bench and the code-7 tuning bench with 30 fixed-seed mismatch samples each, summarised in doc/mismatch.md (`SAMPLES=N` for fewer) |
| `make crossings` | code 0 at VF = 1.2 V and code 7 at VF = 2.4 V at tt, ss and ff, -40 and 85 C, 3.0 and 3.6 V (24 runs, 6 at a time), recorded in doc/crossings.md |
| `make trim FMEAS=2.46e9 CODE=4` | the production trim code for a measurement at mid-scale VF; exits 1 when no code covers 2400 to 2600 MHz |
| `make bandgap-levels` | the settled node levels of the bias block (benches/bandgap_levels.spice), which every oscillator bench holds for its operating point |
| `make trim-params` | tools/trim.params from the trim_bank AC bench and code-4 runs of the oscillator at typical; run it after `make bandgap-levels` whenever the circuit changes |
| `make layout` | draws vco_core in Magic, signs it off with signoff/vco_core.toml (DRC, LVS, extraction, core_ac row, planted fault) and runs tools/rulecheck.py |
| `make layout-picture` | redraws doc/vco_core_layout.png from the layout |
| `make model`, `make datasheet` | not built yet; they say so and fail |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one schematic per block; vco_core is a leaf of the NIC and VIC devices |
| layout/ | Magic Tcl script of the vco_core layout, EXTBlock fix and picture script |
| spice/boxwood_vco.spice | hand-written top level with the tank |
| benches/ | ngspice decks, their post scripts in benches/post/, the trim bench |
| tools/ | frequency meter, trim procedure, HBT list, simdeck for one deck at one corner, own rule check |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review, design failures, vco_core layout note |
| tests/ | tests of the tools, with their cases |
