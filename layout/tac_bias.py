# TAC bias generator layout

from tac_draw import (
    POLY, LICON, NPC, PSDM, LI, MCON, MET1, MET3, SD, TRACK_PITCH, RISER_PITCH, ROW_GAP, nm, snap,
    fit, centre, mcon, mos, tap, ring, Wiring, draw,
)

# precision poly resistor layers
RPM = (86, 20)
URPM = (79, 20)
POLY_RES = (66, 13)


# pbias array: XMP0, XMR1..XMR8 and XMP3 around the centre of two rows, XMT and XMP2 at the ends, all at
# L = 2.8, and XMC4 beside them.
# Every finger is at least 7 um wide, in the model bin of the charge units it is mirrored to.
ARRAY_L = nm(2.8)
ARRAY_PITCH = SD + ARRAY_L
# Upper row left to right: width, source and drain nets, gate bars (first finger, last finger, net).
# The lower row is the upper one turned through 180 degrees about the array centre, with the second
# half of the reference stack in place of the first and a dummy in place of XMT. A vdd bar is a dummy.
ARRAY_UPPER = [
    (nm(12.1), "vdd vdd pbias", ((0, 0, "vdd"), (1, 1, "pbias"))),                # XMP0, half
    (nm(12.55), "vdd mr1 mr2 mr3 mr4", ((0, 3, "pbias"),)),                      # XMR1..XMR4
    (nm(12.5), "vdd nbias", ((0, 0, "pbias"),)),                                  # XMP3, half
    (nm(12), "timer vdd vdd", ((0, 0, "pbias"), (1, 1, "vdd"))),                  # XMT
]
ARRAY_LOWER = [
    (nm(12), "vdd vdd vdd", ((0, 1, "vdd"),)),
    (nm(12.5), "nbias vdd", ((0, 0, "pbias"),)),                                  # XMP3, half
    (nm(12.55), "mr4 mr5 mr6 mr7 dref", ((0, 3, "pbias"),)),                     # XMR5..XMR8
    (nm(12.1), "pbias vdd vdd", ((0, 0, "pbias"), (1, 1, "vdd"))),                # XMP0, half
    (nm(1.56), "vdd vcasn", ((0, 0, "pbias"),)),                                  # XMP2
]
ARRAY_MIDDLE = "timer nbias pbias dref mr4 vcasn"
ARRAY_CAP_W, ARRAY_CAP_L = nm(20), nm(6)                                          # XMC4


def array_row(cv, x, y, entries, side):
    # place the devices a pitch apart, so that every strip stays on the row's grid
    devices = []
    position = 0
    for w, nets, bars in entries:
        nets = nets.split()
        nf = len(nets) - 1
        low = y if side == "bottom" else y - w
        device = mos(cv, x + position * ARRAY_PITCH, low, w, ARRAY_L, nf, "p", side=side,
                     bars=[(first, last) for first, last, _ in bars])
        device.nets, device.bar_nets, device.length = nets, bars, ARRAY_L
        devices.append(device)
        position += nf + 1
    return devices


