# orapa60

orapa60 is a 60 GHz power amplifier IP for the transmitter of a presence and vital-sign radar
chip on IHP SG13G2. It runs from one 1.2 V rail (1.14 to 1.26 V) over -20 to 85 C and delivers
at least 3 dBm at 1 dB compression into a 50 ohm antenna port at every corner.

Three common-emitter npn13G2 stages are biased from one diode-connected reference. The output
stage is sized from its load line, P = I_DC (VCC - Vsat) / 2, and its base is driven from a low
impedance, so its optimum load sits near 50 ohm and the output match is only the collector feed
coil, one series coil, one shunt cap_cmim and a DC block. Every stage runs at 1 mA per emitter,
the density set by one reference emitter at IREF = 1 mA, so the emitter counts (6, 18 and 18)
set the stage currents (6, 18 and 18 mA). The driver carries as much current as the output
stage, because it drives the output stage's few-ohm input and its output power is set by its
current. EN turns the stages on and off for each chirp burst: a switch on the stages' side of
the reference opens and a clamp pulls their feeds to ground, while the reference keeps its
IREF, so the amplifier wakes in about 5 ns and draws only leakage in standby. The datasheet is
`doc/datasheet.md`.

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
~ : a line between two core pins, modelled outside the core (its inductance is not extracted).
    The feed coils also reach VCC1, VCC2 and the core's VCC pin, on their decoupling
    capacitors, over such lines.
