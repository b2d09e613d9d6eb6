* orapa60 bias: diode-connected reference at 1 mA per emitter, and supply decoupling
.subckt pa_bias IREF REP FEED EREF VCC VCC1 VCC2 E2 E3 GND

* reference, one emitter at IREF = 1 mA; its collector is the IREF pin, which the switch joins
* to the stages' feeds
XQref IREF BREF EREF GND npn13G2 Nx=1

* base resistor: 4.5 kohm copies every stage's N x Rb drop, and about 4 kohm more offsets
* the stages' base current drawn from IREF. The offset is larger than 42 mA x Vt / IREF
* because it also lifts the low-beta corners, where the stages run low, more than the
* high-beta ones, where they run high (idle testbench, Rref and the reference's return fitted
* together for the least worst stage error over the five corners)
XRref REP BREF GND rppd w=0.5u l=16.35u

* feed decoupling, 1 pF (2.7 ohm at 60 GHz), on the stages' side of the switch. Above a few
* GHz it holds the feeds alone, because the switch and Rref isolate them from the diode
XCbus FEED GND cap_cmim w=14.6u l=45.44u

* the reference's own bus, 0.1 pF, against what the switch couples back from the feeds
XCref IREF GND cap_cmim w=7.7u l=7.7u

* rail isolation for the input and driver feeds (about 11 and 5.5 ohm)
XRiso1 VCC VCC1 GND rppd w=30u l=1u
XRiso2 VCC VCC2 GND rppd w=60u l=1u

* feed-coil decoupling: 1.5 pF (1.8 ohm at 60 GHz) for the input feed, returned to GND, and
* 3 pF each for the driver and output feeds, returned to their stage's emitter pad. At 1.5 pF
* the driver's S21 moved by 1 dB when its decoupling was halved
XCd1 VCC1 GND cap_cmim w=30.02u l=33.2u
XCd2 VCC2 E2 cap_cmim w=43.91u l=45.44u
XCd3 VCC E3 cap_cmim w=43.91u l=45.44u

* VCC1 damping, 1.2 pF in series with 5.8 ohm: without it the input feed resonates near
* 12 GHz and K falls to 0.04 at fast_cold when Cd1 is halved (crossing run)
XCsn1 VCC1 SN1 cap_cmim w=17.5u l=45.44u
XRsn1 SN1 GND GND rppd w=33.5u l=0.5u

.ends pa_bias
