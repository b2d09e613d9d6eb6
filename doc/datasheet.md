# orapa60 datasheet

orapa60 is a 60 GHz power amplifier IP for the transmitter of a presence and vital-sign radar
chip on IHP SG13G2. It takes a 50 ohm input, delivers at least 3 dBm at 1 dB compression into a
50 ohm antenna port at every corner, and runs from one 1.2 V rail. EN switches it between on
and standby, so a radar transmitter can turn it on for each chirp burst. Three common-emitter
npn13G2 stages share one diode-connected reference. The output stage is sized from its load
line and driven from a low impedance, so its optimum load sits near 50 ohm and the output match
is one feed coil, one series coil, one shunt capacitor and a DC block.

The IP is delivered as the drawn core `orapa60_core` (transistors, rppd resistors and cap_cmim
capacitors, 205.75 x 71.84 um, with its own ground plane) and the netlist of the parts around
it that the user supplies (`spice/orapa60_top.spice`): six coils, the lines between split core
pins and the supply leads to the decoupling, and the via stitches of the three emitter returns
and of the reference's return. Every figure in this datasheet is from the extracted layout, the core's
C-only extraction with those parts, unless it says otherwise.

## Block diagram

```
              VCC1 (11 ohm from VCC,   VCC2 (5.5 ohm from VCC)       VCC
               damped by Csn1-Rsn1)
               |                        |                             |
              Lc1                      Lc2                           Lc3
               |                        |                             |
RFIN -Cin-Lb-Rst-Q1(c)--C12-~-Rs2-Q2(c)-~-C23-~-+-Q3a(c)-~-+--Ls--+--Cblk-- RFOUT
              |  (e)         |  Q2a,Q2b         +-Q3b(c)-~-+      |
             Rb1  Le        Rb2   E2 ret.       Rb3a/b  E3 ret.   Csh
              |   |          |                   |                 |
            FEED  E1 ret.  FEED                FEED               GND

IREF (1 mA) --> Qref (1 emitter, diode-connected through the replica Mrep and Rref)
IREF --Msw (lv PMOS, on while EN is high)-- FEED --Mcl (lv NMOS, on while EN is low)-- GND
EN (weak pull-down to GND) --> inverter --> gates of Msw and Mcl
~ : a line between two core pins, outside the core. The feed coils also reach VCC1, VCC2
    and the core's VCC pin, on their decoupling capacitors, over such lines.
```

| Stage | Devices | Idle current (tt) | Role |
|---|---|---|---|
| Input | one npn13G2, Nx = 6 | 6.1 mA | 50 ohm input match with Lb, Le and Cin, stabilised by Rst |
| Driver | two npn13G2, Nx = 9 | 18.3 mA | drives the output stage's few-ohm input through C23 |
| Output | two npn13G2, Nx = 9 | 18.7 mA | load-line stage into 50 ohm through Ls, Csh and Cblk |
| Reference | one npn13G2, Nx = 1 | 1 mA (IREF) | sets 1 mA per emitter in every stage |

The idle currents are from the idle testbench at tt in the whole sign-off run named under
Electrical characteristics.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 60 GHz input, 50 ohm, DC blocked on chip |
| RFOUT | out | 60 GHz output into the 50 ohm antenna port, DC blocked on chip |
| VCC | supply | 1.2 V nominal |
| IREF | in | bias reference current, 1 mA, sunk by the reference device in every state; the pin sits at 0.83 to 0.94 V |
| EN | in | enable, 1.2 V CMOS, high for on; an on-chip pull-down makes an open pin standby |
| GND | supply | ground and substrate |

The core has 25 pins, because the coils, lines and returns attach to it. `spice/orapa60_top.spice`
shows where each one goes, and `doc/layout.md` where each pin lies in the core.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VCC | 1.14 | 1.2 | 1.26 | V |
| Ambient temperature | -20 | 27 | 85 | C |
| Reference current IREF | | 1.0 | | mA |
| Frequency | 57 | 60 | 64 | GHz |
| Source and load impedance | | 50 | | ohm |

The corners combine process, supply and temperature as follows: tt (typical, 1.2 V, 27 C),
slow_cold and slow_hot (ss devices, worst-case passives, 1.14 V, -20 and 85 C), fast_cold and
fast_hot (ff devices, best-case passives, 1.26 V, -20 and 85 C). The testbenches feed VCC
through 50 pH and 0.5 ohm, which stand for the package and board. A supply path with more
inductance has not been simulated.