```

The drawn core (`orapa60_core`) holds the transistors, rppd resistors and cap_cmim
capacitors. The coils, the lines between split core pins and the emitter ground returns are
lumped models in `spice/orapa60_top.spice`, and `spice/orapa60.spice` (the core and these
parts) is the amplifier as a user instantiates it.

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 60 GHz input, 50 ohm, DC blocked on chip |
| RFOUT | out | 60 GHz output into the 50 ohm antenna port, DC blocked on chip |
| VCC | supply | 1.2 V nominal, 1.14 to 1.26 V |
| IREF | in | bias reference current, 1 mA, sunk by the reference in every state; the pin sits at 0.83 to 0.94 V |
| EN | in | enable, 1.2 V CMOS, high for on; an on-chip pull-down makes an open pin standby |
| GND | supply | ground and substrate |

## Layout

![orapa60_core](doc/orapa60_core.png)

The core is 205.75 x 71.84 um (14,781 um2, coils excluded), drawn by `layout/orapa60_core.py`
from the kit's PCells. The signal devices stand in a row along the top edge, where the coils
attach, the emitter pads lie in a band under them, and the decoupling capacitors fill the rest.
A Metal1 ground plane under the whole core takes every emitter return: under each pad a column
is kept clear down to the plane, to be stitched with vias at integration, and the return
models take their inductance and resistance from the drawn straps and columns. Every split
pin is a TopMetal2 pin on a via stack with nothing of another net above it, and the layout
script writes the path and width of each modelled line beside the GDS, where
`tests/gds_lines.py` walks them. The bias switch block (EN inverter, pull-down, switch,
replica and clamp, 14 lv MOS devices) sits under Cd1 at the left edge, with EN on that edge.
`doc/layout.md` gives the pins, every line, the emitter returns and the current-density table.

## Results

Every figure below is from the extracted layout: the core's C-only extraction with the
coils, lines and returns of `spice/orapa60_top.spice`, from the run `make signoff` of revision
c87514c (both configurations SIGNOFF PASS), whose `build/signoff/orapa60/spec/table.md` lists
them. Later revisions change no circuit, layout, testbench or limit. Worst is the worst of the
five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), and S21, S11, S22, K and delta
are each the worst with the emitter returns and the lines at half and twice their estimate.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Transient gain, -30 dBm input, tt | at least 14 dB | 21.9 dB | tt |
| Transient gain, -30 dBm input | at least 14 dB | 16.7 dB | slow_hot |
| S21 at 60 GHz | at least 14 dB | 15.9 dB | slow_hot |
| S21 at 60 GHz, 20 mismatch samples | at least 14 dB | 14.91 dB | slow_hot |
| S11, 57 to 64 GHz | at most -7 dB | -13.5 dB | fast_hot |
| S22, 57 to 64 GHz | at most -7 dB | -8.8 dB | fast_cold |
| Rollett K, 1 to 120 GHz | above 1 | 5.25 | fast_cold |
| abs(delta), 1 to 120 GHz | below 1 | 0.90 | fast_cold |
| Idle output power after a supply step | at most -40 dBm | -94 dBm | slow_cold |
| OP1dB at 60 GHz | at least 3 dBm | 5.4 dBm | slow_hot |
| Peak PAE (slow corners) | at least 8 % | 13.4 % | slow_hot |
| DC power, undriven, tt | at most 70 mW | 53.0 mW | tt |
| Model OP1dB error, tt | at most 1 dB | 0.93 dB | tt |
| Model's own OP1dB, tt (own row) | at least 3 dBm | 8.9 dBm | tt |
| Psat, tt (stretch) | at least 8 dBm | 11.0 dBm | tt |
| PAE at 6 dB back-off (stretch) | at least 3 % | 1.7 %, missed | slow_hot |
| Stage current against its copy ratio (aim) | within 5 % | 7.6 %, missed | fast_cold |
| Output base current over the sweep (own row) | at least 0 | 6.1 uA | fast_cold |
| Output collector peak (own row, BVcbo) | at most 3.8 V | 2.46 V | fast_cold |
| Output junction rise (own row) | at most 20 K | 18.8 K | fast_cold |
| Standby current, VCC (own row) | at most 10 uA | 0.010 uA | fast_hot |
| Power-down current, VCC and the source's output device (own row) | at most 10 uA | 0.51 uA | fast_hot |
| Wake-up time, -30 dBm and input 1 dB level (own row) | at most 10 ns | 4.83 ns | slow_cold |
| Wake-up time (goal) | at most 2 ns | 4.83 ns, missed | slow_cold |
| Turn-off time to 30 dB down (own row) | at most 10 ns | 0.72 ns | slow_hot |
| S21 in standby, 57 to 64 GHz (own row) | at most -20 dB | -26.4 dB | tt |
| S21 in standby (goal) | at most -30 dB | -26.4 dB, missed | tt |
| Undriven output after an EN rise (own row) | at most -40 dBm | -88 dBm | slow_cold |
| Output collector peak through the EN edges, full drive (own row) | at most 3.8 V | 2.69 V | fast_cold |
| Stage current per emitter through the EN edges (own row) | at most 3.5 mA | 1.91 mA | fast_cold |
| Output base current after an EN rise, from 90 % of the stage's current (own row) | at least 0 | 4.6 uA | fast_cold |

OP1dB is 8.0 dBm at tt and 9.6 dBm at fast_cold. The transients run at the idle junction
temperature, because their 1.5 ns is short against the thermal time constant of the devices.
The model's error is 0.73 to 1.14 dB over the five corners, reported and not bound away from
tt. The modelled lines, now taken at their drawn width, and the switch cost 0.3 dB of S21 at
slow_hot (0.8 dB over mismatch) against the previous core, and narrowed the margins of S21
over mismatch (0.9 dB) and of the model's error at tt (0.07 dB). The project's own rows also hold S21, S11, S22, K and delta
with the emitter returns, and S21 and K with the lines, at half and twice their estimate
(every corner, all met). The stages run at 95.9 to 107.6 % of their copy ratio over the
corners, and with IREF from a simple lv PMOS mirror on VCC they draw 3.5 % less at slow_cold
than with an ideal source (datasheet, Bias and supply). While the output stage ramps up after
an EN rise its base current dips to -17 uA for a few hundred ps as the base gives back charge,
reported beside the row. After power-down, with the IREF source started at the EN edge, the
output stage's current settles within 5 % in 304 to 344 ns, set by the source's own start.
`signoff/orapa60_core.toml` passes DRC, LVS and extraction of the core and holds its undriven
output on the extracted core at every corner.

The crossings outside the sign-off corners (`make crossings`, recorded in `doc/crossings.md`)
are run on the extracted core too: all 46 runs on revision c87514c met every bound row, and
with all three returns scaled together K first reaches 1 at fast_cold at about 12.3 times the
drawn returns. What is not done yet is listed in `signoff/pending`, which CI prints.

## Phased-array tile

The tile steers a beam in azimuth with four transmit channels. One 50 ohm input is split four
ways, and each channel is a phase shifter, a gain buffer and an orapa60 with its own EN, into
its own antenna port. A serial register holds each channel's enable and 5-bit phase code, and
LOAD applies all four at once, so a beam changes in one step. The phase shifter, its DACs and
the control logic are built; the divider, buffer, tile bias, the four channels, the drawn tile
core and its datasheet are not yet (`signoff/pending`).

```
                      +-- pa_phase -- pa_buffer -- orapa60 (EN0) -- OUT0
RFIN -- 4-way divider +-- pa_phase -- pa_buffer -- orapa60 (EN1) -- OUT1
       (two Wilkinson +-- pa_phase -- pa_buffer -- orapa60 (EN2) -- OUT2
        levels)       +-- pa_phase -- pa_buffer -- orapa60 (EN3) -- OUT3
