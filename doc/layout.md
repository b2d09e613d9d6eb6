# orapa60_core layout

The core is drawn by `layout/orapa60_core.py`, which places the kit's PCells (npn13G2, rppd,
cmim, ptap1, and pmos, nmos and ntap1 for the bias switch, drawn by `layout/bias_switch.py`)
and joins them with straight metal. `make layout` writes
`build/gds/orapa60_core.gds` in about three seconds and prints every length, width, inductance,
resistance and via count that `spice/orapa60_top.spice` takes from it. `make picture` draws
`doc/orapa60_core.png`.

![orapa60_core](orapa60_core.png)

The core measures 205.75 x 71.84 um, 14,781 um2, as `make layout` prints it and as the signoff
run records it (`orapa60_core.area_um2`). Coils are not drawn.

## Floorplan

The signal devices stand in one row along the top edge, because the coils attach there and
every line to a coil is then a few um long. From left to right the row holds Cin with its top
plate on RFIN, the input stage Q1, C12, the driver pair Q2a/Q2b, the output pair Q3a/Q3b with
C23 centred between them, and Cblk on the right edge with Csh under it. The driver and output
devices are alike, npn13G2 with Nx = 9, and the input device has Nx = 6. Every transistor is
drawn in the same orientation, collector up against the top edge and base down. The driver
devices are 2 um apart, and so are the driver and output pairs. The output devices are 43 um
apart centre to centre, so the gap between them is one device width (21.5 um), because each
output device's junction sits 16 to 19 K above ambient (junction_rise row). Both pairs are
mirrored about their shared node. The reference Qref stands under the Cin plates at the
stages' height and in their orientation, with Rref under its base bar. The bias switch lies
under the Cd1 plates, right under the lower end of Rref.

Under the row, from the top down, lie three bands:

- The feed band holds the series base resistors (Rst under Q1, and one half of Rs2 under each
  driver device), the bias feeds (Rb1 right of Q1, Rb2a and Rb2b at the outer ends of Rs2,
  Rb3a and Rb3b under the output bases) and the stages' feed bus (FEED) on Metal2, which runs 0.9 um below
  the Rst and Rs2 pads, so B1 and B2 stay clear of it.
- The pad band holds one TopMetal1 pad for each stage (E1, E2, E3), 3 um high. Each pad is
  the footprint of its stage's return column. Nothing but the pad lies in it from TopMetal1
  down to the ground plane.
- The decoupling band holds, from the left, Cd1 under Cin, the VCC1 damping capacitor Csn1
  with its top plate joined to Cd1's, Cbus, and Cd2 and Cd3 side by side from under Q2b to
  the VCC strip. Riso1, the damping resistor Rsn1 and Riso2 lie along the bottom above a
  TopMetal1 VCC rail, which runs over the Metal5 ground bus.

Cd2 and Cd3 return to their stage's emitter. Each widens its Metal5 bottom plate up to 0.2 um
short of its pad, and a 1.8 um TopMetal1 tab hangs from the bottom edge of the pad over that
strip, tied to it by 24 TopVia1 (Cd2) and 42 TopVia1 (Cd3). The tabs lie outside the columns.
The capacitor top plates keep 1.64 um below the tabs.

Each collector is stacked straight up from its Metal1 bar to TopMetal1, and each emitter
straight down from its Metal2 bar to a TopMetal1 strap that runs 7.7 um down to its pad. From
Metal2 up the two stacks keep at least 1.5 um apart and never overlap. The extraction of that
run gives 3.9 fF from C1 to E1, 11.5 fF from C2 to E2 (both driver devices together)
and 5.5 fF from C3A or C3B to E3.

