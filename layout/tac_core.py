# TAC core layout

from tac_draw import (
    POLY, LICON, NPC, LI, MCON, MET1, MET2, MET3, VIA3, MET4, CAPM, SD, TRACK_PITCH, RISER_PITCH,
    ROW_GAP, nm, snap, fit, centre, Device, mcon, via1, via2, via3, wire, mos, tap, ring, Wiring,
    draw,
)


# charge units
UNIT_W, UNIT_L = nm(12.5), nm(2.8)                        # X1.XMU1..XMU4: 50/2.8 as four fingers each
UNIT_ORDER = [0, 1, 1, 2, 2, 3, 3, 4, 4, 4, 4, 3, 3, 2, 2, 1, 1, 0]  # 0 is a dummy


def charge_array(cv, wiring, x, y):
    nf = len(UNIT_ORDER)
    device = mos(cv, x, y, UNIT_W, UNIT_L, nf=nf, kind="p", bars=[(0, 0), (1, nf - 2), (nf - 1, nf - 1)])
    pitch = SD + UNIT_L
    top = y + UNIT_W
    inner = (x - 1000, y - 1500, x + nf * pitch + SD + 1000, top + 800)
    outer, sides = ring(cv, *inner, "n", metal="sew")

    # tie sources to the ring
    rail = sides["s"]
    for index in range(nf + 1):
        if index % 2 == 1 or index in (0, nf):
            strip = device.sd[index]
            cv.box(MET1, strip[0], rail[1], strip[2], strip[1] + 10)

    # tie dummy gates to their outer sources
    for bar, strip in ((device.gates[0], device.sd[0]), (device.gates[2], device.sd[nf])):
        px, py = centre(bar)
        mcon(cv, px, py)
        cv.box(MET1, min(px, strip[0]), py - 145, max(px, strip[2]), py + 145)

    # join unit gates on pbias
    bar = device.gates[1]
    wiring.channel("array_gate", {"pbias": centre(bar)[1]})
    for finger in range(1, nf - 1):
        px = x + finger * pitch + SD + UNIT_L // 2
        mcon(cv, px, centre(bar)[1])
        wiring.reach("array_gate", "pbias", px)

    # tie the ring to vdd
    wiring.channel("array_ring", {"vdd": centre(sides["w"])[1]})
    wiring.reach("array_ring", "vdd", centre(sides["w"])[0])
    return device, outer


def drain_contact(wiring, array, unit):
    # take one unit's drains up to its track
    for index in range(2, len(UNIT_ORDER), 2):
        if UNIT_ORDER[index] == unit:
            wiring.up("array_drain", f"u{unit}", array.sd[index])


# discharge units
DIS_W, DIS_L = nm(4.8), nm(13.5)                          # X4.XMU1A..XMU4D
DIS_STACK = "ABCD"
# columns left to right, bottom row first; every unit is point-symmetric about the array centre
DIS_COLUMNS = (("XMU1A", "XMU2A", "XMU3A", "XMU4A"), ("XMU4B", "XMU3B", "XMU2B", "XMU1B"),
               ("XMU1C", "XMU2C", "XMU3C", "XMU4C"), ("XMU4D", "XMU3D", "XMU2D", "XMU1D"))
DIS_GAP = 800
DIS_CHANNEL = 3400