## Electrical characteristics

The compression testbench drives the amplifier at eight available input levels: -40 dBm,
then -2, -1, 0, +1, +2, +5 and +8 dB from the input 1 dB point that a 6.5 dBm OP1dB predicts
(6.5 dBm less the small-signal gain at -40 dBm, plus 1 dB). "Over the sweep" and "top level
of the sweep" or "top drive level" refer to these levels. At fast_cold, for example, the
26.6 dB power gain places the top level near -11 dBm, about 5 dB past the -15.9 dBm input 1 dB
level in Power states (both from the whole sign-off run named below, extracted core), so at
the fast corners the sweep stops short of full drive (8 dB past that level). What this
datasheet says of full drive beyond the sweep (more current, supply power and driver heating)
comes from a separate run of the whole amplifier with the extracted core, outside the
testbenches, described in Design failures under "Full-drive statements that held only to the
compression sweep's top level".

<!-- characteristics: written by `make datasheet` from the sign-off run; edit orapa60/characteristics.py -->
From the `make signoff` run of revision c87514c (verdict PASS), on the extracted core. Min and max are over the five corners, or over the mismatch samples where the condition says so, and typ is tt.

| Parameter | Condition | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Power gain | 60 GHz, -30 dBm available, transient | 16.7 | 21.9 | 26.6 | dB | at least 14 |
| S21 | 60 GHz, returns and lines at half and twice | 15.9 | 20.9 | 25.4 | dB | at least 14 |
| S21 over mismatch | 20 samples each at tt and slow_hot | 14.9 |  | 21.5 | dB | at least 14 |
| S21 | 57 GHz, nominal returns and lines | 17.9 | 22.9 | 27.5 | dB | no limit |
| S21 | 64 GHz, nominal returns and lines | 15.2 | 20.5 | 25.3 | dB | no limit |
| S21 peak frequency | 1 to 120 GHz, nominal returns and lines | 37.0 | 39.5 | 42.0 | GHz | no limit |
| S11 | 57 to 64 GHz, worst | -17.4 | -15.3 | -13.5 | dB | at most -7 |
| S22 | 57 to 64 GHz, worst | -13.9 | -10.8 | -8.8 | dB | at most -7 |
| Rollett K | 1 to 120 GHz, least | 5.25 | 8.45 | 12.9 |  | above 1 |
| abs(delta) | 1 to 120 GHz, largest | 0.887 | 0.895 | 0.899 |  | below 1 |
| OP1dB | 60 GHz, eight-level sweep | 5.36 | 8.01 | 9.63 | dBm | at least 3 |
| Psat | largest output of the sweep | 9.43 | 11.0 | 11.9 | dBm | at least 8 at tt (stretch) |
| Peak PAE | same sweep | 13.4 | 17.2 | 19.2 | % | at least 8 at the slow corners |
| PAE at 6 dB back-off | same sweep | 1.72 | 2.85 | 3.82 | % | at least 3 (stretch) |
| DC power | undriven | 47.5 | 53.0 | 57.1 | mW | at most 70 at tt |
| Input stage current | undriven, share of 6 x IREF | 95.9 | 101.5 | 103.6 | % | 95 to 105 (aim, stretch) |
| Driver stage current | undriven, share of 18 x IREF | 96.2 | 101.8 | 104.2 | % | 95 to 105 (aim, stretch) |
| Output stage current | undriven, share of 18 x IREF | 97.6 | 104.1 | 107.6 | % | 95 to 105 (aim, stretch) |
| Output power, undriven | after a supply step | -99.7 | -96.6 | -94.1 | dBm | at most -40 |
| Collector peak | output devices, over the sweep | 1.93 | 2.22 | 2.46 | V | at most 3.8 (BVcbo, least) |
| Collector-base peak | output devices, over the sweep | 1.37 | 1.6 | 1.85 | V | no limit |
| Collector-emitter peak | output devices, over the sweep | 1.92 | 2.21 | 2.45 | V | no limit |
| Junction rise | output devices, over the sweep | 15.3 | 17.2 | 18.8 | K | at most 20 |
| Junction rise | driver devices, over the sweep | 14.2 | 16.0 | 17.5 | K | no limit |
| Output base current | least over the sweep | 6.05 | 16.0 | 36.7 | uA | at least 0 |
| Output base current | top level of the sweep | 14.4 | 35.6 | 61.0 | uA | no limit |
| Model OP1dB less the transistors' | block testbenches at each corner | 0.733 | 0.925 | 1.14 | dB | within 1 at tt |
| Standby current | VCC, EN low, IREF source running | 0.000157 | 0.0011 | 0.0102 | uA | at most 10 (goal 1) |
| Power-down current | VCC and the source's output device, EN low, source stopped | 0.0169 | 0.0245 | 0.505 | uA | at most 10 (goal 1) |
| Wake-up time | EN rise to 0.5 dB and 5 degrees of settled, -30 dBm and input 1 dB level | 4.02 | 4.34 | 4.82 | ns | at most 10 (goal 2) |
| Turn-off time | EN fall to 30 dB down, same levels | 0.358 | 0.5 | 0.721 | ns | at most 10 (goal 1) |
| S21 in standby | 57 to 64 GHz, largest | -27.0 | -26.4 | -26.4 | dB | at most -20 (goal -30) |
| Output power, undriven | from 6 ns after an EN rise | -100.0 | -95.3 | -88.4 | dBm | at most -40 |
| Collector peak | output devices through the EN edges, up to full drive | 1.89 | 2.29 | 2.69 | V | at most 3.8 (BVcbo, least) |
| Stage current per emitter | one-period mean through the EN edges, up to full drive | 1.26 | 1.61 | 1.91 | mA | at most 3.5 |
| Output base current | after an EN rise, from 90 % of the settled stage current | 4.63 | 12.5 | 29.5 | uA | at least 0 |
| Output base current | while the output stage ramps up after an EN rise | -16.8 | -7.39 | -1.43 | uA | no limit |
| Wake-up from power-down | IREF source started with EN, -30 dBm, tt only | 303.5 | 324.3 | 344.4 | ns | no limit |
<!-- end of characteristics -->

