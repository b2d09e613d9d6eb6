# Design failures

Each failure met while designing orapa60, with its cause and fix. Figures are from the
schematic (ngspice on the transistors with estimated wire loads) unless a line says otherwise.

## Every stage off: the IREF pin left open in the bias block

In the first bias netlist the reference devices sat on an inner bus node that the IREF pin
never reached, so IREF ran into an open pin. The operating point put the bus at 0.33 V, the
stages drew about 17 pA each, and S21 read -30 dB. The IREF pin is now the reference's
collector and the bias bus itself, which every stage's base feed takes.

## Input and driver stages starved by the rail isolation resistors

The first bias netlist drew VCC1 and VCC2 through 1 um by 1 um rppd resistors, and the input
and driver collectors sat near saturation at 1.7 mA a device instead of 3 mA. The cause is
the rppd head resistance, about 35 ohm um divided by the width at each end, which alone gives
70 ohm on a 1 um strip. The resistors are now 30 um and 60 um wide (about 11 and 5.5 ohm),
dropping about 65 mV each.

## Gain too low at 0.5 mA per emitter

With every stage at the planned 0.5 mA per emitter and the networks tuned, S21 reached only
18.6 dB at tt and 12.5 dB at slow_hot, below the 14 dB of the specification. The sizing
tables give the cause: at 0.5 mA per emitter fT is 248 GHz and MSG at 60 GHz is 12.1 dB at
tt, against 307 GHz and 13.6 dB at 1 mA per emitter, and slow_hot loses another 1.2 dB a
stage. The bias has one density for every stage, set by the reference. The reference is now
one emitter at IREF = 1 mA, so every stage runs at 1 mA per emitter, and the emitter counts
are 6, 12 and 18 for the same 6, 12 and 18 mA. Retuned, S21 is 22.65 dB at tt and 17.7 dB at
slow_hot in the whole signoff run. The output stage's self-heating rise doubles to about 16 K
(sizing tables), which the thermal design of the layout must take into account.

## Unstable at twice the estimated emitter return

With the emitter returns of all three stages at twice their estimate (20, 10 and 12 pH), the
first cut fell to K = 0.62 with S11 of -5.1 dB and S22 of -5.7 dB at fast_cold, although each
return doubled alone kept K above 1.3. The driver's gain rises with its own emitter
inductance, and together with the input and output returns it closes a regenerative loop.
The driver now has a 4.7 ohm series base resistor, and the networks were retuned with the
returns at half and twice the estimate. The sparam testbench keeps both ends in every run.

## Compression sweep lost its reference level

After the sweep was moved into benches/sweep.spice, the -40 dBm level 0 took the fixture's
-30 dBm default. The post script's check of the reference level stopped the run. The sweep
now sets its own level 0.

## Driver sweep placed too high

The driver's eight levels were first placed for an expected OP1dB of 8 dBm at its collector
(in dBm into 50 ohm), but the driver compresses near 5 dBm, because its voltage gain into the
low input impedance of the output stage is only 4 dB. The 1 dB point then lay between level 0
and level 1, and the post script refused to read it. The expected point is now 4.5 dBm.

## Tuning removed the degeneration coil and the shunt capacitor

Tuned for gain alone, the networks drove the degeneration coil Le to 1 pH and the output
shunt capacitor Csh to 5 fF, which left the input stage without the degeneration that the
specification asks for and the output match without its shunt arm. Le is now held at 21 pH,
which cost about 3 dB of gain at tt, and Csh at 43 fF, with Lc3 and Ls retuned to 217 and 116 pH.

## Driver decoupling too small for a halved capacitor

The crossing runs halve each stage's feed decoupling on a copy of the project. With Cd2 at
1.5 pF, halving it moved S21 at tt by 1.04 dB on the schematic, against the 0.5 dB that the
design review asks for, because VCC2 then no longer looked like a ground at 60 GHz next to
the driver's small feed coil. Cd2 is now 3 pF like Cd3. On the same schematic deck at tt,
halving the 3 pF capacitor moved S21 by 0.02 dB.