def discharge_array(cv, wiring, x, y):
    length = 2 * SD + DIS_L
    pitch = DIS_W + DIS_GAP
    left = x + 1500
    columns = [left + index * (length + DIS_CHANNEL) for index in range(len(DIS_COLUMNS))]
    rows = [y + 1400 + row * pitch for row in range(6)]
    devices = {}

    # place dummies at both ends of each column, one gate for the units
    dummies = []
    for column, names in zip(columns, DIS_COLUMNS):
        dummies.append(mos(cv, column, rows[0], DIS_W, DIS_L, side="bottom"))
        dummies.append(mos(cv, column, rows[5], DIS_W, DIS_L, side="top"))
        for row, name in zip(rows[1:5], names):
            devices[name] = mos(cv, column, row, DIS_W, DIS_L, side=None)
        cv.box(POLY, column + SD, rows[1] - 130, column + SD + DIS_L, rows[4] + DIS_W + 130)

    # strap ndis between units, on met1 over the channel taps
    contact_x = left - 800
    straps = []
    for row in rows[1:4]:
        middle = row + DIS_W + DIS_GAP // 2
        for column in columns:
            cuts = fit(column + SD, column + SD + DIS_L, 170, 340, 50)
            for cut in cuts:
                cv.box(LICON, cut, middle - 85, cut + 170, middle + 85)
            cv.box(NPC, column + SD, middle - 185, column + SD + DIS_L, middle + 185)
            cv.box(LI, cuts[0] - 80, middle - 85, cuts[-1] + 250, middle + 85)
            for cut in fit(cuts[0] - 80, cuts[-1] + 250, 170, 720, 60):
                cv.box(MCON, cut, middle - 85, cut + 170, middle + 85)
        wire(cv, MET1, contact_x, middle, columns[-1] + SD + DIS_L, middle, 290)
        straps.append(middle)
    wire(cv, MET1, contact_x, straps[0], contact_x, straps[-1], 290)
    wiring.channel("ndis", {"ndis": straps[0]})
    wiring.reach("ndis", "ndis", contact_x)

    # surround with a guard ring
    right = columns[-1] + length
    inner = (x, y, right + 700, rows[5] + DIS_W + 1100)
    outer, sides = ring(cv, *inner, "p")

    # Tap the substrate down the middle of each channel, on li joined to the ring at both ends. The
    # middle columns are otherwise too far from a tap for latch-up, and met1 is taken by the crossings.
    for column in columns[:-1]:
        tap_x = column + length + DIS_CHANNEL // 2 - 145
        tap(cv, tap_x, inner[1], tap_x + 290, inner[3], "p", metal=False)
        cv.box(LI, tap_x + 60, sides["s"][1] + 60, tap_x + 230, sides["n"][3] - 60)

    # tie dummies to vss
    for device, ring_side in zip(dummies, ("s", "n") * len(columns)):
        bar = device.gates[0]
        mcon(cv, *centre(bar))
        rail = sides[ring_side]
        low = min(rail[1], device.sd[0][1])
        high = max(rail[3], device.sd[0][3])
        cv.box(MET1, device.sd[0][0], low, device.sd[-1][2], high)

    # tie unit sources to the ring
    for name in DIS_COLUMNS[-1]:
        strip = devices[name].sd[1]
        cv.box(MET1, strip[0], strip[1], sides["e"][2], strip[3])

    # cross the stack nodes in the channels
    for index in range(len(columns) - 1):
        tracks = [columns[index] + length + 800 + 600 * unit for unit in range(4)]
        for unit in range(4):
            upper = devices[f"XMU{unit + 1}{DIS_STACK[index]}"].sd[1]
            lower = devices[f"XMU{unit + 1}{DIS_STACK[index + 1]}"].sd[0]
            track = tracks[unit]
            y_upper = upper[1] + 1700
            y_lower = lower[1] + 700
            wire(cv, MET1, upper[0], y_upper, track, y_upper, 320)
            wire(cv, MET1, track, y_lower, lower[2], y_lower, 320)
            via1(cv, track, y_upper)
            via1(cv, track, y_lower)
            wire(cv, MET2, track, y_upper, track, y_lower, 320)

    # bring the unit drains and the ring out
    levels = {f"m{unit + 1}": centre(devices[name].sd[0])[1] for unit, name in enumerate(DIS_COLUMNS[0])}
    levels["vss"] = centre(dummies[0].sd[0])[1]
    wiring.channel("dis_out", levels)
    for unit, name in enumerate(DIS_COLUMNS[0]):
        wiring.reach("dis_out", f"m{unit + 1}", centre(devices[name].sd[0])[0])
    wiring.reach("dis_out", "vss", centre(sides["w"])[0])
    return outer, sides


# integration capacitor
MIM_SIZE = nm(14)                                         # X3.XC1..XC4
MIM_GAP = 2000


def mim_unit(cv, x, y):
    cv.box(CAPM, x, y, x + MIM_SIZE, y + MIM_SIZE)
    cuts = fit(0, MIM_SIZE, 200, 400, 140)
    for cut_x in cuts:
        for cut_y in cuts:
            cv.box(VIA3, x + cut_x, y + cut_y, x + cut_x + 200, y + cut_y + 200)
    return cv.box(MET4, x + 75, y + 75, x + MIM_SIZE - 75, y + MIM_SIZE - 75)


