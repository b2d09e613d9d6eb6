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
| Driver | two npn13G2, Nx = 9 | 18.4 mA | drives the output stage's few-ohm input through C23 |
| Output | two npn13G2, Nx = 9 | 18.9 mA | load-line stage into 50 ohm through Ls, Csh and Cblk |
| Reference | one npn13G2, Nx = 1 | 1 mA (IREF) | sets 1 mA per emitter in every stage |

The idle currents are from the idle testbench at tt in the whole sign-off run named under
Electrical characteristics.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 60 GHz input, 50 ohm, DC blocked on chip |
| RFOUT | out | 60 GHz output into the 50 ohm antenna port, DC blocked on chip |
| VCC | supply | 1.2 V nominal |
| IREF | in | bias reference current, 1 mA, sunk by the reference device in every state; the pin sits at 0.82 to 0.94 V |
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

<!-- characteristics: written by `make datasheet` from the sign-off run; edit orapa60/characteristics.py -->
From the `make signoff` run of revision aed4417 (verdict PASS), on the extracted core. Min and max are over the five corners, or over the mismatch samples where the condition says so, and typ is tt.

| Parameter | Condition | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Power gain | 60 GHz, -30 dBm available, transient | 17.1 | 22.2 | 27.0 | dB | at least 14 |
| S21 | 60 GHz, returns and lines at half and twice | 16.2 | 21.2 | 25.8 | dB | at least 14 |
| S21 over mismatch | 20 samples each at tt and slow_hot | 15.7 |  | 21.8 | dB | at least 14 |
| S21 | 57 GHz, nominal returns and lines | 18.2 | 23.3 | 27.9 | dB | no limit |
| S21 | 64 GHz, nominal returns and lines | 15.6 | 20.9 | 25.7 | dB | no limit |
| S21 peak frequency | 1 to 120 GHz, nominal returns and lines | 37.5 | 40.0 | 43.0 | GHz | no limit |
| S11 | 57 to 64 GHz, worst | -21.3 | -19.0 | -16.5 | dB | at most -7 |
| S22 | 57 to 64 GHz, worst | -13.4 | -11.0 | -9.11 | dB | at most -7 |
| Rollett K | 1 to 120 GHz, least | 6.08 | 9.49 | 13.9 |  | above 1 |
| abs(delta) | 1 to 120 GHz, largest | 0.886 | 0.894 | 0.898 |  | below 1 |
| OP1dB | 60 GHz, eight-level sweep | 5.68 | 8.19 | 9.71 | dBm | at least 3 |
| Psat | largest output of the sweep | 9.68 | 11.1 | 12.0 | dBm | at least 8 at tt (stretch) |
| Peak PAE | same sweep | 13.7 | 17.3 | 19.3 | % | at least 8 at the slow corners |
| PAE at 6 dB back-off | same sweep | 1.82 | 2.94 | 3.88 | % | at least 3 (stretch) |
| DC power | undriven | 48.3 | 53.3 | 57.2 | mW | at most 70 at tt |
| Input stage current | undriven, share of 6 x IREF | 97.4 | 102.1 | 104.1 | % | 95 to 105 (aim, stretch) |
| Driver stage current | undriven, share of 18 x IREF | 97.9 | 102.5 | 104.6 | % | 95 to 105 (aim, stretch) |
| Output stage current | undriven, share of 18 x IREF | 99.3 | 104.8 | 107.8 | % | 95 to 105 (aim, stretch) |
| Output power, undriven | after a supply step | -107.6 | -105.4 | -102.7 | dBm | at most -40 |
| Collector peak | output devices, over the sweep | 1.86 | 2.14 | 2.37 | V | at most 3.8 (BVcbo, least) |
| Collector-base peak | output devices, over the sweep | 1.31 | 1.54 | 1.78 | V | no limit |
| Collector-emitter peak | output devices, over the sweep | 1.85 | 2.14 | 2.36 | V | no limit |
| Junction rise | output devices, over the sweep | 15.6 | 17.3 | 18.8 | K | at most 20 |
| Junction rise | driver devices, over the sweep | 14.3 | 16.0 | 17.5 | K | no limit |
| Output base current | least over the sweep | 6.08 | 16.2 | 37.7 | uA | at least 0 |
| Output base current | top level of the sweep | 15.5 | 40.4 | 71.0 | uA | no limit |
| Model OP1dB less the transistors' | block testbenches at each corner | 0.611 | 0.748 | 0.885 | dB | within 1 at tt |
<!-- end of characteristics -->

