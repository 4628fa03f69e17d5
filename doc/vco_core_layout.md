# vco_core layout

The core is drawn by layout/vco_core.tcl in Magic. HBTs are the kit's npn13G2 cell (Nx = 1) from sg13g2_pr.gds; MOS, rsil, rppd and cap_cmim come from Magic's IHP generators. Every size is in the table at the top of the script and must follow xschem/vco_core.sch. The script writes build/layout/vco_core.gds, and layout/extblock.py then adds the EXTBlock layer that Magic leaves off rppd.

![vco_core layout](vco_core_layout.png)

## Floorplan

The cell is mirror-symmetric about a vertical axis. The left half holds the P side (XP, EP, SHP, BP) and the right half its image (XN, EM, SHN, BN), so every net maps onto its partner under the mirror. From top to bottom:

- VCC bar on TopMetal1, CVB on the left, RVB on the right, CC7 and CC8 either side of the axis.
- BP and BN tracks with RB7 and RB8, and the VB track.
- NIC row: Q7 and Q8, two units each, mirrored about the axis. Collectors face down into the tank channel.
- Tank channel: two metal3 tracks. The near track carries TANKN on the left and TANKP on the right, the far track the other net. Both cross at the axis, TANKN on metal3 and TANKP on metal4 along the same path, so TANKP and TANKN are wired as mirror images.
- Splitter row: 16 units. The XP quad (Q1, Q2) is on the left, the XN quad (Q3, Q4) its mirror on the right. Each quad is ABBAABBA, so both splitters of a quad share its centroid. The emitter strap runs over the whole quad on metal3 and metal4.
- VCP and VCN tracks, full width.
- VIC row: Q5 and Q6, four units each, mirrored. Collectors go up on metal4 to the splitter emitter strap.
- SHP and SHN tracks, R1 across the axis, C1 centred on the axis.
- Tails: MS3 and MS1 side by side, then MN3 and MN1 split over two rows each (LVS merges the parallel fingers), with MNB and MSB at the bottom next to the axis.

Substrate ties run under every MOS row and in two strips near the axis above the NIC row and below the VIC row. These keep the HBT collectors within 20 um of a contacted tie. All ties are strapped to GND.

## Results

From `make layout` after the NIC tails were widened to 4.5 mA and R1 cut to 60 Ohm (signoff 1.6c); the commit is the one that lands with this note.

| Item | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| Area | 17727 um2 |
| LU.b and wide-metal spacing, tools/rulecheck.py | 0 failures |
| Planted fault splitter_collector | caught by LVS |

The row of signoff/vco_core.toml is the core's negative differential conductance at 2.5 GHz with the extracted netlist (bench benches/blocks/vco_core_ac.sp, control at mid-scale). It must exceed the tank loss of 2.1 mS.

| Corner | typ | slow | fast | slow_hot |
|---|---|---|---|---|
| Negative conductance (mS) | 7.33 | 7.49 | 7.41 | 5.77 |

These conductances are from commit 479976c, before the tails were widened; the CI run prints the current ones.

### Wiring capacitance

Magic's extraction with parasitics "c" of the current layout (build/extracted/vco_core.spice), summed over every wiring capacitor on the net. The last column is the estimated wire load that the former nic and vic schematics carried.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| TANKP, TANKN | 36.4 each, of which 9.4 between them | 10 |
| XP, XN | 23.4 each | 5 |
| EP / EM | 38.2 / 44.8 | 5 |
| SHP, SHN | 67.6 each | 8 |
| VCP / VCN | 24.8 / 27.1 | 10 |

Every extracted load is well above its estimate. The oscillator benches therefore simulate this extracted netlist, not the schematic. EM carries 6.6 fF more than EP because C1's bottom plate (EM) is metal5 and its top plate (EP) is TopMetal1. VCN is the lower track and sits nearer the VIC row.

### Emitter strap

The strap resistance is a hand calculation, because the extraction carries no resistance. The strap is metal3 and metal4 in parallel (88 mOhm/sq each, 4.8 um tall), and each emitter pad has 12 Via2 cuts at 9 Ohm a cut (the kit's Magic extraction table). We took the four Q5 collector taps as the XP node and injected a quarter of the splitter current at each unit.

| Splitter | Strap (Ohm) | Vias (Ohm) | Extra emitter resistance (Ohm) |
|---|---|---|---|
| Q1 | 0.030 | 0.188 | 0.22 |
| Q2 | 0.039 | 0.188 | 0.23 |

The vias dominate. For a single Nx = 1 unit, the worst case is about 1.1 Ohm.

## Not done

- The oscillator benches of signoff/boxwood.toml still simulate the vco_core schematic, which no longer carries wire loads. They don't yet use the extracted core.
- The splitter and VIC pairs are not interdigitated with their partners across the axis. They match by mirror symmetry.
- Antenna and density rules were not run.