The supply pins sit on their decoupling plates, and the core draws no strip from them up to
the top edge. Each feed coil attaches at the top edge and reaches its pin over a lead that is
drawn at integration and modelled in `spice/orapa60_top.spice`, like the signal lines. VCC1 lands
on the Csn1 plate (joined to Cd1's) and its lead runs straight up over the left end of C12.
VCC2 lands on the left end of Cd2, and its lead runs left below the pad band and up over the
middle of C12, so neither lead crosses the C12B-B2 line. VCC lands on Cd3 between Q3b and Cblk,
and its 8 um TopMetal2 strip continues from there down to the rail that feeds Riso1 and Riso2.

## Bias switch

The power-down switch of the bias sits in a block of 25.2 x 10.4 um under the Cd1 plates,
whose Metal5 bottom plate is GND, so nothing on the supply plate above couples into it. Every
device has the schematic's size. The series switch is one PCell of eight fingers of 10.5 um,
turned by 90 degrees so that its fingers run along x, and the extraction simulates it as eight
devices. The replica, one 2 um finger, stands 0.6 um above it in the same orientation, with its
drain right under Rref's lower pad, so REP runs about 1.5 um straight up into it. Its source is
joined to the switch's top source stripe, and its gate is contacted at its right end and tied
up out of the block into the plane. All PMOS devices share one n-well on VCC with the EN
inverter's PMOS, which stands on the left with a well tie, and a second tie right of the
replica. The well reaches 1 um past that tie, so the buried layer that the kit's deck grows
inside a wide well ends flush with the tie's own (rule NBL.a).

The switch's source stripes run out to the left onto a 1 um Metal1 bar (IREF) and its drain
stripes out to the right onto a 1 um Metal1 bar (FEED), so the two combs need no via. The
gates are joined by a poly bar at their left ends, contacted under the switch, where ENB runs
on Metal1 from the inverter to the feed clamp (two fingers of 4 um). The clamp stands right of
the FEED bar, its drain on the riser's Metal2. Under the inverter lie its NMOS, the 5 um
pull-down and a GND rail with four substrate ties, which reaches out of the block into the
plane. VCC comes up the left edge on Metal4 from the supply side of Riso1 onto a Metal2 track
under the row, and a second Metal2 track along the top of the block feeds the right tie.

IREF rises from its bar through Via1 and Via2 onto Metal3, which goes up to the pin's own
Metal3 under Cin and runs east at the top of the block, under Csn1 and Cbus, to Cref. Cref
stands in the free band between Cbus and Cd2, its top plate on a TopMetal1 tab over a via
stack that the Metal3 reaches, and its bottom plate on a 3 um extension stacked down to the
plane, as Csh's is. FEED rises on Metal4 from its bar to the left end of the feed bus, 0.5 um
right of the Cin plates, which keeps Qref's collector, the IREF pin and the switch's source
off the feed bus. EN is a Metal3 pin on the left edge, 21 um below IREF. In the core run of
revision 58aedcc the extraction couples IREF to FEED by 9.5 fF (14 fF with the 42 fingers) and
B1A to IREF by 3 fF.

With eight switch devices in place of 42 the extracted core simulates faster. On revision
58aedcc, `signoff sim signoff/orapa60.toml amplify --corner tt` takes 8.4 s of wall time
against 13 s with the 42 fingers, and the other figures on the extracted core stay where they
were:

| Figure (extracted core, revision 58aedcc) | Corner | Value |
|---|---|---|
| Stage current against its copy ratio, input, driver and output (idle) | tt | 101.54, 101.83, 104.14 % |
| DC power, undriven (idle) | tt | 53.0 mW |
| Gain at -30 dBm available (amplify) | tt | 22.46 dB |
| S21 at 60 GHz, worst variant (nominal) | fast_cold | 25.79 dB (27.31 dB) |
| S11, S22, 57 to 64 GHz, worst variant | fast_cold | -13.64, -7.08 dB |
| Rollett K, 1 to 120 GHz, worst variant (nominal) | fast_cold | 4.89 (8.87) |
| Standby and power-down supply current (standby) | fast_hot | 0.010, 0.505 uA |

The sparam run had no mismatch samples (`--samples 0`).

The switch barely moves the on-state figures of the extracted core. The table compares
single-corner runs (`signoff sim signoff/orapa60.toml BENCH --corner CORNER`) of this revision
with the same runs of revision 0755682, the last one without the switch. S21, S11, S22 and K
are the worst with the returns and the lines at half and twice their estimate, K's nominal
value in parentheses.

| Figure | Corner | Without the switch | With the switch |
|---|---|---|---|
| Stage current against its copy ratio, input, driver and output (idle) | tt | 102.1, 102.5, 104.9 % | 101.7, 101.9, 104.3 % |
| DC power, undriven (idle) | tt | 53.3 mW | 53.1 mW |
| S21 at 60 GHz (nominal) | tt | 21.21 dB (22.30 dB) | 21.18 dB (22.27 dB) |
| S11, S22, 57 to 64 GHz | tt | -19.0, -11.0 dB | -19.0, -11.1 dB |
| Rollett K, 1 to 120 GHz | tt | 9.49 (11.87) | 9.51 (11.71) |
| S21 at 60 GHz | fast_cold | 25.81 dB | 25.80 dB |
| S11, S22, 57 to 64 GHz | fast_cold | -17.1, -9.1 dB | -17.1, -9.1 dB |
| Rollett K, 1 to 120 GHz | fast_cold | 6.08 (7.80) | 6.01 (7.04) |
| OP1dB at 60 GHz | slow_hot | 5.68 dBm | 5.38 dBm |

The two losses come from the switch itself and not from its drawing. On the schematic the same
runs give OP1dB at slow_hot of 6.28 and 6.03 dBm, and K's nominal value at fast_cold (at
12.5 GHz) of 7.18 and 6.13. At slow_hot the stages already idle 1.6 % lower with the switch
(48.4 and 47.6 mW), on the schematic as on the extraction.