## Stage currents probed by device name

The idle, compression and stage testbenches read each stage's current from the devices
(`@q.xdut.xcore.xdrv.xq2a.qnpn13g2[ic]`). The extracted core is flat, renames every device
(`xout_xq3a`) and merges the two parallel driver devices into unnamed ones, so every testbench
stopped at its `write` line on the extracted core. The stage currents are now read from the
feed coils (`i(l.xdut.xlc2.lmain)`), whose mean equals the collector current, and only the
output devices' base currents are read by their extracted names.

## Unmodelled wires in the first drawn core

The first layout strapped every collector 50 um up to feed pins on the top edge, ran the
driver's output 50 um on TopMetal1 to C23, and ran each output emitter 21.5 um sideways to
one E3 pin. A C-only extraction keeps none of that inductance, and the driver wire was in
the signal path. The feed pins now sit on the collector bars, C23's top plate is its own pin
(C23T) with the C2 line modelled in `spice/orapa60_top.spice`, and each device's emitter drops
straight onto its stage's pad.

## Long lines in the second floorplan

The second floorplan put the decoupling capacitors between the devices and the top edge,
where the coils attach. The feed leads were then 56 um, the output collector lines 78 um and
the C2 line 53 um. On the extracted core S21 fell to 18.6 dB at tt and 13.9 dB at slow_hot
(schematic before layout: 22.6 and 17.7 dB), and even the schematic with those lines could
not be tuned past 14.9 dB worst S21, because the testbenches also run every line at twice
its length. The third floorplan puts the devices along the top edge and the decoupling below
them, so the leads are 1.6 to 2.9 um and the longest line (C2 to C23T) 46.7 um.

## Compression levels placed for the wrong 1 dB point

On the extracted core the compression sweep at slow_hot stopped with "the 1 dB point lies
between -40.02 and -11.88 dBm input": its levels were placed for an expected OP1dB of 7 dBm,
and slow_hot compresses near 4.8 dBm, so level 1 was already past the knee. The expected
point is now 6.5 dBm, which keeps slow_hot (4.8) within the five knee levels and fast_cold
(9.6) within the 3 dB step to the first overdrive level. The driver's stage sweep, which reads
the driver's collector into its low load, moved from 4.5 to -4 dBm for the same reason.

## Reference emitter strap too wide to draw

After the output return's resistance fell to 0.11 ohm, the layout script sized the
reference's Metal2 strap for 18 times that, 1.94 ohm, with only 15 vias a level under it. The
vias alone gave 1.8 ohm, so the strap came out 10.6 um wide and ran over the IREF bus, which
LVS reported as IREF shorted to GND. The reference's landing now holds 30 vias a level, and
the strap is 1.43 um wide.

## Small-signal retune left the output stages without a load line

The first retune on the extracted core optimised S21, S11, S22 and K alone. It met them with
margin, but the compression sweep at slow_hot compressed by 1.2 dB already at its first level:
OP1dB was about 4.5 dBm against 6.3 dBm on the schematic before layout. With the driver and
output devices removed, the 60 GHz load at their collectors (real part, slow_hot) was 10 ohm
for the driver and 22 ohm for the output pair, against about 70 and 48 ohm for their load
lines. The retune now also holds the output pair's load near 34 ohm (Csh down from 49 to 21 fF),
which brought OP1dB to 4.9 dBm at slow_hot. Raising the driver's load to 22 ohm as well cost
1 dB of worst S21, which the mismatch row could not spare, so the driver stays near 10 ohm.

## Crossing cases that a retune could not mend