Every figure of the table is judged by the sign-off command against the specification's limit,
except Psat and PAE at back-off, which are stretch figures, the stage currents, whose 5 % aim
is a stretch row, the model's error away from tt, and the rows marked no limit, which are
reported only. PAE at 6 dB back-off misses its stretch goal of 3 % at the slow and typical
corners.

## Bias and supply

IREF must be a current source of 1 mA into the IREF pin, which sits at 0.89 V at tt and between
0.83 V (fast_hot) and 0.94 V (slow_cold) over the corners (idle testbench, `viref_v`). The pin is
the reference's collector, decoupled on chip by 0.1 pF (Cref). While EN is high, a series
switch (84 um of lv PMOS) joins it to the stages' feed bus, which 1 pF (Cbus) decouples. Each
stage copies the reference at 1 mA per emitter through base feeds whose resistance times the
emitter count is 4.5 kohm, and a replica of the switch at 1/42 of its width sits in series
with Rref, so the reference copies the switch's drop as it copies the feeds' drop. The switch has about
58 ohm on at slow_cold (a DC run of the switch alone on the schematic models, made while
sizing it and kept in no testbench). The stage currents follow IREF in proportion. On the extracted core the stages run at 95.9 to 97.6 % of their copy ratio at
slow_hot, 100.2 to 102.3 % at slow_cold, 101.5 to 104.1 % at tt and up to 107.6 % (output stage,
fast_cold) at the fast corners (idle testbench, `ic_*_ratio_pct`). The stages run hotter than
the reference, most at 1.26 V, which the reference can't follow.

The IREF source must stay a current source with the pin at up to 0.94 V, which leaves about
0.2 V across it on a 1.14 V rail. A simple mirror of the kit's lv PMOS on VCC (10:1, output
device 6400/2 um, `benches/pmos_source.spice`) gives 0.966 mA at the pin's 0.94 V at
slow_cold, so the stages draw 3.5 % less than with an ideal source (iref_source testbench,
`ic_source_error_pct`, in the sign-off run). A DC sweep of that mirror alone on the
schematic models, made while sizing it and kept in no testbench, held 1 mA within 1 % only
up to 0.76 V at slow_cold. A source for
orapa60 therefore needs more output resistance at 0.2 V of headroom than one lv PMOS gives
(a longer device or a regulated mirror), or a trim that allows for the pin's voltage.