def mim_array(cv, x, y):
    pitch = MIM_SIZE + MIM_GAP
    span = pitch + MIM_SIZE
    plate = cv.box(MET3, x, y, x + span + 2000, y + span + 2000)
    x, y = x + 1000, y + 1000
    for i in range(2):
        for j in range(2):
            mim_unit(cv, x + i * pitch, y + j * pitch)

    # join the top plates
    middle = MIM_SIZE // 2
    for offset in (0, pitch):
        cv.box(MET4, x + MIM_SIZE - 100, y + offset + middle - 1000, x + pitch + 100, y + offset + middle + 1000)
        cv.box(MET4, x + offset + middle - 1000, y + MIM_SIZE - 100, x + offset + middle + 1000, y + pitch + 100)
    return plate


# Device rows: instance, device, w, l, fingers, source/drain nets left to right, gate net.
# Fingers share source and drain strips, so a row of nets has one more entry than fingers.
PMOS_ROW = [
    ("X1.XMS1", "p", 5, 0.15, 2, "u1 x u1", "vss"),
    ("X1.XMS2", "p", 5, 0.15, 2, "u2 x u2", "rng"),
    ("X1.XMS3", "p", 5, 0.15, 2, "u3 x u3", "rng"),
    ("X1.XMS4", "p", 5, 0.15, 2, "u4 x u4", "rng"),
    ("X1.XMB1", "p", 5, 2.8, 1, "nb vdd", "pbias"),
    ("X1.XMT", "p", 5, 2.8, 2, "tail vdd tail", "pbias"),
    ("X1.XMA1", "plvt", 4, 1, 1, "da tail", "rs"),
    ("X1.XMA2", "plvt", 4, 1, 1, "tail vgc_amp", "xs"),
    ("X4.XMI2", "p", 1, 0.15, 1, "rng_b vdd", "rng"),
    ("X4.XMI4", "p", 1, 0.15, 1, "dis_b vdd", "dis"),
    ("X1.XMC", "plvt", 5, 0.5, 8, "x src " * 4 + "x", "vgc"),
    ("X2.XDC2", "p", 0.42, 0.5, 1, "vdd gcap", "chg"),
    ("X2.XMSC", "phvt", 5, 0.3, 4, "src cap src cap src", "gcap"),
    ("X2.XMSR", "phvt", 5, 0.3, 4, "src rep src rep src", "grep"),
    ("X2.XDR2", "p", 0.42, 0.5, 1, "grep vdd", "chg_b"),
]

NMOS_ROW = [
    ("X1.XMD2", "n", 1, 0.15, 1, "u2 vss", "rng"),
    ("X1.XMD3", "n", 1, 0.15, 1, "u3 vss", "rng"),
    ("X1.XMD4", "n", 1, 0.15, 1, "u4 vss", "rng"),
    ("X1.XMF1", "n", 2, 1, 1, "vdd xs", "x"),
    ("X1.XMF2", "n", 2, 1, 1, "rs vdd", "vxref"),
    ("X1.XMF3", "n", 2, 4, 1, "xs vss", "nb"),
    ("X1.XMF4", "n", 2, 4, 1, "vss rs", "nb"),
    ("X1.XMB2", "n", 2, 4, 1, "nb vss", "nb"),
    ("X1.XML1", "n", 2, 2, 1, "da vss", "da"),
    ("X1.XML2", "n", 2, 2, 1, "vss vgc_amp", "da"),
    ("X3.XMRST", "n", 2, 0.15, 1, "cap rep", "rstcap"),
    ("X2.XMR", "nlvt", 10, 1, 30, "rep vss " * 15 + "rep", "rep"),
]

