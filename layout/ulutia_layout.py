import math
import os
import sys

import klayout.db as db

# layer table, from the kit's sky130A.lyp
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "npc": (95, 20),
    "rpm": (86, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "capm": (89, 44),
}

GRID = 0.005
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above: layer, size, space, enclosure
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
}

# source and drain strip of a transistor, and the gate bar's clearance to the diffusion
SD = 0.29
BAR = 0.47
BAR_GAP = 0.35

# bottom-plate tab of a banded mim unit
MIM_TAB = 0.8

# res_high_po_1p41 unit, the l that magic extracts and the schematics carry
RESISTOR_LENGTH = 240.02

# pmos mirror unit, two 16/2 fingers, and the gap between units of a row
MIRROR_W = 16
MIRROR_GAP = 0.3

# clamp devices wider than this are split into equal fingers, so that a tap on one side of a
# row holds every diffusion within the 15 um latch-up distance
CLAMP_FINGER = 12.5

# res_high_po_0p35 unit of the clamp, the l that magic extracts and the schematic carries
CLAMP_RESISTOR_UNIT = 23

# pitch of the clamp's met3 tracks and met4 spines
TRACK_PITCH = 0.7


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def cut_row(start, stop, size, space, inset):
    # places cuts on the 5 nm grid, centred in [start, stop]
    span = nm(stop - start)
    count = (span - 2 * nm(inset) + nm(space)) // (nm(size) + nm(space))
    while count > 0:
        used = count * nm(size) + (count - 1) * nm(space)
        margin = (span - used) // 2 // nm(GRID) * nm(GRID)
        if margin >= nm(inset):
            first = nm(start) + margin
            return [(first + k * (nm(size) + nm(space))) / 1000 for k in range(count)]
        count -= 1
    return []


def cuts(cell, layer, rect, size, space, inset, pitch=None):
    gap = space if pitch is None else pitch - size
    xs = cut_row(rect[0], rect[2], size, gap, inset)
    ys = cut_row(rect[1], rect[3], size, gap, inset)
    for x in xs:
        for y in ys:
            box(cell, layer, x, y, x + size, y + size)
    if not xs or not ys:
        raise ValueError("no room for %s in %s" % (layer, rect))
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def via(cell, rect, lower, upper):
    # stack from metal lower up to metal upper over one rectangle
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(cell, metal, *rect)
    for metal in METALS[first:last]:
        layer, size, space, inset = CUTS[metal]
        cuts(cell, layer, rect, size, space, inset)
    return rect


def label(cell, metal, x, y, text):
    index = cell.layout().layer(*LAYERS[metal + "_label"])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def diff_contacts(cell, rect):
    # licons on diffusion or tap, then li, mcon and met1 over them
    array = cuts(cell, "licon", rect, 0.17, 0.17, 0.06)
    li = box(cell, "li", *grow(array, 0, 0.08))
    column = cuts(cell, "mcon", li, 0.17, 0.19, 0.0)
    return box(cell, "met1", *grow(column, 0.03, 0.06))


def mos(cell, x, y, w, l, fingers, flavour, gate="top"):
    # strips are numbered from the left: even strips are one terminal, odd strips the other
    pitch = l + SD
    width = fingers * l + (fingers + 1) * SD
    diffusion = box(cell, "diff", x, y, x + width, y + w)

    # a short single gate gets a bar wide enough for one contact
    left, right = x + SD, x + width - SD
    if right - left < BAR:
        left, right = x + width / 2 - BAR / 2, x + width / 2 + BAR / 2
    if gate == "top":
        bar = (left, y + w + BAR_GAP, right, y + w + BAR_GAP + BAR)
        gate_span = (y - 0.13, bar[3])
    else:
        bar = (left, y - BAR_GAP - BAR, right, y - BAR_GAP)
        gate_span = (bar[1], y + w + 0.13)
    for finger in range(fingers):
        left = x + SD + finger * pitch
        box(cell, "poly", left, gate_span[0], left + l, gate_span[1])
    box(cell, "poly", *bar)

    # gate bar up to met1
    contacts = cuts(cell, "licon", bar, 0.17, 0.17, 0.08)
    box(cell, "npc", *grow(contacts, 0.1))
    li = box(cell, "li", *grow(contacts, 0.08, 0))
    row = cuts(cell, "mcon", li, 0.17, 0.19, 0.0)
    bar_met1 = box(cell, "met1", *grow(row, 0.06, 0.03))

    strips = []
    for strip in range(fingers + 1):
        left = x + strip * pitch
        strips.append(diff_contacts(cell, (left, y, left + SD, y + w)))

    implant = "psdm" if flavour.startswith("pfet") else "nsdm"
    box(cell, implant, *grow(diffusion, 0.125))
    if flavour.startswith("pfet"):
        box(cell, "nwell", *grow(diffusion, 0.18))
    if flavour.endswith("lvt"):
        box(cell, "lvtn", *grow(diffusion, 0.18))
    return {"diff": diffusion, "strips": strips, "gate": bar_met1, "bar": bar}


def tap(cell, x1, y1, x2, y2, kind):
    rect = box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm" if kind == "p" else "nsdm", *grow(rect, 0.125))
    if kind == "n":
        box(cell, "nwell", *grow(rect, 0.18))
    array = cuts(cell, "licon", rect, 0.17, 0.17, 0.12)
    li = box(cell, "li", *grow(array, 0.08))
    array = cuts(cell, "mcon", li, 0.17, 0.19, 0.0)
    return box(cell, "met1", *grow(array, 0.06))


def res_high_po(cell, x, y, length, w=1.41):
    # magic reads the poly.res length as l, and w = 1.41 as the res_high_po_1p41 variant
    head = 2.16
    body = box(cell, "poly_res", x, y, x + length, y + w)
    poly = box(cell, "poly", x - head, y, x + length + head, y + w)
    box(cell, "rpm", *grow(poly, 0.2))
    box(cell, "psdm", *grow(poly, 0.11))
    box(cell, "npc", *grow(poly, 0.1))

    # slotted contacts, 2 um along the body
    slots = cut_row(y, y + w, 0.19, 0.52, 0.08)
    ends = []
    for start in (x - head + 0.08, body[2] + 0.08):
        for slot in slots:
            box(cell, "licon", start, slot, start + 2.0, slot + 0.19)
        li = box(cell, "li", start - 0.08, slots[0] - 0.08, start + 2.08, slots[-1] + 0.27)
        array = cuts(cell, "mcon", li, 0.17, 0.19, 0.0)
        ends.append(box(cell, "met1", *grow(array, 0.06)))
    return ends


def mim(cell, x, y, w, l):
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = box(cell, "met3", *grow(capm, 0.14))
    array = cuts(cell, "via3", grow(capm, -0.2), 0.2, 0.2, 0.0, pitch=1.0)
    top = box(cell, "met4", *grow(array, 0.1))
    return bottom, top


def res_high_po_column(cell, x, y, length, w=1.41):
    # a unit along y for rows at a pitch under the implant spacing, so rpm, psdm and npc
    # are left to the caller. length is that of the poly_res marker, which magic reports
    # as l, so the p+ body itself is 0.16 um shorter
    head = 2.16
    top = y + 2 * head + length - 0.16
    box(cell, "poly", x, y, x + w, top)
    box(cell, "poly_res", x, y + head - 0.08, x + w, top - head + 0.08)
    slots = cut_row(x, x + w, 0.19, 0.52, 0.08)
    ends = []
    for start in (y, top - head):
        for slot in slots:
            box(cell, "licon", slot, start + 0.08, slot + 0.19, start + 2.08)
        end = box(cell, "li", x, start, x + w, start + head)
        cuts(cell, "mcon", end, 0.17, 0.19, 0.06)
        ends.append(box(cell, "met1", *end))
    return ends


