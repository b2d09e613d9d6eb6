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