On the extracted core, fast transistors with slow passives missed K with the emitter returns
at half their estimate (0.98 at 1.14 V, 0.97 at 1.26 V), and at fast_cold halving Cd1 dropped
K to 0.04 at 12.5 GHz and halving Cd3 to 0.39. Two retunes of the coils were tried over the
five corners with the returns and lines at half and twice. With the two crossing corners and
both halved capacitors added, the best reached K 0.81 and S22 -6.1 dB. With only the two
crossing corners added, K rose to 1.28 but worst S21 fell to 14.85 dB, which would leave the
mismatch row at about 14.1 dB, so neither was taken. The cause is the input feed, whose
decoupling resonates with Lc1 near 12 GHz, where the input stage has far more gain than at
60 GHz. A damping branch on VCC1 (Csn1, 1.2 pF, in series with Rsn1, 5.8 ohm of rppd) now
holds that node at low frequency, and Cbus went from 2 to 1 pF to make room. K at fast_cold
rose from 1.24 to 1.69, the fast-slow crossings pass, and worst S21 fell by 0.05 dB. With
Cd1 or Cd3 halved at fast_cold, two cases still miss by a little when the returns or lines
are also doubled (S22 -6.93 dB, K 0.986). They stay listed in signoff/pending.

## Planted fault that the damped design no longer catches

The first planted circuit fault left out the driver's series base resistor Rs2, which had
been added for K at twice the emitter return. With the VCC1 damping in place the amplifier
holds every row without Rs2 (K 1.49 at fast_cold against 1.69 with it), so that fault no
longer failed rollett_k. Rs2 stays in the design for its margin, and the planted circuit
fault is now the output feed coil typed in nH instead of pH, which the S22 row catches at
every corner.

## Stage testbenches that agreed with the amplifier by construction

The first stage testbenches read each stage's input and output at inner nodes of the whole
amplifier. Their gains multiplied to the whole gain (13.28 + 5.03 + 4.30 = 22.61 dB at tt)
and their curves composed to the whole sweep (8.33 against 8.21 dBm), so a model built on
them could never disagree with the transistors, whatever the circuit. They are replaced by
block testbenches (`benches/block_*.sp`), each of which drives one stage alone from the source
impedance that it sees in the amplifier and loads it with the next block.

## Input block loaded by a default impedance

In the first model run the input block's driver ended in the deck's default 5 ohm, because
the model testbench set only the source impedance of each block and not this load. The
model's gain came out at 19.24 dB against 21.65 dB on the transistors, and the input block
read 4.05 dB of gain where an AC analysis of the amplifier gives 6.39 dB. The output cut's
forward impedance is now passed as that load, and the model's gain came to 21.50 dB.

## Bleed resistor that starved the driver

A 100 kohm resistor from each block's source node to ground was added to give a DC path to
cut nodes between two capacitors. At B2 that node is the driver's base, and the resistor drew
about 9 uA through the base feed, which lowered the driver's current from 11.8 to 11.1 mA
and its gain by 0.3 dB. The resistor now sits only in the input and output blocks, whose cut
nodes carry no DC.

## Driver at its class-A limit at the amplifier's 1 dB point

With the driver at 12 mA (two Nx = 6 devices) the model predicted 8.95 dBm against the
transistors' 7.73 dBm at tt, an error of 1.2 dB against the 1 dB allowed. The driver block
showed why. It lost 0.27 dB of gain already at -2.9 dBm delivered, because its 60 GHz load
(about 10 ohm) needs a current swing near its 11.8 mA of DC to carry that power, and the
amplifier's 1 dB point drives it there. Its soft early compression is also a shape that a
Rapp curve does not follow (the fitted driver OP1dB was 3.94 dBm against 3.05 dBm read from its
levels). Two cheaper remedies were tried first and recorded. A fit restricted to levels below
3 dB of compression gave an error of 0.87 dB. With the Rapp gain pinned to the measured
small-signal gain the error was 1.02 dB. Neither changes the circuit, and both leave the
driver at its limit. The driver is now two Nx = 9 devices at 18 mA, with the base feeds sized
for nine emitters, and the networks were tuned again. In the whole signoff run of the final
tune the transistors' OP1dB is 7.94 dBm at tt and 5.14 dBm at slow_hot (from 4.8), and the
model's error at tt is 0.57 dB. DC power at tt rose from 43.8 to 50.3 mW.