def mim_band(cell, x, y, size, dummy=False):
    # the top plate is reached through one band of via3 across its middle only, because magic
    # counts met4 over met3 as wiring capacitance even where the top plate lies between them.
    # tabs on both sides of the bottom plate take via2, and a dummy ties its top plate to the right one
    plate = box(cell, "met3", x - MIM_TAB, y - 0.14, x + size + MIM_TAB, y + size + 0.14)
    box(cell, "capm", x, y, x + size, y + size)
    middle = y + size / 2
    cuts(cell, "via3", (x + 0.14, middle - 0.1, x + size - 0.14, middle + 0.1), 0.2, 0.6, 0.0)
    box(cell, "met4", x + 0.075, middle - 0.4, x + size - 0.075, middle + 0.4)
    if dummy:
        box(cell, "met4", x + size - 0.075, middle - 0.4, x + size + MIM_TAB, middle + 0.4)
        box(cell, "via3", x + size + 0.4, middle - 0.1, x + size + 0.6, middle + 0.1)
    return plate


def wire(cell, metal, x1, y1, x2, y2, width):
    # straight segment, horizontal or vertical, of the given width
    half = width / 2
    if y1 == y2:
        return box(cell, metal, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    return box(cell, metal, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def strap(cell, x, y, lower="met1", upper="met2", width=0.4, height=0.6):
    # via stack centred on a strip or a bus crossing
    return via(cell, (x - width / 2, y - height / 2, x + width / 2, y + height / 2), lower, upper)


def tie_dummy(cell, device):
    # gate, source and drain of a dummy on one met1 shape
    bar = device["gate"]
    for strip in device["strips"]:
        box(cell, "met1", strip[0], min(strip[1], bar[1]), strip[2], max(strip[3], bar[3]))
    return box(cell, "met1", device["strips"][0][0], bar[1], device["strips"][-1][2], bar[3])


def mirror_row(cell, x, y, count):
    # every vbp mirror device is this unit: source, drain and source strips under two fingers,
    # gate bar below. a dummy unit at each end gives the outer units the same neighbours as the inner ones
    pitch = 2 * 2 + 3 * SD + MIRROR_GAP
    devices = [mos(cell, x + k * pitch, y, MIRROR_W, 2, 2, "pfet_01v8", gate="bottom") for k in range(count + 2)]

    # one implant over the row, so the gaps leave no slot under the implant spacing
    box(cell, "psdm", *grow((x, y, devices[-1]["diff"][2], y + MIRROR_W), 0.125))
    for dummy in (devices[0], devices[-1]):
        tie_dummy(cell, dummy)
    return devices[1:-1], (devices[0], devices[-1])


def draw_ulutia_bias(layout):
    cell = layout.create_cell("ulutia_bias")

    # filter resistor, body on the substrate
    ibias_end, vbp_end = res_high_po(cell, 0, 0, RESISTOR_LENGTH)
    substrate = tap(cell, -2.16, -1.6, 10.0, -1.0, "p")

    # diode unit between its dummies in its own well, gate bars toward the resistor
    # taps at both sides as well as above, because the foot of the 16 um fingers lies more than
    # 15 um from the tap above (LU.3) and the gate and ibias wiring fills the room below
    (diode,), dummies = mirror_row(cell, 1.8, 4.0, 1)
    row_right = dummies[1]["diff"][2] + 1.3
    well_tap = tap(cell, 0.5, 20.5, row_right, 21.0, "n")
    for x in (0.5, row_right - 0.5):
        side = tap(cell, x, 4.0, x + 0.5, 20.0, "n")
        box(cell, "met1", side[0], side[1], side[2], well_tap[1] + 0.1)
        box(cell, "nsdm", x - 0.125, 19.875, x + 0.625, 20.625)
    box(cell, "nwell", 0.0, 2.8, row_right + 0.5, 21.4)
    for strip in diode["strips"][0::2] + dummies[0]["strips"] + dummies[1]["strips"]:
        box(cell, "met1", strip[0], strip[3], strip[2], well_tap[1] + 0.1)

    # mim from vbp (top plates) to vdd in two units, the kit's device stops at 30 um a side
    mim_x, mim_y, mim_size = row_right + 1.6, 5.0, 22
    first_plate, first_top = mim(cell, mim_x, mim_y, mim_size, mim_size)
    second_plate, second_top = mim(cell, mim_x + mim_size + 2.0, mim_y, mim_size, mim_size)
    box(cell, "met3", first_plate[2], first_plate[1], second_plate[0], first_plate[3])
    box(cell, "met4", first_top[2] - 0.5, mim_y + 10.0, second_top[0] + 0.5, mim_y + 12.0)

    # bottom plates tied to the well tap on met3
    via(cell, (row_right + 0.2, 20.35, row_right + 1.2, 21.15), "met1", "met3")
    box(cell, "met1", well_tap[2] - 0.1, 20.35, row_right + 1.2, 21.15)
    box(cell, "met3", row_right + 0.2, 20.35, first_plate[0] + 0.1, 21.15)

    # ibias from the drain to the left end
    drain_x = centre(diode["strips"][1])[0]
    via(cell, (drain_x - 0.2, 4.8, drain_x + 0.2, 5.3), "met1", "met2")
    via(cell, (-1.5, 0.45, -0.7, 0.95), "met1", "met2")
    wire(cell, "met2", drain_x, 5.05, drain_x, 0.7, 0.4)
    wire(cell, "met2", -1.1, 0.7, drain_x, 0.7, 0.5)

    # vbp from the right end to the gate and the top plates
    gate_x = diode["gate"][2] - 0.4
    right_x = centre(vbp_end)[0]
    box(cell, "met1", gate_x - 0.2, 1.95, gate_x + 0.2, diode["gate"][3])
    via(cell, (gate_x - 0.2, 1.95, gate_x + 0.2, 2.45), "met1", "met2")
    via(cell, (right_x - 0.4, 0.45, right_x + 0.4, 0.95), "met1", "met2")
    wire(cell, "met2", right_x, 0.7, right_x, 2.2, 0.5)
    wire(cell, "met2", gate_x, 2.2, right_x, 2.2, 0.5)
    riser_x = mim_x + 3.0
    via(cell, (riser_x - 0.5, 1.8, riser_x + 0.5, 2.6), "met2", "met4")
    box(cell, "met4", riser_x - 0.5, 1.8, riser_x + 0.5, first_top[1] + 0.5)

    label(cell, "met1", substrate[0] + 0.3, centre(substrate)[1], "vss")
    label(cell, "met1", well_tap[0] + 0.3, centre(well_tap)[1], "vdd")
    label(cell, "met1", ibias_end[0] + 0.3, centre(ibias_end)[1], "ibias")
    label(cell, "met1", vbp_end[0] + 0.3, centre(vbp_end)[1], "vbp")
    return cell


def draw_ulutia_input_stage(layout):
    cell = layout.create_cell("ulutia_input_stage")
    unit_pitch = 4 * (2 + SD)
    left = 10.0
    right = left + 4 * unit_pitch + SD
    tail_x, diode_x, out1_x = 2.5, 4.0, 54.0

    # pair, two rows of four units in common centroid, gate bars facing the channel
    rows = {
        "bottom": (8.0, "BAAB", "top", (9.5, 14.25, 19.0)),
        "top": (25.0, "ABBA", "bottom", (36.0, 31.25, 26.5)),
    }
    tracks = {"A": 23.7, "B": 21.9}
    for name, (y, order, gate, (out1_y, diode_y, tail_y)) in rows.items():
        bars = []
        for column, side in enumerate(order):
            x = left + column * unit_pitch
            unit = mos(cell, x, y, 12.5, 2, 4, "pfet_01v8_lvt", gate=gate)
            bars.append(unit["bar"])
            drain_y = diode_y if side == "A" else out1_y
            for index, strip in enumerate(unit["strips"]):
                strap(cell, centre(strip)[0], tail_y if index % 2 == 0 else drain_y)

            # gate stub to its input track, top and bottom rows at different x
            stub_x = x + (2.0 if name == "top" else 7.0)
            track_y = tracks[side]
            bar_met1 = unit["gate"]
            if name == "top":
                box(cell, "met1", stub_x - 0.2, track_y - 0.3, stub_x + 0.2, bar_met1[3])
            else:
                box(cell, "met1", stub_x - 0.2, bar_met1[1], stub_x + 0.2, track_y + 0.3)
            strap(cell, stub_x, track_y)
        box(cell, "npc", bars[0][0] - 0.1, bars[0][1] - 0.1, bars[-1][2] + 0.1, bars[-1][3] + 0.1)

        # dummies, bars away from the channel, tied to the side well taps
        dummy_gate = "top" if name == "top" else "bottom"
        for x, tap_edge in ((left - 0.3 - (2 + 2 * SD), 5.3), (right + 0.3, 51.7)):
            dummy = mos(cell, x, y, 12.5, 2, 1, "pfet_01v8_lvt", gate=dummy_gate)
            tie_dummy(cell, dummy)
            strip = dummy["strips"][0] if tap_edge < x else dummy["strips"][-1]
            box(cell, "met1", min(tap_edge, strip[0]), y + 6.0, max(tap_edge, strip[2]), y + 6.5)

        # one implant and one lvtn over the row and its dummies
        row = (left - 0.6 - (2 + 2 * SD), y, right + 0.6 + (2 + 2 * SD), y + 12.5)
        box(cell, "psdm", *grow(row, 0.18))
        box(cell, "lvtn", *grow(row, 0.18))

        wire(cell, "met2", tail_x, tail_y, right, tail_y, 0.6)
        wire(cell, "met2", diode_x, diode_y, right, diode_y, 0.6)
        wire(cell, "met2", left, out1_y, out1_x, out1_y, 0.6)

    for side, y in tracks.items():
        wire(cell, "met2", left, y, right, y, 0.6)

    # tail, two mirror units between dummies, centred in the well
    row_width = 4 * (2 * 2 + 3 * SD) + 3 * MIRROR_GAP
    tail, dummies = mirror_row(cell, 28.5 - row_width / 2, 41.0, 2)
    tail_bus, tail_top = 45.0, 58.2
    for unit in tail:
        for index, strip in enumerate(unit["strips"]):
            if index % 2:
                strap(cell, centre(strip)[0], tail_bus)
            else:
                box(cell, "met1", strip[0], strip[3], strip[2], tail_top)
    for dummy in dummies:
        for strip in dummy["strips"]:
            box(cell, "met1", strip[0], strip[3], strip[2], tail_top)
    tail_gate = box(cell, "met1", tail[0]["gate"][0], tail[0]["gate"][1], tail[1]["gate"][2], tail[0]["gate"][3])
    wire(cell, "met2", tail_x, tail_bus, tail[1]["strips"][1][2], tail_bus, 0.6)

    # well taps around both pair rows and above the tail, one n-well, met1 joined at the sides
    well_top = tap(cell, 5.0, 57.8, 52.0, 58.3, "n")
    tap(cell, 5.0, 38.9, 52.0, 39.4, "n")
    tap(cell, 5.0, 6.3, 52.0, 6.8, "n")
    for x in (5.0, 51.5):
        side = tap(cell, x, 7.2, x + 0.5, 38.5, "n")
        box(cell, "met1", side[0], 6.4, side[2], tail_top)
        box(cell, "nsdm", x - 0.125, 6.175, x + 0.625, 58.425)
    box(cell, "nwell", 4.5, 5.8, 52.5, 58.7)

    # mirror, dummy A BB A dummy on the substrate, drains on met2, gates on one met1 line
    # each 3.75/4 unit is two fingers of 1.875 so the row stays under the n-well
    mirror_y, mirror_w, mirror_l = 2.0, 1.875, 4
    islands = []
    x = 7.67
    for fingers in (1, 2, 4, 2, 1):
        islands.append((x, fingers))
        x += fingers * mirror_l + (fingers + 1) * SD + 0.6
    devices = []
    for index, (x, fingers) in enumerate(islands):
        dummy = index in (0, 4)
        devices.append(mos(cell, x, mirror_y, mirror_w, mirror_l, fingers, "nfet_01v8_lvt",
                           gate="bottom" if dummy else "top"))
    row = (devices[0]["diff"][0], mirror_y, devices[-1]["diff"][2], mirror_y + mirror_w)
    box(cell, "nsdm", *grow(row, 0.18))
    box(cell, "lvtn", *grow(row, 0.18))
    substrate = tap(cell, 7.0, 0.0, row[2] + 0.5, 0.5, "p")
    for dummy in (devices[0], devices[4]):
        tie_dummy(cell, dummy)
        for strip in dummy["strips"]:
            box(cell, "met1", strip[0], substrate[3] - 0.1, strip[2], strip[1])

    mirror_out1, mirror_diode = 2.5, 3.4
    nets = [("vss", "diode", "vss"), ("vss", "out1", "vss", "out1", "vss"), ("vss", "diode", "vss")]
    for device, strip_nets in zip(devices[1:4], nets):
        for strip, net in zip(device["strips"], strip_nets):
            x = centre(strip)[0]
            if net == "vss":
                box(cell, "met1", strip[0], substrate[3] - 0.1, strip[2], strip[1])
            else:
                strap(cell, x, mirror_diode if net == "diode" else mirror_out1, height=0.4)
    gate_line = box(cell, "met1", devices[1]["gate"][0], devices[1]["gate"][1],
                    devices[3]["gate"][2], devices[1]["gate"][3])
    link_x = (devices[1]["diff"][2] + devices[2]["diff"][0]) / 2
    strap(cell, link_x, centre(gate_line)[1], height=0.4)
    wire(cell, "met2", link_x, centre(gate_line)[1], link_x, mirror_diode, 0.4)
    wire(cell, "met2", diode_x, mirror_diode, centre(devices[3]["strips"][1])[0], mirror_diode, 0.4)
    wire(cell, "met2", centre(devices[2]["strips"][1])[0], mirror_out1, out1_x, mirror_out1, 0.4)

    # trunks between rows and down to the mirror
    trunks = {
        tail_x: (19.0, 26.5, tail_bus),
        diode_x: (mirror_diode, 14.25, 31.25),
        out1_x: (mirror_out1, 9.5, 36.0),
    }
    for x, stops in trunks.items():
        wire(cell, "met3", x, stops[0], x, stops[-1], 0.8)
        for y in stops:
            strap(cell, x, y, "met2", "met3", 0.8, 0.8)

    label(cell, "met1", well_top[0] + 0.3, centre(well_top)[1], "vdd")
    label(cell, "met1", substrate[0] + 0.3, centre(substrate)[1], "vss")
    label(cell, "met1", tail_gate[0] + 0.2, centre(tail_gate)[1], "vbp")
    label(cell, "met2", left + 0.3, tracks["A"], "inn")
    label(cell, "met2", left + 0.3, tracks["B"], "inp")
    label(cell, "met2", out1_x - 0.5, mirror_out1, "out1")
    return cell


def draw_ulutia_output_stage(layout):
    cell = layout.create_cell("ulutia_output_stage")
    row_y = 1.5
    bus_y = 9.5

    def tie(device, bottom, top):
        # gate, source and drain of a dummy joined to the taps above and below
        bar = device["gate"]
        for strip in device["strips"]:
            box(cell, "met1", strip[0], bottom[3] - 0.1, strip[2], top[1] + 0.1)
        box(cell, "met1", device["strips"][0][0], bar[1], device["strips"][-1][2], bar[3])

    def to_bus(strip):
        x = centre(strip)[0]
        via(cell, (x - 0.2, bus_y - 0.4, x + 0.2, bus_y + 0.4), "met1", "met2")

    def device_row(left, right, x, w, fingers, flavour, kind, implant):
        # taps above and below keep every diffusion within the 15 um latch-up distance
        lower = tap(cell, left, 0.0, right, 0.5, kind)
        upper = tap(cell, left, 18.8, right, 19.3, kind)
        device = mos(cell, x, row_y, w, 2, fingers, flavour)
        for dummy_x in (x - 2.88, device["diff"][2] + 0.3):
            dummy = mos(cell, dummy_x, row_y, w, 2, 1, flavour)
            tie(dummy, lower, upper)

        # one implant over the row, so the 0.3 um gaps to the dummies leave no slot under the implant spacing
        box(cell, implant, x - 3.005, row_y - 0.125, dummy["diff"][2] + 0.125, row_y + w + 0.125)
        return device, lower

    # load, ten mirror units between dummies in one n-well, taps above and below
    load, dummies = mirror_row(cell, 0.5, 2.3, 10)
    load_right = dummies[1]["diff"][2]
    well_tap = tap(cell, 0.5, 0.0, load_right, 0.5, "n")
    upper = tap(cell, 0.5, 18.8, load_right, 19.3, "n")
    box(cell, "nwell", 0.3, -0.3, load_right + 0.4, 19.6)
    for dummy in dummies:
        for strip in dummy["strips"]:
            box(cell, "met1", strip[0], well_tap[3] - 0.1, strip[2], upper[1] + 0.1)
    for unit in load:
        for index, strip in enumerate(unit["strips"]):
            if index % 2:
                to_bus(strip)
            else:
                box(cell, "met1", strip[0], strip[3] - 0.1, strip[2], upper[1] + 0.1)
    gate_line = box(cell, "met1", load[0]["gate"][0], load[0]["gate"][1], load[-1]["gate"][2], load[0]["gate"][3])

    # second stage, two 15/2 fingers with dummies, on the substrate beside the load
    stage_left = load_right + 1.2
    stage, substrate = device_row(stage_left, stage_left + 11.5, stage_left + 3.38, 15, 2, "nfet_01v8_lvt", "p", "nsdm")
    for index, strip in enumerate(stage["strips"]):
        if index % 2:
            to_bus(strip)
        else:
            box(cell, "met1", strip[0], substrate[3] - 0.1, strip[2], strip[1] + 0.1)
    wire(cell, "met2", centre(load[0]["strips"][1])[0], bus_y, centre(stage["strips"][1])[0], bus_y, 0.6)

    # miller capacitor, two units on one met3 plate, the right one over the second stage
    right_x = stage["diff"][2] + 3.0 - 29.86
    left_plate, left_top = mim(cell, right_x - 31.86, 20.0, 29.86, 29.86)
    right_plate, right_top = mim(cell, right_x, 20.0, 29.86, 29.86)
    box(cell, "met3", left_plate[2], left_plate[1], right_plate[0], left_plate[3])
    box(cell, "met4", left_top[2] - 0.5, 34.0, right_top[0] + 0.5, 36.0)

    # bottom plate down to the oa bus between the well and the second stage
    plate_x = load_right + 0.6
    via(cell, (plate_x - 0.4, bus_y - 0.4, plate_x + 0.4, bus_y + 0.4), "met2", "met3")
    box(cell, "met3", plate_x - 0.4, bus_y - 0.4, plate_x + 0.4, left_plate[1] + 0.1)

    # out1, the high-impedance node, straight up from the gate bar to the top plate
    gate_x = centre(stage["gate"])[0]
    via(cell, (gate_x - 0.4, stage["gate"][1], gate_x + 0.4, stage["gate"][1] + 0.8), "met1", "met4")
    box(cell, "met4", gate_x - 0.4, stage["gate"][1], gate_x + 0.4, right_top[1] + 0.5)

    label(cell, "met1", *centre(well_tap), "vdd")
    label(cell, "met1", *centre(substrate), "vss")
    label(cell, "met1", *centre(gate_line), "vbp")
    label(cell, "met1", stage["gate"][0] + 0.3, centre(stage["gate"])[1], "out1")
    label(cell, "met2", centre(load[0]["strips"][1])[0], bus_y, "oa")
    return cell


def draw_ulutia_feedback(layout):
    cell = layout.create_cell("ulutia_feedback")

    # resistor row, 20 units and a dummy at each end, r2 (units 9 and 10) at the centre
    width = 1.41
    pitch = width + 0.48
    x_unit = [index * pitch for index in range(22)]
    ends = [res_high_po_column(cell, x, 0, RESISTOR_LENGTH, width) for x in x_unit]
    low = (ends[0][0][1], ends[0][0][3])
    high = (ends[0][1][1], ends[0][1][3])
    top = high[1]
    row = (0, 0, x_unit[-1] + width, top)
    box(cell, "rpm", *grow(row, 0.2))
    box(cell, "psdm", *grow(row, 0.11))
    box(cell, "npc", *grow(row, 0.095))

    def unit_x(k):
        return x_unit[k + 1] + width / 2

    for k in (1, 3, 5, 7, 11, 13, 15, 17):
        box(cell, "met1", x_unit[k + 1] + width, low[0], x_unit[k + 2], low[1])
    for k in (0, 2, 4, 6, 9, 12, 14, 16, 18):
        box(cell, "met1", x_unit[k + 1] + width, high[0], x_unit[k + 2], high[1])
    head_low = sum(low) / 2
    head_high = sum(high) / 2

    # t9 crosses over r2 at the top on met2
    strap(cell, unit_x(8), head_high, width=0.32, height=0.32)
    strap(cell, unit_x(11), head_high, width=0.32, height=0.32)
    wire(cell, "met2", unit_x(8), head_high, unit_x(11), head_high, 0.6)

    # substrate taps beside the row, joined above it, with the dummies tied to them
    right_tap = x_unit[-1] + width + 0.9
    rails = [tap(cell, -1.7, 0, -0.9, top, "p"), tap(cell, right_tap, 0, right_tap + 0.8, top, "p")]
    for rail in rails:
        box(cell, "met1", rail[0], rail[1], rail[2], top + 1.3)
    box(cell, "met1", rails[0][0], top + 0.5, rails[1][2], top + 1.3)
    for head in (low, high):
        box(cell, "met1", rails[0][2], head[0], 0, head[1])
        box(cell, "met1", x_unit[-1] + width, head[0], rails[1][0], head[1])

    # tracks on met3 above the switches, at the oa end of the row
    # range_hi lies between oa and s2 because oa-to-s2 capacitance adds to cf1 in the high range
    vss_y = (1.0, 1.8)
    device_y = 3.0
    # the middles of the split pfet switches sit on vss in the high range, so they go outermost
    track = {"range_lo": 15.25, "out": 16.25, "oa": 17.25, "range_hi": 18.25, "s2": 19.25, "s2mid": 20.25, "f2mid": 21.25}
    oa_riser = right_tap + 2.0
    s2_riser = oa_riser + 2.0
    inn_riser = s2_riser + 1.2
    track_left = oa_riser - 0.4

    # inn joins u0 and u10 on met2 along the lower heads, and leaves on met4 at u10
    strap(cell, unit_x(0), head_low, width=0.32, height=0.32)
    strap(cell, unit_x(10), head_low, "met1", "met4", 0.5, 0.5)
    wire(cell, "met2", unit_x(0), head_low, unit_x(10), head_low, 0.6)
    wire(cell, "met4", unit_x(10), head_low, inn_riser, head_low, 0.8)

    # oa from u19, s2 from u9 under the row
    strap(cell, unit_x(19), head_low, width=0.32, height=0.32)
    wire(cell, "met2", unit_x(19), head_low, oa_riser, head_low, 0.6)
    wire(cell, "met2", oa_riser, head_low, oa_riser, track["oa"], 0.4)
    strap(cell, oa_riser, track["oa"], "met2", "met3", 0.5, 0.5)
    s2_y = -2.2
    wire(cell, "met1", unit_x(9), 0.5, unit_x(9), s2_y, 0.4)
    wire(cell, "met1", unit_x(9), s2_y, s2_riser, s2_y, 0.4)
    strap(cell, s2_riser, s2_y, width=0.32, height=0.32)
    wire(cell, "met2", s2_riser, s2_y, s2_riser, track["s2"], 0.4)
    strap(cell, s2_riser, track["s2"], "met2", "met3", 0.5, 0.5)

    # switches, n side then p side, between the two halves of the range inverter
    order = [
        ("invn", 4, 0.15, 1, "nfet_01v8", ("vss", "range_hi", "range_lo")),
        ("s2n", 6, 0.5, 1, "nfet_01v8_lvt", ("s2", "out", "range_lo")),
        ("s1n", 10, 1, 1, "nfet_01v8_lvt", ("oa", "out", "range_hi")),
        ("f2n", 6, 0.5, 6, "nfet_01v8_lvt", ("oa", "s2", "range_lo")),
        ("s2sh", 1, 4, 1, "nfet_01v8", ("vss", "s2mid", "range_hi")),
        ("f2sh", 1, 4, 1, "nfet_01v8", ("vss", "f2mid", "range_hi")),
        ("f2pa", 10, 1, 8, "pfet_01v8_lvt", ("oa", "f2mid", "range_hi")),
        ("f2pb", 10, 1, 8, "pfet_01v8_lvt", ("s2", "f2mid", "range_hi")),
        ("s1p", 10, 1, 1, "pfet_01v8_lvt", ("oa", "out", "range_lo")),
        ("s2pa", 10, 1, 2, "pfet_01v8_lvt", ("out", "s2mid", "range_hi")),
        ("s2pb", 10, 1, 2, "pfet_01v8_lvt", ("s2", "s2mid", "range_hi")),
        ("invp", 8, 0.15, 1, "pfet_01v8", ("vdd", "range_hi", "range_lo")),
    ]
    x = inn_riser + 4.0
    n_left = x - 1.5
    placed = []
    for name, w, l, fingers, flavour, nets in order:
        # shifts f2n's oa riser clear of the oa bottom-plate line above it
        if name == "f2n":
            x += 1.6
        if name == "f2pa":
            n_right = x - 0.6
            x += 2.0
            p_left = x - 1.4
        placed.append((mos(cell, x, device_y, w, l, fingers, flavour), w, nets))
        x = placed[-1][0]["diff"][2] + 1.6
    p_right = x - 1.1

    # taps under the switches, substrate on the n side and n-well on the p side
    substrate = tap(cell, n_left, vss_y[0], n_right - 0.4, vss_y[1], "p")
    box(cell, "met1", rails[1][2], vss_y[0], substrate[0] + 0.5, vss_y[1])
    well_tap = tap(cell, p_left + 0.5, vss_y[0], p_right - 0.5, vss_y[1], "n")
    box(cell, "nwell", p_left, vss_y[0] - 0.5, p_right, device_y + 11.5)

    risers = []

    def riser(x, y, net):
        risers.append((x, net))
        strap(cell, x, y, width=0.32, height=0.32)
        wire(cell, "met2", x, y, x, track[net], 0.32)
        strap(cell, x, track[net], "met2", "met3", 0.5, 0.5)

    # even strips on a met1 bar below, odd strips on met2 across the middle, gate out to the left
    for device, w, (first, second, gate) in placed:
        even = device["strips"][0::2]
        odd = device["strips"][1::2]
        if first in ("vss", "vdd"):
            for strip in even:
                box(cell, "met1", strip[0], vss_y[1] - 0.1, strip[2], strip[1] + 0.1)
        else:
            for strip in even:
                box(cell, "met1", strip[0], device_y - 0.6, strip[2], strip[1] + 0.1)
            box(cell, "met1", even[0][0], device_y - 0.6, even[-1][2], device_y - 0.3)
            riser(centre(even[0])[0], device_y - 0.45, first)
        odd_y = device_y + w / 2
        for strip in odd:
            strap(cell, centre(strip)[0], odd_y, width=0.32, height=0.32)
        if len(odd) > 1:
            wire(cell, "met2", centre(odd[0])[0], odd_y, centre(odd[-1])[0], odd_y, 0.32)
        riser(centre(odd[0])[0], odd_y, second)
        bar = device["gate"]
        gate_x = device["diff"][0] - 0.6
        box(cell, "met1", gate_x - 0.16, bar[1], bar[2], bar[3])
        riser(gate_x, centre(bar)[1], gate)

    # mim array, 3 x 5 active units in a ring of dummies, cf1 on the corners of a square
    # about the centre unit
    size = 15.66
    column_gap = 1.6
    x_pitch = size + 2 * MIM_TAB + column_gap
    y_pitch = size + 0.28 + 1.2
    x_mim = inn_riser + 2.4 + MIM_TAB
    y_mim = max(track.values()) + 0.25 + 1.2 + 0.14 + 0.6
    cf1 = {(0, 1), (2, 3), (2, 1), (0, 3)}
    inner_dummies = {(0, 0), (2, 4)}
    kind = {}
    for column in range(5):
        for row in range(7):
            local = (column - 1, row - 1)
            if column in (0, 4) or row in (0, 6) or local in inner_dummies:
                kind[column, row] = "dummy"
            else:
                kind[column, row] = "oa" if local in cf1 else "s2"

    def corner(column, row):
        return x_mim + column * x_pitch, y_mim + row * y_pitch

    # the dummy plates are closed into one met3 ring
    dummy_plates = db.Region()
    for (column, row), net in kind.items():
        plate = mim_band(cell, *corner(column, row), size, dummy=(net == "dummy"))
        if net == "dummy":
            dummy_plates.insert(db.Box(*[nm(value) for value in plate]))
    closing = nm(column_gap / 2)
    cell.shapes(layout.layer(*LAYERS["met3"])).insert(dummy_plates.sized(closing).sized(-closing))

    # bottom plates reach met2 lines in the column gaps, one net to a gap, so that no oa line
    # runs beside an s2 line, and the columns alternate which side faces which net
    sides = {1: ("oa", "s2"), 2: ("s2", "oa"), 3: ("oa", "s2")}
    line_x = {column: corner(column, 0)[0] - MIM_TAB - column_gap / 2 for column in (1, 2, 3, 4)}
    line_net = {1: "oa", 2: "s2", 3: "oa", 4: "s2"}
    via_y = {row: corner(0, row)[1] + 3.0 for row in range(7)}

    # the bottom-plate lines rise on met2 from their tracks through the switch risers' height,
    # so a riser that reaches above a line's track must stay clear of it or the nets short
    for x, net in risers:
        for column, line in line_net.items():
            if abs(x - line_x[column]) < 0.5 and track[net] > track[line] - 0.5:
                raise ValueError("%s riser at x = %.3f meets the %s line" % (net, x, line))
    for column, net in line_net.items():
        wire(cell, "met2", line_x[column], track[net], line_x[column], via_y[5], 0.4)
        strap(cell, line_x[column], track[net], "met2", "met3", 0.5, 0.5)
    for column in (1, 2, 3):
        cx = corner(column, 0)[0]
        for row in range(1, 6):
            net = kind[column, row]
            if net == "dummy":
                continue
            if sides[column][0] == net:
                vx, lx = cx - 0.5, line_x[column]
            else:
                vx, lx = cx + size + 0.5, line_x[column + 1]
            vy = via_y[row]
            via(cell, (vx - 0.25, vy - 0.8, vx + 0.25, vy + 0.8), "met2", "met3")
            wire(cell, "met2", vx, vy, lx, vy, 0.6)

    # top plates on inn, a spine along the middle column and a strap along each row
    spine_x = corner(2, 0)[0] + size / 2
    wire(cell, "met4", spine_x, corner(2, 1)[1] + size / 2, spine_x, corner(2, 5)[1] + size / 2, 0.6)
    for row in range(1, 6):
        active = [column for column in (1, 2, 3) if kind[column, row] != "dummy"]
        row_y = corner(0, row)[1] + size / 2
        wire(cell, "met4", corner(min(active), row)[0] + size / 2, row_y,
             corner(max(active), row)[0] + size / 2, row_y, 0.8)
    exit_y = corner(0, 4)[1] - 0.74
    wire(cell, "met4", inn_riser, exit_y, spine_x, exit_y, 0.8)
    wire(cell, "met4", inn_riser, head_low, inn_riser, exit_y, 0.8)

    # dummy ring to vss through a tab on its lower left corner
    ring_x = x_mim - MIM_TAB
    tab_y = y_mim + 1.0
    box(cell, "met3", ring_x - 1.0, tab_y - 0.4, ring_x, tab_y + 0.4)
    strap(cell, ring_x - 0.5, tab_y, "met1", "met3", 0.5, 0.5)
    wire(cell, "met1", ring_x - 0.5, vss_y[0], ring_x - 0.5, tab_y, 0.5)

    right_end = max(line_x[4] + 0.5, p_right)
    for y in track.values():
        wire(cell, "met3", track_left, y, right_end, y, 0.5)

    label(cell, "met1", substrate[0] + 1.0, centre(substrate)[1], "vss")
    label(cell, "met1", well_tap[0] + 1.0, centre(well_tap)[1], "vdd")
    label(cell, "met2", unit_x(5), head_low, "inn")
    for net in ("oa", "out", "range_lo"):
        label(cell, "met3", track_left + 1.0, track[net], net)

    # s2 is no port, but a label keeps its name in an extraction that does not match
    label(cell, "met3", track_left + 1.0, track["s2"], "s2")
    return cell


def draw_ulutia_clamp(layout):
    cell = layout.create_cell("ulutia_clamp")

    # vbp mirror units, two 16/2 fingers each: instances and the nets of the three strips
    mirror = [
        ("xpbias xpt0", ("vbn", "vdd", "t0")),
        ("xpdh1 xpdh2", ("oa", "dh", "oa")),
        ("xpt1a xpt1b", ("vdd", "t1", "vdd")),
        ("xpt2a xpt2b", ("vdd", "t2", "vdd")),
        ("xpt2c xpt2d", ("vdd", "t2", "vdd")),
    ]
    # devices by row: name, flavour, w, l, parallel count, and the nets of the even strips, the
    # odd strips and the gate. each row faces its own tracks with its gates
    preset = [
        ("xppre", "pfet_01v8", 4, 2, 1, "vdd", "gpre", "vbp"),
    ]
    # pairs, each side by side between two dummies
    pairs = [
        ("xpo1", "pfet_01v8", 8, 1, 1, "t0", "o1", "vref"),
        ("xpo2", "pfet_01v8", 8, 1, 1, "t0", "y", "mid"),
        ("xpn1", "pfet_01v8", 8, 0.5, 1, "t1", "dn1", "vl"),
        ("xpn2", "pfet_01v8", 8, 0.5, 1, "t1", "gn", "pd"),
        ("xpp1", "pfet_01v8", 32, 0.5, 1, "t2", "gk", "vh"),
        ("xpp2", "pfet_01v8", 32, 0.5, 1, "t2", "dp2", "pd"),
    ]
    switches_p = [
        ("xpsw", "pfet_01v8", 1, 0.15, 1, "gpre", "gn", "dhb"),
        ("xi1p", "pfet_01v8", 1, 0.15, 1, "vdd", "dhb", "dh"),
        ("xi2p", "pfet_01v8", 0.42, 8, 1, "vdd", "enhi", "dhb"),
    ]
    # nmos row under the pairs, then the resistors, then the low level's switch
    loads = [
        ("xno1", "nfet_01v8_lvt", 2, 4, 1, "vss", "o1", "o1"),
        ("xno2", "nfet_01v8_lvt", 2, 4, 1, "vss", "y", "o1"),
        ("xnn1", "nfet_01v8_lvt", 2, 1, 1, "vss", "dn1", "dn1"),
        ("xnn2", "nfet_01v8_lvt", 2.5, 1, 1, "vss", "gn", "dn1"),
        ("xnf", "nfet_01v8_lvt", 40, 0.15, 1, "vdd", "pd", "gn"),
        ("xnb", "nfet_01v8_lvt", 1, 2, 1, "pd", "gd", "gd"),
        ("xnk", "nfet_01v8", 12, 0.5, 1, "sk", "pd", "gk"),
        ("xnp2", "nfet_01v8_lvt", 2, 1, 1, "vss", "dp2", "dp2"),
        ("xnp1", "nfet_01v8_lvt", 2.5, 1, 1, "vss", "gk", "dp2"),
    ]
    level_switch = [
        ("xnsw", "nfet_01v8_lvt", 1, 0.15, 1, "vl", "vlx", "enhi"),
    ]
    # 0p35 units in one row between two dummies, as chains: name, units, first net, last net
    chains = [
        ("xrn", 4, "gd", "gk"),
        ("xrg", 16, "gn", "vss"),
        ("xrr", 5, "vss", "vl"),
        ("xrb2", 1, "vl", "vlx"),
        ("xrt", 2, "mid", "vh"),
    ]
    # 0p69 devices at the two ends of the row: name, l, lower net, upper net
    single_left = ("xrk", 2.3, "sk", "vss")
    single_right = ("xrb1", 3, "vlx", "mid")
    small_n = [
        ("xnbias", "nfet_01v8_lvt", 4, 2, 1, "vss", "vbn", "vbn"),
        ("xndh", "nfet_01v8_lvt", 2, 2, 1, "vss", "dh", "vbn"),
        ("xndh2", "nfet_01v8_lvt", 0.42, 2, 1, "hs", "dh", "vbn"),
        ("xnhs", "nfet_01v8", 0.5, 0.15, 1, "vss", "hs", "dhb"),
        ("xi1n", "nfet_01v8", 0.5, 0.15, 1, "vss", "dhb", "dh"),
        ("xi2n", "nfet_01v8", 0.5, 0.15, 1, "vss", "enhi", "dhb"),
        ("xny", "nfet_01v8_lvt", 4, 1, 1, "vh", "vdd", "y"),
    ]
    # mims beside the small devices: name, top plate, side
    mims = [("xch", "vh", 10), ("xcy", "y", 10), ("xcen", "enhi", 10)]

    # the window levels keep to their own tracks with a supply track beside them, and their
    # spines keep away from the others, because a few femtofarads from gk or gn onto vl make
    # the two window loops ring
    levels = ["vh", "mid", "vlx", "vl"]

    left, tap_left = 2.5, 0.5
    segments = {}
    shields = []

    def fingers(w):
        # equal fingers on the 5 nm grid
        count = math.ceil(w / CLAMP_FINGER)
        while abs(w / count / GRID - round(w / count / GRID)) > 1e-6:
            count += 1
        return count

    def flanked(first, second):
        name, flavour, w, l, count, even, odd, gate = first
        dummy = ("dummy", flavour, w / fingers(w), l, 1, "vdd", "vdd", "vdd")
        return [dummy, first, second, dummy]

    def tallest(devices):
        return max(w / fingers(w) for _, _, w, *rest in devices)

    def reach(devices):
        # from the diffusion edge on the tap side to the far side of the gate bars
        return tallest(devices) + 0.85

    def row_nets(devices, tap_net):
        nets = []
        for name, flavour, w, l, count, even, odd, gate in devices:
            if name != "dummy":
                nets += [even, odd, gate] if even != tap_net else [odd, gate]
        return nets

    def bundle(y, nets, shield=None, levels_last=True):
        # one met3 track per net above y, and the y above the last. the window levels go to the
        # far side from the row, behind the shield
        nets = list(dict.fromkeys(nets))
        calm = [net for net in levels if net in nets]
        if calm and shield:
            busy = [net for net in nets if net not in calm and net != shield]
            nets = busy + [shield] + calm if levels_last else calm + [shield] + busy
        tracks = {net: y + 0.6 + k * TRACK_PITCH for k, net in enumerate(nets)}
        if calm and shield:
            shields.append((shield, tracks[shield], [tracks[net] for net in calm]))
        return tracks, y + 0.6 + (len(nets) - 1) * TRACK_PITCH + 0.8

    def pad(x, y):
        box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        box(cell, "met2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)

    def riser(x, y, net, tracks):
        # met2 from met1 at (x, y) to the net's track
        pad(x, y)
        track_y = tracks[net]
        box(cell, "met2", x - 0.14, y, x + 0.14, track_y + math.copysign(0.185, track_y - y))
        box(cell, "via2", x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
        segments.setdefault((net, track_y), []).append(x)

    def wire_device(device, facing, nets, tap_net, tap_y, tracks):
        even_net, odd_net, gate_net = nets
        strips, diffusion = device["strips"], device["diff"]
        even, odd = strips[0::2], strips[1::2]

        # even strips to the tap, or to a bar between the diffusion and the tap
        edge = diffusion[1] if facing > 0 else diffusion[3]
        bar_y = tap_y if even_net == tap_net else edge - 0.45 * facing
        for strip in even:
            box(cell, "met1", strip[0], bar_y, strip[2], centre(strip)[1])
        if even_net != tap_net:
            box(cell, "met1", even[0][0], bar_y - 0.15, even[-1][2], bar_y + 0.15)
            riser(centre(even[0])[0], bar_y, even_net, tracks)

        # odd strips joined on met2 across the middle
        odd_y = centre(diffusion)[1]
        for strip in odd[1:]:
            pad(centre(strip)[0], odd_y)
        if len(odd) > 1:
            wire(cell, "met2", centre(odd[0])[0], odd_y, centre(odd[-1])[0], odd_y, 0.28)
        riser(centre(odd[0])[0], odd_y, odd_net, tracks)

        bar = device["gate"]
        gate_x = diffusion[0] - 0.6
        box(cell, "met1", gate_x - 0.13, bar[1], bar[2], bar[3])
        riser(gate_x, centre(bar)[1], gate_net, tracks)

    def device_row(devices, x, edge, facing, tap_net, tap_y, tracks, gap=1.2):
        # edge is the diffusion edge on the tap side, facing +1 for gates above the diffusion
        placed = []
        for name, flavour, w, l, count, *nets in devices:
            finger = w / fingers(w)
            y = edge if facing > 0 else edge - finger
            device = mos(cell, x, y, finger, l, count * fingers(w), flavour, "top" if facing > 0 else "bottom")
            if name == "dummy":
                tie_dummy(cell, device)
                for strip in device["strips"]:
                    box(cell, "met1", strip[0], tap_y, strip[2], centre(strip)[1])
            else:
                wire_device(device, facing, nets, tap_net, tap_y, tracks)
            placed.append(device)
            x = device["diff"][2] + gap
        return placed[-1]["diff"][2] + 0.5

    # lower and upper net of every 0p35 unit. the upper ends face the tap and the lower ends the
    # tracks. each chain runs up and down the row, turned to meet the chain before it on the
    # same end, or to reach vss at the tap
    units = [("vss", "vss")]
    last, last_side = None, 0
    for name, count, first, final in chains:
        if first == last:
            side = last_side
        elif first == "vss":
            side = 1
        elif final == "vss":
            side = (1 + count) % 2
        else:
            side = 0
        nodes = [first] + ["%s.%d" % (name, k) for k in range(1, count)] + [final]
        for k in range(count):
            span = (nodes[k], nodes[k + 1])
            units.append(span if (side + k) % 2 == 0 else span[::-1])
        last, last_side = final, (side + count) % 2
    units.append(("vss", "vss"))
    resistor_nets = [net for unit in units for net in unit if "." not in net]
    resistor_nets += [single_left[2], single_left[3], single_right[2], single_right[3]]

    # vbp mirror units between dummies, then the gate preset, well taps below the gate line and
    # above the row
    strip_nets = [net for names, nets in mirror for net in nets if net != "vdd"]
    tracks, y = bundle(0, ["vdd", "vbp"] + strip_nets + row_nets(preset, "vdd"))
    well_bottom = y
    units_p, dummies = mirror_row(cell, left, y + 1.7, len(mirror))
    edge = y + 1.7 + MIRROR_W
    tap_y = edge + 1.45
    for unit, (names, nets) in zip(units_p, mirror):
        for strip, net in zip(unit["strips"], nets):
            if net == "vdd":
                box(cell, "met1", strip[0], centre(strip)[1], strip[2], tap_y)
            else:
                riser(*centre(strip), net, tracks)
    for dummy in dummies:
        for strip in dummy["strips"]:
            box(cell, "met1", strip[0], centre(strip)[1], strip[2], tap_y)
    gates = [unit["gate"] for unit in units_p]
    line = box(cell, "met1", gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
    first = units_p[0]["strips"]
    riser((centre(first[0])[0] + centre(first[1])[0]) / 2, centre(line)[1], "vbp", tracks)
    right = device_row(preset, dummies[1]["diff"][2] + 1.2, edge, -1, "vdd", tap_y, tracks)
    tap(cell, tap_left, y, right, y + 0.5, "n")
    pad(tap_left + 0.4, y + 0.25)
    riser(tap_left + 0.4, tap_y, "vdd", tracks)

    # pairs and the detector's pmos, sharing the upper well tap
    p_row = flanked(*pairs[0:2]) + flanked(*pairs[2:4]) + flanked(*pairs[4:6]) + switches_p
    edge = tap_y + 1.45
    top = edge + reach(p_row)
    tracks, y = bundle(top, row_nets(p_row, "vdd"), shield="vdd")
    right = max(right, device_row(p_row, left, edge, 1, "vdd", tap_y, tracks))
    tap(cell, tap_left, tap_y - 0.25, right, tap_y + 0.25, "n")
    box(cell, "nwell", tap_left - 0.18, well_bottom - 0.18, right + 0.18, edge + tallest(p_row) + 0.18)

    # mirrors, follower, sink and resistors facing down, on a vss tap above them
    n_row = row_nets(loads, "vss") + resistor_nets + row_nets(level_switch, "vss")
    tracks, y = bundle(y, ["vss"] + n_row, shield="vss", levels_last=False)
    unit_height = 2 * 2.16 + CLAMP_RESISTOR_UNIT - 0.16
    edge = y + max(reach(loads + level_switch), unit_height + 0.4)
    tap_y = edge + 1.45
    x = device_row(loads, left, edge, -1, "vss", tap_y, tracks) + 2.0

    def tie_up(end):
        box(cell, "met1", end[0], end[1], end[2], tap_y)

    # resistor block, the 0p69 units aligned with the lower ends of the row
    bottom = edge - unit_height
    block_left = x
    name, length, lower, upper = single_left
    low, high = res_high_po_column(cell, x, bottom, length, 0.69)
    riser(*centre(low), lower, tracks)
    tie_up(high)
    x += 0.69 + 1.1
    pitch = 0.35 + 0.48
    ends = [res_high_po_column(cell, x + k * pitch, bottom, CLAMP_RESISTOR_UNIT, 0.35) for k in range(len(units))]
    for k in range(len(units) - 1):
        for side in (0, 1):
            if units[k][side] == units[k + 1][side]:
                end, following = ends[k][side], ends[k + 1][side]
                box(cell, "met1", end[2], end[1], following[0], end[3])
    for k, unit in enumerate(units):
        if unit[1] == "vss":
            tie_up(ends[k][1])
        if unit == ("vss", "vss"):
            box(cell, "met1", ends[k][0][0], ends[k][0][1], ends[k][1][2], ends[k][1][3])

    # one riser for each run of ends on one net, from a unit that carries no other, because a
    # riser from an upper end passes over the lower end of its own unit
    risen = set()
    for side in (0, 1):
        k = 0
        while k < len(units):
            net = units[k][side]
            run = [k]
            while run[-1] + 1 < len(units) and units[run[-1] + 1][side] == net:
                run.append(run[-1] + 1)
            k = run[-1] + 1
            if "." in net or (net == "vss" and side == 1):
                continue
            free = [j for j in run if j not in risen]
            if not free:
                raise ValueError("no resistor unit left for the %s riser" % net)
            riser(*centre(ends[free[0]][side]), net, tracks)
            risen.add(free[0])
    x += len(units) * pitch - 0.48 + 1.1

    # the upper end leaves beside its unit, clear of the riser from the lower end
    name, length, lower, upper = single_right
    low, high = res_high_po_column(cell, x, bottom, length, 0.69)
    riser(*centre(low), lower, tracks)
    box(cell, "met1", x - 0.58, high[1], high[2], high[3])
    riser(x - 0.45, centre(high)[1], upper, tracks)
    block = (block_left, bottom, x + 0.69, edge)
    box(cell, "rpm", *grow(block, 0.2))
    box(cell, "psdm", *grow(block, 0.11))
    box(cell, "npc", *grow(block, 0.095))
    right = device_row(level_switch, x + 0.69 + 2.5, edge, -1, "vss", tap_y, tracks)
    riser(tap_left + 0.4, tap_y, "vss", tracks)

    # bias, detector and source follower of the levels facing up, mims beside them
    edge = tap_y + 1.45
    plate_bottom = tap_y + 0.6
    capm_top = plate_bottom + 0.14 + max(size for name, net, size in mims)
    top = max(edge + reach(small_n), capm_top + 1.0)
    tracks, y = bundle(top, row_nets(small_n, "vss") + [net for name, net, size in mims])
    x = device_row(small_n, left, edge, 1, "vss", tap_y, tracks) + 1.5 + MIM_TAB
    obstacles = []
    for name, net, size in mims:
        plate = mim_band(cell, x, plate_bottom + 0.14, size)
        tab_x = plate[0] + MIM_TAB / 2
        via(cell, (tab_x - 0.25, tap_y - 0.2, tab_x + 0.25, plate[1] + 0.6), "met1", "met3")
        drop_x = x + size / 2
        middle = plate_bottom + 0.14 + size / 2
        wire(cell, "met4", drop_x, middle, drop_x, tracks[net], 0.5)
        box(cell, "via3", drop_x - 0.1, tracks[net] - 0.1, drop_x + 0.1, tracks[net] + 0.1)
        segments.setdefault((net, tracks[net]), []).append(drop_x)
        obstacles.append((plate[0], plate[1], plate[2], plate[3]))
        obstacles.append((drop_x - 0.25, middle, drop_x + 0.25, tracks[net] + 0.25))
        x = plate[2] + 1.0 + MIM_TAB
    right = max(right, plate[2] + 0.5)
    tap(cell, tap_left, tap_y - 0.25, right, tap_y + 0.25, "p")

    # supply tracks beside the window levels cover the levels' own risers
    for net, track_y, calm in shields:
        xs = [x for (other, other_y), found in segments.items() if other_y in calm for x in found]
        segments.setdefault((net, track_y), []).extend([min(xs), max(xs)])

    # a met4 spine for each net on more than one track, near its risers and clear of the other
    # spines, the mims and their drops. the window levels keep three pitches from the rest
    found = {}
    for (net, track_y), xs in segments.items():
        found.setdefault(net, []).append((track_y, xs))
    spines, placed = {}, []
    for net in sorted((net for net in found if len(found[net]) > 1), key=lambda net: net not in levels):
        ys = [track_y for track_y, xs in found[net]]
        low, high = min(ys) - 0.5, max(ys) + 0.5
        xs = sorted(x for track_y, found_xs in found[net] for x in found_xs)
        start = round(xs[len(xs) // 2] / GRID) * GRID
        calm = net in levels
        for step in range(1000):
            x = start + (step + 1) // 2 * TRACK_PITCH * (1 if step % 2 else -1)
            if x < 1.0:
                continue
            clear = all(abs(x - other_x) >= (TRACK_PITCH if other_calm == calm else 3 * TRACK_PITCH)
                        or low > other_high or high < other_low
                        for other_x, other_low, other_high, other_calm in placed)
            clear = clear and all(x < rect[0] - 0.5 or x > rect[2] + 0.5 or low > rect[3] or high < rect[1]
                                  for rect in obstacles)
            if clear:
                break
        else:
            raise ValueError("no room for the %s spine" % net)
        spines[net] = x
        placed.append((x, low, high, calm))

    for net, track_y, calm in shields:
        xs = [spines[other] for (other, other_y) in segments if other_y in calm and other in spines]
        segments[(net, track_y)].extend(xs)

    # tracks and spines
    lines = {}
    for (net, track_y), xs in segments.items():
        lines.setdefault(net, []).append((track_y, xs))
    for net, found_tracks in lines.items():
        for track_y, xs in found_tracks:
            ends = xs + [spines[net]] if net in spines else xs
            # a track no longer than its vias falls under the met3 minimum area
            stop = max(max(ends), min(ends) + 0.4)
            wire(cell, "met3", min(ends), track_y, stop, track_y, 0.4)
            if net in spines:
                box(cell, "via3", spines[net] - 0.1, track_y - 0.1, spines[net] + 0.1, track_y + 0.1)
        if net in spines:
            ys = [track_y for track_y, xs in found_tracks]
            wire(cell, "met4", spines[net], min(ys), spines[net], max(ys), 0.4)

    for net in ("vdd", "vss", "vbp", "vref", "oa", "pd"):
        track_y, xs = lines[net][0]
        if net in spines:
            label(cell, "met4", spines[net], track_y, net)
        else:
            label(cell, "met3", xs[0], track_y, net)
    return cell


DRAW = {
    "ulutia_bias": draw_ulutia_bias,
    "ulutia_input_stage": draw_ulutia_input_stage,
    "ulutia_output_stage": draw_ulutia_output_stage,
    "ulutia_feedback": draw_ulutia_feedback,
    "ulutia_clamp": draw_ulutia_clamp,
}


def main(names):
    os.makedirs("build/gds", exist_ok=True)
    for name in names or list(DRAW):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = DRAW[name](layout)
        layout.write("build/gds/%s.gds" % cell.name)
        print("wrote build/gds/%s.gds" % cell.name)


if __name__ == "__main__":
    main(sys.argv[1:])
