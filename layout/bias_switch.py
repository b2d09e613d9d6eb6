# orapa60 bias switch block (spice/pa_switch.spice) and the reference's own capacitor Cref,
# drawn into the core by layout/orapa60_core.py, which passes itself as `core`
#
# The block lies under the Cd1 plates, whose Metal5 bottom plate is GND, right under the
# lower end of Rref. From the top down:
# - the PMOS row in one n-well on VCC: the EN inverter's PMOS, an n-well tie, the switch's
#   left half (21 fingers of 2 um), the replica (one finger), the switch's right half (21
#   fingers), a second n-well tie, then the feed clamp outside the well. Switch and replica
#   face the same way on one row, the replica under Rref's lower pad, so REP rises straight
#   into it. Sources (IREF) and drains (FEED) both leave upwards, the gates downwards.
# - the ENB strips on the gate bars, the VCC track (Metal2), the inverter's NMOS, the weak
#   pull-down, and a GND rail with substrate ties along the bottom, which joins the plane.
# IREF comes down on Metal3 from the pin's bus, and runs on east on Metal3 to Cref in the
# free band between Cbus and Cd2. FEED rises on Metal4 to the left end of the stages' feed
# bus. EN is a Metal3 pin on the left edge, VCC comes up the left edge on Metal4 from the
# supply side of Riso1.

FINGER = 0.51               # the lv MOS PCells' finger pitch; stripe k at 0.07 + k FINGER
SWITCH_HALF = 21            # fingers in each half of the 42-finger switch
GAP = 0.6                   # active to active along the PMOS row
FEED_X = (23.0, 24.0)       # FEED riser on Metal4, and the left end of the feed bus
EN_PIN_Y = (38.15, 39.15)   # EN pin on the left edge
CREF = (7.7, 7.7)


def active_width(fingers):
    return 0.3 + FINGER * fingers


def stripe(x, k):
    """Centre x of a PCell's k-th source/drain stripe."""
    return x + 0.15 + FINGER * k


def gate(x, k):
    """Left edge x of a PCell's k-th gate (0.13 wide)."""
    return x + 0.34 + FINGER * k