## Rapp gain fitted away from the measured small-signal gain

With all three Rapp parameters fitted over the eight levels, each stage's gain settled up to
0.17 dB away from its own small-signal level, and the model's gain came out 0.38 dB under the
transistors' at tt. The gain is now the measured small-signal gain of the lowest level, and
only P_sat and p are fitted.

## Gain peak far below the band

S21 peaked between 33 and 37 GHz, 12 dB above S21 at 60 GHz (34.3 dB at 33.5 GHz at tt), because
each interstage resonance had been tuned for the band edges' S11 and S22 and for S21 at 60 GHz
alone. Such a peak amplifies whatever reaches the input below the band, and it leaves the
stability margin at the low frequencies to the damping alone. The retune with the larger driver
also holds the peak within 6 dB of S21 at 60 GHz at every corner, and it now sits 4.1 to 5.8 dB
above (coils in `spice/orapa60_top.spice`, capacitors in the block files). The cases of the
retune also hold each feed decoupling halved at fast_cold, which had missed S22 by up to
1.5 dB with the first retune. Least K rose from 1.69 to 3.95, and the crossing runs now meet
every bound row.

## Model testbench that failed where the transistors' knee moved

Under the planted model fault (both output devices with one emitter) the whole compression
sweep, placed for 6.5 dBm, could not resolve the transistors' 1 dB point, and the model
testbench exited with an error before it printed the model's own figures. The fault was then
reported as a crash rather than a catch. The testbench now prints the model's figures first
and leaves out only the comparison when the transistors' 1 dB point is not resolved, so the
comparison rows fail as not measured and the model's own row is judged.

## Layout script that shorted the supply with a narrow output device

Drawing the output pair with one emitter each shorted C3B to VCC, because the VCC strip was
placed 0.3 um right of the output device's collector bar while the collector pad stays 6 um
wide. The strip now clears the wider of the two, so the planted fault's layout is LVS clean
and the model sees the faulty devices.

## Supply vias short of the larger driver's current

With the driver at 18 mA, the row of three TopVia2 that drops the VCC strip onto the rail of
Riso1 and Riso2 carried up to 31.6 mA under full drive at fast_hot (supply current less the
output feed and IREF, compression testbench of the whole signoff run), against 30 mA for three
vias. The strip is now 8 um wide instead of 6 um and holds four TopVia2 (40 mA), and the core
grew by 2 um to 205.75 um.

## Model testbench that stopped on a recovered warning

The model testbench first treated every "singular matrix" line in an ngspice log as a failed
simulation. At slow_hot the interfaces deck printed that warning for the cut node C12B, then
completed its operating point by gmin stepping and wrote both results, and the testbench
still exited with an error, so no model figure was taken at that corner. The testbench now
fails on errors, aborted analyses, a too-small time step or no convergence, and on any missing
result, and it no longer reads a recovered warning as a failure.

## Emitter returns modelled on a ground that was not drawn

The return models were 3 pH vias to a ground plane under the devices, and every stability
margin rested on them. The drawn core had no such plane: the IREF bus, the Rb3 feeds and the
widened Cd2 and Cd3 plates lay under the emitter pads, VCC2 crossed the E2 pad, and the only
ground metal was the bottom bus about 55 um away, so a return that could be built was 15 to
20 pH, and K fell to 0.80 with the returns at three times the model at fast_cold. The core now
draws its own Metal1 plane under the signal row, every pad has a column kept clear down to it,
and each return model takes its L and R from the strap and column that the layout script
prints. `tests/gds_returns.py` fails when a column is not clear or not on the plane.

## Ground plane without slits

The first plane was one solid sheet of Metal1 and Metal2, and the kit's deck failed it on rule
Slt.c (no Metal1 or Metal2 wider than 30 um without a slit). The plane now carries 2 um holes
on a 20 um grid, kept out of the return columns and the substrate ties.

## Csh cut off from ground by the plane's own keepout