IDIS_ROW = [
    ("X4.XMJ2", "n", 1, 2, 1, "m2 j2", "vcasn"),
    ("X4.XMD2", "n", 0.42, 1, 1, "j2 vdd", "rng"),
    ("X4.XMJ3", "n", 1, 2, 1, "m3 j3", "vcasn"),
    ("X4.XMD3", "n", 0.42, 1, 1, "j3 vdd", "rng"),
    ("X4.XMJ4", "n", 1, 2, 1, "m4 j4", "vcasn"),
    ("X4.XMD4", "n", 0.42, 1, 1, "j4 vdd", "rng"),
    ("X4.XMG1", "n", 0.42, 1, 1, "vcasn gk", "rng_b"),
    ("X4.XMG2", "n", 0.42, 1, 1, "gk vss", "rng"),
    ("X4.XMI1", "n", 0.5, 0.15, 1, "rng_b vss", "rng"),
    ("X4.XMI3", "n", 0.5, 0.15, 1, "dis_b vss", "dis"),
    ("X4.XMK2", "n", 1, 2, 1, "m2 dout", "gk"),
    ("X4.XMK1", "n", 1, 2, 1, "dout m1", "vcasn"),
    ("X4.XMK3", "n", 1, 2, 1, "m3 dout", "gk"),
    ("X4.XMK4", "n", 1, 2, 1, "m4 dout", "gk"),
    ("X4.XMSC", "n", 0.42, 0.15, 1, "cap dout", "dis"),
    ("X4.XMSR", "n", 0.42, 0.15, 1, "dout rep", "dis_b"),
    ("X1.XMCC", "n", 5, 20, 2, "vgc_amp vgc_amp vgc_amp", "vdd"),
]

# Tracks of each channel, nearest the row first
PMOS_SD = "dis_b src cap rep vdd x u1 u2 u3 u4 nb tail da vgc_amp rng_b"
PMOS_GATE = "rng vgc vss pbias rs xs dis"
NMOS_SD = "rep cap vss vdd u2 u3 u4 xs rs nb da vgc_amp"
NMOS_GATE = "rep rng x vxref nb da rstcap"
IDIS_SD = "dis_b cap rep vss vdd m1 m2 m3 m4 j2 j3 j4 gk vcasn rng_b vgc_amp"
IDIS_GATE = "vcasn gk rng rng_b dis dis_b vdd"

# Nets that leave their channel, one met3 riser each, right to left; cap and rep drop from the pair
RISERS = ("vdd vss pbias u1 u2 u3 u4 x nb da vgc_amp rng_b dis_b rng dis xs rs gk vcasn "
          "m1 m2 m3 m4").split()

PORTS = "vdd vss pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc_amp vgc".split()

# Each steering pull-down sits under its pull-up, and gcap, grep, chg and chg_b stay out of the
# channels. The pull-ups are weak, so wiring on these nets slows the turn-off edges of the pair.
DRIVERS = [
    ("X2.XDC1", "n", 1, 0.15, 1, "vss gcap", "chg"),
    ("X2.XDR1", "n", 1, 0.15, 1, "grep vss", "chg_b"),
]
DRIVEN = {"X2.XDC1": ("X2.XDC2", "X2.XMSC"), "X2.XDR1": ("X2.XDR2", "X2.XMSR")}
LOCAL = {"gcap", "grep", "chg", "chg_b"}
DRIVER_SPACE = 4500


