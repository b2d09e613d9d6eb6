# orapa60_core layout

The core is drawn by `layout/orapa60_core.py`, which places the kit's PCells (npn13G2, rppd,
cmim, ptap1) and joins them with straight metal. `make layout` writes
`build/gds/orapa60_core.gds` in about two seconds and prints every length and resistance that
`spice/orapa60_top.spice` takes from it. `make picture` draws `doc/orapa60_core.png`.

![orapa60_core](orapa60_core.png)

The core measures 205.75 x 68.00 um, 13,991 um2, as `make layout` prints it and as the signoff
run records it (`orapa60_core.area_um2`, and the core area row of its table). Coils are not
drawn.

## Floorplan

The signal devices stand in one row along the top edge, because the coils attach there and
every line to a coil is then a few um long. From left to right the row holds Cin with its top
plate on RFIN, the input stage Q1, C12, the driver pair Q2a/Q2b, the output pair Q3a/Q3b with
C23 centred between them, and Cblk on the right edge with Csh right under it. The driver and
output devices are alike, npn13G2 with Nx = 9, and the input device has Nx = 6. Every
transistor is drawn in the same orientation, collector up against the top edge and base down.
The driver devices are 2 um apart, and so are the driver and output pairs. The output devices
are 43 um apart centre to centre, so the gap between them is one device width (21.5 um),
because each output device's junction sits about 16 K above ambient at tt (junction_rise row
of the signoff run, the model's thermal node at the operating point). Both pairs are mirrored about their shared node. The reference Qref stands beside
Cin at the stages' height and in their orientation, at the far end from the output pair, with
Rref under its base bar.

The band below the row holds the bias resistors under their base bars, the IREF bus, the
emitter pads and the decoupling capacitors. The stages take their base feeds from the IREF bus
through 0.5 um wide rppd: Rb1 (l = 1.19 um) for Q1, Rb2a and Rb2b (l = 0.70 um) at the two ends
of Rs2 for the driver pair, and Rb3a and Rb3b (l = 0.70 um) for the output devices. The
capacitors are, from the left: Cd1 under Cin, the VCC1 damping capacitor Csn1 with its top
plate joined to Cd1's, Cbus, and then Cd2 and Cd3 side by side from under Q2b to the VCC strip,
so Cd2 sits under Q2b and Q3a and Cd3 under C23 and Q3b. Cd3 ends under the VCC strip, which
leaves about 16 um of the band empty under Q2a, between Cbus and Cd2. Riso1, the damping
resistor Rsn1 and Riso2 lie along the bottom above a TopMetal1 VCC rail, which runs over the
Metal5 ground bus. Six ptap1 tie the ground bus to the substrate, and nothing else taps it.

Each collector is stacked straight up from its Metal1 bar to TopMetal1, and each emitter
straight down from its Metal2 bar to a TopMetal1 strap. From Metal2 up the two stacks keep at
least 1.5 um apart and never overlap. The extraction of this revision's signoff run gives
3.8 fF from C1 to E1, 11.5 fF from C2 to E2 (both driver devices together) and 5.5 fF from C3A
or C3B to E3. Each strap drops about 5.7 um onto its stage's pad (E1, E2, E3), where the return
model's ground vias land under each device. Cd2 and Cd3 widen their bottom plates up under the
E2 and E3 pads and join them over 63 and 135 TopVia1, so each stage's feed decoupling returns
to its own emitter.

The supplies come down from the top edge on TopMetal2 strips. VCC1 lands on Cd1 between Cin and
Q1. VCC2 comes down between C12 and the driver, runs right over the E2 pad and lands on
Cd2 under Q2b. VCC comes down between Q3b and Cblk, 0.3 um clear of both Q3b's collector bar
and its 6 um TopMetal2 pad, lands on Cd3 and continues to the rail that feeds Riso1 and Riso2.

The signal capacitors keep the row's height and grow along x, and the decoupling capacitors
fill the band. The schematic carries the same w and l. The values are estimates at
1.5 fF/um2 plus 0.04 fF/um of perimeter.

| Capacitor | w x l (um) | About |
|---|---|---|
| Cin | 21.3 x 21.3 | 684 fF |
| C12 | 15.33 x 5.52 | 129 fF |
| C23 | 10.98 x 7.88 | 131 fF |
| Csh | 4.6 x 4.6 | 32 fF |
| Cblk | 25.77 x 25.77 | 1.0 pF |
| Cbus | 14.6 x 45.44 | 1.0 pF |
| Cd1 | 30.02 x 33.2 | 1.5 pF |
| Csn1 | 17.5 x 45.44 | 1.2 pF, with Rsn1 (rppd 33.5 x 0.5 um, 5.8 ohm) |
| Cd2, Cd3 | 43.91 x 45.44 | 3.0 pF |