def draw(core, rref_pad, iref_metal3, feed_bus, cbus, cd2, vcc_tap):
    """Draw the block; rref_pad is Rref's lower pad (REP), iref_metal3 the y range of the IREF
    pin's Metal3 bus, feed_bus the y range of the stages' Metal2 feed bus, vcc_tap the Metal4
    of Riso1's supply side (x1, y1, x2, y2). Returns the figures that the core prints."""
    box, via_array, place, pin = core.box, core.via_array, core.place, core.pin
    db, nm = core.db, core.nm
    figures = {}

    def via1(x1, y1, x2, y2, tag=None):
        return via_array("Via1", 0.19, 0.29, (x1, y1, x2, y2), tag)

    def contact(x1, y1):
        box_cont = (x1, y1, x1 + 0.16, y1 + 0.16)
        core.top.shapes(core.layout.layer(6, 0)).insert(db.Box(*(nm(v) for v in box_cont)))

    def poly(x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        core.top.shapes(core.layout.layer(5, 0)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    # the replica's drain stripe under Rref's lower pad fixes the row
    x_rep = rref_pad[0] + 0.08 - 0.58
    y_p = 41.2                               # PMOS actives, 2 um high
    x_left = x_rep - GAP - active_width(SWITCH_HALF)
    x_right = x_rep + active_width(1) + GAP
    x_tap_left = x_left - GAP - 1.0
    x_inv = x_tap_left - GAP - active_width(1)
    x_tap_right = x_right + active_width(SWITCH_HALF) + GAP
    well = (x_inv - 0.31, y_p - 0.31, x_tap_right + 1.0 + 0.31, y_p + 2.31)
    x_clamp = well[2] + 0.55
    halves = (x_left, x_right)

    place("pmos", {"w": "42u", "l": "0.13u", "ng": SWITCH_HALF}, x_left, y_p)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_rep, y_p)
    place("pmos", {"w": "42u", "l": "0.13u", "ng": SWITCH_HALF}, x_right, y_p)
    place("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, x_inv, y_p)
    for x in (x_tap_left, x_tap_right):
        place("ntap1", {"w": "1u", "l": "1u"}, x, y_p + 0.5)
    core.top.shapes(core.layout.layer(31, 0)).insert(db.Box(*(nm(v) for v in well)))

    # sources (even stripes, IREF): a pad and a Via1 each, under one Metal2 bar above the row
    SOURCE = (y_p + 2.15, y_p + 2.55)        # Metal2 IREF bar
    DRAIN = (y_p + 2.9, y_p + 3.4)           # Metal1 FEED bars
    for x, fingers in ((x_left, SWITCH_HALF), (x_rep, 1), (x_right, SWITCH_HALF)):
        for k in range(0, fingers + 1, 2):
            c = stripe(x, k)
            box("Metal1", c - 0.145, y_p + 2.0, c + 0.145, SOURCE[1])
            via1(c - 0.145, SOURCE[0], c + 0.145, SOURCE[1], "switch_iref")
    box("Metal2", stripe(x_left, 0) - 0.145, SOURCE[0], stripe(x_right, SWITCH_HALF - 1) + 0.145, SOURCE[1])

    # drains (odd stripes, FEED) up to a Metal1 bar on each half, joined over the replica on Metal2
    # one pSD over the row, as the actives are closer than its own space
    core.top.shapes(core.layout.layer(14, 0)).insert(db.Box(nm(x_left - 0.18), nm(y_p - 0.3),
                                                            nm(x_right + active_width(SWITCH_HALF) + 0.18), nm(y_p + 2.3)))

    for x in halves:
        for k in range(1, SWITCH_HALF + 1, 2):
            c = stripe(x, k)
            box("Metal1", c - 0.08, y_p + 2.0, c + 0.08, DRAIN[0])
    box("Metal1", stripe(x_left, 1) - 0.08, DRAIN[0], stripe(x_left, SWITCH_HALF) + 0.08, DRAIN[1])
    clamp_drain = stripe(x_clamp, 1)
    box("Metal1", stripe(x_right, 1) - 0.08, DRAIN[0], clamp_drain + 0.08, DRAIN[1])
    bridge = (stripe(x_left, SWITCH_HALF) - 0.9, stripe(x_right, 1) + 0.9)
    box("Metal2", bridge[0], DRAIN[0], bridge[1], DRAIN[1])
    via1(bridge[0], DRAIN[0], bridge[0] + 0.8, DRAIN[1], "switch_feed")
    via1(bridge[1] - 0.8, DRAIN[0], bridge[1], DRAIN[1], "switch_feed")

    # REP: the replica's drain straight up into Rref's lower pad
    c = stripe(x_rep, 1)
    box("Metal1", c - 0.08, y_p + 2.0, c + 0.22, rref_pad[3])

    # gates: a poly bar under each half, contacted every other finger, with an ENB strip on it
    BAR = (y_p - 0.6, y_p - 0.18)
    ENB = (y_p - 0.9, y_p - 0.26)
    for x in halves:
        poly(gate(x, 0) - 0.1, BAR[0], gate(x, SWITCH_HALF - 1) + 0.23, BAR[1])
        for k in range(0, SWITCH_HALF, 2):
            contact(gate(x, k) - 0.015, BAR[0] + 0.11)
    box("Metal1", stripe(x_inv, 0) - 0.08, ENB[0], gate(x_left, SWITCH_HALF - 1) + 0.23, ENB[1])
    box("Metal1", gate(x_right, 0) - 0.1, ENB[0], x_clamp - 0.25, ENB[1])
    # ENB over the replica's gate tie on Metal2
    enb_bridge = (gate(x_left, SWITCH_HALF - 1) - 0.7, gate(x_right, 0) + 0.8)
    box("Metal2", enb_bridge[0], ENB[0] + 0.1, enb_bridge[1], ENB[1] - 0.1)
    via1(enb_bridge[0], ENB[0] + 0.1, enb_bridge[0] + 0.8, ENB[1] - 0.1)
    via1(enb_bridge[1] - 0.8, ENB[0] + 0.1, enb_bridge[1], ENB[1] - 0.1)

    # the replica's gate on GND: a poly pad under it and a Metal1 tie down to the rail
    g = gate(x_rep, 0) + 0.065
    poly(g - 0.15, BAR[0], g + 0.15, BAR[1])
    contact(g - 0.08, BAR[0] + 0.11)
    RAIL = (34.2, 35.2)
    box("Metal1", g - 0.15, RAIL[0], g + 0.15, ENB[1])

    # VCC: a Metal2 track under the ENB strips, fed from the left edge on Metal4; each n-well
    # tie drops onto it on Metal2, and the inverter's PMOS source joins the left tie on Metal1
    VCC = (y_p - 1.6, y_p - 1.2)
    box("Metal2", 0.5, VCC[0], x_tap_right + 0.9, VCC[1])
    for x in (x_tap_left, x_tap_right):
        box("Metal2", x + 0.2, VCC[0], x + 0.8, y_p + 1.3)
        via1(x + 0.2, y_p + 0.7, x + 0.8, y_p + 1.3)
    box("Metal1", stripe(x_inv, 1) - 0.08, y_p + 0.53, x_tap_left + 0.5, y_p + 1.47)
    tx1, ty1, tx2, ty2 = vcc_tap
    box("Metal4", 0.5, ty1, tx1 + 0.6, ty2)
    box("Metal4", 0.5, ty1, 1.3, VCC[1])
    box("Metal3", 0.5, VCC[0], 1.3, VCC[1])
    via_array("Via2", 0.19, 0.29, (0.5, VCC[0] + 0.05, 1.3, VCC[1] - 0.05))
    via_array("Via3", 0.19, 0.29, (0.5, VCC[0] + 0.05, 1.3, VCC[1] - 0.05))

    # EN inverter: its NMOS under the PMOS, the gates joined in poly and contacted between them,
    # the drains (stripe 0) joined on Metal1 into ENB, the NMOS source (stripe 1) down to GND
    y_n = y_p - 4.0
    place("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, x_inv, y_n)
    gi = gate(x_inv, 0)
    poly(gi, y_n + 1.18, gi + 0.13, y_p - 0.18)
    EN = (y_n + 1.25, y_n + 1.65)
    poly(gi, EN[0], gi + 0.4, EN[1])
    contact(gi + 0.16, EN[0] + 0.12)
    box("Metal1", gi + 0.08, EN[0], gi + 0.42, EN[1])
    via1(gi + 0.08, EN[0], gi + 0.42, EN[1])
    box("Metal1", stripe(x_inv, 0) - 0.08, y_n + 1.0, stripe(x_inv, 0) + 0.08, y_p)
    box("Metal1", stripe(x_inv, 1) - 0.08, RAIL[0], stripe(x_inv, 1) + 0.08, y_n)

    # weak pull-down (w 0.15, l 5): drain head on EN, gate on VCC, source head on GND
    x_pd, y_pd = x_inv + 1.0, y_n - 1.2
    place("nmos", {"w": "0.15u", "l": "5u", "ng": 1}, x_pd, y_pd)
    box("Metal1", x_pd + 0.07, y_pd + 0.02, x_pd + 0.37, EN[1])
    via1(x_pd + 0.07, EN[0], x_pd + 0.37, EN[1])
    gx = x_pd + 2.7
    poly(gx, y_pd + 0.405, gx + 0.3, y_pd + 0.8)
    contact(gx + 0.07, y_pd + 0.55)
    box("Metal1", gx, y_pd + 0.5, gx + 0.3, VCC[1])
    via1(gx, VCC[0], gx + 0.3, VCC[1])
    box("Metal1", x_pd + 5.51, RAIL[0], x_pd + 5.67, y_pd + 0.28)

    # EN pin on the left edge, on Metal3, down onto a Metal2 line to the gate and the pull-down
    box("Metal2", 1.2, EN[0], x_pd + 0.37, EN[1])
    box("Metal3", 0.0, EN_PIN_Y[0], 2.0, EN_PIN_Y[1])
    via_array("Via2", 0.19, 0.29, (1.2, EN[0], 2.0, EN[1]))
    core.pins["EN"] = pin("EN", "Metal3", 0.0, EN_PIN_Y[0], 1.0, EN_PIN_Y[1])

    # feed clamp (2 fingers of 4 um) right of the well: drain (stripe 1) up into the FEED bar,
    # sources down to GND, gates on a poly bar above, contacted at its left end on ENB
    y_c = y_p - 2.0
    place("nmos", {"w": "8u", "l": "0.13u", "ng": 2}, x_clamp, y_c)
    box("Metal1", clamp_drain - 0.08, y_c + 4.0, clamp_drain + 0.08, DRAIN[0])
    for k in (0, 2):
        box("Metal1", stripe(x_clamp, k) - 0.08, RAIL[0], stripe(x_clamp, k) + 0.08, y_c)
    CBAR = (y_c + 4.18, y_c + 4.6)
    poly(x_clamp - 0.45, CBAR[0], gate(x_clamp, 1) + 0.13, CBAR[1])
    contact(x_clamp - 0.33, CBAR[0] + 0.13)
    box("Metal1", x_clamp - 0.55, ENB[0], x_clamp - 0.25, CBAR[1] - 0.08)
    box("Metal1", x_clamp - 0.55, CBAR[0] + 0.08, x_clamp - 0.12, CBAR[1] - 0.08)

    # GND rail with substrate ties along the bottom; it reaches out of the block into the plane
    right = x_clamp + active_width(2) + 1.0
    box("Metal1", 0.3, RAIL[0], right, RAIL[1])
    core.ground.insert(db.Box(nm(0.3), nm(RAIL[0]), nm(right), nm(RAIL[1])))
    for x in (1.2, 12.0, 23.0, right - 2.0):
        core.ptap(x, RAIL[0])

    # FEED: a stack on the right half's drain bar up to Metal4, which rises to the feed bus
    stack_box = (FEED_X[0], DRAIN[0], FEED_X[0] + 2.0, DRAIN[1])
    for layer in ("Metal2", "Metal3"):
        box(layer, *stack_box)
    for name in ("Via1", "Via2", "Via3"):
        figures[("feed", name)] = via_array(name, 0.19, 0.29, (stack_box[0], stack_box[1], stack_box[2], stack_box[3]))
    box("Metal4", FEED_X[0], DRAIN[0], FEED_X[0] + 2.0, DRAIN[1])
    box("Metal4", FEED_X[0], DRAIN[0], FEED_X[1], feed_bus[1])
    box("Metal3", FEED_X[0], feed_bus[0], FEED_X[1], feed_bus[1])
    for name in ("Via2", "Via3"):
        figures[("feed_bus", name)] = via_array(name, 0.19, 0.29, (FEED_X[0] + 0.05, feed_bus[0] + 0.05,
                                                                 FEED_X[1] - 0.05, feed_bus[1] - 0.05))

    # IREF: down on Metal3 from the pin's bus onto the source bar, and on east to Cref
    iref_x = (x_left + 1.0, x_left + 2.0)
    box("Metal3", iref_x[0], SOURCE[0], iref_x[1], iref_metal3[1])
    figures[("iref", "Via2")] = via_array("Via2", 0.19, 0.29, (iref_x[0], SOURCE[0], iref_x[1], SOURCE[1]))
    east = stripe(x_right, SWITCH_HALF - 1) + 0.145
    via_array("Via2", 0.19, 0.29, (east - 0.8, SOURCE[0], east, SOURCE[1]))

    # Cref in the free band between Cbus and Cd2: its top plate on a TopMetal1 tab over a stack
    # that IREF reaches on Metal3, its bottom plate on GND through a stack down to the plane
    x_cref = cbus["bottom"][2] + 3.9
    assert x_cref + CREF[0] + 1.2 <= cd2["bottom"][0] - 1.2
    y_cref = y_p - 2.3
    cref = core.cmim(x_cref, y_cref, *CREF)
    tab = (x_cref - 2.6, SOURCE[0] - 0.9, x_cref - 0.4, SOURCE[0] + 1.3)
    core.stack(tab, "Metal3", "TopMetal1")
    box("TopMetal1", tab[0], tab[1], cref["top"][0] + 1.0, tab[3])
    box("Metal3", east - 0.8, SOURCE[0] - 0.1, tab[0] + 0.5, SOURCE[1] + 0.1)
    ret = (cref["bottom"][0], cref["bottom"][1] - 3.0, cref["bottom"][2], cref["bottom"][1])
    core.stack(ret, "Metal1", "Metal5", "cref")
    core.ground.insert(db.Box(*(nm(v) for v in ret)))

    # the plane keeps out of the block; the rail's lower half stays outside, in the plane
    block = (0.0, RAIL[0] + 0.7, right + 0.3, DRAIN[1] + 0.4)
    core.devices.insert(db.Box(*(nm(v) for v in block)))
    figures["block"] = block
    figures["cref"] = cref
    return figures