def device_row(cv, wiring, name, entries, sd_tracks, gate_tracks, x, y, kind, reserve=0):
    gate_nets = gate_tracks.split()
    sd_nets = sd_tracks.split()

    # reserve the gate channel below the row
    first = y + 500
    wiring.channel(name + "_gate", {net: first + (len(gate_nets) - 1 - i) * TRACK_PITCH
                                    for i, net in enumerate(gate_nets)})
    ring_bottom = y + max(500 + len(gate_nets) * TRACK_PITCH + 300, reserve)
    base = ring_bottom + 290 + 1000

    # place devices left to right on one baseline
    devices = {}
    cursor = x
    for instance, flavour, w, l, nf, sd, gate in entries:
        device = mos(cv, cursor + 125, base, nm(w), nm(l), nf, flavour[0], vt=flavour[1:])
        device.name, device.nets, device.gate = instance, sd.split(), gate
        assert len(device.nets) == nf + 1, instance
        devices[instance] = device
        cursor = device.extent[2] + ROW_GAP
    tallest = max(device.extent[3] for device in devices.values())

    # surround with a guard ring on its supply
    inner = (x - 600, base - 1000, cursor - ROW_GAP + 600, tallest + 500)
    outer, sides = ring(cv, *inner, kind, metal="w")
    supply = "vdd" if kind == "n" else "vss"
    wiring.channel(name + "_ring", {supply: centre(sides["w"])[1]})
    wiring.reach(name + "_ring", supply, centre(sides["w"])[0])

    # Join dout on met2 right at the top of its strips, inside the ring. The capacitor charges dout at
    # every ramp start, and straps up to the channel coupled it to m2 to m4, which range 1 dumps to
    # vdd. The cascode order leaves only the m3 and m4 straps crossing this track.
    tops = [strip[3] for device in devices.values() for net, strip in zip(device.nets, device.sd) if net == "dout"]
    if tops:
        wiring.channel(name + "_dout", {"dout": max(tops)})

    # route sources and drains up, gates down
    first = outer[3] + 500
    wiring.channel(name + "_sd", {net: first + i * TRACK_PITCH for i, net in enumerate(sd_nets)})
    for device in devices.values():
        for net, strip in zip(device.nets, device.sd):
            if net == "dout":
                wiring.up(name + "_dout", net, strip)
            elif net not in LOCAL:
                wiring.up(name + "_sd", net, strip)
        if device.gate not in LOCAL:
            px, py = centre(device.gates[0])
            mcon(cv, px, py)
            wiring.down(name + "_gate", device.gate, px, py)
    return devices, first + len(sd_nets) * TRACK_PITCH


