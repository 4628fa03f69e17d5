# boxwood-tune

boxwood-tune is a 2.5 GHz LC oscillator IP for the clock PLL of an optical-link transceiver, on IHP SG13G2, from a 3.0 to 3.6 V supply over -40 to 85 C. A cross-coupled negative-impedance converter (NIC) cancels the loss of a lumped tank inductor. The varactor is a variable-impedance converter (VIC) that emulates a differential capacitance a*C1, with a set linearly from the control voltage VF by a translinear control, after W.-Z. Chen and J.-T. Wu, "A 2-V 2-GHz BJT Variable Frequency Oscillator" (Sections II and III). A 3-bit MIM bank moves the band, and an amplitude loop holds the tank swing near 0.4 V with a PMOS shunt, so the NIC currents, and with them the VIC's drive, stay constant.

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
        nic + vic   TRIM[2:0]   EF + CML     peak detector,
          ^   ^                  |           PI loop, PMOS shunt
          |   VCP/VCN            +--> OUTP/OUTN (100 ohm on chip)
          |      ^
          |  [tune_ctrl] <-- VF
  IBIAS, EN --> [bias] --> NBIAS, PBIAS, VREF (bandgap), ENS, ENSB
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

All figures are from schematic netlists with estimated wire loads; no block is drawn yet. RESULTS_TABLE

## Use

Required tools: ngspice, xschem, tclsh and make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` and `SIGNOFF FAIL` do not.

Build the netlists and run the tests, then sign off:

```
make && make test
signoff run signoff/boxwood.toml
```

`bash .ci/run` does the same from a clean clone, installing the Debian packages it needs.

| Target | What it does |
|---|---|
| `make` | xschem netlists of every block, vco_core, and the list of HBTs for the VCE maximum |
| `make test` | tests of the frequency meter and the trim procedure |
| `make sim-typ` | the tuning bench at the typical corner, f against VF at codes 0 and 7 |
| `make corners` | the whole sign-off run at its three corners |
| `make mc` | the gain bench with 8 fixed-seed mismatch samples |
| `make trim FMEAS=2.46e9 CODE=4` | the production trim code for a measurement at mid-scale VF |
| `make layout`, `make model`, `make datasheet` | not built yet; they say so and fail |

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one schematic per block, vco_core sheet |
| spice/boxwood_vco.spice | hand-written top level with the tank |
| benches/ | ngspice decks, their post scripts in benches/post/, the trim bench |
| tools/ | frequency meter, trim procedure, HBT list, simdeck for one deck at one corner |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review, design failures |
| tests/ | tests of the tools, with their cases |