SCLK, CSN, MOSI, LOAD, RSTN --> tile_ctrl --> per channel: EN, I and Q DAC words
IREF_TILE --> tile_bias --> a 1 mA source for each orapa60, and the DAC bias currents

pa_phase:  RFIN -- lattice balun -- two RC polyphase sections -- 0, 90, 180, 270 degrees
           each phase -- DC block -- common-emitter device (4 x npn13G2, Nx = 2) --+-- Lc, Co -- RFOUT
           each device biased from its own diode reference (4 x npn13G2), fed by a DAC output
pa_dac:    5-bit magnitude and a sign; lv PMOS units whose gates switch between VB and VCC
```

`spice/pa_phase.spice` is a vector modulator. The balun turns the input into an antiphase
pair, the two polyphase sections make the four quadrature phases, and a coil across each
antiphase pair of outputs tunes out the loading of the device that is on. Each device copies
twice its DAC's current through its own reference, so a device's weight is a collector-current
ratio. `spice/pa_dac.spice` steers 31 units of 68 uA into the reference of one device of a
pair (I into 0 or 180 degrees, Q into 90 or 270), so at most two adjacent devices conduct.
The table from phase code to the two DAC words (`rtl/tile_table.svh`) is generated by a search
on the transistors at tt and held fixed at every other corner and over the mismatch run.

`rtl/tile_ctrl.sv` takes 24-bit frames (channel 3 first, each channel's EN then its code, MSB
first) on MOSI at the rising SCLK edge while CSN is low. A frame counts only with exactly 24
bits; LOAD then applies it, through the table, to every channel at once. A short or long frame
changes nothing and cancels a waiting one, a LOAD without a new frame changes nothing, SCLK may
serve other devices while CSN is high, and RSTN clears every channel to off.

| Port | Direction | Description |
|---|---|---|
| SCLK | in | serial clock, up to 50 MHz |
| CSN | in | frame select, low during a frame |
| MOSI | in | serial data, sampled at the rising SCLK edge |
| LOAD | in | rising edge applies the waiting frame to all channels |
| RSTN | in | asynchronous reset, low clears every register |
| en[3:0] | out | channel enables |
| i_sign[3:0], i_mag[3:0][4:0], q_sign[3:0], q_mag[3:0][4:0] | out | each channel's DAC words |

Results of the tile's configuration in `.ci/run` on a clean clone of revision f96bd79 (SIGNOFF
OPEN, the mean gain pending; 2bba491 gave the same figures), on the schematic (the tile's blocks
are not drawn yet), worst of the five corners and, where named, of the 20 mismatch samples at
tt:

| Row | Limit | Worst | Where |
|---|---|---|---|
| RMS phase error, 32 states, 60 GHz | at most 5 deg | 4.62 deg | fast_hot |
| RMS phase error over the mismatch run | at most 5 deg | 4.44 deg | tt, sample 1 |
| RMS phase error (goal) | at most 3 deg | 4.62 deg, missed | fast_hot |
| RMS phase error at 57 and 64 GHz (goal) | at most 5 deg | 7.98 deg, missed | fast_hot (57 GHz) |
| RMS gain error, 60 GHz | at most 1 dB | 0.76 dB | fast_cold |
| RMS gain error over the mismatch run | at most 1 dB | 0.75 dB | tt, sample 6 |
| RMS gain error (goal) | at most 0.5 dB | 0.76 dB, missed | fast_cold |
| Mean gain, 50 to 50 ohm | at least -3 dB | -6.3 dB, missed | slow_hot |
| Input 1 dB point, state of least margin (code 4) | at least -4 dBm | 2.60 dBm | fast_hot |
| Phase settled within 5 deg after a code step | at most 50 ns | 9.9 ns | slow_cold |
| Rollett K and \|delta\|, 1 to 120 GHz, every state | K at least 1, \|delta\| at most 1 | 4.55 and 0.72 | fast_cold, slow_cold |
| DAC DNL (and over the mismatch run) | at most 0.5 LSB | 0.05 (0.13) LSB | slow_cold (tt, sample 16) |
| DAC settling to 1 % of full scale | at most 20 ns | 6.1 ns | slow_cold |
| Control logic testbench failures (112 checks) | 0 | 0 | |
| Setup and hold slack at 50 MHz SCLK, slow and fast corners | at least 0 | 4.84 and 0.13 ns | |
| Router and KLayout DRC violations (density rules aside) | 0 | 0 | |
| Committed table against the search at tt | 0 codes differ | 0 | tt |

The mean gain is -4.3 dB at tt and misses its bound at every corner: the passive modulator
spreads its power over four outputs, of which one or two drive a device, and the tile's gain
buffer is to make up the difference (Design failures, Phase shifter gain under -3 dB). The
phase shifter and its two DACs draw up to 13 mA over the corners (11.9 mA at tt), which the
tile will have to hold within its DC power row. The planted bit-count fault in the control
logic is caught by the testbench.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last line is
the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2
PDK under `$PDK_ROOT`, a Python with the klayout module (`$PYTHON_EXE`) for the layout, GNU
make, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (`.ci/run` installs
these into `build/venv`). The tile's control logic needs Icarus Verilog (`iverilog`, `vvp`),
and its flow needs the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD, Yosys and KLayout.

## Commands

The main job, the whole sign-off on every configuration in `signoff/`, the configurations side
by side, which first draws the core where its scripts have changed:

    make signoff

The tests (measurement code, the model, coil model, sizing tables, datasheet scripts, and the
drawn core's return columns and line paths, for which the target draws the layout where its scripts have changed):

    make test

While designing, `make sim BENCH=compression CORNER=slow_hot` runs one testbench at one corner,
`make crossings` runs the crossing cases and writes `doc/crossings.md`, `make picture` draws
the layout picture, and `make tables` writes the npn13G2 sizing tables to `doc/tables/`. The
tables measure with the testbenches' own tone, stability and 1 dB point code, so their gain,
OP1dB and Psat columns read 0.007 dB under the tables' earlier private DFT, whose trapezoid
ran on the simulator's own time points while the shared code resamples onto a uniform grid.

For the tile, `make logic` runs the control logic's testbench, `make flow` runs its OpenROAD
flow and KLayout DRC into `build/flow` (5 to 7 minutes), and `make table` searches the phase
table on the transistors at tt (about a minute and a half) and writes it into `rtl/tile_table.svh`, which
must follow any change to pa_phase or pa_dac.

After a whole sign-off run, `make datasheet` draws the datasheet's curves into
`doc/datasheet/` and writes its table of electrical characteristics, and `make touchstone`
writes each corner's S-parameters to `build/touchstone/`. `make records` runs the model's long
records (compression at 57, 60 and 64 GHz, and fine level sweeps at tt and slow_hot) into
`doc/records/`, in about 8 minutes on 3 cores. `make powerdown` runs the wake-up from
power-down with the 60 GHz tone through the IREF source's start at tt (about 12 minutes) into
`doc/records/wakeup_powerdown_tt.txt`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: pa_input, pa_driver, pa_output, pa_bias, pa_switch, orapa60_core, coil, line; orapa60_top (the parts around the core, by stage) and orapa60 (core and parts); the tile's pa_phase and pa_dac |
| `rtl/` | the tile's control logic (`tile_ctrl.sv`) and its generated phase table (`tile_table.svh`) |
| `flow/` | the OpenROAD flow's configuration and constraints for tile_ctrl |
| `layout/` | the core's KLayout script, the bias switch block that it calls (`bias_switch.py`) and the script that draws its picture |
| `benches/` | ngspice testbenches: sparam (with a standby run), amplify, compression, idle, idle_en (undriven after an EN rise), iref_source (IREF from an lv PMOS mirror, `pmos_source.spice`), standby (standby and power-down currents), wakeup (EN edges with a 60 GHz tone, run by `orapa60/wakebench.py`), the undriven set-up that idle and iref_source share (`undriven.spice`); the model's block testbenches (block_input, block_driver, block_output), interfaces and levels; the tile's dac and dac_dnl (with `dac.spice`), the phase shifter's fixture (`phase_fixture.spice`, run by `orapa60/phasebench.py`) and the control logic's testbench (`tile_ctrl_tb.sv`) |
| `orapa60/` | measurement code called by the testbenches (`python3 -m orapa60.post`, `orapa60.standby`, `orapa60.wakeup`, `orapa60.dac`), the wake-up testbench (`wakebench`), the model and its testbench (`model`, `modelbench`), its records, the datasheet's plots and table, the sizing tables; for the tile, the phase shifter's testbenches and table search (`phasebench`, `phase`), and the logic and flow testbenches (`logicbench`, `flowbench`) |
| `crossings/` | the crossing configuration and the script behind `make crossings` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the checks of the drawn return columns and reference pad (`gds_returns.py`) and of the modelled lines' paths (`gds_lines.py`), the kit's spaces beside wide lines on Metal1 to Metal5 (`gds_wide_space.py`), and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves, layout notes and picture, crossing runs, the model's records, design review findings, design failures, sizing tables |