def drivers(cv, wiring, pmos):
    # keep the ring 0.5 um under the row's well
    base = next(iter(pmos.values())).origin[1]
    well = base - 1000 - 290 - 200
    top = well - 500 - 290

    # place each pull-down with its gate under the pull-up's gate
    pulls = {}
    for instance, flavour, w, l, nf, sd, gate in DRIVERS:
        upper = pmos[DRIVEN[instance][0]]
        gate_x = centre(upper.gates[0])[0]
        low = top - 300 - 500 - nm(w)
        device = mos(cv, gate_x - SD - nm(l) // 2, low, nm(w), nm(l), nf, flavour, side="top")
        device.name, device.nets, device.gate = instance, sd.split(), gate
        pulls[instance] = device

    # surround with a guard ring on vss, open to metal on the sides only
    inner = (min(device.extent[0] for device in pulls.values()) - 600,
             min(device.origin[1] for device in pulls.values()) - 600,
             max(device.extent[2] for device in pulls.values()) + 600, top)
    outer, sides = ring(cv, *inner, "p", metal="we")
    vss_y = wiring.channels["pmos_gate"]["vss"]
    assert outer[1] + 500 < vss_y < outer[3] - 500, "vss track misses the driver ring"
    wiring.reach("pmos_gate", "vss", centre(sides["w"])[0])

    labels = {}
    for instance, device in pulls.items():
        upper, switch = (pmos[name] for name in DRIVEN[instance])
        driven = [net for net in device.nets if net in LOCAL][0]

        # tie the source to the nearer ring side
        strip = device.sd[device.nets.index("vss")]
        side = sides["w"] if strip[0] < centre(inner)[0] else sides["e"]
        cv.box(MET1, min(side[0], strip[0]), strip[1], max(side[2], strip[2]), strip[3])

        # join the two gates straight across the rings
        upper_x, upper_y = centre(upper.gates[0])
        lower_x, lower_y = centre(device.gates[0])
        assert upper_x == lower_x, instance
        mcon(cv, upper_x, upper_y)
        mcon(cv, lower_x, lower_y)
        wire(cv, MET1, upper_x, upper_y, lower_x, lower_y, 230)
        labels[device.gate] = (MET1, upper_x, snap((upper_y + lower_y) // 2))

        # join both drains and the switch gate on met2
        drain_x, drain_y = centre(upper.sd[upper.nets.index(driven)])
        lower_x, lower_y = centre(device.sd[device.nets.index(driven)])
        gate_x, gate_y = centre(switch.gates[0])
        mcon(cv, gate_x, gate_y)
        for point in ((drain_x, drain_y), (lower_x, lower_y), (gate_x, gate_y)):
            via1(cv, *point)
        wire(cv, MET2, drain_x, drain_y, drain_x, lower_y, 200)
        wire(cv, MET2, drain_x, gate_y, gate_x, gate_y, 200)
        wire(cv, MET2, drain_x, lower_y, lower_x, lower_y, 200)
    return labels


def build(cv):
    x = len(RISERS) * RISER_PITCH + 2000
    wiring = Wiring(cv, RISERS, x - 2000)

    # place the discharge array and capacitor at the bottom
    dis_outer, dis_sides = discharge_array(cv, wiring, x, 0)
    mim_x = dis_outer[2] + 2000
    plate = mim_array(cv, mim_x, 0)
    print("tac_core: discharge array and capacitor placed")

    # tie the bottom plate to the discharge ring
    for level in range(dis_sides["e"][1] + 2000, dis_sides["e"][3] - 1000, 4000):
        via2(cv, plate[0] + 500, level)
        wire(cv, MET2, plate[0] + 500, level, centre(dis_sides["e"])[0], level, 370)
        via1(cv, centre(dis_sides["e"])[0], level)

    # stack the device rows
    y = max(dis_outer[3], plate[3]) + 1000
    idis, y = device_row(cv, wiring, "idis", IDIS_ROW, IDIS_SD, IDIS_GATE, x, y, "p")
    nmos, y = device_row(cv, wiring, "nmos", NMOS_ROW, NMOS_SD, NMOS_GATE, x, y, "p")
    pmos, y = device_row(cv, wiring, "pmos", PMOS_ROW, PMOS_SD, PMOS_GATE, x, y, "n", reserve=DRIVER_SPACE)
    labels = drivers(cv, wiring, pmos)
    print(f"tac_core: rows placed with {len(idis)}, {len(nmos)} and {len(pmos)} devices, {len(DRIVERS)} drivers")

    # drop cap and rep from the middle of their switches
    for net, instance in (("cap", "X2.XMSC"), ("rep", "X2.XMSR")):
        extent = pmos[instance].extent
        wiring.drop(net, snap((extent[0] + extent[2]) // 2))

    # Drop dis_b between the halves of its inverter, on the first track of both channels. Tracks out
    # to the far risers slowed its fall enough that both steering switches conducted at the ramp
    # start and shorted cap to rep.
    wiring.drop("dis_b", snap((idis["X4.XMI3"].extent[2] + pmos["X4.XMI4"].extent[0]) // 2))

    # take the top plate up to the cap riser on met4
    cap_x = wiring.riser_x["cap"]
    top_y = max(dis_outer[3], plate[3]) + 700
    unit_x = mim_x + 1000 + MIM_SIZE // 2
    via3(cv, cap_x, top_y)
    wire(cv, MET4, cap_x, top_y, unit_x, top_y, 1000)
    wire(cv, MET4, unit_x, top_y, unit_x, plate[3] - 1000 - MIM_SIZE // 2, 1000)
    wiring.riser_y["cap"].append(top_y)

    # place the charge array, drains to tracks above
    array, outer = charge_array(cv, wiring, x + 1000, y + 2500)
    first = outer[3] + 500
    wiring.channel("array_drain", {f"u{unit}": first + (unit - 1) * TRACK_PITCH for unit in range(1, 5)})
    drain_contact(wiring, array, 1)
    drain_contact(wiring, array, 2)
    drain_contact(wiring, array, 3)
    drain_contact(wiring, array, 4)

    print("tac_core: charge array placed")

    wiring.finish()
    print(f"tac_core: {len(wiring.reached)} tracks joined by {sum(1 for ys in wiring.riser_y.values() if ys)} risers")

    # label ports on the driver gates, on their risers, or on the track of a net without one
    for net in PORTS:
        if net in labels:
            spec, label_x, label_y = labels[net]
            cv.text(spec, net, label_x, label_y)
            continue
        if net in wiring.riser_x and wiring.riser_y[net]:
            cv.text(MET3, net, wiring.riser_x[net], max(wiring.riser_y[net]))
            continue
        for (name, track), xs in wiring.reached.items():
            if track == net:
                cv.text(MET2, net, min(xs), wiring.channels[name][net])
                break
        else:
            raise ValueError(f"port {net} is not drawn")


if __name__ == "__main__":
    draw("tac_core", build)