VCC feeds the output stage directly through Lc3, and the input and driver stages through
on-chip rppd isolation resistors (about 11 and 5.5 ohm) to their own feed pins VCC1 and VCC2.
Cd1 (1.5 pF, with a damping branch of 1.2 pF and 5.8 ohm) decouples VCC1 to GND, and Cd2 and
Cd3 (3 pF each) decouple VCC2 and VCC to their stage's emitter pad. The undriven DC power is
listed in the table. Under drive the supply current rises with the output stage's, up to
the `pdc_max_mw` printed by the compression testbench at each corner (at most 80 mW at
fast_cold at the sweep's top level, and more at full drive).

## Power states

orapa60 has three states. EN sets the first two, and the user's IREF source the third.

| State | EN | IREF source | Stages | Current |
|---|---|---|---|---|
| On | high | running, 1 mA | biased at 1 mA per emitter | 53.0 mW undriven at tt |
| Standby | low or open | running, its 1 mA into the reference | off, their feeds clamped to GND | VCC at most 0.010 uA |
| Power-down | low or open | stopped by the user | off | VCC and the source's output device at most 0.51 uA |

EN drives one inverter on VCC. When EN is low, the inverter opens the series switch (84 um of
lv PMOS) between the reference's bus and the stages' feeds, and turns on a clamp (8 um of lv
NMOS) that pulls the feeds and Cbus to ground. The reference keeps its IREF current in
standby, so the IREF pin stays at its on-state voltage and the source is neither stopped nor
disturbed by orapa60. EN is a 1.2 V CMOS input, and the testbenches drive it from 0 to VCC
through 50 ohm with 100 ps edges. A long-channel NMOS (W/L 0.15/5 um) pulls it down, so an open
pin is standby, and it draws about 4 to 5 uA from the EN driver when EN is high (a DC run of
the pull-down alone on the schematic models over the corners, made while sizing it and kept
in no testbench).

The IREF source must be compliant up to VCC (for example a PMOS mirror on VCC, as in
`benches/pmos_source.spice`), and VCC must come up before it: a source on a rail that rises
first would drive the pin above VCC through the switch's junctions. In standby the system
still pays the source's 1 mA into the reference (1.2 mW at 1.2 V) and the source's own
reference branch (0.1 mA in the testbench's mirror). Neither is counted in the standby
current. Power-down is standby with the source stopped. Its current counts VCC and the
source's output device, whose leakage is most of it at fast_hot, but not the source's
reference branch.

![Timing](datasheet/wakeup.png)

The timing diagram is the wake-up testbench's run at tt at the input 1 dB level: EN rises at
0.3 ns and falls 16 ns later, and the output and VCC's current follow. The wake-up time runs
from the EN edge until the gain stays within 0.5 dB and the phase within 5 degrees of their
settled values, taken over the 20 periods before EN falls. The turn-off time runs from the
falling edge until the output stays 30 dB down. IREF comes from the testbench's PMOS mirror.

| Corner | Input 1 dB level | Wake-up, -30 dBm | Wake-up, input 1 dB level | Turn-off, -30 dBm | Turn-off, input 1 dB level | Output stage at 90 % of its current |
|---|---|---|---|---|---|---|
| tt | -12.9 dBm | 4.22 ns | 4.34 ns | 0.48 ns | 0.50 ns | 4.7 ns |
| slow_cold | -11.7 dBm | 4.65 ns | 4.82 ns | 0.65 ns | 0.68 ns | 5.0 ns |
| slow_hot | -10.3 dBm | 4.58 ns | 4.63 ns | 0.70 ns | 0.72 ns | 4.6 ns |
| fast_cold | -15.9 dBm | 4.02 ns | 4.22 ns | 0.34 ns | 0.36 ns | 5.6 ns |
| fast_hot | -13.7 dBm | 3.97 ns | 4.02 ns | 0.36 ns | 0.38 ns | 4.7 ns |

The figures are from the wakeup testbench in the whole sign-off run named under Electrical
characteristics, on the extracted core; the last column is the later of the two timed levels.

The output stage carries almost no current for the first 1.5 ns after the edge, while Cbus
and the stages' base charge fill from the reference's side, and it reaches 90 % of its settled
current 3.0 to 5.6 ns after the edge, so the wake-up misses its 2 ns goal at every corner. The
stages also wake cold while the reference stays warm. The kit's thermal
network has one pole of about 5 ns, and the wake-up figures cover that pole only. A real
die's slower thermal tail (the substrate and the package) is not modelled and not covered.

Through the EN edges at full drive (8 dB past the input 1 dB level), the output collector
peaks at 2.69 V, and each stage carries at most 1.91 mA per emitter as a
one-period mean (the kit allows 3.5 mA). The output base current stays at 4.6 uA or more from the time
the output stage reaches 90 % of its settled current until EN falls. While the stage ramps
up, the mean base current dips to -17 uA for a few hundred ps, with the collector under
2.2 V. The kit's base current in a transient carries most of the charging current of the
junctions, so we take the dip as the charge that the base gives back as the swing builds, and
report it rather than bind it.

In standby, S21 from 57 to 64 GHz is at most -26.4 dB, because the off driver and
output stages still couple through their Cbc at few-ohm nodes; the -30 dB goal would need
shunt switches at B1 and C1. Undriven, the output stays under -88 dBm once an EN rise
has settled.

After power-down, with the IREF source started at the EN edge, the output stage's current
stays within 5 % of its final value from 304 to 344 ns after the edge (wakeup_powerdown
testbench, every corner). The source's own start-up sets this, because its 90 pF of gate
charges from its 0.1 mA reference. At tt the gain is within 0.5 dB and the phase within 5
degrees from 260 ns (`doc/records/wakeup_powerdown_tt.txt`, made by `make powerdown`).

## Parts the user supplies

The coils are lumped models of Q = 15 at 60 GHz, with a quarter of their loss as series
resistance (`spice/coil.spice`). Each must be drawn by the user to this inductance and Q, with
its ends on the named pins.

| Part | L | Between | Role |
|---|---|---|---|
| Lb | 112.6 pH | B1A and B1 | input match, with Cin |
| Le | 16.9 pH | E1 and the E1 return | input stage degeneration |
| Lc1 | 55.7 pH | the VCC1 lead's top and C1 (over a 1.6 um lead) | input stage collector feed |
| Lc2 | 146.2 pH | the VCC2 lead's top and C2 (over a 1.6 um lead) | driver feed, with C23 the interstage match |
| Lc3 | 95.5 pH | VCC at the top edge and C3, where the two output collector lines meet | output feed |
| Ls | 68 pH | C3 and OUTM (over a 2.9 um lead) | output match, with Csh |

Each feed coil reaches its decoupling capacitor over a supply lead (VCC1 21.5 um, VCC2 64.9 um,
VCC 20.5 um), and the coil's value is its tuned total less that lead, so coil and lead
together keep 71.1, 188.6 and 105.0 pH. The lines between split pins and the leads are
TopMetal2 lines drawn by the user along the paths that the layout script writes beside the GDS
(`build/gds/orapa60_core.lines.json`), mostly 2 um wide. Each is modelled with L and C per um
from its width and its 9.73 um height over the Metal1 plane, with Q = 30
(`spice/line.spice`): 0.73 pH and 0.062 fF per um at 2 um. The C2 line runs up from C2 20 um
wide, along 9 um above the core's top edge 10 um wide, and down onto C23T 5 um wide, and that
last piece crosses the C3A line, which is modelled as 6 fF.

| Line | Pins | Width | Length |
|---|---|---|---|
| Driver base | C12B to B2 | 6 um | 31.8 um |
| Driver output | C2 to C23T, in three pieces | 20, 10 and 5 um | 10.6, 52.2 and 10.3 um |
| Output bases | C23B to B3A and to B3B | 2 um | 4.0 um each |
| Output collectors | C3A and C3B to C3 | 2 um | 24.1 um each |

`doc/layout.md` lists every line and lead with its path, inductance and capacitance.

Each emitter pin (E1, E2, E3) is a TopMetal1 pad over a column that the core keeps clear down
to its own Metal1 ground plane, and the user stitches each column with a full via stack at
integration. The reference's emitter pin EREF is a Metal2 pad on the same plane, stitched with
Via1. The stitches, and the returns they give with the drawn straps, are:

| Pin | Pad (um) | Stitch | Return L | Return R |
|---|---|---|---|---|
| E1 | 18.10 x 3.00 | Via1 to Via4 228 each, TopVia1 63 | 2.24 pH | 0.527 ohm |
| E2 | 46.96 x 3.00 | Via1 to Via4 588 each, TopVia1 165 | 1.12 pH | 0.184 ohm |
| E3 | 59.65 x 3.00 | Via1 to Via4 744 each, TopVia1 210 | 1.01 pH | 0.168 ohm |
| EREF | 2.6 x 2.6 | Via1 25 | | 0.991 ohm |

`doc/layout.md` gives where each pad lies and how the figures are taken. S21, S11, S22, K and
delta are held with the returns and the lines at half and twice these values. With all three
returns scaled together K stays above 1 at fast_cold up to the scale that `doc/crossings.md`
records.

## Absolute limits the design relies on

| Limit | Kit figure | Design figure | Shown by |
|---|---|---|---|
| Output collector peak | BVcbo 3.8 V least, 4.8 V typical | at most 2.46 V to ground (fast_cold), 2.69 V through the EN edges | rows collector_peak and edge_collector_peak |
| Output collector-base peak | BVcbo 3.8 V least | at most 1.85 V (fast_hot) | compression, `vcb_peak_v` |
| Output collector-emitter peak | BVceo 1.6 V typical, 1.4 V least, held only with a high-impedance base | at most 2.45 V (fast_cold), with the base fed from 500 ohm | compression, `vce_peak_v` |
| Base current under drive | must stay positive (no avalanche reversal) | at least 6.1 uA over the sweep, and at least 14.4 uA at the top drive level (fast_cold) | row output_base_current, and `ib_out_top_ua` |
| Current per emitter | 3.5 mA DC | 1 mA idle; at most 1.6 mA average up to the compression sweep's top level (29.2 mA in 18 emitters, fast_cold), and more at full drive; at most 1.9 mA as a one-period mean through the EN edges | idle, compression and wakeup testbenches |
| Junction temperature | 105 C, where the wire limits are given | output devices 18.8 K above ambient (fast_cold), driver devices 17.5 K at the idle point (fast_hot). Under sustained full drive the driver runs hotter and exceeds 105 C at 85 C ambient | row junction_rise, and `tj_rise_driver_k` |
| Wire and via current | SG13G2 Process Specification, section 2.15 | sized with margin up to the compression sweep's top level. At full drive the driver feed (Riso2 and VCC2) exceeds the 30 mA of its three TopVia2 at the fast corners | `doc/layout.md`, current density |

The collector swings above BVceo by design. That is safe because each output base is fed from
500 ohm at DC, well under the 1 kohm above which the avalanche current at a 2.2 V peak would
reverse the base current. The output base current row shows that it never reverses, and it is
least undriven, set by beta, not at the top drive level.

The junction rise is the thermal node of the devices' model at the operating point, because
the 1.5 ns transients are too short for it to follow the drive. Under drive the output
stage's dissipation (its DC power less the RF output) is estimated from the compression
testbench's top level, with the stage's current from its feed coil and its supply taken as VCC
less the drops in the supply line and in Lc3. It comes to about 13 % under the idle one at
fast_hot (36.0 mW drawn less 15.2 mW delivered, against 23.8 mW idle) and 10 % under at
fast_cold, so the output stage is hottest at its operating point. The driver's current rises
with drive, so the driver runs hotter under drive than at idle. This estimate is not a simulation of the thermal node under drive.

Figures are from the compression testbench of the whole sign-off run, extracted core, at every
corner.

## Model

`orapa60/model.py` describes each stage by a Rapp AM/AM curve with its small-signal gain, its
saturated output and its smoothness p, and cascades the three through the two interstage cuts.
The parameters come from block testbenches (`benches/block_input.sp`, `block_driver.sp`,
`block_output.sp`) that run one stage at a time on the same extracted core and corner. Each
block is driven through a source with the impedance that it sees in the amplifier (from a
small-signal analysis of the whole amplifier, `benches/interfaces.sp`), and it is loaded by the
next block, biased and undriven. Its curve maps the source's available power to the power
delivered into the next block, so its gain is a transducer gain, and the cascade divides by
each cut's mismatch factor to return to available power. The closed-form budget
1/OP1dB = 1/OP1dB3 + 1/(OP1dB2 G3) + 1/(OP1dB1 G2 G3) is printed beside the model's own answer
from the same stage figures.

In the sign-off run of the table above, the model's OP1dB is within 0.93 dB of the
transistors' at tt (row model_op1db, limit 1 dB), and 0.73 to 1.14 dB above it at the five
corners (1.14 dB at slow_hot, reported and not bound away from tt). The modelled lines cost the
interstage some of its match, which the model's small-signal interfaces follow less well, so
the margin at tt is now 0.07 dB. The model reads high at every corner. A cascade of separate curves leaves out how the stages interact under drive (each block's source
and load impedances are its small-signal ones), and a Rapp curve has one knee, while the
driver compresses gradually from well below its 1 dB point. Its own OP1dB at tt is 8.93 dBm
(row model_own_op1db, which a planted fault with one-emitter output devices must and does fail,
at -5.2 dBm).

The model also writes the records that CI does not run, with `make records`, each a CSV file in
`doc/records/` that names the command and run that made it:
- `frequency_tt.csv`: gain, OP1dB and top-level output of the model and of the transistors at
  57, 60 and 64 GHz, with the block testbenches run at each tone;
- `fine_tt.csv` and `fine_slow_hot.csv`: the transistors' output against available input at
  0.25 dB steps beside the model's.

The records in the repository were made by `make records` on revision e05788e, whose design
files are those of the sign-off run above. At tt the model's OP1dB reads 0.79, 0.90 and 1.05 dB
above the transistors' at 57, 60 and 64 GHz, and the small-signal gains agree within 0.1 dB at
every tone, both falling by about 2.4 dB across the band. Over the fine sweeps from -30 to 0 dBm
of available input, the model's output lies between 0.04 dB under and 0.44 dB over the
transistors' at tt, and between 0.02 dB under and 0.64 dB over at slow_hot, where the
transistors' OP1dB is 5.35 dBm and the model's 6.50 dBm.

## Curves

![S-parameters](datasheet/sparameters.png)

S11, S21 and S22 at the five corners, with the returns and lines at their estimate. S21 peaks
between 37 and 42 GHz, 3.4 to 4.6 dB above its 60 GHz value, and falls by 2.2 to 2.7 dB from
57 to 64 GHz (sparam figures `s21_peak_ghz`, `s21_57_db` and `s21_64_db`, in the table
above). Saturated output varies far less: at the top of the records' sweep at tt the
transistors deliver 12.0, 11.9 and 11.8 dBm at 57, 60 and 64 GHz (`doc/records/frequency_tt.csv`).

![Compression](datasheet/compression.png)

Output power, gain and PAE against available input power, from the eight-level compression
sweep at the five corners.

![Model](datasheet/model.png)

The model's compression curve against the transistors' eight levels at tt.

![Layout](orapa60_core.png)

The drawn core (`doc/layout.md`).

Every curve is drawn by `make datasheet` from the whole sign-off run on the extracted core,
which also writes the table of electrical characteristics above. `make touchstone` writes
each corner's S-parameters to `build/touchstone/orapa60_<corner>.s2p` for system simulation.

## What is not covered

- Noise, harmonics and spurious output, and ruggedness into a mismatched antenna (VSWR) are
  not simulated.
- The coils and lines are lumped models. Their drawn versions, the package and the board are
  the user's, and the S-parameters hold only for parts that match these models.
- Self-heating is at the operating point. Thermal transients, long bursts and the coupling
  between the output devices under drive are not simulated.
- The ground plane is GND in the extraction. Its resistance and inductance to the package
  ground, and the stitches that the user places, are outside the core and are modelled only as
  the return figures above.
- ESD protection is not part of the core.
- The phased-array tile is later work.
- The wake-up figures hold for the kit's one thermal pole of about 5 ns, not for a real die's
  slower thermal tail. Only the testbench's PMOS mirror is simulated as the IREF source.
- The model is compared with the transistors at 60 GHz in CI, and at 57 and 64 GHz only in the
  records.
