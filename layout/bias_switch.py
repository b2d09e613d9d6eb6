# orapa60 bias switch block and Cref, drawn into the core by orapa60_core.py

FINGER = 0.51               # lv MOS PCell finger pitch
SWITCH_HALF = 21            # fingers in each half of the switch
GAP = 0.6                   # active to active along the PMOS row
FEED_X = (23.0, 24.0)       # FEED riser on Metal4, and the left end of the feed bus
EN_PIN = (38.15, 39.15)
CREF = (7.7, 7.7)
ROW = 41.2                  # PMOS actives, 2 um high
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

    # PMOS row in one n-well: inverter PMOS, well tie, switch half, replica, switch half, well
    # tie. The replica sits in the switch's row and orientation with its drain right under
    # Rref's lower pad, so REP rises straight into it
    x_replica = rref_pad[0] + 0.08 - 0.58
    x_left = x_replica - GAP - active_width(SWITCH_HALF)
    x_right = x_replica + active_width(1) + GAP
    x_tie_left = x_left - GAP - 1.0
    x_inverter = x_tie_left - GAP - active_width(1)
    x_tie_right = x_right + active_width(SWITCH_HALF) + GAP
    well = (x_inverter - 0.31, ROW - 0.31, x_tie_right + 1.31, ROW + 2.31)
    x_clamp = well[2] + 0.55
    halves = (x_left, x_right)

    for x in halves:
        place("pmos", {"w": "42u", "l": "0.13u", "ng": SWITCH_HALF}, x, ROW)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_replica, ROW)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_inverter, ROW)
    for x in (x_tie_left, x_tie_right):
        place("ntap1", {"w": "1u", "l": "1u"}, x, ROW + 0.5)
    shape((31, 0), *well)
    # one pSD over the switch and replica, whose own pSD would stand closer than their space
    shape((14, 0), x_left - 0.18, ROW - 0.3, x_right + active_width(SWITCH_HALF) + 0.18, ROW + 2.3)

    # sources on IREF: a pad and a Via1 on each even stripe, under one Metal2 bar
    source = (ROW + 2.15, ROW + 2.55)
    drain = (ROW + 2.9, ROW + 3.7)
    for x, fingers in ((x_left, SWITCH_HALF), (x_replica, 1), (x_right, SWITCH_HALF)):
        for k in range(0, fingers + 1, 2):
            centre = stripe(x, k)
            box("Metal1", centre - 0.145, ROW + 2.0, centre + 0.145, source[1])
            via1(centre - 0.145, source[0], centre + 0.145, source[1], "switch_iref")
    box("Metal2", stripe(x_left, 0) - 0.145, source[0], stripe(x_right, SWITCH_HALF - 1) + 0.145, source[1])

    # drains on FEED: odd stripes up to a Metal1 bar over each half, joined over the replica
    for x in halves:
        for k in range(1, SWITCH_HALF + 1, 2):
            centre = stripe(x, k)
            box("Metal1", centre - 0.08, ROW + 2.0, centre + 0.08, drain[0])
    clamp_drain = stripe(x_clamp, 1)
    box("Metal1", stripe(x_left, 1) - 0.08, drain[0], stripe(x_left, SWITCH_HALF) + 0.08, drain[1])
    box("Metal1", stripe(x_right, 1) - 0.08, drain[0], clamp_drain + 0.08, drain[1])
    bridge = (stripe(x_left, SWITCH_HALF) - 0.9, stripe(x_right, 1) + 0.9)
    box("Metal2", bridge[0], drain[0], bridge[1], drain[1])
    via1(bridge[0], drain[0], bridge[0] + 0.8, drain[1], "switch_feed")
    via1(bridge[1] - 0.8, drain[0], bridge[1], drain[1], "switch_feed")

    # REP
    centre = stripe(x_replica, 1)
    box("Metal1", centre - 0.08, ROW + 2.0, centre + 0.22, rref_pad[3])

    # gates on ENB: a poly bar under each half, contacted at every other finger
    bar = (ROW - 0.6, ROW - 0.18)
    enb = (ROW - 0.9, ROW - 0.26)
    for x in halves:
        poly(gate(x, 0) - 0.1, bar[0], gate(x, SWITCH_HALF - 1) + 0.23, bar[1])
        for k in range(0, SWITCH_HALF, 2):
            contact(gate(x, k) - 0.015, bar[0] + 0.11)
    box("Metal1", stripe(x_inverter, 0) - 0.08, enb[0], gate(x_left, SWITCH_HALF - 1) + 0.23, enb[1])
    box("Metal1", gate(x_right, 0) - 0.1, enb[0], x_clamp - 0.25, enb[1])
    enb_bridge = (gate(x_left, SWITCH_HALF - 1) - 0.7, gate(x_right, 0) + 0.8)
    box("Metal2", enb_bridge[0], enb[0] + 0.1, enb_bridge[1], enb[1] - 0.1)
    via1(enb_bridge[0], enb[0] + 0.1, enb_bridge[0] + 0.8, enb[1] - 0.1)
    via1(enb_bridge[1] - 0.8, enb[0] + 0.1, enb_bridge[1], enb[1] - 0.1)

    # replica gate on GND, under the ENB bridge
    centre = gate(x_replica, 0) + 0.065
    poly(centre - 0.15, bar[0], centre + 0.15, bar[1])
    contact(centre - 0.08, bar[0] + 0.11)
    box("Metal1", centre - 0.15, RAIL[0], centre + 0.15, enb[1])

    # VCC track on Metal2, fed up the left edge on Metal4; the well ties drop onto it, and the
    # inverter's source joins the left tie
    vcc = (ROW - 1.6, ROW - 1.2)
    box("Metal2", 0.5, vcc[0], x_tie_right + 0.9, vcc[1])
    for x in (x_tie_left, x_tie_right):
        box("Metal2", x + 0.2, vcc[0], x + 0.8, ROW + 1.3)
        via1(x + 0.2, ROW + 0.7, x + 0.8, ROW + 1.3)
    box("Metal1", stripe(x_inverter, 1) - 0.08, ROW + 0.53, x_tie_left + 0.5, ROW + 1.47)
    box("Metal4", 0.5, vcc_tap[1], vcc_tap[0] + 0.6, vcc_tap[3])
    box("Metal4", 0.5, vcc_tap[1], 1.3, vcc[1])
    box("Metal3", 0.5, vcc[0], 1.3, vcc[1])
    for name in ("Via2", "Via3"):
        via_array(name, 0.19, 0.29, (0.5, vcc[0] + 0.05, 1.3, vcc[1] - 0.05))

    # EN inverter: NMOS under the PMOS, gates joined in poly and contacted between them, drains
    # (stripe 0) joined into ENB
    y_nmos = ROW - 4.0
    place("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, x_inverter, y_nmos)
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
    place("nmos", {"w": "0.15u", "l": "5u", "ng": 1}, x_pull, y_pull)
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

    # feed clamp right of the well: drain up into the FEED bar, sources down to GND, gates on a
    # poly bar above, contacted at its left end
    y_clamp = ROW - 2.0
    place("nmos", {"w": "8u", "l": "0.13u", "ng": 2}, x_clamp, y_clamp)
    box("Metal1", clamp_drain - 0.08, y_clamp + 4.0, clamp_drain + 0.08, drain[0])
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

    # FEED riser
    riser = (FEED_X[0], drain[0], FEED_X[0] + 2.0, drain[1])
    for layer in ("Metal2", "Metal3", "Metal4"):
        box(layer, *riser)
    for name in ("Via1", "Via2", "Via3"):
        via_array(name, 0.19, 0.29, riser, "switch_feed_riser")
    box("Metal4", FEED_X[0], drain[0], FEED_X[1], feed_bus[1])
    box("Metal3", FEED_X[0], feed_bus[0], FEED_X[1], feed_bus[1])
    for name in ("Via2", "Via3"):
        via_array(name, 0.19, 0.29, (FEED_X[0] + 0.05, feed_bus[0] + 0.05, FEED_X[1] - 0.05, feed_bus[1] - 0.05),
                  "switch_feed_bus")

    # IREF down from the pin's Metal3 onto the source bar, and on east to Cref
    box("Metal3", x_left + 1.0, source[0], x_left + 3.0, iref_metal3[1])
    via_array("Via2", 0.19, 0.29, (x_left + 1.0, source[0], x_left + 3.0, source[1]), "switch_iref")
    east = stripe(x_right, SWITCH_HALF - 1) + 0.145
    via_array("Via2", 0.19, 0.29, (east - 0.8, source[0], east, source[1]), "cref")

    # Cref in the free band between Cbus and Cd2: the top plate on a TopMetal1 tab over a stack
    # that IREF reaches on Metal3, the bottom plate on a stack down to the plane
    x_cref = cbus["bottom"][2] + 3.9
    assert x_cref + CREF[0] + 1.2 <= cd2["bottom"][0] - 1.2
    cref = core.cmim(x_cref, ROW - 2.3, *CREF)
    tab = (x_cref - 2.6, source[0] - 0.9, x_cref - 0.4, source[0] + 1.3)
    core.stack(tab, "Metal3", "TopMetal1", "cref")
    box("TopMetal1", tab[0], tab[1], cref["top"][0] + 1.0, tab[3])
    box("Metal3", east - 0.8, source[0] - 0.1, tab[0] + 0.5, source[1] + 0.1)
    ground = (cref["bottom"][0], cref["bottom"][1] - 3.0, cref["bottom"][2], cref["bottom"][1])
    core.stack(ground, "Metal1", "Metal5", "cref_gnd")
    core.ground.insert(db.Box(*(nm(v) for v in ground)))

    # the plane keeps out of the block but overlaps the rail's lower half. It also keeps a strip
    # along the left edge, its one way into the part under Cin that holds the EREF pad, because
    # Rref and the block close that part off everywhere else
    block = (x_inverter - 1.5, RAIL[0] + 0.7, right + 0.3, drain[1] + 0.4)
    core.devices.insert(db.Box(*(nm(v) for v in block)))
    return block