def pbias_array(cv, wiring, x, y):
    tallest = max(w for w, _, _ in ARRAY_UPPER)
    middle = ARRAY_MIDDLE.split()

    # stack the rows around the drain channel
    lower_y = y + 1200
    first = lower_y + tallest + 700
    upper_top = first + (len(middle) - 1) * TRACK_PITCH + 700 + tallest
    wiring.channel("array_mid", {net: first + i * TRACK_PITCH for i, net in enumerate(middle)})
    lower = array_row(cv, x, lower_y, ARRAY_LOWER, "bottom")
    upper = array_row(cv, x + ARRAY_PITCH // 2, upper_top, ARRAY_UPPER, "top")

    # place XMC4 beside both rows, gate on the upper bar
    right = max(device.sd[-1][2] for device in lower + upper)
    cap = mos(cv, right + 950, upper_top - ARRAY_CAP_W, ARRAY_CAP_W, ARRAY_CAP_L, 1, "p", side="top")
    cap.nets, cap.bar_nets, cap.length = ["vdd", "vdd"], ((0, 0, "pbias"),), ARRAY_CAP_L
    upper.append(cap)
    print(f"tac_bias: pbias array placed with {len(lower) + len(upper)} devices")

    # surround with a guard ring on vdd
    right = max(device.sd[-1][2] for device in lower + upper)
    inner = (x - 700, y, right + 700, upper_top + 1200)
    outer, sides = ring(cv, *inner, "n", metal="nsw")
    wiring.channel("array_ring", {"vdd": lower_y + snap(tallest // 2)})
    wiring.reach("array_ring", "vdd", centre(sides["w"])[0])

    for row, rail, bar_y, channel in ((lower, sides["s"], lower_y - 335, "array_low"),
                                      (upper, sides["n"], upper_top + 335, "array_high")):
        wiring.channel(channel, {"pbias": bar_y})
        for device in row:
            # tie sources to the ring, drains to the middle channel
            for net, strip in zip(device.nets, device.sd):
                if net == "vdd":
                    cv.box(MET1, strip[0], min(strip[1], rail[1]), strip[2], max(strip[3], rail[3]))
                elif net not in middle:
                    continue
                elif row is lower:
                    wiring.up("array_mid", net, strip)
                else:
                    wiring.down("array_mid", net, centre(strip)[0], strip[1] + 10)

            # join unit gates on the bar's track, tie dummy gates to their outer source
            origin = device.origin[0]
            for first_finger, last_finger, net in device.bar_nets:
                for finger in range(first_finger, last_finger + 1):
                    finger_x = origin + finger * (SD + device.length) + SD + device.length // 2
                    mcon(cv, finger_x, bar_y)
                    if net == "pbias":
                        wiring.reach(channel, "pbias", finger_x)
                        continue
                    strip = device.sd[finger] if finger < len(device.nets) // 2 else device.sd[finger + 1]
                    cv.box(MET1, min(finger_x - 145, strip[0]), bar_y - 145,
                           max(finger_x + 145, strip[2]), bar_y + 145)
    return outer


# input mirror: XMN0, XMN1, XMN2 and XMS as 4/8 finger pairs in three rows
MIRROR_W, MIRROR_L = nm(4), nm(8)
MIRROR_PITCH = SD + MIRROR_L
# bottom row first: source and drain nets, gate bars; vss bars are dummies
MIRROR_ROWS = [
    ("vss vss ndis vss vss vss ndis vss vss",
     ((0, 0, "vss"), (1, 2, "ibias"), (3, 4, "vss"), (5, 6, "ibias"), (7, 7, "vss"))),     # XMS, XMS
    ("vss vss pbias vss ibias vss vxref vss vss", ((0, 0, "vss"), (1, 6, "ibias"), (7, 7, "vss"))),  # XMN1 XMN0 XMN2
    ("vss vss ndis vss ndis vss ndis vss vss", ((0, 0, "vss"), (1, 6, "ibias"), (7, 7, "vss"))),  # XMS
]
# tracks bottom up under each row, the first outside the ring, and over the last row outside the ring
MIRROR_CHANNELS = ["ibias", "vss ndis ibias", "vss vxref pbias ibias", "vss ndis"]


def input_mirror(cv, wiring, x, y):
    rows = []

    # reserve the gate channel under the ring
    names = MIRROR_CHANNELS[0].split()
    wiring.channel("mirror_0", {net: y + 500 + i * TRACK_PITCH for i, net in enumerate(names)})
    ring_bottom = y + 500 + len(names) * TRACK_PITCH + 300 + 290
    base = ring_bottom + 1200

    for index, (nets, bars) in enumerate(MIRROR_ROWS):
        # place the row, one gate bar for each group of fingers
        nets = nets.split()
        nf = len(nets) - 1
        device = mos(cv, x, base, MIRROR_W, MIRROR_L, nf, "n", bars=[(first, last) for first, last, _ in bars])
        rows.append(device)
        below = f"mirror_{index}"
        bar_y = base - 335
        for first, last, net in bars:
            for finger in range(first, last + 1):
                finger_x = x + finger * MIRROR_PITCH + SD + MIRROR_L // 2
                mcon(cv, finger_x, bar_y)
                if net != "vss":
                    wiring.down(below, net, finger_x, bar_y)
                    continue

                # tie the dummy's gate to its outer source
                strip = device.sd[finger] if finger < nf // 2 else device.sd[finger + 1]
                cv.box(MET1, min(finger_x - 145, strip[0]), bar_y - 145, max(finger_x + 145, strip[2]), strip[1] + 10)

        # take every strip up to the channel over the row, outside the ring for the last
        level = base + MIRROR_W + 700
        if index == len(MIRROR_ROWS) - 1:
            ring_top = level
            level = ring_top + 290 + 500
        above = f"mirror_{index + 1}"
        names = MIRROR_CHANNELS[index + 1].split()
        wiring.channel(above, {net: level + i * TRACK_PITCH for i, net in enumerate(names)})
        for net, strip in zip(nets, device.sd):
            wiring.up(above, net, strip)
        base = level + (len(names) - 1) * TRACK_PITCH + 1200
    print(f"tac_bias: input mirror placed in {len(rows)} rows")

    # surround with a guard ring on vss
    inner = (x - 700, ring_bottom, rows[0].sd[-1][2] + 700, ring_top)
    outer, sides = ring(cv, *inner, "p", metal="w")
    wiring.channel("mirror_ring", {"vss": centre(rows[1].sd[0])[1]})
    wiring.reach("mirror_ring", "vss", centre(sides["w"])[0])
    return level + len(names) * TRACK_PITCH


# reference stacks: XMD1A..XMD4D in four rows under the cascodes XMK1..XMK4
STACK_W, STACK_L = nm(4.8), nm(13.5)
CASCODE_W, CASCODE_L = nm(1), nm(2)
# A substrate tap runs between the rows, because the 55 um rows leave their middle too far from the ring.
ROW_SPACE = 1790


def gate_contact(cv, x1, x2, y):
    # contact a poly strap across its length
    cuts = fit(x1, x2, 170, 340, 50)
    for cut in cuts:
        cv.box(LICON, cut, y - 85, cut + 170, y + 85)
    cv.box(LI, cuts[0] - 80, y - 85, cuts[-1] + 250, y + 85)
    cv.box(NPC, cuts[0] - 100, y - 185, cuts[-1] + 270, y + 185)
    for cut in fit(cuts[0] - 80, cuts[-1] + 250, 170, 360, 60):
        cv.box(MCON, cut, y - 85, cut + 170, y + 85)
    return cv.box(MET1, cuts[0] - 80, y - 145, cuts[-1] + 250, y + 145)


def reference_stacks(cv, wiring, x, y):
    stack_x = x + 2 * SD + CASCODE_L + 700
    pitch = SD + STACK_L
    length = 4 * pitch + SD

    # rows bottom up: dummy, four stacks, dummy
    rows = [y + 1200]
    for _ in range(5):
        rows.append(rows[-1] + STACK_W + ROW_SPACE)
    # The top dummy has its gate bar above it, so it moves down by the room a bar takes below a row.
    rows[5] -= 300
    dummies = [mos(cv, stack_x, rows[0], STACK_W, STACK_L, 4, "n", side="bottom"),
               mos(cv, stack_x, rows[5], STACK_W, STACK_L, 4, "n", side="top")]
    stacks = [mos(cv, stack_x, row, STACK_W, STACK_L, 4, "n") for row in rows[1:5]]
    cascode_y = [row + (STACK_W - CASCODE_W) // 2 for row in rows[1:5]]
    cascodes = [mos(cv, x, row, CASCODE_W, CASCODE_L, 1, "n", side=None) for row in cascode_y]

    # tap the substrate over every row but the last, into the ring's east side
    for row in rows[:5]:
        low = row + STACK_W + 600
        tap(cv, stack_x - 350, low, stack_x + length + 700, low + 290, "p", metal=False)

    # run the cascode gates down to a vcasn contact under the first stack
    vcasn_y = rows[1] - 900
    cv.box(POLY, x + SD, vcasn_y - 165, x + SD + CASCODE_L, cascode_y[-1] + CASCODE_W + 130)
    gate_contact(cv, x + SD, x + SD + CASCODE_L, vcasn_y)
    print("tac_bias: reference stacks placed")

    # surround with a guard ring on vss
    inner = (x - 700, y, stack_x + length + 700, rows[5] + STACK_W + 1200)
    outer, sides = ring(cv, *inner, "p", metal="nsew")

    # join each stack to its cascode, its source to the ring and its gates to ndis
    for index, (stack, cascode) in enumerate(zip(stacks, cascodes)):
        strip = cascode.sd[1]
        cv.box(MET1, strip[0], strip[1], stack.sd[0][2], strip[3])
        cv.box(MET1, stack.sd[-1][0], stack.sd[-1][1], sides["e"][2], stack.sd[-1][3])
        bar_y = centre(stack.gates[0])[1]
        gates = [stack_x + finger * pitch + SD + STACK_L // 2 for finger in range(4)]
        for gate_x in gates:
            mcon(cv, gate_x, bar_y)
        cv.box(MET1, gates[0] - 145, bar_y - 145, gates[-1] + 145, bar_y + 145)
        wiring.channel(f"stack_gate{index}", {"ndis": bar_y})
        wiring.reach(f"stack_gate{index}", "ndis", gates[0])
    cv.box(MET1, cascodes[0].sd[0][0], cascodes[0].sd[0][1], cascodes[0].sd[0][2], cascodes[-1].sd[0][3])

    # tie dummies to the ring
    for device, rail in zip(dummies, (sides["s"], sides["n"])):
        mcon(cv, *centre(device.gates[0]))
        low = min(rail[1], device.sd[0][1])
        high = max(rail[3], device.sd[0][3])
        cv.box(MET1, device.sd[0][0], low, device.sd[-1][2], high)

    wiring.channel("stack_cascode", {"vcasn": vcasn_y})
    wiring.reach("stack_cascode", "vcasn", x + SD + CASCODE_L // 2)
    wiring.channel("stack_drain", {"dref": rows[2] + STACK_W // 2})
    wiring.reach("stack_drain", "dref", centre(cascodes[0].sd[0])[0])
    wiring.channel("stack_ring", {"vss": rows[3] + STACK_W // 2})
    wiring.reach("stack_ring", "vss", centre(sides["w"])[0])
    return outer[3]


# high-resistance poly: XRX with a dummy strip on each side, and XRZ
RES_W = 350
RES_HEAD = 2080                                     # poly beyond the marker, holding the 0.19 x 2.0 contact
RES_PITCH = 1000
VXREF_L = nm(30)                                    # XRX
LOOP_L = nm(13.6)                                   # XRZ


def resistor(cv, x, y, length, tie=None):
    # draw a strip along x, marker from x to x + length; a dummy's heads are tied on li to level tie
    half = RES_W // 2
    cv.box(POLY, x - RES_HEAD, y - half, x + length + RES_HEAD, y + half)
    cv.box(POLY_RES, x, y - half, x + length, y + half)
    heads = []
    for edge, far in ((x, x - 2000), (x + length, x + length + 2000)):
        low, high = min(edge, far), max(edge, far)
        cv.box(LICON, low, y - 95, high, y + 95)
        cv.box(LI, low - 80, y - half, high + 80, y + half)
        if tie is not None:
            cv.box(LI, low - 80, min(y, tie), high + 80, max(y, tie))
            continue
        for cut in fit(low, high, 170, 360, 10):
            cv.box(MCON, cut, y - 85, cut + 170, y + 85)
        heads.append(cv.box(MET1, low - 55, y - 125, high + 55, y + 125))
    return heads


def implant(cv, spec, x, length, low, high):
    cv.box(spec, x - RES_HEAD - 200, low - 635, x + length + RES_HEAD + 200, high + 635)
    cv.box(PSDM, x - RES_HEAD - 110, low - 285, x + length + RES_HEAD + 110, high + 285)
    cv.box(NPC, x - RES_HEAD - 95, low - 270, x + length + RES_HEAD + 95, high + 270)


def resistors(cv, wiring, x, y):
    # place the strips inside a ring on vss
    inner_bottom = y + 500 + 290
    middle = inner_bottom + 1500 + RES_PITCH
    inner_top = middle + RES_PITCH + 1500
    vxref_x = x + 1000 + RES_HEAD + 200
    loop_x = vxref_x + VXREF_L + 2 * (RES_HEAD + 200) + 2000
    inner = (x, inner_bottom, loop_x + LOOP_L + RES_HEAD + 1000, inner_top)
    outer, sides = ring(cv, *inner, "p", metal="w")

    # tie the dummies to the ring's li at the near side
    resistor(cv, vxref_x, middle - RES_PITCH, VXREF_L, tie=outer[1] + 60)
    vxref = resistor(cv, vxref_x, middle, VXREF_L)
    resistor(cv, vxref_x, middle + RES_PITCH, VXREF_L, tie=inner_top + 230)
    implant(cv, RPM, vxref_x, VXREF_L, middle - RES_PITCH, middle + RES_PITCH)
    loop = resistor(cv, loop_x, middle, LOOP_L)
    implant(cv, URPM, loop_x, LOOP_L, middle, middle)
    print("tac_bias: resistors placed")

    # take the heads up to the channel over the ring
    names = ["vdd", "vxref", "dref", "cz"]
    first = outer[3] + 500
    wiring.channel("res", {net: first + i * TRACK_PITCH for i, net in enumerate(names)})
    for net, head in zip(names, vxref + loop):
        wiring.up("res", net, head)
    wiring.channel("res_ring", {"vss": middle})
    wiring.reach("res_ring", "vss", centre(sides["w"])[0])
    return first + len(names) * TRACK_PITCH


# Device rows: instance, device, w, l, fingers, source/drain nets left to right, gate net
CAP_ROW = [
    ("XMC1..XMC3", "p", 20, 20, 3, "vdd vdd vdd vdd", "pbias"),
    ("XMA", "p", 10, 0.5, 1, "vdd cz", "timer"),
]
CAP_SD = "vdd cz"
CAP_GATE = "pbias timer"

LOOP_ROW = [
    ("XMF", "nlvt", 10, 1, 4, "ndis vdd ndis vdd ndis", "dref"),
    ("XMCE", "n", 10, 18, 2, "vss vss vss", "cz"),
    ("XMCT", "n", 10, 10, 1, "vss vss", "timer"),
    ("XMV", "n", 0.5, 4, 1, "vcasn vss", "vcasn"),
    ("XMCV", "n", 10, 12, 1, "vss vss", "vcasn"),
    ("XMN4", "n", 8, 8, 1, "nbias vss", "nbias"),
]
LOOP_SD = "ndis vdd vss vcasn nbias"
LOOP_GATE = "dref cz timer vcasn nbias"


def device_row(cv, wiring, name, entries, sd_tracks, gate_tracks, x, y, kind):
    gate_nets = gate_tracks.split()
    sd_nets = sd_tracks.split()

    # reserve the gate channel below the row
    first = y + 500
    wiring.channel(name + "_gate", {net: first + (len(gate_nets) - 1 - i) * TRACK_PITCH
                                    for i, net in enumerate(gate_nets)})
    base = y + 500 + len(gate_nets) * TRACK_PITCH + 300 + 290 + 1000

    # place devices left to right on one baseline
    devices = []
    cursor = x
    for instance, flavour, w, l, nf, sd, gate in entries:
        device = mos(cv, cursor + 125, base, nm(w), nm(l), nf, flavour[0], vt=flavour[1:])
        device.name, device.nets, device.gate = instance, sd.split(), gate
        assert len(device.nets) == nf + 1, instance
        devices.append(device)
        cursor = device.extent[2] + ROW_GAP
    tallest = max(device.extent[3] for device in devices)

    # surround with a guard ring on its supply
    inner = (x - 600, base - 1000, cursor - ROW_GAP + 600, tallest + 500)
    outer, sides = ring(cv, *inner, kind, metal="w")
    supply = "vdd" if kind == "n" else "vss"
    wiring.channel(name + "_ring", {supply: centre(sides["w"])[1]})
    wiring.reach(name + "_ring", supply, centre(sides["w"])[0])

    # route sources and drains up, gates down
    first = outer[3] + 500
    wiring.channel(name + "_sd", {net: first + i * TRACK_PITCH for i, net in enumerate(sd_nets)})
    for device in devices:
        for net, strip in zip(device.nets, device.sd):
            wiring.up(name + "_sd", net, strip)
        gate_x, gate_y = centre(device.gates[0])
        mcon(cv, gate_x, gate_y)
        wiring.down(name + "_gate", device.gate, gate_x, gate_y)
    print(f"tac_bias: {name} row placed with {len(devices)} devices")
    return first + len(sd_nets) * TRACK_PITCH


# Nets that leave their block, one met3 riser each, right to left; timer rises on the right
RISERS = "vdd vss pbias ibias nbias ndis vcasn vxref dref cz".split()
PORTS = "vdd vss ibias pbias vxref nbias ndis vcasn".split()


def build(cv):
    x = len(RISERS) * RISER_PITCH + 2000
    wiring = Wiring(cv, RISERS, x - 2000)

    # stack the blocks bottom up
    y = reference_stacks(cv, wiring, x, 0) + 500
    y = device_row(cv, wiring, "loop", LOOP_ROW, LOOP_SD, LOOP_GATE, x, y, "p")
    y = input_mirror(cv, wiring, x, y)
    y = resistors(cv, wiring, x, y)
    y = device_row(cv, wiring, "caps", CAP_ROW, CAP_SD, CAP_GATE, x, y, "n")
    outer = pbias_array(cv, wiring, x, y + 500)

    # raise timer on the right of every block
    right = max(cv.cell.bbox().right, outer[2])
    wiring.drop("timer", right + 1500)
    wiring.finish()
    print(f"tac_bias: {len(wiring.reached)} tracks joined by {sum(1 for ys in wiring.riser_y.values() if ys)} risers")

    # label the ports on their risers
    for net in PORTS:
        if not wiring.riser_y[net]:
            raise ValueError(f"port {net} has no riser")
        cv.text(MET3, net, wiring.riser_x[net], max(wiring.riser_y[net]))


if __name__ == "__main__":
    draw("tac_bias", build)