Csh's new via stack to the plane is Metal1 too, so the plane's 0.7 um keepout from every other
Metal1 cut it out, and LVS found Csh's bottom plate on a net of its own. The stack is now
counted as ground, like the substrate ties, and the plane joins it.

## Two smaller drawing errors of the redraw

Moving Cd1 up under Cin left its top plate 1.57 um from Cin's (TM1.b, 1.64 um), and it moved
0.1 um down. Trimming the Metal2 stitch layer against the plane after its opening, instead of
before, left a 0.2 um sliver beside the reference's emitter strap (M2.a), and the order was
swapped.

## S22 lost to the modelled line crossing

With the drawn returns and the C2-C23T line crossing the C3A-C3 line modelled as 6 fF, S22
reached -5.8 dB at fast_cold with the lines at twice their estimate, against at most -7 dB
(sparam, extracted core). The crossing feeds the driver's output to the output collectors, so
it adds to their Cbc: every 3 fF cost about 0.8 dB of S22, and even without it S22 was -7.3 dB.
A sweep of Lc3 and Ls over the five corners with every variant showed S22 improving steadily
with a longer Ls. Ls is now 62 pH (from 35.8) and Lc3 105 pH (from 118.3), which gives -9.1 dB
at worst and raised OP1dB at slow_hot from 5.4 to 5.7 dBm.

## Mirror that misses its copy ratio at the fast corners

The stages ran 10 to 11 % under their copy ratio at slow_hot and up to 5.5 % over it at
fast_cold. Three attempts were made and recorded, each on the idle testbench at the five
corners.

1. The reference's emitter strap was made a split pin (EREF) and modelled like the stage
   returns, drawn for the stages' mean drop per emitter, with Rref as before (10.35 um). The
   stages then ran from 89.6 % (input, slow_hot) to 109.9 % (output, fast_cold), so the
   strap's missing drop had not been the main cause.
2. The E1 pad was widened so that the input stage drops, per emitter, what the driver and
   output stage drop. Within every corner the output stage still ran 3.5 to 6 % above the
   input stage, most at the 1.26 V corners, so the spread comes from the stages' heating and
   collector voltage, not from the returns.
3. Rref (which lifts the low-beta corners most) and the reference's return (which lifts the
   fast corners most) were swept together, and the least worst error was taken: Rref
   16.35 um and 0.99 ohm. The stages now run from 97.4 % (slow_hot) to 107.8 % (output,
   fast_cold), within 3 % at both slow corners.

The aim of 5 % at every corner is not met: the best figure is 7.8 % at fast_cold. A reference
that heats like the stages would be needed, which the IREF pin's voltage does not allow on a
1.2 V rail. With the higher currents the DC power at tt is 53.3 mW (from 50.3) and the output
junction rise at fast_cold 18.8 K (from 18.2), both within their rows.

## Driver thermal nodes read by the extraction's device numbers

The extraction renames the two driver devices (X25 and X26), because with the same collector,
emitter and a symmetric base network it can't tell them apart, and an intermediate drawing of
this redraw numbered them X24 and X25. The compression testbench then stopped at a missing
vector. Splitting Rs2 into one half a device did not give them their names back. The
testbench names the two numbers that the drawn core gives and fails loudly on any other, so
a redraw that renumbers them has to update `benches/sweep.spice`.

## IREF source testbench too short for the mirror's gate

The first PMOS-source testbench ran 3 ns after the supply step, like the idle testbench, and
read the source 3.6 % high at slow_cold, because the mirror's 90 pF of gate settles through
the input device's 1.9 mS with a time constant near 50 ns. It now runs 400 ns, and its post
fails the run unless every current has settled to 0.05 % over the last 50 ns.

## Reference pad beside the plane

The EREF pad, where the reference's emitter is stitched to ground, was drawn 4.3 um below
the reference, above the top edge of the plane, so three quarters of it had no Metal1 under
it and the modelled stitch of 25 Via1 could not be placed. A probe of the GDS for what lies
over and under each pin found it. Under the Cin plates the plane now reaches up to the
reference, and the whole pad stands on ground metal.

