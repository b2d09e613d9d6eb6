# orapa60_core layout

The core is drawn by `layout/orapa60_core.py`, which places the kit's PCells (npn13G2, rppd, cmim, ptap1) and joins them with straight metal. `make layout` writes `build/gds/orapa60_core.gds` in about two seconds, and `make picture` draws `doc/orapa60_core.png`.

![orapa60_core](orapa60_core.png)

## Floorplan

The signal devices stand in one row along the top edge, so that every coil and every split signal wire reaches its pin over a few um. From left to right they are Cin with its top plate on RFIN, the input stage Q1, C12, the driver pair Q2a/Q2b, the output pair Q3a/Q3b with C23 centred between them, and Cblk on the right edge with Csh right under it. Every transistor is drawn in the same orientation, with its collector up against the top edge and its base down. The driver devices are 2 um apart, and the output devices are 43 um apart centre to centre, so the gap between them is one device width (21.5 um). Both pairs are mirrored about their shared node.

The band below the row holds the bias resistors under their base bars, the IREF bus, the emitter pads and the four decoupling capacitors. Cd1 sits under Cin, Cbus under Q1 and C12, Cd2 under the driver and Cd3 under the output pair. The reference Qref stands beside Cin at the stages' height, in their orientation and far from the output pair, with Rref under its base bar. Riso1 and Riso2 lie along the bottom, Riso1 under Cd1 and Riso2 under Cd2, just above a TopMetal1 VCC rail. The rail runs over the Metal5 ground bus, which is tied to the substrate by six ptap1 along the bottom edge.

Each collector is stacked straight up from its Metal1 bar to a TopMetal1 bar, and each emitter straight down from its Metal2 bar to a TopMetal1 strap. From Metal2 up the collector metal starts 1.5 um above the emitter bar, and TopMetal1 keeps its 1.64 um space, so no collector plate faces an emitter plate. The straps run down into one TopMetal1 pad for each stage, where the ground via of the return model lands. E1 is under Q1, and E2 and E3 span their pairs and are centred on the pair's axis, so both devices of a pair see the same strap. Cd2 and Cd3 widen their bottom plates up under the E2 and E3 pads and join them over 63 and 135 TopVia1, while Cd1 and Cbus drop to the ground bus on Metal5.

The supplies come down from the top edge on TopMetal2 strips. VCC1 runs between Cin and Q1 straight onto Cd1. VCC2 runs between C12 and the driver, turns right over the E2 pad and lands on Cd2. VCC runs between Q3b and Cblk, lands on Cd3 and continues down to the rail, which feeds the supply ends of Riso1 and Riso2. The other ends of the resistors rise on TopMetal1 into the Cd1 and Cd2 top plates.

The decoupling capacitors are rectangles that fill the band, each within 0.02 % of its former square area.

| Capacitor | w x l | Area |
|---|---|---|
| Cbus | 29.25 x 45.44 um | 1329.1 um2 |
| Cd1 | 25.63 x 38.88 um | 996.5 um2 |
| Cd2, Cd3 | 43.91 x 45.44 um | 1995.3 um2 |

