# orapa60 bias switch block and Cref, drawn into the core by orapa60_core.py

FINGER = 0.51               # lv MOS PCell finger pitch
SWITCH_FINGERS = 8          # the switch's fingers, each 10.5 um long
SWITCH = 10.5
REPLICA = 2.0
GAP = 0.6                   # active to active between the switch and the replica
FEED_X = (23.0, 24.0)       # FEED bar and riser on Metal4, and the left end of the feed bus
EN_PIN = (38.15, 39.15)
CREF = (7.7, 7.7)
X_INVERTER = 4.1
ROW = 41.2                  # the inverter's PMOS, 2 um high
Y_SWITCH = 38.7             # bottom of the switch's active
IREF_EAST = (43.25, 43.85)  # IREF's Metal3 east to Cref
BLOCK_TOP = 45.3
RAIL = (34.2, 35.2)         # GND rail

def active_width(fingers):
    return 0.3 + FINGER * fingers


def stripe(x, k):
    """Centre of a PCell's k-th source or drain stripe."""
    return x + 0.15 + FINGER * k


def gate(x, k):
    """Left edge of a PCell's k-th gate, 0.13 um wide."""
    return x + 0.34 + FINGER * k


def draw(core, rref_pad, iref_metal3, feed_bus, cbus, cd2, vcc_tap):
    """Draws the block under Rref's lower pad (REP). iref_metal3 and feed_bus are the y ranges of
    the IREF pin's Metal3 and of the feed bus, vcc_tap the Metal4 of Riso1's supply side."""
    box, via_array, place, pin, db, nm = core.box, core.via_array, core.place, core.pin, core.db, core.nm

    def shape(layer, x1, y1, x2, y2):
        core.top.shapes(core.layout.layer(*layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def contact(x, y):
        shape((6, 0), x, y, x + 0.16, y + 0.16)

    def poly(x1, y1, x2, y2):
        shape((5, 0), x1, y1, x2, y2)

    def via1(x1, y1, x2, y2, tag=None):
        return via_array("Via1", 0.19, 0.29, (x1, y1, x2, y2), tag)

    # PMOS devices in one n-well: the inverter's PMOS and a well tie on the left, the switch turned
    # by 90 degrees so its eight fingers run along x, and the replica right above it in the same
    # orientation, its drain under Rref's lower pad, so REP rises straight into it
    x_replica = (rref_pad[0] + rref_pad[2]) / 2 - REPLICA / 2
    x_switch = FEED_X[0] - 0.7 - SWITCH
    y_replica = Y_SWITCH + active_width(SWITCH_FINGERS) + GAP
    x_inverter = X_INVERTER
    x_tie_left = x_inverter + active_width(1) + GAP
    x_tie_right, y_tie_right = x_replica + REPLICA + 0.75, y_replica + 0.05
    x_clamp = FEED_X[0] + 2.2

    # XMsw, 2 um for each of the 42 stage emitters; XMrep, 2 um for the reference's one
    place("pmos", {"w": "84u", "l": "0.13u", "ng": SWITCH_FINGERS}, x_switch + SWITCH, Y_SWITCH, 1)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_replica + REPLICA, y_replica, 1)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_inverter, ROW)   # XMinp, 0.2 pF of gate in 0.2 ns
    place("ntap1", {"w": "1u", "l": "1u"}, x_tie_left, ROW + 0.5)
    place("ntap1", {"w": "1u", "l": "1u"}, x_tie_right, y_tie_right)
    well_top = y_tie_right + 1.24
    shape((31, 0), x_inverter - 0.31, ROW - 0.31, x_switch - 1.9, ROW + 2.31)
    # the deck grows a buried layer inside a wide well, 1 um in from its edge, and the ties carry
    # their own, so the well reaches 1 um past the right tie's to end the two flush (NBL.a)
    shape((31, 0), x_switch - 1.9, Y_SWITCH - 0.31, x_tie_right + 2.24, well_top)
    # the switch's and the replica's own pSD would stand closer than their space, so one joins them
    shape((14, 0), x_replica - 0.3, y_replica - GAP, x_replica + REPLICA + 0.3, y_replica)

    # stripe k of the switch runs along x at y_stripe(k): sources (even) out to the left onto the
    # IREF bar, drains (odd) out to the right onto the FEED bar
    def y_stripe(k, y=Y_SWITCH):
        return y + 0.07 + FINGER * k

    iref = (x_switch - 1.7, x_switch - 0.7)
    feed = (FEED_X[0], FEED_X[0] + 1.0)
    for k in range(0, SWITCH_FINGERS + 1, 2):
        box("Metal1", iref[0], y_stripe(k), x_switch, y_stripe(k) + 0.16)
    for k in range(1, SWITCH_FINGERS, 2):
        box("Metal1", x_switch + SWITCH, y_stripe(k), feed[1], y_stripe(k) + 0.16)
    low, high = y_stripe(0), y_stripe(SWITCH_FINGERS) + 0.16
    box("Metal1", iref[0], low, iref[1], high)
    box("Metal1", feed[0], y_stripe(1), feed[1], y_stripe(SWITCH_FINGERS - 1) + 0.16)

    # replica: source joined to the switch's top source stripe, drain up to REP, gate contacted at
    # its right end and tied up out of the block into the plane
    box("Metal1", x_replica, y_stripe(SWITCH_FINGERS), x_replica + REPLICA, y_stripe(0, y_replica) + 0.16)
    box("Metal1", rref_pad[0], y_stripe(1, y_replica), rref_pad[2], rref_pad[3])
    gate_y = y_replica + 0.34
    poly(x_replica + REPLICA, gate_y, x_replica + REPLICA + 0.5, gate_y + 0.13)
    poly(x_replica + REPLICA + 0.2, gate_y - 0.085, x_replica + REPLICA + 0.5, gate_y + 0.215)
    contact(x_replica + REPLICA + 0.27, gate_y - 0.015)
    tie_gnd = (x_replica + REPLICA + 0.22, gate_y - 0.065, x_replica + REPLICA + 0.48, BLOCK_TOP + 1.0)
    box("Metal1", *tie_gnd)
    core.ground.insert(db.Box(*(nm(v) for v in tie_gnd)))

    # switch gates joined by a poly bar at their left ends, contacted below the switch on ENB
    enb = (Y_SWITCH - 0.8, Y_SWITCH - 0.4)
    gate_bar = (x_switch - 0.45, x_switch - 0.15)
    poly(gate_bar[0], enb[0] - 0.05, gate_bar[1], Y_SWITCH + 0.34 + FINGER * (SWITCH_FINGERS - 1) + 0.13)
    contact(gate_bar[0] + 0.07, enb[0] + 0.12)

    # IREF: the bar up through Via1 and Via2 onto Metal3, which rises to the pin's Metal3 and runs
    # east to Cref
    stack_top = IREF_EAST[1]
    box("Metal2", iref[0], low, iref[1], stack_top)
    via1(iref[0], low, iref[1], high, "switch_iref")
    via_array("Via2", 0.19, 0.29, (iref[0], low, iref[1], stack_top), "switch_iref")
    box("Metal3", iref[1] - 2.0, low, iref[1], iref_metal3[1])
    east = iref[1]

    # ENB: from the inverter's drain along the row, down past the pull-down's gate and under the
    # switch to the clamp
    row_enb = (ROW - 0.9, ROW - 0.26)
    enb_drop = (iref[0] - 0.8, iref[0] - 0.5)
    box("Metal1", stripe(x_inverter, 0) - 0.08, row_enb[0], enb_drop[1], row_enb[1])
    box("Metal1", enb_drop[0], enb[0], enb_drop[1], row_enb[1])
    box("Metal1", enb_drop[0], enb[0], x_clamp - 0.25, enb[1])

    # VCC on Metal2, fed up the left edge on Metal4: a track under the row to the left tie and the
    # pull-down's gate, and one along the top of the block to the right tie. The inverter's source
    # joins the left tie
    vcc = (ROW - 1.6, ROW - 1.2)
    vcc_top = (well_top - 0.4, well_top)
    box("Metal2", 0.5, vcc[0], enb_drop[0] - 0.3, vcc[1])
    box("Metal2", x_tie_left + 0.2, vcc[0], x_tie_left + 0.8, vcc_top[1])
    via1(x_tie_left + 0.2, ROW + 0.7, x_tie_left + 0.8, ROW + 1.3)
    box("Metal2", x_tie_left + 0.2, vcc_top[0], x_tie_right + 0.8, vcc_top[1])
    box("Metal2", x_tie_right + 0.2, y_tie_right + 0.2, x_tie_right + 0.8, vcc_top[1])
    via1(x_tie_right + 0.2, y_tie_right + 0.2, x_tie_right + 0.8, y_tie_right + 0.8)
    box("Metal1", stripe(x_inverter, 1) - 0.08, ROW + 0.53, x_tie_left + 0.5, ROW + 1.47)
    box("Metal4", 0.5, vcc_tap[1], vcc_tap[0] + 0.6, vcc_tap[3])
    box("Metal4", 0.5, vcc_tap[1], 1.3, vcc[1])
    box("Metal3", 0.5, vcc[0], 1.3, vcc[1])
    for name in ("Via2", "Via3"):
        via_array(name, 0.19, 0.29, (0.5, vcc[0] + 0.05, 1.3, vcc[1] - 0.05))

    # EN inverter: NMOS under the PMOS, gates joined in poly and contacted between them, drains
    # (stripe 0) joined into ENB
    y_nmos = ROW - 4.0
    place("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, x_inverter, y_nmos)   # XMinn, half the PMOS
    left = gate(x_inverter, 0)
    poly(left, y_nmos + 1.18, left + 0.13, ROW - 0.18)
    en = (y_nmos + 1.25, y_nmos + 1.65)
    poly(left, en[0], left + 0.4, en[1])
    contact(left + 0.16, en[0] + 0.12)
    box("Metal1", left + 0.08, en[0], left + 0.42, en[1])
    via1(left + 0.08, en[0], left + 0.42, en[1])
    box("Metal1", stripe(x_inverter, 0) - 0.08, y_nmos + 1.0, stripe(x_inverter, 0) + 0.08, ROW)
    box("Metal1", stripe(x_inverter, 1) - 0.08, RAIL[0], stripe(x_inverter, 1) + 0.08, y_nmos)

    # pull-down: drain head on EN, gate on VCC, source head on GND
    x_pull, y_pull = x_inverter + 1.0, y_nmos - 1.2
    place("nmos", {"w": "0.15u", "l": "5u", "ng": 1}, x_pull, y_pull)   # XMpd, about 5 uA from a high EN
    box("Metal1", x_pull + 0.07, y_pull + 0.02, x_pull + 0.37, en[1])
    via1(x_pull + 0.07, en[0], x_pull + 0.37, en[1])
    x_gate = x_pull + 2.7
    poly(x_gate, y_pull + 0.405, x_gate + 0.3, y_pull + 0.8)
    contact(x_gate + 0.07, y_pull + 0.55)
    box("Metal1", x_gate, y_pull + 0.5, x_gate + 0.3, vcc[1])
    via1(x_gate, vcc[0], x_gate + 0.3, vcc[1])
    box("Metal1", x_pull + 5.51, RAIL[0], x_pull + 5.67, y_pull + 0.28)

    # EN pin
    box("Metal2", 1.2, en[0], x_pull + 0.37, en[1])
    box("Metal3", 0.0, EN_PIN[0], 2.0, EN_PIN[1])
    via_array("Via2", 0.19, 0.29, (1.2, en[0], 2.0, en[1]))
    core.pins["EN"] = pin("EN", "Metal3", 0.0, EN_PIN[0], 1.0, EN_PIN[1])

    # feed clamp right of the FEED bar: drain onto the riser's Metal2, sources down to GND, gates
    # on a poly bar above, contacted at its left end
    y_clamp = Y_SWITCH
    place("nmos", {"w": "8u", "l": "0.13u", "ng": 2}, x_clamp, y_clamp)   # XMcl, pulls Cbus down at turn-off
    clamp_drain = stripe(x_clamp, 1)
    strap = (y_clamp + 1.8, y_clamp + 2.2)
    box("Metal1", clamp_drain - 0.145, strap[0], clamp_drain + 0.145, strap[1])
    via1(clamp_drain - 0.145, strap[0], clamp_drain + 0.145, strap[1], "switch_feed")
    box("Metal2", feed[0], strap[0], clamp_drain + 0.145, strap[1])
    for k in (0, 2):
        box("Metal1", stripe(x_clamp, k) - 0.08, RAIL[0], stripe(x_clamp, k) + 0.08, y_clamp)
    clamp_bar = (y_clamp + 4.18, y_clamp + 4.6)
    poly(x_clamp - 0.45, clamp_bar[0], gate(x_clamp, 1) + 0.13, clamp_bar[1])
    contact(x_clamp - 0.33, clamp_bar[0] + 0.13)
    box("Metal1", x_clamp - 0.55, enb[0], x_clamp - 0.25, clamp_bar[1] - 0.08)
    box("Metal1", x_clamp - 0.55, clamp_bar[0] + 0.08, x_clamp - 0.12, clamp_bar[1] - 0.08)

    # GND rail and substrate ties; the rail reaches out of the block into the plane
    right = x_clamp + active_width(2) + 1.0
    box("Metal1", 0.3, RAIL[0], right, RAIL[1])
    core.ground.insert(db.Box(nm(0.3), nm(RAIL[0]), nm(right), nm(RAIL[1])))
    for x in (1.2, 12.0, 23.0, right - 2.0):
        core.ptap(x, RAIL[0])

    # FEED up the riser from the drain bar to the left end of the feed bus
    riser = (feed[0], y_stripe(1), feed[1], y_stripe(SWITCH_FINGERS - 1) + 0.16)
    for layer in ("Metal2", "Metal3", "Metal4"):
        box(layer, *riser)
    for name in ("Via1", "Via2", "Via3"):
        via_array(name, 0.19, 0.29, riser, "switch_feed_riser")
    box("Metal4", FEED_X[0], riser[1], FEED_X[1], feed_bus[1])
    box("Metal3", FEED_X[0], feed_bus[0], FEED_X[1], feed_bus[1])
    for name in ("Via2", "Via3"):
        via_array(name, 0.19, 0.29, (FEED_X[0] + 0.05, feed_bus[0] + 0.05, FEED_X[1] - 0.05, feed_bus[1] - 0.05),
                  "switch_feed_bus")

    # Cref in the free band between Cbus and Cd2: the top plate on a TopMetal1 tab over a stack
    # that IREF reaches on Metal3, the bottom plate on a stack down to the plane
    x_cref = cbus["bottom"][2] + 3.9
    assert x_cref + CREF[0] + 1.2 <= cd2["bottom"][0] - 1.2
    cref = core.cmim(x_cref, ROW - 2.3, *CREF)
    tab = (x_cref - 2.6, IREF_EAST[0] - 0.8, x_cref - 0.4, IREF_EAST[0] + 1.4)
    core.stack(tab, "Metal3", "TopMetal1", "cref")
    box("TopMetal1", tab[0], tab[1], cref["top"][0] + 1.0, tab[3])
    box("Metal3", east - 0.8, IREF_EAST[0], tab[0] + 0.5, IREF_EAST[1])
    ground = (cref["bottom"][0], cref["bottom"][1] - 3.0, cref["bottom"][2], cref["bottom"][1])
    core.stack(ground, "Metal1", "Metal5", "cref_gnd")
    core.ground.insert(db.Box(*(nm(v) for v in ground)))

    # the plane keeps out of the block but overlaps the rail's lower half. It also keeps a strip
    # along the left edge, its one way into the part under Cin that holds the EREF pad, because
    # Rref and the block close that part off everywhere else
    block = (x_inverter - 1.5, RAIL[0] + 0.7, right + 0.3, BLOCK_TOP)
    core.devices.insert(db.Box(*(nm(v) for v in block)))
    return block