## Feed coils past the tuning rule once their supply leads were modelled

Moving the supply pins onto their decoupling plates put a modelled lead of 21.5, 64.9 and
20.5 um in series with each feed coil's cold end. With the coils unchanged, S21 at its
36 GHz peak stood 6.10 dB (slow_cold) and 6.15 dB (slow_hot) above S21 at 60 GHz, past the
6 dB that the tuning holds. Each feed coil is now its tuned value less its lead's inductance,
so coil and lead keep the tuned total.

## S22 at fast_cold with the lines at their drawn width

The line model took every line as 10 um wide, while most paths have room for 2 um. Modelled
at their drawn width (0.73 pH per um at 2 um), the C2-C23T line at twice its estimate
resonated with C23 near 51 GHz, and S22 at fast_cold fell to -5.5 dB in the wire_double run.
Widening the C12B-B2 and C2-C23T lines and lengthening Ls from 62 to 68 pH brought it to
-7.07 dB, too close to the -7 dB limit. The C2-C23T line is now drawn as a 20 um leg up over
the driver's collector bar, a 10 um run above the core's edge and a 5 um leg onto C23T (30.6
instead of 37.5 pH), which holds S22 at -8.8 dB. A 20 um run gave -9.6 dB but left the model's
OP1dB error at tt 0.03 dB inside its 1 dB limit, because the line's inductance is part of the
interstage match.

## Every transient slowed by the switch's fingers

The first drawing of the bias switch had 42 fingers of 2 um, and the C-only extraction gives
one device a finger, so the extracted core carried 48 PSP devices. The amplify testbench took
5.9 s of simulation against 2.3 s with the switch as one device, and every transient
testbench paid the same. The switch is now eight fingers of 10.5 um, whose on-resistance is
within 3 % of the 42 fingers', and the extraction holds 14 lv MOS devices.

## Ground plane under Cin cut off by the switch block

The first drawing of the bias switch closed off the part of the plane under Cin, which holds
the EREF pad, so the pad stood on a floating piece of Metal1. DRC, LVS and the return check
all passed, because none of them looked at the pad's ground. A strip of plane along the left
edge joins that part again, and `tests/gds_returns.py` now fails unless the EREF pad lies
wholly on Metal1 of the ground net.

## Buried layer too narrow at the switch's well tie

The eight-finger drawing failed the kit's rule NBL.a at the right well tie: the deck grows a
buried layer inside a wide n-well, 1 um in from its edge, which merged with the tie's own and
left a 0.85 um strip. The well now reaches 1 um past the tie's, so the two end flush.

## Output base current through the EN rise read negative

The first wake-up testbench held the output base current's 20-period mean from the EN rise to
the fall at zero or above, and it read -3 to -17 uA at every corner. Two causes: the means
were read through straight lines between the simulator's points, which biases the mean of a
current that swings milliamperes by several microamperes, and while the output stage ramps
up its base gives back charge as the swing builds. The testbench now reads its windows
through a cubic spline of the run's points, and it holds the base current from where the
output stage reaches 90 % of its settled current until EN falls. The ramp's own dip is
reported beside it.

## Planted clamp fault not seen by the extracted core

The first patch of the feed clamp's source to VCC changed only the schematic, and the
sign-off testbenches simulate the extracted core, so the standby row did not move. The patch
now also takes the clamp's sources up to the VCC track in the layout script, and the fault
rebuilds the layout. Two other slips were tried first and the standby row can't see them: the
clamp driven by EN leaves the feeds at 0.12 to 0.16 V with nA from VCC, and the switch's
n-well on the feeds sends the current of the IREF source, not of VCC, into the clamp.

## One-emitter output fault no longer drew

After the bias switch and Cref were placed relative to Cd2, the planted fault with one-emitter
output devices moved the right end of the core and Cref no longer fitted, so the fault's
layout failed to draw, which is no catch. The patch now keeps the floorplan right of the
output pair. The block testbench of its output stage then no longer resolved its own 1 dB
point and the model testbench stopped, so the block's own 1 dB point is now left out with a
note where its levels don't resolve it, and the model's own OP1dB fails its row as it should
(-5.2 dBm).

