# TAC comparator layout

from tac_draw import (
    POLY, LICON, NPC, LI, MET1, MET2, SD, TRACK_PITCH, nm, snap, fit, stretch, centre, mcon, via1,
    wire, mos, tap, ring, draw,
)

BAR = 330
BAR_GAP = 170
POLY_SPACE = 210
MARGIN = 600
STRIP = 230

# Input pair XM1 (A, inn) and XM2 (B, inp) as D A B B A D in 5/0.5 fingers, strips d1 d1 tail o1 tail
# d1 d1. The dummies sit between d1 strips with their gates on d1 too, so LVS drops them.
PAIR_W, PAIR_L = nm(5), nm(0.5)

# Mirror loads XM3 (diode) and XM4 as D 3 4 4 3 D in 1/1 fingers, strips d1 d1 vss o1 vss d1 d1, one
# gate bar on d1
LOAD_W, LOAD_L = nm(1), nm(1)

# Channel tracks between the rows, nearest the PMOS row first
TRACKS = "tail pb d1 o2 o1".split()


def finger(device, index, length):
    left = device.origin[0] + SD + index * (SD + length)
    return left, left + length


def bar(cv, x1, x2, y1, contact=None, npc=True):
    # contacted poly bar, cuts over the contact span only
    cv.box(POLY, x1, y1, x2, y1 + BAR)
    low, high = contact or (x1, x2)
    cuts = fit(low, high, 170, 340, 50)
    for cut in cuts:
        cv.box(LICON, cut, y1 + 80, cut + 170, y1 + 250)
    left, right = stretch(cuts[0] - 80, cuts[-1] + 250, 350)
    li = cv.box(LI, left, y1 + 80, right, y1 + 250)
    if npc:
        cv.box(NPC, cuts[0] - 100, y1 - 20, cuts[-1] + 270, y1 + 350)
    return li


def gate_bar(cv, device, fingers, length, side, contact=None, level=0, npc=True):
    # extend the fingers to a bar above or below the diffusion
    x1 = finger(device, min(fingers), length)[0]
    x2 = finger(device, max(fingers), length)[1]
    bottom, top = device.origin[1], device.origin[1] + device.width
    if side == "top":
        y1 = top + BAR_GAP + level * (BAR + POLY_SPACE)
        low, high = top, y1 + 10
    else:
        y1 = bottom - BAR_GAP - BAR - level * (BAR + POLY_SPACE)
        low, high = y1 + BAR - 10, bottom
    for index in fingers:
        left, right = finger(device, index, length)
        cv.box(POLY, left, low, right, high)
    return bar(cv, min(x1, (contact or (x1, x2))[0]), x2, y1, contact, npc)


def device(cv, x, y, w, l, nf, kind, vt=""):
    placed = mos(cv, x, y, w, l, nf, kind, vt=vt, side=None)
    placed.width = w
    placed.length = l
    return placed


def strip_centre(device, index):
    return centre(device.sd[index])[0]


def run(cv, device, index, y):
    # stretch a source/drain strip on met1 to a level above or below it
    strip = device.sd[index]
    return cv.box(MET1, strip[0], min(y, strip[1]), strip[2], max(y, strip[3]))