Every figure of the table is judged by the sign-off command against the specification's limit,
except Psat and PAE at back-off, which are stretch figures, the stage currents, whose 5 % aim
is a stretch row, the model's error away from tt, and the rows marked no limit, which are
reported only. PAE at 6 dB back-off misses its stretch goal of 3 % at the slow and typical
corners.

## Bias and supply

IREF must be a current source of 1 mA into the IREF pin, which sits at 0.89 V at tt and between
0.82 V (fast_hot) and 0.94 V (slow_cold) over the corners (idle testbench, `viref_v`). The pin is
the reference's collector and also the bias bus of all three stages, decoupled on chip by 1 pF
(Cbus). Each stage copies the reference at 1 mA per emitter through base feeds whose
resistance times the emitter count is 4.5 kohm, so the stage currents follow IREF in
proportion. On the extracted core the stages run at 97.4 to 99.3 % of their copy ratio at
slow_hot, 100.7 to 103.0 % at slow_cold, 102.1 to 104.8 % at tt and up to 107.8 % (output stage,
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
listed in the table. Under full drive the supply current rises with the output stage's, up to
the `pdc_max_mw` printed by the compression testbench at each corner (at most 81 mW, at
fast_cold).

## Parts the user supplies

The coils are lumped models of Q = 15 at 60 GHz, with a quarter of their loss as series
resistance (`spice/coil.spice`). Each must be drawn by the user to this inductance and Q, with
its ends on the named pins.

| Part | L | Between | Role |
|---|---|---|---|
| Lb | 112.6 pH | B1A and B1 | input match, with Cin |
| Le | 16.9 pH | E1 and the E1 return | input stage degeneration |
| Lc1 | 71 pH | VCC1 and C1 (over a 1.6 um lead) | input stage collector feed |
| Lc2 | 188.6 pH | VCC2 and C2 (over a 1.6 um lead) | driver feed, with C23 the interstage match |
| Lc3 | 105 pH | VCC and C3, where the two output collector lines meet | output feed |
| Ls | 62 pH | C3 and OUTM (over a 2.9 um lead) | output match, with Csh |

The lines between split pins are 10 um TopMetal2 lines about 14 um over the Metal1 ground,
modelled at 0.5 pH and 0.1 fF per um with Q = 30 (`spice/line.spice`). Their lengths are the
pin-to-pin distances that the layout script prints. The C2 line crosses the C3A line near the
top edge, and that crossing is modelled as 6 fF.

| Line | Pins | Length |
|---|---|---|
| Driver base | C12B to B2 | 27.4 um |
| Driver output | C2 to C23T | 52.2 um |
| Output bases | C23B to B3A and to B3B | 21.5 um each |
| Output collectors | C3A and C3B to C3 | 23.1 um each |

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
| Output collector peak | BVcbo 3.8 V least, 4.8 V typical | at most 2.37 V to ground (fast_cold) | row collector_peak |
| Output collector-base peak | BVcbo 3.8 V least | at most 1.78 V (fast_hot) | compression, `vcb_peak_v` |
| Output collector-emitter peak | BVceo 1.6 V typical, 1.4 V least, held only with a high-impedance base | at most 2.36 V (fast_cold), with the base fed from 500 ohm | compression, `vce_peak_v` |
| Base current under drive | must stay positive (no avalanche reversal) | at least 6.1 uA over the sweep, and at least 15.6 uA at the top drive level (fast_cold) | row output_base_current, and `ib_out_top_ua` |
| Current per emitter | 3.5 mA DC | 1 mA idle, at most 1.7 mA average under full drive (31.0 mA in 18 emitters, fast_cold) | idle and compression testbenches |
| Junction temperature | 105 C, where the wire limits are given | output devices 18.8 K above ambient (fast_cold), driver devices 17.5 K (fast_hot), so at most 104 C at 85 C ambient | row junction_rise, and `tj_rise_driver_k` |
| Wire and via current | SG13G2 Process Specification, section 2.15 | each high-current net sized with margin | `doc/layout.md`, current density |

The collector swings above BVceo by design. That is safe because each output base is fed from
500 ohm at DC, well under the 1 kohm above which the avalanche current at a 2.2 V peak would
reverse the base current. The output base current row shows that it never reverses, and it is
least undriven, set by beta, not at the top drive level.

The junction rise is the thermal node of the devices' model at the operating point, because
the 1.5 ns transients are too short for it to follow the drive. Under full drive the output
stage's dissipation (its DC power less the RF output) is estimated from the compression
testbench's top level, with the stage's current from its feed coil and its supply taken as VCC
less the drops in the supply line and in Lc3. It comes to about 13 % under the idle one at
fast_hot (36.0 mW drawn less 15.2 mW delivered, against 23.8 mW idle) and 10 % under at
fast_cold, so the operating point is the hotter case. This estimate is not a simulation of the thermal node under drive.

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

In the sign-off run of the table above, the model's OP1dB is within 0.75 dB of the
transistors' at tt (row model_op1db, limit 1 dB), and within 0.61 to 0.89 dB at the five
corners. The model reads high at every corner. A cascade of separate curves leaves out how the stages interact under drive (each block's source
and load impedances are its small-signal ones), and a Rapp curve has one knee, while the
driver compresses gradually from well below its 1 dB point. Its own OP1dB at tt is 8.93 dBm
(row model_own_op1db, which a planted fault with one-emitter output devices must and does fail).

The model also writes the records that CI does not run, with `make records`, each a CSV file in
`doc/records/` that names the command and run that made it:
- `frequency_tt.csv`: gain, OP1dB and top-level output of the model and of the transistors at
  57, 60 and 64 GHz, with the block testbenches run at each tone;
- `fine_tt.csv` and `fine_slow_hot.csv`: the transistors' output against available input at
  0.25 dB steps beside the model's.

The records in the repository were made by `make records` on revision aed4417, the revision
of the sign-off run above. At tt the model's OP1dB reads 0.64, 0.73 and 0.86 dB above the
transistors' at 57, 60 and 64 GHz, and the small-signal gains agree within 0.1 dB at every
tone, both falling by about 2.4 dB across the band. Over the fine sweeps from -30 to 0 dBm of
available input, the model's output lies between 0.06 dB under and 0.34 dB over the
transistors' at tt, and between 0.03 dB under and 0.50 dB over at slow_hot, where the
transistors' OP1dB is 5.68 dBm and the model's 6.57 dBm.

## Curves

![S-parameters](datasheet/sparameters.png)

S11, S21 and S22 at the five corners, with the returns and lines at their estimate. S21 peaks
between 37.5 and 43 GHz, 3.3 to 4.6 dB above its 60 GHz value, and falls by 2.2 to 2.6 dB from
57 to 64 GHz (sparam figures `s21_peak_ghz`, `s21_57_db` and `s21_64_db`, in the table
above). Saturated output varies far less: at the top of the records' sweep at tt the
transistors deliver 12.2, 12.1 and 12.0 dBm at 57, 60 and 64 GHz (`doc/records/frequency_tt.csv`).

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
- The power-down mode with its wake-up, and the phased-array tile, are later work.
- The model is compared with the transistors at 60 GHz in CI, and at 57 and 64 GHz only in the
  records.