## Wake-up from power-down too long for CI

With the 60 GHz tone through the IREF source's start, the wake-up from power-down took 709 s
at tt on the extracted core, most of the CI budget. CI now reports the time until the output
stage's current stays within 5 % of its final value, from an undriven run at every corner in
seconds, and `make powerdown` records the gain and phase figure at tt.

## Two planted faults drawing their layouts at once

Two of the planted faults rebuild the layout in their own copies, and signoff runs them side by
side. The kit's PCell library writes its preprocessed modules to fixed names in the temp
folder, so one drawing removed a file that the other was loading, and the clamp fault's build
failed in a CI run, which counts as no catch. The layout script now gives each drawing a temp
folder of its own; three drawings at once then all completed.

## Phase shifter: a search that found gain without quadrature

The first search over the balun, the polyphase and the load (ideal DAC currents, tt,
slow_hot and fast_cold) asked only for gain and match, and it found about -1 dB. Its balun's
two outputs were nearly in phase (the common mode three to five times the difference), and
the four devices' responses lay within about 60 degrees of one another, so no table could
turn them through 360 degrees. The search now also holds each axis 90 degrees from the next.
With true quadrature the best gain fell to about -12 dB at tt.

## Phase shifter: the device that is on pulls its own node down

With one device on, its polyphase output swung a third as much as the others (0.075 against
0.2 of the source's EMF at tt), because the device's input and Miller capacitance, about
80 fF, loads a node of about 80 ohm. A coil across each antiphase pair of outputs (266 pH,
whose midpoint is a virtual ground) now tunes those nodes, and the mean gain rose to about
-4.3 dB at tt.

## Phase shifter gain under -3 dB

The mean gain of the states is -4.3 dB at tt, -6.3 dB at slow_hot and -3.3 dB at its best
(fast_cold), against the -3 dB bound. Three attempts are recorded: the search without the tuning coils (best about
-12 dB at tt), the search with them from 0.25 to 0.8 mA per emitter (best -4.3 dB at tt for
the current chosen; 0.8 mA per emitter gained about 0.5 dB for 50 % more current), and the
same search with a series coil at the input and a shunt capacitor at the output added (within
0.2 dB). The cause is the passive vector modulator itself: the polyphase spreads its power
over four outputs, of which one or two drive a device, and the device's stable gain at 60 GHz
is about 11 dB at these currents. The row stays pending with its best figure; the tile's gain
buffer makes up the difference.

## Phase shifter compression run over 15 minutes

The first compression testbench ran the two DACs' 300 lv MOS through every 60 GHz transient,
and one state at slow_cold passed 900 s. The DACs only set DC there, so the testbench now takes
their output currents from a DC sweep on the transistors and holds the references at those
currents in the transients, and the levels follow one another in one transient. A corner takes
about a minute. The settling testbench does the same in two runs: the DACs step on their
transistors without the tone, and their currents then drive the phase shifter with it.

## DAC LSB outside its sized range

The phase shifter needs 2.1 mA into each reference at full scale, a 68 uA LSB, and the DAC had
been sized for 32 uA, where its units run in moderate inversion. At 64 uA its LSB fell 15 %
short of IBIAS at slow_cold. Every device of the DAC is now twice as wide, so the densities,
voltages and settling are those of the sizing at 32 uA.

## Table search: no circle within 3 %

The search first asked every one of the 32 points to lie within 3 % of the grid that the two
axes predict, and none did: the devices' weight grows slower than their current, so code 1
already gives about a tenth of the full-scale response, and the first steps are coarse. The
search now takes the largest circle whose points lie within 2.5 % RMS and 5 % at worst, and
then simulates the chosen pairs and corrects them once. The table leaves 1.8 degrees and
0.57 dB RMS at tt.

## Frame mark toggled twice without a clock

The control logic first toggled its frame mark on each falling CSN edge. Two CSN falls with no
SCLK edge between them toggled it back, and the next whole frame was then dropped. The mark
is now set to differ from what the SCLK side last saw, rather than toggled.

## Slow operating points in the phase testbenches

A fresh operating point of the two DACs (about 300 lv MOS) took about a second, so the 32
states took 60 to 200 s a corner. The states now come from one DC sweep, each point starting
from the one before, and the S-parameters run on the phase shifter alone with its references
held at the swept currents. The figures at tt were unchanged to 0.001 degree, and a corner
takes about 30 s.

## The table search turned the codes by whole steps

A second search at tt returned the committed table with every code moved by four, so the
check that the committed table is the search's counted 32 changes. The search let the circle
turn through 90 degrees, and turns by whole 11.25 degree steps fit equally well, so a
difference in the last digits picked another. The rotation now stays within one step; two
searches in a row then agreed on every code.

## DAC operating point lost at fast_hot

Running the DAC testbench's DC sweeps by gmin stepping at once (ngspice's noopiter) saved a
fifth of their time at slow_cold, but at fast_hot the operating point failed and the row had no
value. The DAC testbench is back to plain Newton first; the phase testbenches, whose sweeps
converged at every corner and over the mismatch run, keep it.