def riser(cv, x, y1, y2):
    return cv.box(MET1, x - STRIP // 2, min(y1, y2), x + STRIP // 2, max(y1, y2))


def contact(cv, li, x):
    y = centre(li)[1]
    mcon(cv, x, y)
    return y


def build(cv):
    # PMOS row: diffusion bottoms on one baseline, gate bars below
    p_base = 0
    mb2 = device(cv, 0, p_base, nm(4), nm(1), 1, "p")
    mt = device(cv, mb2.extent[2] + 1000, p_base, nm(5), nm(1), 1, "p")

    # set the columns by the wider row; the pair's o1 strip sits over the mirror's
    col1_right = max(mt.extent[2], 125 + 2 * SD + nm(8) + 125) + MARGIN
    load_x = col1_right + 290 + MARGIN + 125
    centre_x = load_x + 3 * (SD + LOAD_L) + SD // 2
    pair_x = centre_x - 3 * (SD + PAIR_L) - SD // 2
    col2_right = load_x + 6 * (SD + LOAD_L) + SD + 125 + MARGIN
    pair = device(cv, pair_x, p_base, PAIR_W, PAIR_L, 6, "p", vt="lvt")
    out_x = col2_right + 290 + MARGIN + 125
    m6 = device(cv, out_x, p_base, nm(4), nm(1), 1, "p")
    inv_x = out_x + 2 * SD + nm(1) + 1400
    inv_p = device(cv, inv_x, p_base, nm(1), nm(0.15), 1, "p", vt="hvt")
    col3_right = inv_p.extent[2] + MARGIN
    print("tac_comp: PMOS row placed")

    # gate bars of the PMOS row
    bars = {}
    for name, placed in (("mb2", mb2), ("mt", mt), ("m6", m6)):
        bars[name] = gate_bar(cv, placed, [0], placed.length, "bottom")
    # The inverter is the kit inv_1's two devices. Its gates are contacted beside the finger, clear of
    # the trip strip.
    gate_x = finger(inv_p, 0, inv_p.length)
    bars["inv_p"] = gate_bar(cv, inv_p, [0], inv_p.length, "bottom", contact=(gate_x[0] - 400, gate_x[0] - 130))

    # Contact B on a first bar above the pair and A on a second bar above it, so both inputs leave
    # upwards and the drains keep the side toward the mirror. Dummy gates are contacted below.
    b_li = gate_bar(cv, pair, [2, 3], PAIR_L, "top", npc=False)
    a_li = gate_bar(cv, pair, [1, 4], PAIR_L, "top", level=1, npc=False)
    cv.box(NPC, a_li[0] - 100, b_li[1] - 100, a_li[2] + 100, a_li[3] + 100)
    dummy_li = [gate_bar(cv, pair, [index], PAIR_L, "bottom") for index in (0, 5)]

    # reserve the channel under the PMOS ring
    p_low = min(li[1] for li in bars.values()) - 80
    p_inner_low = p_low - MARGIN
    p_ring_low = p_inner_low - 290
    first_track = p_ring_low - 200 - 500
    tracks = {net: first_track - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    n_ring_high = tracks[TRACKS[-1]] - 600
    n_inner_high = n_ring_high - 290
    n_top = n_inner_high - MARGIN - (BAR_GAP + BAR + 80)

    # NMOS row: diffusion tops on one baseline, gate bars above except the mirror's
    mb1 = device(cv, 125, n_top - nm(8), nm(8), nm(8), 1, "n")
    load = device(cv, load_x, n_top - LOAD_W, LOAD_W, LOAD_L, 6, "n")
    m5 = device(cv, out_x, n_top - nm(3.2), nm(3.2), nm(1), 1, "n")
    inv_n = device(cv, inv_x, n_top - nm(0.65), nm(0.65), nm(0.15), 1, "n")
    print("tac_comp: NMOS row placed")

    gate_x = finger(mb1, 0, mb1.length)
    bars["mb1"] = gate_bar(cv, mb1, [0], mb1.length, "top", contact=(gate_x[0], gate_x[0] + 900))

    # Contact XM5 at the far end from its drain. Coupling from o1 to o2 is multiplied by the second
    # stage's gain, and a bar under the drain strip cost 0.2 LSB of trip point.
    gate_x = finger(m5, 0, m5.length)
    bars["m5"] = gate_bar(cv, m5, [0], m5.length, "top", contact=(gate_x[0], gate_x[0] + 270))
    gate_x = finger(inv_n, 0, inv_n.length)
    bars["inv_n"] = gate_bar(cv, inv_n, [0], inv_n.length, "top", contact=(gate_x[0] - 400, gate_x[0] - 130))
    load_li = gate_bar(cv, load, list(range(6)), LOAD_L, "bottom")

    # rings with tap columns between the groups
    p_high = max(a_li[3], max(placed.extent[3] for placed in (mb2, mt, m6, inv_p))) + 80
    p_inner = (-MARGIN - 125, p_inner_low, col3_right, p_high + MARGIN)
    n_low = min(placed.extent[1] for placed in (mb1, load, m5, inv_n)) - 80
    n_low = min(n_low, load_li[1] - 80)
    n_inner = (-MARGIN - 125, n_low - MARGIN, col3_right, n_inner_high)
    p_outer, p_sides = ring(cv, *p_inner, "n", metal="nwe")
    n_outer, n_sides = ring(cv, *n_inner, "p", metal="swe")
    for inner, outer, kind in ((p_inner, p_outer, "n"), (n_inner, n_outer, "p")):
        for column in (col1_right, col2_right):
            tap(cv, column, inner[1], column + 290, inner[3], kind, metal=False)
            cv.box(LI, column + 60, outer[1] + 60, column + 230, outer[3] - 60)
    print("tac_comp: rings and tap columns drawn")

    # sources to the rings
    vdd_rail = p_sides["n"]
    vss_rail = n_sides["s"]
    for placed in (mb2, mt, m6, inv_p):
        run(cv, placed, 0, vdd_rail[1] + 10)
    for placed, index in ((mb1, 0), (m5, 0), (inv_n, 0), (load, 2), (load, 4)):
        run(cv, placed, index, vss_rail[3] - 10)

    # drains and gates down to the channel (PMOS) or up to it (NMOS)
    vias = []

    def down(net, x, y):
        riser(cv, x, y, tracks[net])
        vias.append((net, x))

    for placed, net in ((mb2, "pb"), (mt, "tail")):
        run(cv, placed, 1, tracks[net])
        vias.append((net, strip_centre(placed, 1)))
    for name, net in (("mb2", "pb"), ("mt", "pb"), ("m6", "pb")):
        x = snap((bars[name][0] + bars[name][2]) // 2)
        down(net, x, contact(cv, bars[name], x))
    run(cv, mb1, 1, tracks["pb"])
    vias.append(("pb", strip_centre(mb1, 1)))

    # join the output stage straight across the channel
    run(cv, m6, 1, m5.sd[1][3])
    run(cv, m5, 1, m6.sd[1][1])
    vias.append(("o2", strip_centre(m6, 1)))
    x5 = centre(bars["m5"])[0]
    down("o1", x5, contact(cv, bars["m5"], x5))
    x_gate = centre(bars["inv_p"])[0]
    y_top = contact(cv, bars["inv_p"], x_gate)
    y_bottom = contact(cv, bars["inv_n"], x_gate)
    riser(cv, x_gate, y_top, y_bottom)
    vias.append(("o2", x_gate))
    trip = cv.box(MET1, inv_p.sd[1][0], inv_n.sd[1][1], inv_p.sd[1][2], inv_p.sd[1][3])
    bias_x, bias_y = centre(bars["mb1"])
    mcon(cv, bias_x, bias_y)

    # pair and mirror: d1 and tail to tracks, o1 straight down the middle
    for index in (1, 5):
        run(cv, pair, index, tracks["d1"])
        vias.append(("d1", strip_centre(pair, index)))
        run(cv, load, index, tracks["d1"])
        vias.append(("d1", strip_centre(load, index)))
    for index in (2, 4):
        run(cv, pair, index, tracks["tail"])
        vias.append(("tail", strip_centre(pair, index)))
    run(cv, pair, 3, load.sd[3][3])
    run(cv, load, 3, pair.sd[3][1])
    vias.append(("o1", strip_centre(pair, 3)))

    # tie the dummies and the mirror gate bar to d1
    def tie(device, li, x, outer, inner):
        y = contact(cv, li, x)
        left = min(device.sd[outer][0], device.sd[inner][0])
        right = max(device.sd[outer][2], device.sd[inner][2])
        cv.box(MET1, left, y - 145, right, y + 145)
        run(cv, device, outer, y)
        run(cv, device, inner, y)

    for li, outer, inner in ((dummy_li[0], 0, 1), (dummy_li[1], 6, 5)):
        tie(pair, li, centre(li)[0], outer, inner)
    for outer, inner in ((0, 1), (6, 5)):
        tie(load, load_li, strip_centre(load, inner), outer, inner)

    # join each net along its track
    for net in TRACKS:
        xs = [x for name, x in vias if name == net]
        for x in xs:
            via1(cv, x, tracks[net])
        wire(cv, MET2, min(xs), tracks[net], max(xs), tracks[net], 320)
    print(f"tac_comp: {len(vias)} drops joined on {len(TRACKS)} tracks")

    # take the inputs up over the vdd ring on met2
    top = p_outer[3] + 500
    inputs = {}
    inn_x = snap(sum(finger(pair, 1, PAIR_L)) // 2)
    for net, li, x in (("inn", a_li, inn_x), ("inp", b_li, strip_centre(pair, 3))):
        y = contact(cv, li, x)
        level = a_li[3] + 400
        riser(cv, x, y, level)
        via1(cv, x, level)
        wire(cv, MET2, x, level, x, top, 320)
        inputs[net] = (x, top)

    # label the ports
    cv.text(MET1, "vdd", *centre(vdd_rail))
    cv.text(MET1, "vss", *centre(vss_rail))
    cv.text(MET1, "trip", *centre(trip))
    cv.text(MET1, "nbias", bias_x, bias_y)
    for net, (x, y) in inputs.items():
        cv.text(MET2, net, x, y - 160)


if __name__ == "__main__":
    draw("tac_comp", build)
