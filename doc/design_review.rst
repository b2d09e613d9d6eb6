Design review findings
======================

The plan of orapa60 was read by reviewers who had only the specification and the plan, and
a fourth reading ran short simulations of stand-in stages. A second reading of the plan
added the cases C1 and C2, a reading before the layout added R15 to R19, a reading of the
drawn core with its GDS added R20 to R25, a reading of the power-down plan added R26 to R29,
and a reading of the core with its drawn returns and of the power-down plan again added R35
to R40. R30 to R34 concern the phased-array tile, whose phase shifter, DACs and control
logic are built, while the rest of the tile is not yet. R41 came from a run of the whole
amplifier under sustained full drive. R42 came from a run of the kit's spacing rules on
the drawn core. Each finding
below is kept with its failing case, its severity, what was changed, and the testbench or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The cascade of the first stage figures (6, 2 and -4 dBm with G3 = 8 dB and G2 = 7 dB)
       gives 3.66 dBm, not the 4.3 dBm budgeted, and less at the slow corners.
     - high
     - Stage currents re-budgeted to 6, 12 and 18 mA. The schematic reaches 6.3 to 9.5 dBm
       OP1dB over the five corners in the whole signoff run.
     - ``tests/test_cascade.py`` (3.66 dBm known answer); ``compression`` at five corners
       (row ``op1db``).
   * - R2
     - Gain falls 5 to 6 dB at slow_hot and rises about 6 dB at fast_cold, so a 20 dB
       typical design misses 14 dB at slow_hot.
     - high
     - The tables show fT falling from 307 to 233 GHz at slow_hot. The stages now run at
       1 mA per emitter, and the networks were tuned over tt, slow_hot, fast_cold and
       fast_hot together.
     - ``sparam`` rows ``s21`` and ``s21_mismatch`` (tt, slow_hot), ``rollett_k`` at
       fast_cold; ``python3 -m orapa60.tables`` at tt, slow_hot and fast_cold.
   * - R3
     - A 0.5 mA reference split over three diode references biases every stage at a third
       of its current, and base current loads the reference by up to 12 %.
     - high
     - One reference at IREF = 1 mA feeds every stage. Its base resistor carries 0.96 kohm
       more than the copied feed drop, which offsets the 37 mA / beta drawn from IREF to first
       order at any beta.
     - ``idle`` prints each stage's collector current at every corner; row ``pdc`` at tt.
   * - R4
     - The 2.2 V collector peak exceeds BVceo, and a kilohm base feed lets avalanche reverse
       the output base current at the fast corners.
     - high
     - Each output device has its own 0.5 kohm feed from the reference bus.
     - ``compression`` prints ``ib_out_min_ua``, held at zero or above at every corner by
       the project row ``output_base_current``.
   * - R5
     - Eight levels around the expected knee have no small-signal reference and can't
       follow the knee over corners, and a straight line misreads a hard knee.
     - high
     - Level 0 at -40 dBm, seven levels placed from the corner's own gain
       (``benches/sweep.spice``), OP1dB from a monotone cubic through the knee levels.
     - ``tests/test_compression.py`` (tanh and Rapp p = 3 at several grid offsets, within
       0.1 dB).
   * - R6
     - A 20-period DFT at 60 GHz has nulls every 3 GHz, so an oscillation at 30 or 45 GHz
       reads nothing.
     - medium
     - The idle figure is the total AC power at RFOUT over the last 2 ns.
     - ``tests/test_tone.py`` (-20 dBm tones at 30 and 60 GHz); row ``idle_output``.
   * - R7
     - Feed coils drawn on the bases, and one VCC node under all three coils, let the
       output current reach the earlier stages.
     - medium
     - Feed coils on the collectors. VCC1 and VCC2 are isolated by 11 and 5.5 ohm of rppd.
       The driver and output feed tops are decoupled to their own emitter pins, the input
       feed to GND. Lc3 takes VCC directly (no VCC3 pin), because any rppd in its 18 mA
       feed would cost collector swing.
     - Rows ``rollett_k`` and ``idle_output``; the crossing cases cd1_half to cd3_half in
       ``doc/crossings.md``, where S21 at tt moves by 0.18 dB at most. Cd2 was raised to
       3 pF after its first crossing run, and VCC1 got a damping branch (Csn1 and Rsn1)
       after halving Cd1 made the input feed resonate near 12 GHz.
   * - R8
     - A coil whose whole loss is series R drops 25 to 28 mV of DC and overstates the loss
       at low frequency.
     - medium
     - ``spice/coil.spice`` keeps a quarter of the 60 GHz loss as series R and the rest
       across L.
     - ``tests/test_coil.py`` (Q = 15.0 at 60 GHz, loss falling below it);
       ``stage_output`` prints the collector DC voltage.
   * - R9
     - PAE at 6 dB back-off is about 2 % in class A.
     - low
     - None yet. The stretch row stays printed. A parallel class-AB path is the way past it.
     - ``compression`` prints ``pae_backoff_pct`` at every corner.
   * - R10
     - The core had no emitter pins for the driver and the output stage, so no testbench
       could add their return inductance, and a shared ground lead couples the output
       current back to the input.
     - high
     - Core pins E2 and E3; ``spice/orapa60_top.spice`` returns E1 to E3 through their own
       estimated inductance. Decoupling returns to the stage's own emitter pin.
     - ``sparam`` and ``compression`` with the returns in place; case C2 below.
   * - R11
     - Under drive the output stage is class AB, and its DC current and the driver's
       share of the compression budget are larger than the load line says.
     - medium
     - The driver and the DC power under drive are taken from the stage testbenches.
     - ``stage_driver`` and ``stage_output`` print gain, OP1dB and DC current against
       level; ``compression`` prints ``pdc_max_mw``.
   * - R12
     - A 2 kohm base feed pulls the mirrored current down by up to 35 %, and a 14 or 24
       emitter device can't be one instance.
     - medium
     - Every stage has N x Rb = 4.5 kohm, copied by the reference's base resistor.
       Devices are separate instances of 6 or 9 emitters.
     - ``idle`` stage currents at every corner. LVS waits for the layout.
   * - R13
     - A supply step from zero leaves the stages off for nanoseconds, so the idle figures
       pass on an amplifier that is off.
     - medium
     - ``benches/idle.sp`` starts from the operating point at 0.95 vdd and steps to vdd in
       50 ps, runs 3.2 ns and averages the last 2 ns.
     - ``idle`` at every corner, stage currents printed.
   * - R14
     - A 1 ps transient step reads the gain 0.33 dB low.
     - low
     - Every transient steps at 0.4 ps or less (1/42 of a period in the driven ones).
     - ``amplify`` against ``sparam`` at tt (see below).
   * - C1
     - Signal wires inside the drawn core (driver and output bases, output collectors)
       carry tens of pH that a C-only extraction drops.
     - high
     - The C12 to driver, C23 to each output base, and each output collector wire leave the
       core on pins (C12B and B2, C23B with B3A and B3B, C3A and C3B), and
       ``spice/orapa60_top.spice`` models them as lines of the drawn length (R15).
     - ``sparam`` with the wires at half and twice their estimate: project rows
       ``wires_s21`` and ``wires_k``, and the locked rows judge the worst of all runs.
   * - C2
     - The stability rows rest on one guessed emitter-return inductance.
     - high
     - The returns were tuned over half to twice their estimate. At twice the estimate the
       first cut fell to K = 0.62 at fast_cold. A 4.7 ohm series base resistor in the
       driver and a retune fixed it. On the extracted core the returns come from the drawn
       straps (4.4 to 5.9 pH), and each doubled alone leaves K at 2.30 or more.
     - ``sparam`` runs the returns at half and twice the estimate: project rows
       ``returns_s21``, ``returns_match``, ``returns_output_match``, ``returns_k`` and
       ``returns_delta``, and the locked rows judge the worst of all runs.
   * - R15
     - The split signal-wire pins can't be drawn and LVS clean at once: drawn, each split
       group merges into one net, and left out, its estimated wire load is lost.
     - high
     - The lines between split pins are not drawn. ``spice/orapa60_top.spice`` models each one
       (``spice/line.spice``, its L and C per um from the drawn width and the height over the
       plane, half the capacitance at each end) with the length and width of the path that
       ``layout/orapa60_core.py`` writes. The driver's output to C23 is split the same way
       (C2 and C23T).
     - LVS of ``orapa60_core`` (``signoff/orapa60_core.toml``); ``sparam`` with the lines at
       half and twice their inductance (rows ``wires_s21`` and ``wires_k``);
       ``doc/layout.md`` lists each length.
   * - R17
     - A C-only extraction drops the inductance of every unsplit RF wire in the core and
       the resistance of the emitter via stacks.
     - medium
     - Cin abuts RFIN, Csh and Cblk share OUTM over 2 um, and every feed pin sits on its
       collector bar within 1.6 um of the core's edge. Each emitter return model carries
       the DC resistance of the drawn strap and of its column's stitch (0.527, 0.184 and
       0.168 ohm), and the reference's emitter is a split pin whose strap is modelled the
       same way (0.991 ohm, R21).
     - ``sparam``, ``idle`` and ``compression`` on the extracted core (stage currents
       printed); ``doc/layout.md`` gives each return's resistance and via counts.
   * - R18
     - Fast transistors with slow passives grow Cin and Csh against the fastest devices,
       which can use up the S11 and S22 margin; the crossing list had left it out.
     - medium
     - Crossings with fast transistors against slow passives and the reverse, each at
       1.14 and 1.26 V, added to ``make crossings``. The fast-slow cases first missed K
       (0.97) with the returns at half, and pass since the VCC1 damping.
     - ``doc/crossings.md`` (cases fast_slow_low, fast_slow_high, slow_fast_low and
       slow_fast_high).
   * - R16
     - Stage testbenches that observe internal nodes of the whole amplifier make the model
       agree with the transistors by construction.
     - high
     - Block testbenches (``benches/block_input.sp``, ``block_driver.sp``,
       ``block_output.sp``) run one stage at a time on the extracted core, driven through the
       source impedance that it sees in the amplifier (``benches/interfaces.sp``) and loaded by
       the next block, biased and undriven. The model's own OP1dB is held at 3 dBm or more by
       the project row model_own_op1db, and the planted fault with one-emitter output devices
       moves it to -4.3 dBm. The block testbenches showed the driver at its class-A limit at
       the amplifier's 1 dB point, and the driver went from 12 to 18 mA.
     - Model testbench at tt in the whole signoff run (model_op1db 0.57 dB,
       model_own_op1db 8.5 dBm), the fault ``output_pair_one_emitter``, and the model tests
       (a three-stage cascade worked by hand, a synthetic stage recovered from eight levels,
       the 3.66 dBm closed-form case, missing, truncated and garbled block results).
   * - R19
     - A model fed only at 60 GHz can't give compression against frequency.
     - medium
     - The block testbenches and the transistors' level sweep also run at 57 and 64 GHz in
       ``make records``, whose results are committed in ``doc/records/`` with the command
       that made them.
     - ``doc/records/frequency_tt.csv`` and the fine level sweeps ``fine_tt.csv`` and
       ``fine_slow_hot.csv``, made by ``make records`` on the extracted core.
   * - R20
     - The emitter returns were modelled as 3 pH vias to a ground plane under the devices,
       but the drawn core had none there: the IREF bus, the Rb3 feeds and the widened Cd2 and
       Cd3 plates lay under the E pads, VCC2 crossed the E2 pad, and the only ground metal
       was the bottom bus about 55 um away. With the returns scaled together, K fell to 0.80
       at three times the model at fast_cold.
     - high
     - The core draws a Metal1 ground plane (doubled on Metal2 below the pads) under the
       whole signal row. The IREF bus runs above the pads, the base feeds beside or above
       them, VCC2 turns below them, and Cd2 and Cd3 reach their pads through TopMetal1 tabs
       outside the columns. Each pad is the footprint of a column kept clear down to the
       plane and stitched at integration. ``spice/orapa60_top.spice`` takes each return's L
       and R from the strap and column that the layout script prints (2.24, 1.12 and
       1.01 pH). Ls went from 35.8 to 62 pH to hold S22 with the R23 crossing modelled.
     - ``tests/test_gds_returns.py`` on the drawn GDS; the sparam rows with the returns at
       half and twice (least K 7.3 at fast_cold); the scale at which K reaches 1 at
       fast_cold in ``doc/crossings.md``.
   * - R21
     - The stages ran 10 to 11 % under their copy ratio at slow_hot and 2 to 5.5 % over it at
       fast_cold, because Rref's offset was set for 37 mA at 27 C and the reference strap's
       drop was not in the simulation.
     - medium
     - The reference's emitter is a split pin (EREF) whose strap is modelled like the stage
       returns, and Rref (16.35 um, about 8.6 kohm) and the reference's return (0.99 ohm)
       were fitted together on the idle testbench. The stages now run from 95.9 % (slow_hot)
       to 107.6 % (fast_cold) of their ratio, with the bias switch in place. The aim of 5 % is missed at the fast corners,
       because the stages run hotter than the reference; the attempts are in
       ``doc/failures.md``. S21 over mismatch rose from 14.49 to 15.69 dB at slow_hot.
     - idle testbench, ``ic_*_ratio_pct`` and ``ic_ratio_error_pct`` at every corner;
       ``s21_mismatch``.
   * - R22
     - S21 falls 2.4 to 2.8 dB from 57 to 64 GHz and peaks 4 to 6 dB higher at 34 to
       40 GHz.
     - low
     - Reported, not retuned.
     - sparam figures ``s21_57_db``, ``s21_64_db``, ``s21_peak_db`` and ``s21_peak_ghz``,
       in the datasheet's table.
   * - R23
     - The C2-C23T line crosses the C3A-C3 line at the top edge, and the crossing was not
       modelled.
     - low
     - Modelled as 6 fF between the C23T end and the middle of the C3A line, the upper end
       of the estimate. At 6 fF the old Ls left S22 at -5.8 dB at fast_cold, so Ls was
       lengthened.
     - sparam (``s22`` and ``returns_output_match``).
   * - R24
     - The collector row held collector to ground against BVcbo, the least base current
       occurs undriven, and the driver's heating had no figure.
     - low
     - The compression testbench prints the output devices' Vcb and Vce peaks, the least
       output base current at the top drive level and the driver's junction rise; the
       datasheet's limits table uses them.
     - compression figures ``vcb_peak_v``, ``vce_peak_v``, ``ib_out_top_ua`` and
       ``tj_rise_driver_k``.
   * - R25
     - The IREF pin sits at up to 0.94 V at slow_cold, leaving a PMOS source on 1.14 V about
       0.2 V, while every testbench fed IREF from an ideal source.
     - medium
     - ``benches/iref_source.sp`` feeds IREF from a mirror of the kit's lv PMOS on VCC and
       prints the stage currents against the ideal source. At slow_cold the mirror gives
       0.966 mA and the stages 3.5 % less current. The datasheet states the pin's range and
       the compliance that a source needs.
     - iref_source testbench at slow_cold (stretch row ``iref_source_error``, reported).
   * - R26
     - An ideal IREF source can't be stopped by a series switch: the pin rises above VCC and
       the whole 1 mA flows through the off switch into the clamp.
     - high
     - The switch sits on the stages' side of the reference, so the source is never
       stopped by orapa60, and every standby and wake-up testbench feeds IREF from a mirror of
       the kit's lv PMOS on VCC (``benches/pmos_source.spice``), which the user stops for
       power-down. VCC must rise before the source, as the datasheet states.
     - standby testbench at every corner (rows ``standby_current`` and
       ``powerdown_current``), with the PMOS source.
   * - R27
     - A series switch in the IREF path sets the pin's compliance: a narrow PMOS drops 0.2 V.
     - medium
     - The switch carries only the stages' base current (0.05 to 0.3 mA): 84 um of lv PMOS in
       eight fingers drops about 4 mV at slow_cold, and a replica at 1/42 of its width in
       series with Rref copies that drop, so the pin stays in its 0.82 to 0.94 V range.
     - idle testbench's ``viref_v`` at every corner; iref_source at slow_cold.
   * - R28
     - Three off stages isolate only about 25 dB at 64 GHz, because the driver's and output
       stage's Cbc sit at few-ohm nodes.
     - medium
     - Bound at -20 dB at every corner, with -30 dB as a goal. The goal is not met (about -24
       to -27 dB) and is listed as pending; shunt switches at B1 and C1 would be needed.
     - sparam with EN low (rows ``standby_isolation`` and ``standby_isolation_goal``).
   * - R29
     - The EN edge's own bias step reaches RFOUT for 0.3 to 2 ns, so a no-oscillation figure
       across the edge measures the edge.
     - low
     - The idle-after-EN testbench reads the undriven output from 6 ns after the EN rise.
     - ``benches/idle_en.sp``, row ``idle_output_after_en``.
   * - R30
     - The polyphase resistors tie the four bases together at DC and a lattice balun's shunt
       coil grounds a node, so the DACs could not set separate weights.
     - high
     - Each base has its own cap_cmim DC block (331 fF) and its own 5.2 kohm rppd feed from
       its own diode reference, so each device's current follows its DAC alone.
     - ``phase`` testbench at every state and corner; ``states.csv`` in each run lists every
       reference's current beside the state's gain and phase.
   * - R31
     - Loaded by the devices, the polyphase gives each base a quarter of the input, and a
       common-emitter device compresses near one Vt of base swing, so the modulator's input
       1 dB point would sit near -10 dBm at -20 C.
     - high
     - The devices run at 0.52 mA per emitter with their intrinsic emitter resistance, and
       the state that compresses first (code 4, two devices near 0.8 of full scale) reaches
       its input 1 dB point at 2.6 dBm or more over the corners. The gain buffer after the
       modulator comes with the tile.
     - ``phase_compression`` at code 4 at every corner (row ``phase_ip1db``).
   * - R32
     - A DAC steering into a base feed sets base current, so the weight would follow beta,
       and 2 to 8 uA charging a base node would take up to 470 ns.
     - high
     - Each DAC output feeds a diode reference of four npn13G2 instances with its own base
       resistor and 0.5 pF, so the weight is a collector-current ratio. The DAC's lv PMOS
       units run in moderate inversion (Vsd,sat 0.15 V at slow_cold), the sign and magnitude
       switch their gates between VB and VCC, and a helper holds VB through a step.
     - ``dac`` testbench at every corner (rows ``dac_dnl``, ``dac_settle``, and
       ``dac_compliance`` at slow_cold); ``phase_settle`` at every corner.
   * - R33
     - The register had no reset, and a frame with one clock edge too few or too many would
       be loaded with every field slipped.
     - high
     - RSTN clears every register to all channels off. A bit count runs while CSN is low,
       and LOAD applies a frame only after exactly 24 bits and with CSN high; a broken frame
       cancels a waiting one. The table sits ahead of the shadow registers, and LOAD is its
       own clock group.
     - ``benches/tile_ctrl_tb.sv`` through the logic testbench (row ``ctrl_failures``), the
       planted bit-count fault, and the flow's slack rows at 50 MHz.
   * - R34
     - With one instance per device and per reference, mismatch used most of the phase error
       budget (4.3 degrees at the 90th percentile in the review's model).
     - medium
     - Each device is four instances of two emitters and each reference four of one emitter,
       each drawing its own mismatch.
     - ``phase`` over the mismatch run at tt with the typical corner's table (rows
       ``phase_rms_mismatch`` and ``gain_rms_mismatch``).
   * - R35
     - Four modelled lines could not land as modelled: B1, B3A and B3B lay under emitter
       straps and stacks, B1A, C12B and C23B on capacitor bottom plates under the MIM, and the
       straight C12B-B2 route crossed the VCC2 strip.
     - high
     - Every split pin is now a TopMetal2 pin on a via stack with nothing of another net
       above it, and the supply pins sit on their decoupling plates, so no strip crosses a
       path from a DC block to its base. The layout script writes each modelled line's path
       and width beside the GDS, and the line model takes its inductance and capacitance from
       the drawn width (0.73 pH and 0.062 fF per um at 2 um). The C2-C23T line is drawn as a
       20 um leg, a 10 um run above the edge and a 5 um leg, which holds S22 at fast_cold
       with the lines at twice their estimate to -8.8 dB.
     - ``tests/gds_lines.py`` (each path clear on TopMetal2 from pin to pin, pins uncovered,
       lengths and widths as modelled, hand-made failing cases); sparam rows with the lines
       at half and twice.
   * - R36
     - The TopMetal2 supply strips from each feed coil's pin to its decoupling (about 60, 27
       and 23 um) sat in series with the coils' cold ends and were not modelled.
     - medium
     - The strips are gone from the core: VCC1, VCC2 and VCC are pins on their decoupling
       plates, and the lead from each to its coil at the top edge is a modelled line (21.5,
       64.9 and 20.5 um) that the half and twice variants include. Each feed coil is its
       tuned value less its lead, so coil and lead keep the tuned inductance.
     - sparam rows with the lines at half and twice; ``tests/gds_lines.py`` walks each lead.
   * - R37
     - A local capacitor at a coil pin with the remaining strip and the far Cd makes a
       parallel resonance at 34 to 72 GHz.
     - medium
     - No local capacitor was added: each coil reaches its own decoupling capacitor over
       its modelled lead, so there is no second capacitor to resonate with.
     - sparam from 1 to 120 GHz with the leads modelled (rows ``rollett_k``,
       ``returns_k`` and ``wires_k``).
   * - R38
     - A series switch in the IREF path stops the source, whose gate then recovers over about
       50 ns, and the output stage peaks at 3.46 mA per emitter on wake-up at fast_hot.
     - high
     - The switch and the clamp sit between the reference's bus and the stage feeds, and the
       reference keeps its 1 mA in standby. Wake-up to 0.5 dB and 5 degrees takes about 4 ns
       at every corner, and the stage current stays under 2 mA per emitter (one-period mean)
       through the edges at full drive.
     - wakeup testbench at every corner, IREF from the PMOS mirror (rows ``wakeup_time``,
       ``turnoff_time``, ``edge_collector_current``, ``edge_collector_peak`` and
       ``edge_output_base_current``).
   * - R39
     - The off-current row counted the bench mirror's 0.1 mA reference branch.
     - medium
     - Standby current counts orapa60's VCC with the source running; power-down current
       counts VCC and the source's output device with the source stopped. The source's
       reference branch and the 1 mA into the reference in standby are stated in the
       datasheet.
     - standby testbench at every corner (``standby_current``, ``powerdown_current``, and the
       printed ``source_reference_standby_ua``).
   * - R40
     - The IREF pin's range was stated inconsistently, and the IREF row had no number.
     - low
     - The pin's range is 0.82 to 0.94 V with the switch on the stages' side, and the
       iref_source row reports the stage-current error with the bench's PMOS mirror at
       slow_cold.
     - idle ``viref_v`` at every corner; iref_source at slow_cold (stretch row
       ``iref_source_error``).
   * - R41
     - At full drive the driver draws over 31 mA at fast corners, above its feed's TopVia2
       (30 mA), reaching 108 C.
     - medium
     - Documents bound figures to the sweep's top level and state the excess.
     - None; the sweep stops short.
   * - R42
     - The core's Metal5 broke the kit's spaces beside wide lines: 0.21 um above the ground
       bus (M5.e, 0.24 um) and 0.31 um between the Cd1 and Cin plates (M5.f, 0.6 um).
     - high
     - Riso1's and Riso2's supply sides start 0.24 um above the bus; Cd1 sits 0.6 um below Cin.
     - ``tests/gds_wide_space.py`` on the drawn core, Metal1 to Metal5.