## Settling run too short at slow_cold

Cut from 17 to 13 ns to save time, the settling run at slow_cold still moved by 1.7 degrees in
its last 2 ns, which the testbench refuses as unsettled. It runs to 17 ns again, with the DACs'
own run at a 25 ps step, and settles within 5 degrees by 9.9 ns there.

## CI over 15 minutes with the tile

With the tile's configuration running beside the amplifier's, `.ci/run` took 15 min 1 s. The
amplifier's model and wake-up testbenches, about 5 minutes a corner, started only after its
short ones and set the end. They are now listed first, and the tile's configuration and the
tests run at a lower priority; `.ci/run` then took 11.5 to 13 minutes.

## Full-drive statements that held only to the compression sweep's top level

The datasheet and the layout notes took the compression testbench's top level as full drive.
That level is placed from a 6.5 dBm OP1dB, so at the fast corners it lies only about 5 dB
past the measured input 1 dB level, while full drive is 8 dB past it. The input and driver
feeds were inferred from the supply current, and the junction rise was read at the idle point.
A separate run of the whole amplifier (extracted core with its parts, a 50 ohm source and
load, means over the last 30 periods of 2 ns; its deck is not in the repository and was not
repeated for this note) measured the driver's own current. At fast_cold, 7.4 dB past the
input 1 dB level, the driver drew 31.8 mA, the input and driver 38.5 mA, and the output
32.0 mA (1.78 mA an emitter), with 87.5 mW from the supply. At fast_hot at full drive the
driver drew 31.2 mA, and after 40 ns of drive its thermal node rose 23.3 K, to 108.3 C at
85 C ambient. The driver's class-A current rises from 18.8 mA idle, so the driver runs hotter
under drive, while the output stage runs cooler. Riso2's and VCC2's three TopVia2 (30 mA) are
therefore exceeded at full drive at both fast corners. The circuit and layout are unchanged:
the datasheet and the layout notes now bound their figures to the sweep's top level, defining
the sweep's levels, and state the excess at full drive.

## Metal5 gaps under the wide-line spaces

The supply side of Riso1 and Riso2 (0.86 um of Metal1 to Metal5) stood 0.21 um above the
Metal5 ground bus, and Cd1's bottom plate 0.31 um below Cin's, both at the plain Metal5 space.
Beside a line wider than 0.39 um the kit asks 0.24 um (M5.e), and between plates wider than
10 um that run side by side for more than 10 um it asks 0.6 um (M5.f). The kit's deck, as
signoff runs it, reported neither. The supply sides now start 0.24 um above the bus, with
the same vias, and Cd1 sits 0.6 um below Cin; `tests/gds_wide_space.py` applies both rules
on Metal1 to Metal5 of the drawn core.