## Ground plane

A Metal1 plane fills the core from the bottom ties up to the top edge of the pad band, and
under the Cin plates up to the reference, where the EREF pad stands on it. It
keeps 0.7 um from every other Metal1 shape (the kit's wide-metal space is 0.6 um) and 0.3 um
from the transistor and resistor cells, and it stays off the Cblk plate, so RFOUT is not
loaded by it. Below the pads it is doubled on Metal2 wherever the wiring leaves room, and
joined to it by rows of Via1 every 6 um. The kit asks for a slit in any Metal1 or Metal2 wider
than 30 um (rule Slt.c), so both carry 2 um holes on a 20 um grid, none of them in a return
column. It keeps out of the bias switch block, except for a strip along the left edge. That
strip is the plane's one way into its part under Cin, which holds the EREF pad, because Rref
and the block close that part off everywhere else. The block's GND rail carries four more
substrate ties, which the plane joins, and Cref's stack stands on the plane. The plane takes
10,749 um2 of Metal1 and 9,843 um2 of Metal2 with 11,403 Via1 (`make layout` of revision 58aedcc),
all of it one piece with the EREF pad's part, as read back from the GDS.

The plane is GND. It joins the six substrate ties on the bottom bus, which are stacked up to
the Metal5 ground bus, and it carries substrate ties of its own under every pad (three under
E1, six under E2 and eight under E3). The reference's emitter pad, the Csh stack and the
bottom plates of Cd1 and Cbus stand on it or on the ground bus. Cd2 and Cd3 sit over it with
their bottom plates on E2 and E3, which gives the extraction 38 fF from E2 and 42 fF from E3
to GND, far above the returns' own resonance.

## Capacitors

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
| Cref | 7.7 x 7.7 | 90 fF |
| Cd1 | 30.02 x 33.2 | 1.5 pF |
| Csn1 | 17.5 x 45.44 | 1.2 pF, with Rsn1 (rppd 33.5 x 0.5 um, 5.8 ohm) |
| Cd2, Cd3 | 43.91 x 45.44 | 3.0 pF |

## Pins

| Pins | Layer | Place |
|---|---|---|
| RFIN | TopMetal1 | left edge, the Cin top plate |
| VCC1, VCC2, VCC | TopMetal2 | the landings on the Csn1, Cd2 and Cd3 plates, with 3, 3 and 6 TopVia2 |
| C1 | TopMetal2 | right end of Q1's collector bar, beside the C12 top plate |
| C2 | TopMetal2 | the driver pair's collector bar, on its axis |
| C3A, C3B | TopMetal2 | centre of each output device's collector bar |
| C23T | TopMetal1 | the corner of the C23 top plate nearest the driver |
| OUTM | TopMetal1 | top left corner of the Cblk top plate |
| E1, E2, E3 | TopMetal1 | the stage pads in the pad band, each the footprint of its return column |
| EREF | Metal2 | the reference's emitter pad, under the Cin plates |
| B1A | TopMetal2 | a stack on a tab of the Cin bottom plate, at the top edge between Cin and Q1 |
| B1 | TopMetal2 | a stack below B1A, on a Metal1 bar from the left end of Rst |
| C12B | TopMetal2 | a stack on a tab below the C12 bottom plate, left of the Cbus tab |
| B2 | TopMetal2 | a stack on the joint of the two Rs2 halves, between the driver devices |
| B3A, B3B | TopMetal2 | a stack beside each output device on the side of C23, on its base bar brought out on Metal1 |
| C23B | TopMetal2 | two stacks, one under B3A and one under B3B, on tabs of the C23 bottom plate |
| IREF | Metal3 | left edge, under Cin |
| EN | Metal3 | left edge, under Cd1, 21 um below IREF |
| GND | Metal5 | bottom edge |
| RFOUT | Metal5 | right edge, the Cblk bottom plate |

## Split signal wires and leads

The pin pairs C12B-B2, C2-C23T, C23B-B3A/B3B and C3A-C3B are separate nets in the core. The
line between each pair, and the lead from each collector pin, OUTM and each supply pin up to
the top edge where a coil attaches, is drawn at integration on TopMetal2 and modelled in
`spice/orapa60_top.spice`. Every split pin that takes a line or a coil is a TopMetal2 pad on a
via stack down to its net, with nothing of another net above it, so the line lands on it from
above. `make layout` prints each length and width and writes the paths, corner by corner, to
`build/gds/orapa60_core.lines.json`, and each line instance in the model takes that length
and width as parameters.

`spice/line.spice` models a line as a thin strip over the Metal1 ground plane. In the kit's
typical stack (sg13g2_typ.itf) the bottom of TopMetal2 lies h = 9.73 um above the top of
Metal1, and a strip of width w then has

    L' = 0.2 ln(8h/w + w/4h) pH/um,   C' = eps_r / (c^2 L'),  eps_r = 4.1 (oxide)

with Q = 30 and half of the capacitance at each end. Taking the strip as thin gives a little
more inductance than the 3 um thick TopMetal2 has. For example, a 2 um line has 0.733 pH and
0.062 fF per um, and an 8 um line 0.459 pH and 0.099 fF per um. The sparam testbench also runs
every line and lead at half and twice its inductance.

The table holds the lengths and widths from `make layout` of revision 4204110, with L and C
worked from them by the formula above.

| Line | Path | Width | Length | L | C | Parameters |
|---|---|---|---|---|---|---|
| Driver base | C12B straight across to B2, 1.7 um above the pad band | 6 um | 31.8 um | 16.4 pH | 2.8 fF | len_c12, w_c12 |
| Driver output, leg up | C2 straight up over the driver's collector bar to the run | 20 um | 10.6 um | 3.1 pH | 1.6 fF | len_c2_rise, w_c2_rise |
| Driver output, run | 9 um above the top edge, from over C2 to over C23T | 10 um | 52.2 um | 21.8 pH | 5.7 fF | len_c2_run, w_c2_run |
| Driver output, leg down | from the run over the C3A line onto C23T | 5 um | 10.3 um | 5.6 pH | 0.85 fF | len_c2_drop, w_c2_drop |
| Output bases | C23B straight up to B3A, and to B3B | 2 um | 4.0 um each | 2.9 pH | 0.25 fF | len_c23, w_c23 |
| Output collectors | C3A or C3B up to 1 um above the edge, then half of the 43 um to C3 | 2 um | 24.1 um each | 17.7 pH | 1.5 fF | len_c3, w_c3 |
| Input feed | C1 up to the top edge | 2 um | 1.6 um | 1.2 pH | 0.1 fF | lead_c1, w_lead |
| Driver feed | C2 up to the top edge | 2 um | 1.6 um | 1.2 pH | 0.1 fF | lead_c2, w_lead |
| Output match | OUTM up to the top edge | 2 um | 2.9 um | 2.1 pH | 0.18 fF | lead_outm, w_lead |
| Input supply | VCC1 straight up over C12 to the top edge | 2.2 um | 21.5 um | 15.3 pH | 1.4 fF | lead_vcc1, w_vcc1 |
| Driver supply | VCC2 up into the gap below the pads, left, and up over C12 | 2.99 um | 64.9 um | 42.3 pH | 4.5 fF | lead_vcc2, w_vcc2 |
| Output supply | VCC up to the top edge, where the supply also enters | 8 um | 20.5 um | 9.4 pH | 2.0 fF | lead_vcc, w_vcc |

Every path keeps the TopMetal2 space (2 um) from the core's shapes of other nets and from the
other lines. Most lines are drawn at LINE (2 um, TopMetal2's least width). The two interstage
lines are wider, because they carry the most inductance and have room. C12B-B2 is 6 um wide,
and it could grow to 7 um before it comes within the space of the VCC2 lead. C2-C23T is drawn
as three pieces, and the model takes every piece with its own length and width (subcircuit
driver_line, which the block testbenches use too). The leg down onto C23T passes 4.5 um left of
C3, where Lc3 and Ls attach, so it is held to 5 um to keep the space from C3. The leg up stands
on the driver's own 40 um collector bar and is 20 um wide, about twice the height over the
plane, where the formula above still agrees with the wide-strip one within about 1 %. The run
lies outside the core and is 10 um wide. Its lower edge keeps the space above the C3A-C3 line,
which puts its centre 9 um above the edge. Each piece is counted along its centre line from
corner to corner, so the 5 um leg is taken up to the middle of the run, which gives it a little
more inductance than it has. The leads cannot be widened: VCC1 and VCC2 already fill their gaps
beside the C1 pad and C12B, and the short collector and OUTM leads gain nothing. The C23B
landings stand right under the base landings, because C23 has no room for a stack below its
plates (the TopMetal1 space to the pad band and to its own top plate leaves 0.5 um), so each
base line is a 4 um hop and C23 stays centred between the devices.

C2 to C23T is the one long signal line. It runs above the top edge, and its leg down onto C23T
passes over the C3A-C3 line, which lies 1 um above the edge. `spice/orapa60_top.spice` models
that one crossing as 6 fF between the C23T end and the middle of the C3A line. The two overlap
by 5 x 2 um (10 um2, as the line check prints it). For two 10 um lines on TopMetal1 and
TopMetal2 the plate alone gives 1.3 fF across the 2.8 um of oxide, and the fringe of the four
edges about as much again, so 6 fF is the upper end of the estimate. Only the leg down is a
modelled crossing, so the check still holds the leg up and the run to the space from the C3
lines. The VCC1 and VCC2 leads pass over the C12 top plate and the C1 bridge on TopMetal1,
modelled as 0.5 and 0.6 fF from C1 to the top of each lead by the same estimate. Csh joins the
Cblk top plate over 3.4 um of TopMetal1, the one unmodelled RF wire longer than a plate edge.

Each feed coil is its tuned total less its supply lead (Lc1 55.7 pH, Lc2 146.2 pH, Lc3
95.5 pH), so the coil and the lead together keep the inductance that was tuned against the
decoupling (71.1, 188.6 and 105.0 pH).

With twice its estimate, the C2-C23T line resonates with C23 near 51 GHz, which sets S22 at
fast_cold in that variant. Drawn 5 um wide all along, the line had 37.5 pH and 5.6 fF, and S22
there read -7.08 dB, only 0.08 dB inside the specification's -7 dB. The wide leg up and the
10 um run take it to 30.6 pH and 8.2 fF, and S22 at fast_cold with the lines at twice now reads
-8.80 dB. The line's inductance is part of the interstage match, so S21 drops at every corner,
by about 0.35 dB in its worst variant and by 0.5 to 0.7 dB with the nominal returns and lines, and the
model's OP1dB error at tt grows. A 20 um run (28.5 pH, revision ea72509, run the same way) gave
-9.56 dB at fast_cold, but S21 at slow_hot fell to 15.74 dB and the model's error at tt rose to
0.97 dB, so the run is kept to 10 um. The coils are unchanged (Ls 68 pH). The table compares
single-corner runs on the extracted core (`signoff sim signoff/orapa60.toml BENCH --corner
CORNER`, every sparam run with its 20 mismatch samples) of revision 31bdb15, with the 5 um
line, and of revision 4204110. S21, S11, S22, K and delta are the worst with the returns and
the lines at half and twice their estimate.

| Figure | Corner | 5 um line | 10 um run |
|---|---|---|---|
| S22, 57 to 64 GHz | tt | -9.10 dB | -10.84 dB |
| S22, 57 to 64 GHz | slow_cold | -9.39 dB | -11.05 dB |
| S22, 57 to 64 GHz | slow_hot | -11.96 dB | -13.93 dB |
| S22, 57 to 64 GHz | fast_cold | -7.08 dB | -8.80 dB |
| S22, 57 to 64 GHz | fast_hot | -8.95 dB | -10.84 dB |
| S21 at 60 GHz | slow_hot (worst) | 16.24 dB | 15.92 dB |
| S21 at 60 GHz, 20 mismatch samples | slow_hot (worst) | 15.37 dB | 15.08 dB |
| S11, 57 to 64 GHz | fast_hot (worst) | -13.45 dB | -13.51 dB |
| Rollett K, 1 to 120 GHz | fast_cold (worst) | 4.87 | 5.23 |
| abs(delta), 1 to 120 GHz | fast_cold (worst) | 0.899 | 0.899 |
| S21 peak less S21 at 60 GHz | slow_hot, then slow_cold (worst) | 4.27 dB | 4.58 dB |
| OP1dB at 60 GHz (compression) | slow_hot | 5.47 dBm | 5.38 dBm |
| OP1dB at 60 GHz (compression) | tt | 8.02 dBm | 8.02 dBm |
| Transient gain, -30 dBm input (amplify) | slow_hot | 17.23 dB | 16.71 dB |
| Model OP1dB error (model) | tt | 0.81 dB | 0.92 dB |

## Emitter returns

Each stage's emitter current leaves its devices on a TopMetal1 strap, 7.7 um from the emitter
bar down to the middle of the stage's pad, and goes down to the ground plane through the column
under the pad. The column is empty in the core, because E1, E2 and E3 are nets of their own
there. At integration a full via stack is placed in it, from the pad down to the plane
(Metal1 to Metal5 with Via1 to Via4, then TopVia1), and the table gives the vias that the
kit's minimum pitch fits in each footprint. `tests/gds_returns.py` reads the drawn GDS and
fails unless every column is free of any other shape from TopMetal1 down to Metal2 and the
plane covers it on the GND net. It also fails unless the EREF pad lies wholly over Metal1 of
the GND net with no Via1 of another net under it, so that the Via1 stitch which ret_r0 models
can be placed at integration.

The extraction carries no inductance or resistance, so each return keeps a lumped model in
`spice/orapa60_top.spice`, with the figures that `make layout` prints. The inductance is the
partial self-inductance of the strap and of the column, each taken as a straight bar with
uniform current: the mean of the exact mutual inductance of two parallel filaments (Grover,
Inductance Calculations) over the bar's cross-section, which agrees with Rosa's formula within
0.1 % for a long bar. The strap is 2 um thick (TopMetal1) and as wide as the emitter bar. The
straps of a pair are in parallel with their mutual inductance. The column is 4.93 um high,
from the top of Metal1 to the bottom of TopMetal1 in the kit's typical stack
(sg13g2_typ.itf), and its cross-section is the pad. The resistance adds the strap's own vias
(Via2 to Via4 and TopVia1 under each device), the strap and the stitch, at the kit's typical
figures (9 ohm per Via1 to Via4, 2.2 ohm per TopVia1, 0.018 ohm/sq for TopMetal1).

| Return | Column (um) | Stitch (each of Via1 to Via4, and TopVia1) | Strap | Column | Model L | Model R | Drop at 1 mA per emitter |
|---|---|---|---|---|---|---|---|
| E1, 6 emitters | 18.10 x 3.00 | 228, 63 | 1.66 pH | 0.57 pH, 0.193 ohm | 2.24 pH | 0.527 ohm | 3.2 mV |
| E2, 18 emitters | 46.96 x 3.00 | 588, 165 | 0.81 pH for the pair | 0.31 pH, 0.075 ohm | 1.12 pH | 0.184 ohm | 3.3 mV |
| E3, 18 emitters | 59.65 x 3.00 | 744, 210 | 0.75 pH for the pair | 0.26 pH, 0.059 ohm | 1.01 pH | 0.168 ohm | 3.0 mV |
| EREF, 1 emitter | 2.6 x 2.6, on Metal2 | Via1 25 | 0.6 x 4.3 um of Metal2 | | | 0.991 ohm | 1.0 mV |
| Csh | 5.80 x 3.00, 3.59 um high | 72 | | 0.59 pH | | | |

The E2 pad reaches from the VCC2 strip to 1.64 um short of the E3 pad, and the E1 pad is
widened to the right of Q1 until the input stage drops, per emitter, what the other two drop
on average. The reference's emitter is a split pin too (EREF), with its strap and stitch
modelled as 0.991 ohm (ret_r0). It drops only a third of what the stages drop per emitter,
because Rref and this resistance were fitted together on the idle testbench for the least
worst stage error over the five corners (`spice/pa_bias.spice`). Csh needs no split pin: its
bottom plate grows 3 um down and stands on the plane through a full Metal1 to Metal5 stack, so
its return is under 1 pH and is left in the extraction as a short to GND.

The sparam testbench runs every return at half and twice its model. `make crossings` also
scales all three together at fast_cold until K falls to 1, and `doc/crossings.md` records the
scale.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15: Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1,
10 mA per TopVia2, and rppd 1.2 mA per um of width. The currents are the largest averages at any
corner up to the compression testbench's top level, which lies about 5 dB past the input 1 dB
level at the fast corners. They come from that testbench on the extracted core in the whole
signoff run of revision aed4417, before the bias switch and the line repairs. The output stage
drew at most 31.0 mA through Lc3, and the supply gave at most 81.4 mW, both at fast_cold at
the top drive level. The whole run of revision c87514c gives less (29.2 mA and 79.7 mW at
fast_cold), so the table keeps the larger figures. That is 15.5 mA for each output
device, because its base adds less than 0.1 mA.

The testbench measures no other feed, so we take the input and driver feeds together as the
supply current less the output feed and the 1 mA reference current. This comes to at most
33.5 mA (fast_hot, top drive level). We assume, as the output stage shows, that no stage draws
less than its idle current under drive. With the idle currents of the same run at the same
corner (input 6.24 mA, driver 18.83 mA at fast_hot, the highest of the five corners), that
leaves at most 14.7 mA for the input stage and 27.3 mA for the driver, 13.6 mA per device.
The driver's current keeps rising with drive, so at full drive the driver feed exceeds the
30 mA of Riso2's and VCC2's three TopVia2 at the fast corners (a separate run of the whole
amplifier with the extracted core, outside the testbenches, in Design failures under
"Full-drive statements that held only to the compression sweep's top level").

| Net | Current | Metal, width | Vias | Limit | Margin |
|---|---|---|---|---|---|
| Output collector, each device | 15.5 mA | TopMetal1 bar 2.36 um high, TopMetal2 pad 6 um | Via1 to Via4 70 each, TopVia1 19, TopVia2 3 | 26.6 mA (TopVia1) | 72 % |
| Output emitter, each device | 15.5 mA | TopMetal1 strap 16.65 um | PCell Via1 72, Via2 105, Via3 and Via4 210, TopVia1 57 | 28.8 mA (Via1) | 86 % |
| Driver collector, each device | 13.6 mA | TopMetal1 bar 2.36 um high, TopMetal2 bar 2.36 um high across the pair | Via1 to Via4 70 each, TopVia1 19, TopVia2 2 | 20 mA (TopVia2) | 47 % |
| Driver emitter, each device | 13.6 mA | TopMetal1 strap 16.65 um | PCell Via1 72, Via2 105, Via3 and Via4 210, TopVia1 57 | 28.8 mA (Via1) | 112 % |
| Input collector | 14.7 mA | TopMetal1 bar 11.1 um | Via1 to Via4 46 each, TopVia1 12, TopVia2 2 | 16.8 mA (TopVia1) | 14 % |
| Input emitter | 14.7 mA | TopMetal1 strap 11.1 um | PCell Via1 48, Via2 69, Via3 and Via4 138, TopVia1 36 | 19.2 mA (Via1) | 31 % |
| Return stitches, placed at integration | 31.0 (E3), 27.3 (E2), 14.7 mA (E1) | the pads, 3 um high | Via1 744, 588 and 228, TopVia1 210, 165 and 63 | 88 mA (E1, TopVia1) | 500 % or more |
| VCC lead, strip and rail | 33.5 mA | TopMetal2 8.0 um, TopMetal1 rail 3.6 um | TopVia2 4 | 40 mA (TopVia2) | 19 % |
| Riso1 and VCC1 | 14.7 mA | rppd 30 um, lead 2.2 um on TopMetal2 | TopVia2 3 | 30 mA (TopVia2) | 104 % |
| Riso2 and VCC2 | 27.3 mA | rppd 60 um, lead 3.0 um on TopMetal2 | TopVia2 3 | 30 mA (TopVia2) | 10 % |
| Reference emitter (EREF) | 1 mA | Metal2 0.6 um | PCell Via1 8, stitch Via1 25 | 1.2 mA (Metal2) | 20 % |
| Reference collector (IREF) | 1 mA | Metal3 1.0 um | Via1 4, Via2 4 | 1.6 mA (vias) | 60 % |
| Bias switch, IREF side | 0.3 mA, 0.075 mA a stripe | Metal1 source stripes 0.16 um, Metal1 bar 1.0 um, Metal3 2.0 um up to the pin | Via1 18, Via2 22 | 0.16 mA (a Metal1 stripe) | 113 % |
| Bias switch, FEED side | 0.3 mA, 0.075 mA a stripe | Metal1 drain stripes 0.16 um, Metal1 bar 1.0 um, Metal2 to Metal4 riser 1.0 um, feed bus Metal2 1.0 um | Via1 to Via3 14 each at the riser, Via2 and Via3 4 each at the bus | 0.16 mA (a Metal1 stripe) | 113 % |

The driver's collector pads are 5 um wide and hold two TopVia2 each, one fewer than the output
pads, so TopVia2 sets the driver's collector limit. The row of TopVia2 that drops the VCC
strip onto the rail carries the input and driver feeds together, which is why the strip is
8 um wide and holds four. The output stage's current leaves the core at the VCC pin for Lc3, so
it never flows in the rail. The bias switch and the feed bus carry only the stages' base
current, at most about 0.3 mA by the bias block's own estimate (`spice/pa_switch.spice`), and
each of the switch's eight fingers an eighth of it, which an inner stripe
takes from two fingers. The replica and Rref carry the reference's base current,
a few uA. The damping branch Csn1 and Rsn1, the decoupling ties, Cref and the switch's EN,
ENB, VCC and GND wiring carry no DC of note. The npn13G2 allows 3.5 mA per
emitter (same document, section 3.1), against at most 1.7 mA average up to the compression
testbench's top level.

## Verification

`signoff run signoff/orapa60_core.toml` (its whole run on revision 58aedcc) passes drc (the
kit's KLayout deck, about 30 s with the plane's vias), lvs and pex, its one row (undriven output power
on the extracted core, every corner), and its planted fault:
`tests/faults/layout_output_bases_joined.patch` joins B3A and B3B with a Metal1 strip, and LVS
fails on it. Density and antenna rules are not run on this cell. `make test` draws the layout
and runs `tests/gds_returns.py` on it, which finds the three columns and the EREF pad clear
and on the plane. It fails on hand-made GDS cases with a wire, a via or a MIM in a column, no
plane, a plane in pieces or a plane not on GND, and with the EREF pad partly off the plane or
over a plane piece that is not joined to GND.

`make test` also runs `tests/gds_lines.py` on the drawn core with the path table that `make
layout` writes beside it. For every line and lead it checks that each end lies on the pin it
names, that no TopMetal2 of another net lies within the line's width plus the 2 um space of its
path, that no two lines come that close unless they share a node or their crossing is modelled,
and that every instance of the line in `spice/orapa60_top.spice` takes the path's length within
0.05 um and its width within 0.005 um. Where a line is drawn in pieces, it checks that the
pieces meet end to end at their shared node, and it prints the overlap of each modelled
crossing, which the estimate of its capacitance must cover. For every pin that a line or a coil
takes (B1A and B1 for Lb) it checks that no shape of another net, and no MIM, lies over the pin
from its layer up. It finds every line and pin of the core clear, and fails on hand-made cases
with a foreign pad on or beside a line, a pin under a foreign TopMetal1 or under a MIM, two
lines crossing unmodelled, a model length, a model width or a path end that is wrong, two
pieces of a line 1 um apart, a modelled line with no path, a missing label, a missing GDS or a
missing path table.

The kit's deck does not report a broken space beside a wide line: signoff's DRC passed the core
of revision 70345e6, whose 0.21 and 0.31 um Metal5 gaps break M5.e and M5.f, and the kit's
own `run_drc.py` (metaln table) passes that core and the two hand-made cases below. So `make
test` also runs `tests/gds_wide_space.py` on the drawn core. It applies M1.e, M1.f, Mn.e and
Mn.f to Metal1 to Metal5: 0.22 or 0.24 um beside a line wider than 0.3 or 0.39 um over more
than 1 um, and 0.6 um beside a line wider than 10 um over more than 10 um. It finds the core
clear. It fails on hand-made cases with a 0.21 um gap above a wide bus and a 0.31 um gap
between two 12 um plates, and passes them at 0.24 and 0.6 um, a run under 1 um and two narrow
lines.

In `signoff run signoff/orapa60.toml` every testbench simulates that extraction: each run
folder's `cells.spice` is headed "orapa60_core, extracted by Magic" and holds 225 wiring
capacitors (582 fF in all in the core run of revision 58aedcc, `orapa60_core.wiring_fF`), with
the flat device names (`Xout_XQ3a`) that the testbenches probe. The two driver devices lose
their names there (X40 and X41 since the switch was drawn as eight fingers), because the extraction can't
tell them apart, and the compression testbench reads their thermal nodes by those names. The
same file holds the bias switch block's 14 sg13_lv devices, eight of them the switch.

## Open points

- The VCC rail and the supply side of Riso1 and Riso2 lie over and beside the Metal5 ground
  bus and the plane, and the extraction puts 100 fF of wiring capacitance between VCC and GND (core run of revision
  58aedcc),
  which only helps the decoupling.
- The leads of Lb from B1A and B1 are part of the coil and not modelled apart from it. B1A
  sits at the top edge and B1 5.3 um below it in the same 2.4 um gap, so B1's lead must leave
  the gap sideways over Q1's strap or over Cin.
- The lines above the top edge (C2-C23T and the C3A-C3B run) share that space with the coils,
  which the line check does not see. The C2-C23T run takes the band from 4 to 14 um above the
  edge, from the driver's axis to C23T, and Lc2 attaches where the 20 um leg up leaves the
  core, so the coils of Lc2, Lc3 and Ls must be placed beside or above them. The VCC lead
  takes the supply from the top edge, where Lc3 attaches.