## Pins

| Pins | Layer | Place |
|---|---|---|
| RFIN | TopMetal1 | left edge, the Cin top plate |
| VCC1, VCC2, VCC | TopMetal2 | top edge, the supply strips left of Q1, left of Q2a and right of Q3b |
| C1 | TopMetal2 | right end of Q1's collector bar, beside the C12 top plate |
| C2 | TopMetal2 | the driver pair's collector bar, on its axis |
| C3A, C3B | TopMetal2 | centre of each output device's collector bar |
| C23T | TopMetal1 | the corner of the C23 top plate nearest the driver |
| OUTM | TopMetal1 | top left corner of the Cblk top plate |
| E1, E2, E3 | TopMetal1 | the stage pads under Q1 and under each pair |
| B1A, C12B, C23B | Metal5 | the Cin, C12 and C23 bottom plates |
| B1, B2 | Metal1 | the Rst and Rs2 pads |
| B3A, B3B | Metal1 | the output base bars |
| IREF | Metal3 | left edge, under Cin |
| GND | Metal5 | bottom edge |
| RFOUT | Metal5 | right edge, the Cblk bottom plate |

## Split signal wires and feed leads

The pin pairs C12B-B2, C2-C23T, C23B-B3A/B3B and C3A-C3B are separate nets in the core. The
line between each pair, and the lead from C1, C2 and OUTM up to the top edge, is modelled in
`spice/orapa60_top.spice` (`spice/line.spice`: a 10 um TopMetal2 line about 14 um over the
Metal1 ground, 0.5 pH and 0.1 fF per um). The lengths below are printed by `make layout`, and
the sparam testbench also runs every line at half and twice its inductance.

| Line | Pins | Length | Parameter |
|---|---|---|---|
| Driver base | C12B to B2 | 27.4 um | len_c12 |
| Driver output | C2 to C23T | 52.2 um | len_c2 |
| Output bases | C23B to B3A and to B3B | 21.5 um each | len_c23 |
| Output collectors | C3A or C3B up to the edge, then half of the 43 um to C3 | 23.1 um each | len_c3 |
| Input feed | C1 up to the top edge | 1.6 um | lead_c1 |
| Driver feed | C2 up to the top edge | 1.6 um | lead_c2 |
| Output match | OUTM up to the top edge | 2.9 um | lead_outm |

C2 to C23T is the one long line, because C23 must stay centred between the output devices so
that both base lines are equal. Csh joins the Cblk top plate over 3.4 um of TopMetal1, the one
unmodelled RF wire longer than a plate edge.

## Emitter returns

The extraction has no resistance and no inductance, so each return keeps its lumped model in
`spice/orapa60_top.spice`: the strap at 0.5 pH/um (straps of a pair in parallel) plus 3 pH for
the ground via, and the DC resistance of the drawn stack. The resistance counts the via arrays
and the strap, with the kit's typical figures (parasitics file of the kit): 9 ohm per Via2 to
Via4, 2.2 ohm per TopVia1 and 0.018 ohm/sq for TopMetal1. The via counts are those that the
script prints.

| Return | Vias (Via2, Via3, Via4, TopVia1) | Resistance | Strap | Model L | Drop at 1 mA per emitter |
|---|---|---|---|---|---|
| E1, 6 emitters | 69, 138, 138, 36 | 0.33 ohm | 5.7 um | 5.9 pH | 2.0 mV |
| E2, 18 emitters | 210, 420, 420, 114 | 0.11 ohm | 5.7 um, two | 4.4 pH | 1.9 mV |
| E3, 18 emitters | 210, 420, 420, 114 | 0.11 ohm | 5.7 um, two | 4.4 pH | 1.9 mV |
| Qref to GND, 1 emitter | 30, 30, 30, none | 1.94 ohm | 17.0 um of 1.43 um Metal2 | | 1.9 mV |

The reference's strap width is computed in the script for 18 times the output path's
resistance, so the reference drops as much at 1 mA as each stage at 1 mA per emitter and the
mirror still copies. The C-only extraction does not see that strap, while the stages' return
models carry their resistance, so the simulated stage currents sit 1.5 to 3.5 % under the copy
ratio of 6, 18 and 18 mA (idle testbench at tt in the signoff run: 5.79, 17.43 and 17.72 mA),
which errs on the low side for gain and compression.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15: Metal2 to Metal5
2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1,
10 mA per TopVia2, and rppd 1.2 mA per um of width. The currents are the largest averages under
full drive at any corner, from the compression testbench on the extracted core in the whole
signoff run of this revision. The output stage drew at most 32.3 mA through Lc3, and the supply
gave at most 80.7 mW, both at fast_cold at the top drive level. That is 16.2 mA for each output
device, because its base adds less than 0.1 mA.

