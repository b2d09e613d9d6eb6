* orapa60 tile: 60 GHz vector-modulator phase shifter, four quadrature common-emitter devices
* R0 to R270 are the diode references' nodes, each fed by its DAC output. The coils are
* lumped Q = 15 models, off any drawn core.
.include coil.spice

.subckt pa_phase RFIN RFOUT VCC R0 R90 R180 R270 GND

* Lattice balun, RFIN to the antiphase pair P and N. The balun, the polyphase, the tuning coils,
* the DC blocks and the load were sized together by a search over tt, slow_hot and fast_cold for
* the least gain of the four one-device states, with each axis held 90 degrees from the next
XLb1 RFIN P coil l=128p
XCb1 RFIN N cap_cmim w=6.32u l=6.32u
XCb2 P GND cap_cmim w=8.04u l=8.04u
XLb2 N GND coil l=292p

* polyphase, first section: 61.6 ohm and 31.7 fF, centred at 82 GHz. Each output takes its own
* input through R and the input behind it through C
XRa0 P A0 GND rppd w=5.35u l=1u
XCa0 N A0 cap_cmim w=4.60u l=4.60u
XRa1 P A1 GND rppd w=5.35u l=1u
XCa1 P A1 cap_cmim w=4.60u l=4.60u
XRa2 N A2 GND rppd w=5.35u l=1u
XCa2 P A2 cap_cmim w=4.60u l=4.60u
XRa3 N A3 GND rppd w=5.35u l=1u
XCa3 N A3 cap_cmim w=4.60u l=4.60u

* second section: 231 ohm and 23 fF, centred at 30 GHz, staggered below the first so that
* the pair holds its balance while R and C move over the corners
XRb0 A0 Q0 GND rppd w=1.42u l=1u
XCb0 A3 Q0 cap_cmim w=3.92u l=3.92u
XRb1 A1 Q90 GND rppd w=1.42u l=1u
XCb1q A0 Q90 cap_cmim w=3.92u l=3.92u
XRb2 A2 Q180 GND rppd w=1.42u l=1u
XCb2q A1 Q180 cap_cmim w=3.92u l=3.92u
XRb3 A3 Q270 GND rppd w=1.42u l=1u
XCb3 A2 Q270 cap_cmim w=3.92u l=3.92u

* Each antiphase pair of outputs is tuned by one coil across it, whose midpoint is a virtual
* ground. Without them the device that is on pulls its node to a third of the others' swing
* through its input and Miller capacitance, and the best gain that the sizing search found was
* about 8 dB lower.
XLq1 Q0 Q180 coil l=266p
XLq2 Q90 Q270 coil l=266p

* quadrature devices, each with its DC block, its base feed and its own diode reference.
* The DC blocks (331 fF) are about six times a device's input capacitance, and the base feeds
* (5.2 kohm, 100 times the base's reactance at 60 GHz) settle the bias in about 2 ns
XCd0 Q0 B0 cap_cmim w=14.86u l=14.86u
XCd90 Q90 B90 cap_cmim w=14.86u l=14.86u
XCd180 Q180 B180 cap_cmim w=14.86u l=14.86u
XCd270 Q270 B270 cap_cmim w=14.86u l=14.86u
XRb0f R0 B0 GND rppd w=0.5u l=10u
XRb90f R90 B90 GND rppd w=0.5u l=10u
XRb180f R180 B180 GND rppd w=0.5u l=10u
XRb270f R270 B270 GND rppd w=0.5u l=10u

* Each device is four separate instances of two emitters, so that the area mismatch of one
* instance is averaged. At full scale a device carries 4.2 mA, 0.52 mA per emitter, chosen
* in the sizing search from 0.25 to 0.8 mA per emitter as the best gain over the corners for
* its current
XQ0a C B0 GND GND npn13G2 Nx=2
XQ0b C B0 GND GND npn13G2 Nx=2
XQ0c C B0 GND GND npn13G2 Nx=2
XQ0d C B0 GND GND npn13G2 Nx=2
XQ90a C B90 GND GND npn13G2 Nx=2
XQ90b C B90 GND GND npn13G2 Nx=2
XQ90c C B90 GND GND npn13G2 Nx=2
XQ90d C B90 GND GND npn13G2 Nx=2
XQ180a C B180 GND GND npn13G2 Nx=2
XQ180b C B180 GND GND npn13G2 Nx=2
XQ180c C B180 GND GND npn13G2 Nx=2
XQ180d C B180 GND GND npn13G2 Nx=2
XQ270a C B270 GND GND npn13G2 Nx=2
XQ270b C B270 GND GND npn13G2 Nx=2
XQ270c C B270 GND GND npn13G2 Nx=2
XQ270d C B270 GND GND npn13G2 Nx=2

* References, four instances of one emitter each at the devices' density, so that a device
* copies twice its DAC current. The base resistor is twice the device's feed, because the
* reference's base current is half the device's, so both drop the same voltage.
XQr0a R0 BR0 GND GND npn13G2 Nx=1
XQr0b R0 BR0 GND GND npn13G2 Nx=1
XQr0c R0 BR0 GND GND npn13G2 Nx=1
XQr0d R0 BR0 GND GND npn13G2 Nx=1
XRr0 R0 BR0 GND rppd w=0.5u l=20u
XQr90a R90 BR90 GND GND npn13G2 Nx=1
XQr90b R90 BR90 GND GND npn13G2 Nx=1
XQr90c R90 BR90 GND GND npn13G2 Nx=1
XQr90d R90 BR90 GND GND npn13G2 Nx=1
XRr90 R90 BR90 GND rppd w=0.5u l=20u
XQr180a R180 BR180 GND GND npn13G2 Nx=1
XQr180b R180 BR180 GND GND npn13G2 Nx=1
XQr180c R180 BR180 GND GND npn13G2 Nx=1
XQr180d R180 BR180 GND GND npn13G2 Nx=1
XRr180 R180 BR180 GND rppd w=0.5u l=20u
XQr270a R270 BR270 GND GND npn13G2 Nx=1
XQr270b R270 BR270 GND GND npn13G2 Nx=1
XQr270c R270 BR270 GND GND npn13G2 Nx=1
XQr270d R270 BR270 GND GND npn13G2 Nx=1
XRr270 R270 BR270 GND rppd w=0.5u l=20u

* reference decoupling, 0.5 pF, against what the base feeds bring back from the bases
XCr0 R0 GND cap_cmim w=18.26u l=18.26u
XCr90 R90 GND cap_cmim w=18.26u l=18.26u
XCr180 R180 GND cap_cmim w=18.26u l=18.26u
XCr270 R270 GND cap_cmim w=18.26u l=18.26u

* shared load: the feed coil tunes out the sixteen collectors, and the series cap_cmim brings
* 50 ohm up to the load line (also the DC block), both from the sizing search
XLc C VCC coil l=165p
XCo C RFOUT cap_cmim w=10.39u l=10.39u

.ends pa_phase