The core measures 178.75 x 68.0 um, 12,155 um2 (the signoff run's `orapa60_core.area_um2`), 20 % less than the second floorplan.

## Pins

| Pins | Layer | Place |
|---|---|---|
| RFIN | TopMetal1 | left edge, the Cin top plate |
| VCC1, VCC2, VCC | TopMetal2 | top edge, the supply strips left of Q1, left of Q2a and right of Q3b |
| C1 | TopMetal2 | the right end of Q1's collector bar, beside the C12 top plate |
| C2 | TopMetal2 | the driver pair's collector bar, on its axis |
| C3A, C3B | TopMetal2 | the centre of each output device's collector bar |
| C23T | TopMetal1 | the corner of the C23 top plate nearest the driver, at the top |
| OUTM | TopMetal1 | the top left corner of the Cblk top plate |
| E1, E2, E3 | TopMetal1 | the stage pads, 3 um high, under Q1 and centred on each pair's axis |
| B1A, C12B, C23B | Metal5 | the Cin, C12 and C23 bottom plates, C23B on the output pair's axis at the base bars' height |
| B1, B2 | Metal1 | the Rst and Rs2 pads |
| B3A, B3B | Metal1 | the output base bars |
| IREF | Metal3 | left edge, under Cin |
| GND | Metal5 | bottom edge |
| RFOUT | Metal5 | right edge, the Cblk bottom plate |

B1A and B1, the two ends of Lb, sit about 9 um apart near the input.

## Split signal wires and feed leads

The pairs C12B-B2, C2-C23T, C23B-B3A/B3B and C3A-C3B are left open in the core, and C1, C2 and OUTM are reached from the top edge. The lines for all of them are modelled in `spice/orapa60.spice` at 0.5 pH and 0.1 fF per um, so each pin pair is placed as far apart as its line, and each lead is the straight distance from its pin up to the top edge. The values below are printed by `make layout`.

| Line | Pins | Drawn length | Model parameter |
|---|---|---|---|
| Driver base | C12B to B2 | 21.9 um | len_c12 = 21.9 |
| Driver collector to C23 | C2 to C23T | 47.9 um | len_c2 = 47.9 |
| Output bases | C23B to B3A and to B3B | 21.5 um each | len_c23 = 21.5 |
| Output collectors | C3A or C3B up to the top edge (1.6 um), then half the 43.0 um between them to C3 | 23.1 um each | len_c3 = 23.1 |
| Input feed lead | C1 up to the top edge | 1.6 um | lead_c1 = 1.6 |
| Driver feed lead | C2 up to the top edge | 1.6 um | lead_c2 = 1.6 |
| Output match lead | OUTM up to the top edge | 2.9 um | lead_outm = 2.9 |

C2 to C23T is the one long line, because C23 must stay centred between the output devices. It is as short as the output pair's spacing allows, since nothing but the 2 um device gap lies between the driver and Q3a. C23B is on the output pair's axis, level with the base bars, so both base lines are exactly half the pair's spacing.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15: Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1, 10 mA per TopVia2, and rppd 1.2 mA per um of width. The currents are the largest averages at any corner under full drive. For the output stage they come from the compression bench at fast_cold on the schematic (`signoff sim signoff/orapa60.toml compression --corner fast_cold`), which gave at most 25.9 mA for the stage and 64.1 mW from the supply. We size for 15 mA per output emitter and for 18 mA per output collector, with 20 % margin. The input and driver stages are sized for 8 and 16 mA, a third above their 6 and 12 mA idle currents, because that bench does not print them.

Each collector stack is as small as its current allows. One row of Via1 to Via4 across a bar would carry 14 mA on an output device and 9.2 mA on a driver device, short of the margin, so each has two rows, and one row of TopVia1. The via counts below are those that the script drew, per device. The npn13G2 PCell's own Via1 (8 per emitter) sets the emitter limit. A collector pin feeds its TopMetal1 bar through a small TopMetal2 pad, so the bar's 2.36 um height carries the current sideways, half of it each way on the output devices. On the emitter side each device's current runs along its pad to the pad's centre.

| Net | Current | Metal, width | Vias | Limit | Margin |
|---|---|---|---|---|---|
| Output collector, each device | 18 mA | TopMetal1 bar 2.36 um high, TopMetal2 pad 6 um at its centre | Via1 to Via4 70 each, TopVia1 19, TopVia2 3 | 26.6 mA (TopVia1) | 48 % |
| Output collector bar, each side of the pad | 9 mA | TopMetal1, 2.36 um | | 35.4 mA | 293 % |
| Output emitter, each device | 15 mA | TopMetal1, 16.65 um | PCell Via1 72, Via2 105, Via3 and Via4 210 each, TopVia1 57 | 28.8 mA (Via1) | 92 % |
| E3 and E2 pads, each half | 15 mA | TopMetal1, 3.0 um | | 45 mA | 200 % |
| Driver collector, each device | 8 mA | TopMetal1 bar 11.1 um | Via1 to Via4 46 each, TopVia1 12, TopVia2 2 | 16.8 mA (TopVia1) | 110 % |
| C2 bar, each side of the axis | 8 mA | TopMetal2, 2.36 um | | 37.8 mA | 372 % |
| Driver emitter, each device | 8 mA | TopMetal1, 11.1 um | PCell Via1 48, Via2 69, Via3 and Via4 138 each, TopVia1 36 | 19.2 mA (Via1) | 140 % |
| Input collector | 8 mA | TopMetal1 bar 11.1 um, TopMetal2 pad 4 um at C1 | Via1 to Via4 46 each, TopVia1 12, TopVia2 2 | 16.8 mA (TopVia1) | 110 % |
| Input emitter | 8 mA | TopMetal1, 11.1 um | PCell Via1 48, Via2 69, Via3 and Via4 138 each, TopVia1 36 | 19.2 mA (Via1) | 140 % |
| VCC strip and rail | 24 mA | TopMetal2 6.0 um, TopMetal1 rail 3.6 um | TopVia2 3 | 30 mA (TopVia2) | 25 % |
| Riso1 and VCC1 | 8 mA | rppd 30 um, TopMetal2 4.0 um | Via1 to Via4 124 and 248, TopVia1 35 and 27, TopVia2 2 | 20 mA (TopVia2) | 150 % |
| Riso2 and VCC2 | 16 mA | rppd 60 um, TopMetal2 4.0 um and 3.0 um over E2 | Via1 to Via4 250 and 500, TopVia1 71 and 50, TopVia2 3 | 30 mA (TopVia2) | 88 % |
| Reference emitter | 1 mA | Metal2, 0.885 um | PCell Via1 8, Via2 to Via4 15 each | 1.77 mA (Metal2) | 77 % |
| Reference collector (IREF) | 1 mA | Metal3, 1.0 um | Via1 4, Via2 4 | 1.6 mA (vias) | 60 % |

The VCC strip and rail carry only the input and driver feeds (8 and 16 mA through Riso1 and Riso2). The output stage's current leaves the core at the VCC pin for Lc3, so it never flows in the rail.

## Emitter returns

The extraction is capacitance only, so the emitter returns keep their lumped model in `spice/orapa60.spice`. We estimate each return's DC resistance from the drawn path, from the emitter bar (Metal2) through the via arrays to TopMetal1, down the strap to the pad's centre line and along the pad to its centre. Sheet and via resistances are the kit's typical ones: 9 ohm per Via2 to Via4, 2.2 ohm per TopVia1 and 0.018 ohm/sq for TopMetal1. The strap length is measured the same way, from the emitter bar's lower edge down to the pad's centre line and then across to the pad's centre. The devices of a stage are in parallel, so a stage's resistance is one device's path over the number of devices, and its strap inductance is one strap's over that number too. The script prints these estimates.

| Return | Resistance | Strap length | Inductance at 0.5 pH/um, straps in parallel | Drop at 1 mA per emitter |
|---|---|---|---|---|
| E1 (6 emitters, one strap) | 0.33 ohm | 5.7 um | 2.9 pH | 2.0 mV |
| E2 (12 emitters, two straps) | 0.19 ohm | 14.7 um | 3.7 pH | 2.3 mV |
| E3 (18 emitters, two straps) | 0.17 ohm | 27.2 um | 6.8 pH | 3.1 mV |
| Qref to GND (1 emitter) | 3.10 ohm | 13.1 um | | 3.1 mV |

The output return is longer than in the second floorplan (10.7 um), because its pad must sit on the pair's axis, 21.5 um from each device. Its 3 um pad also adds 0.13 ohm along its length to each device's 0.21 ohm of vias. The reference's emitter path is a 0.885 um Metal2 strap, 13.1 um long, over 15 vias of each level onto the Cd1 bottom plate, which is GND. Its width is computed in the script so that its resistance is 18 times the output path's, which gives the reference the same drop at 1 mA as the output stage at 18 mA.

## Verification

`signoff run signoff/orapa60_core.toml` passes lock, drc (the kit's KLayout deck, 12 s), lvs and pex (2 s each), spec and faults. In the faults check the planted fault `tests/faults/layout_output_bases_joined.patch` joins B3A and B3B, and LVS fails as it must. Density and antenna rules are not run on this cell.

The extracted netlist of that run holds 396 fF of wiring capacitance (`orapa60_core.wiring_fF`). Between each stage's collector and emitter it holds the values below, each the sum of the C elements between the two nets. The second floorplan's extraction had 11, 22.5, 16 and 18 fF there.

| Nets | Extracted coupling |
|---|---|
| C1 to E1 | 3.8 fF |
| C2 to E2 | 7.7 fF |
| C3A to E3 | 5.5 fF |
| C3B to E3 | 5.5 fF |

The row core_idle_output ran on the extracted core at all five corners. Its output power while undriven lies between -112.6 dBm (fast_cold) and -103.7 dBm (slow_hot), against a limit of -40 dBm. At tt the idle bench gave pdc_mw = 43.1 and collector currents of 5.73, 11.57 and 17.61 mA. That run used the line and return parameters as they stand in `spice/orapa60.spice`, not the drawn values above. No small-signal or large-signal bench has been run on this floorplan.

## Open points

- The parameters in `spice/orapa60.spice` (len_c12, len_c2, len_c23, len_c3, lead_c1, lead_c2, lead_outm and the ret_l and ret_r of each return) still hold the second floorplan's values, and should take the drawn values above.
- The decoupling loops run over supply wires that nothing models. VCC2 runs about 38 um on TopMetal2 from its pin to Cd2, VCC1 about 22 um to Cd1 and VCC about 15 um to Cd3.
- The Csh top plate reaches the Cblk top plate over TopMetal1 that nothing models, as in the second floorplan.
