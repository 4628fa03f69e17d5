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

The figures below come from the sign-off run inside `bash .ci/run` on a clean clone of commit 2122dea (signoff 1.6c, 2026-12-24). All are from schematic netlists with estimated wire loads, because no block is drawn yet. The verdict of that run is SIGNOFF OPEN: the rows marked missed stand in signoff/pending.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Frequency at mid-scale VF, code 4 | 2400 to 2600 MHz | 2466.9 | | | met |
| Codes that oscillate and step down, of 8 | at least 8 | 8 | 8 | 8 | met |
| Tuning fmax/fmin, worse of codes 0 and 7 | at least 1.14 | 1.163 | 1.143 | 1.178 | met |
| Highest fmin after trim, -40 to 85 C, worst supply | at most 2400 MHz | 2351.4 | 2385.4 | 2303.7 | met |
| Lowest fmax after trim, -40 to 85 C, worst supply | at least 2600 MHz | 2668.0 | 2613.0 | 2717.5 | met |
| Tuning-gain deviation, code 4 | at most 20% | 19.8 | 29.3 | 9.5 | missed at slow |
| Tuning-gain deviation, 8 mismatch samples | at most 20% | 12.6 to 26.9 | | | missed |
| Start-up to 90% of swing (slow, code 0, VF 2.4 V) | at most 20 ns | | 8.50 | | met |
| Highest VCE during start-up | at most 1.5 V | | 1.659 | | missed |
| Differential tank swing, peak | at least 300 mV | 401.3 | 404.7 | 386.2 | met |
| Highest VCE of any HBT | at most 1.5 V | 1.666 | 1.726 | 1.581 | missed |
| Supply power, code 4, mid-scale VF | at most 66 mW | 61.0 | | | met |
| Model against transistors | at most 3% | | | | not built |
| Bandgap settling after the VCC ramp | at most 1000 ns | 168.7 | 211.0 | 129.3 | met |
| Amplitude loop ringing after a VF step | at most 25% | 9.9 | 15.6 | 7.3 | met |
| Supply pushing (stretch) | at most 60 MHz/V | 6.6 | 7.3 | 7.0 | met |
| Phase noise at 1 MHz (stretch) | at most -100 dBc/Hz | | | | not built |

Slow is ss, -40 C, 3.0 V with wcs passives and HBTs; fast is ff, 85 C, 3.6 V with bcs. The trim rows run at 3.0, 3.3 and 3.6 V at each process. The VCE maximum comes from the start-up overshoot of every run, which a diode clamp holds near 1.0 V differential, and the gain deviation from a that is linear in VF without the planned expansion. The whole CI run took 754 s on 8 cores, and the longest single transient (110 ns, agc bench, slow) 59 s on one thread.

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
| `make` | xschem netlists of every block, vco_core, and the list of HBTs for the VCE maximum |
| `make test` | tests of the frequency meter, the trim procedure and the rule check |
| `make sim-typ` | the tuning bench at the typical corner, f against VF at codes 0 and 7 |
| `make corners` | the whole sign-off run at its three corners |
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