The testbench measures no other feed, so we take the input and driver feeds together as the
supply current less the output feed and the 1 mA reference current. This comes to at most
31.6 mA (fast_hot, top drive level). We assume, as the output stage shows, that no stage draws
less than its idle current under drive. With the idle currents of the same run at the same
corner (input 5.3 to 6.1 mA, driver 16.1 to 18.3 mA over the corners), that leaves at most
13.9 mA for the input stage and 25.6 mA for the driver, 12.8 mA per device. Although the driver
has as many emitters as the output stage and idles at about the same current, it draws less
under drive, because at fast_cold the input and driver together draw 30.8 mA, less than the
output stage's 32.3 mA.

| Net | Current | Metal, width | Vias | Limit | Margin |
|---|---|---|---|---|---|
| Output collector, each device | 16.2 mA | TopMetal1 bar 2.36 um high, TopMetal2 pad 6 um | Via1 to Via4 70 each, TopVia1 19, TopVia2 3 | 26.6 mA (TopVia1) | 64 % |
| Output emitter, each device | 16.2 mA | TopMetal1 16.65 um | PCell Via1 72, Via2 105, Via3 and Via4 210, TopVia1 57 | 28.8 mA (Via1) | 78 % |
| Driver collector, each device | 12.8 mA | TopMetal1 bar 2.36 um high, TopMetal2 bar 2.36 um high across the pair | Via1 to Via4 70 each, TopVia1 19, TopVia2 2 | 20 mA (TopVia2) | 56 % |
| Driver emitter, each device | 12.8 mA | TopMetal1 16.65 um | PCell Via1 72, Via2 105, Via3 and Via4 210, TopVia1 57 | 28.8 mA (Via1) | 125 % |
| Input collector | 13.9 mA | TopMetal1 bar 11.1 um | Via1 to Via4 46 each, TopVia1 12, TopVia2 2 | 16.8 mA (TopVia1) | 21 % |
| Input emitter | 13.9 mA | TopMetal1 11.1 um | PCell Via1 48, Via2 69, Via3 and Via4 138, TopVia1 36 | 19.2 mA (Via1) | 38 % |
| VCC strip and rail | 31.6 mA | TopMetal2 8.0 um, TopMetal1 rail 3.6 um | TopVia2 4 | 40 mA (TopVia2) | 27 % |
| Riso1 and VCC1 | 13.9 mA | rppd 30 um, TopMetal2 4.0 um | TopVia2 2 | 20 mA (TopVia2) | 44 % |
| Riso2 and VCC2 | 25.6 mA | rppd 60 um, TopMetal2 4.0 um | TopVia2 3 | 30 mA (TopVia2) | 17 % |
| Reference emitter | 1 mA | Metal2 1.43 um | PCell Via1 8, Via2 to Via4 30 each | 2.86 mA (Metal2) | 186 % |
| Reference collector (IREF) | 1 mA | Metal3 1.0 um | Via1 4, Via2 4 | 1.6 mA (vias) | 60 % |

The driver's collector pads are 5 um wide and hold two TopVia2 each, one fewer than the output
pads, so TopVia2 sets the driver's collector limit. The row of TopVia2 that drops the VCC
strip onto the rail carries the input and driver feeds together. With the strip 6 um wide it
held three vias (30 mA), 5 % short of the 31.6 mA of full drive at fast_hot, so the strip is 8 um wide
and holds four. The output stage's current leaves the core at the VCC pin for Lc3, so it
never flows in the rail. The damping branch Csn1 and Rsn1 carries no DC. The npn13G2 allows
3.5 mA per emitter (same document, section 3.1), against at most 1.8 mA average under full
drive.

## Verification

`signoff run signoff/orapa60_core.toml` (the whole run of this revision) passes drc (the kit's
KLayout deck, about 10 s), lvs and pex, its one row (undriven output power on the extracted
core, every corner), and its planted fault: `tests/faults/layout_output_bases_joined.patch`
joins B3A and B3B with a Metal1 strip, and LVS fails on it. Density and antenna rules are not
run on this cell.

In `signoff run signoff/orapa60.toml` every testbench simulates that extraction: each run
folder's `cells.spice` is headed "orapa60_core, extracted by Magic" and holds 182 wiring
capacitors (452.1 fF in all), with the flat device names (`Xout_XQ3a`) that the testbenches
probe.

## Open points

- The supply strips to the decoupling capacitors are drawn and not modelled: VCC2 runs about
  49 um on TopMetal2 to Cd2, VCC1 about 22 um to Cd1 and VCC about 15 um to Cd3. They sit in
  the decoupling loops, not in the signal path.
- The VCC rail and the supply side of Riso1 and Riso2 lie over and beside the Metal5 ground
  bus, and the extraction puts 84 fF of wiring capacitance between VCC and GND, which only
  helps the decoupling.
