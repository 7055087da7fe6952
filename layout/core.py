import sys

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("assilo_core")


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def column(start, stop, pitch, size):
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


# rows and channel
# Most PMOS devices sit in the top row and most NMOS devices in the bottom row, with the channel
# of metal 2 tracks between them. Terminals of the top row drop to their track in metal 1, and
# those of the bottom row climb in metal 3 from a landing row under the tracks, so the two never
# share a layer. Each comparator's NMOS mirror, inverter and clamp sit in a p-type island of the
# top row beside its cascodes, which keeps STAGE and MIRROR short.
TOP_PITCH, BOTTOM_PITCH = 0.425, 0.7
PAD_OFFSET = 0.5
TRACK_PITCH, TRACK_WIDTH = 0.5, 0.32
STRIP_GAP, WELL_GAP, ISLAND_GAP = 0.8, 2.2, 1.2

# The diffusion columns of the wide comparator strips are contacted only over the end nearest the
# channel, which keeps the coupling between neighbouring columns low. Their fingers carry a few
# microamps, so the drop along the uncontacted diffusion stays well under a millivolt.
CONTACT_REACH = 4.0

# overhead nets
# STAGE leaves its devices at their far ends and runs in metal 2 above the short strips around the
# island, because in the channel its wire cost about 0.8 ns of comparator delay.
OVERHEAD = {"STAGE1", "STAGE2"}
OVERHEAD_RISE = 3.0
overhead_points = {}

# track rows, top first
# Nets that share a row must not overlap along it; the extents print with --spans. The rows next to
# STAGE and to each TRIP are left empty, and the other nets beside TRIP are static, because every
# femtofarad there slows the comparator. VREF runs between PD, which is static in operation, and an
# empty row, and the REF-rate nets stay west of its span.
TRACKS = [
    ["pdn", "GATE2"],
    [],
    ["INJ_EN", "ICMP1", "TRIP1", "PDN2"],
    [],
    ["PDN1", "TRIP2", "ICMP2"],
    [],
    ["enn", "VSS1", "OUT", "VSS2"],
    ["REF", "MIRROR1", "OUTN", "MIRROR2"],
    ["REFB", "INA1", "PDNL", "INA2"],
    ["en", "INB1", "BIAS_READY", "INB2"],
    ["g1n", "TAIL1", "RST1", "TAIL2"],
    ["g2n", "ITAIL", "PDNS"],
    ["g1", "GATE1", "RST2"],
    ["g2", "Q"],
    ["IINJ", "QB"],
    ["C1"],
    ["C2"],
    [],
    ["PD"],
    ["VREF"],
    [],
]


# A strip is (finger width, gate length, nets), its diffusion and gate nets alternating from the
# left, and adjacent fingers share their diffusion.
def pair(width, length, pattern, source, first, second, dummies=False):
    nets = [source]
    for unit in pattern:
        gate, drain = first if unit == "A" else second
        nets += [gate, drain, gate, source]
    if dummies:
        # The dummy finger at each end has its gate and both sides on the source, so it carries no
        # current, adds no gate overlap to the source and is dropped by LVS as shorted. Its outer
        # side is drawn at the minimum width, because junction on the source slows the comparator.
        return (width, length, [source, source] + nets + [source, source], 0.36)
    return (width, length, nets)


def comparator(k):
    c, icmp, tail, ina, inb = f"C{k}", f"ICMP{k}", f"TAIL{k}", f"INA{k}", f"INB{k}"
    mirror, stage, trip, pdn, ground = f"MIRROR{k}", f"STAGE{k}", f"TRIP{k}", f"PDN{k}", f"VSS{k}"
    outer = [
        (0.63, 0.25, [pdn, "PD", "VDD"]),
        (0.42, 0.15, ["VDD", pdn, icmp]),
        (8, 1, [icmp, icmp, "VDD"] + [icmp, tail, icmp, "VDD"] * 3),
        ("ring", pair(12.5, 0.15, "ABBABAAB", tail, (c, ina), ("VREF", inb), dummies=True)),
        (2, 0.18, [ina, ground, mirror, ground, ina]),
        (2, 0.18, [inb, ground, stage, ground, inb]),
        (0.42, 0.5, ["VDD", stage, trip]),
        (2.25, 0.25, ["VDD", trip, "QB" if k == 1 else "Q"]),
    ]
    island = [
        (1, 0.15, [trip, stage, ground]),
        (0.42, 0.15, [ground, "PD", stage]),
        (1, 2, [mirror, mirror, ground, mirror, stage, mirror, ground, mirror, mirror]),
    ]
    return outer, island


def mirrored(strips):
    flipped = []
    for strip in reversed(strips):
        if strip[0] == "ring":
            flipped.append(("ring", strip[1][:2] + (strip[1][2][::-1],) + strip[1][3:]))
        else:
            flipped.append(strip[:2] + (strip[2][::-1],) + strip[3:])
    return flipped


# Comparator 2 is the mirror image of comparator 1 about the latch.
outer1, island1 = comparator(1)
outer2, island2 = (mirrored(strips) for strips in comparator(2))

INJECTION_PMOS = [
    (1.26, 0.25, ["pdn", "PD", "VDD", "INJ_EN", "enn", "pdn", "VDD", "enn", "en"]),
    (1.26, 0.25, ["g1n", "REF", "VDD", "en", "g1n"]),
    (1.26, 0.25, ["g2n", "REFB", "VDD", "en", "g2n"]),
    (2.52, 0.25, ["g1", "g1n", "VDD", "g2n", "g2"]),
]
LATCH_PMOS = [
    (1.26, 0.25, ["Q", "QB", "VDD", "Q", "QB"]),
    (0.63, 0.25, ["QB", "PDNL", "VDD", "PD", "PDNL"]),
    (0.84, 0.15, ["OUTN", "Q", "VDD"]),
    (4.5, 0.25, ["OUT", "OUTN", "VDD"]),
]
STEERING_PMOS = [
    (0.63, 0.25, ["PDNS", "PD", "VDD"]),
    (1.5, 0.25, ["GATE1", "Q", "VDD", "QB", "GATE2"]),
    (0.84, 0.15, ["RST1", "Q", "VDD", "PDNS", "RST1", "BIAS_READY", "VDD",
                  "BIAS_READY", "RST2", "PDNS", "VDD", "QB", "RST2"]),
]

# top row
# The reference gates and drivers sit beside the injection pair at the west end, and a p-tap column
# separates them from comparator 1. The input PMOS of each latch gate sits beside its comparator's
# inverter, and the rest of the latch and the steering drivers lie between the comparators. The
# switch pairs have n-wells of their own, tied to their common sources.
TOP_SEGMENTS = [
    ("p", "VDD", INJECTION_PMOS),
    ("p", "IINJ", [pair(3, 0.15, "AB", "IINJ", ("g1", "C1"), ("g2", "C2"))]),
    ("substrate", "VSS1", []),
    ("p", "VDD", outer1),
    ("n", "VSS1", island1),
    ("p", "ITAIL", [pair(6, 0.15, "AABBBBAA", "ITAIL", ("GATE1", "C1"), ("GATE2", "C2"))]),
    ("p", "VDD", LATCH_PMOS + STEERING_PMOS),
    ("n", "VSS2", island2),
    ("p", "VDD", outer2),
]

# bottom row
# The NMOS stack of each latch gate sits under its comparator's inverter, a strap takes each
# island ground to the VSS rail, and the capacitor plates rise to their tracks through gaps left
# in the row.
BOTTOM_GROUPS = [
    (None, [
        (0.42, 0.15, ["pdn", "PD", "VSS", "enn", "en"]),
        (0.84, 0.15, ["enn", "INJ_EN", "enx", "pdn", "VSS", "en", "r1x", "REF", "g1n"]),
        (0.84, 0.15, ["g2n", "REFB", "r2x", "en", "VSS", "g1n", "g1"]),
        (0.84, 0.15, ["g2", "g2n", "VSS"]),
        ("riser", "VREF"),
    ]),
    (outer1[-1], [
        (1.5, 0.15, ["QB", "TRIP1", "RESET_X", "Q", "RESET_Y", "PDNL", "VSS"]),
        ("strap", "VSS1"),
        (0.42, 0.15, ["PDN1", "PD", "VSS"]),
    ]),
    (LATCH_PMOS[0], [
        (1.5, 0.15, ["VSS", "OUTN", "OUT"]),
        (0.42, 0.15, ["PDNL", "PD", "VSS", "Q", "OUTN"]),
        (0.42, 0.15, ["PDNS", "PD", "VSS"]),
        (1.5, 0.15, ["GATE1", "Q", "VSS", "QB", "GATE2"]),
        (1.5, 0.15, ["RST1", "Q", "RST1_X", "PDNS", "RST1_Y", "BIAS_READY", "VSS",
                     "BIAS_READY", "RST2_Y", "PDNS", "RST2_X", "QB", "RST2"]),
        (2, 0.15, ["C1", "RST1", "VSS", "RST2", "C2"]),
        ("riser", "C1"),
        ("riser", "C2"),
    ]),
    (island2[-1], [
        (1, 0.15, ["Q", "TRIP2", "SET_X", "QB", "VSS"]),
        ("strap", "VSS2"),
        (0.42, 0.15, ["PDN2", "PD", "VSS"]),
    ]),
]

def unwrap(strip):
    return strip[1] if strip[0] == "ring" else strip


# nets met by a single diffusion column join two series devices and need no wire
uses = {}
for strip in [unwrap(strip) for _, _, strips in TOP_SEGMENTS for strip in strips] + [strip for _, strips in BOTTOM_GROUPS for strip in strips]:
    for net in strip[2] if strip[0] not in ("strap", "riser") else []:
        uses[net] = uses.get(net, 0) + 1

drops = []


def diffusion(row, length):
    pitch = TOP_PITCH if row == "top" else BOTTOM_PITCH
    return max(0.36, round((2 * pitch - length) * 200) / 200)


def mos(row, x, edge, width, length, nets, outer=None):
    """One diffusion strip of fingers; returns its right edge. edge is the diffusion side facing the channel."""
    widths = [diffusion(row, length)] * ((len(nets) + 1) // 2)
    if outer is not None:
        widths[0] = widths[-1] = outer
    away = 1 if row == "top" else -1
    rail = "VDD" if row == "top" else "VSS"
    far = edge + away * width
    low, high = min(edge, far), max(edge, far)
    right = x + sum(widths) + len(nets) // 2 * length
    box(DIFF, x, low, right, high)
    pad = edge - away * PAD_OFFSET
    position = x
    for index, net in enumerate(nets):
        if index % 2 == 0:
            sd = widths[index // 2]
            centre = position + sd / 2
            reach = high - 0.06
            if width >= 2 * CONTACT_REACH and net not in OVERHEAD:
                reach = min(reach, edge + CONTACT_REACH) if row == "top" else reach
            contacts = column(low + 0.06, reach, 0.34, 0.17)
            for y in contacts:
                square(LICON, centre, y, 0.17)
            li_low, li_high = contacts[0] - 0.165, contacts[-1] + 0.165
            box(LI, centre - 0.115, li_low, centre + 0.115, li_high)
            if uses[net] > 1 or net == rail:
                # Metal 1 covers only the end of the column where its wire leaves, which keeps
                # the coupling between neighbouring columns of a wide strip low.
                leaves_up = (net == rail) == (row == "top") or net in OVERHEAD
                end_low = max(li_low, li_high - 1.1) if leaves_up else li_low
                end_high = li_high if leaves_up else min(li_high, li_low + 1.1)
                for y in column(end_low, end_high, 0.36, 0.17):
                    square(MCON, centre, y, 0.17)
                box(MET1, centre - 0.13, end_low - 0.06, centre + 0.13, end_high + 0.06)
                if net == rail:
                    drops.append((rail, centre, (end_low + end_high) / 2, "rail"))
                elif net in OVERHEAD:
                    overhead(net, centre, end_high + 0.06)
                else:
                    drops.append((net, centre, end_low - 0.06 if row == "top" else end_high + 0.06, row))
            position += sd
        elif net in OVERHEAD:
            # the gate leaves at its far end, with its pad beyond the diffusion
            centre = position + length / 2
            top = far + PAD_OFFSET + 0.05
            box(POLY, position, edge - 0.13, position + length, top)
            box(POLY, min(position, centre - 0.185), top - 0.185, max(position + length, centre + 0.185), top + 0.185)
            square(LICON, centre, top, 0.17)
            square(NPC, centre, top, 0.37)
            square(LI, centre, top, 0.33)
            square(MCON, centre, top, 0.17)
            box(MET1, centre - 0.13, top - 0.145, centre + 0.13, top + 0.145)
            overhead(net, centre, top + 0.145)
            position += length
        else:
            centre = position + length / 2
            tip = far + away * 0.13
            box(POLY, position, pad, position + length, tip)
            if length < 0.37:
                square(POLY, centre, pad, 0.37)
            else:
                box(POLY, position, pad - 0.185, position + length, pad + 0.185)
            if index > 2 and nets[index - 2] == net:
                # a gate next to one of its own net joins it by a poly bar and needs no wire
                box(POLY, previous_gate, pad - 0.185, position + length, pad + 0.185)
                previous_gate = position
                position += length
                continue
            previous_gate = position
            square(LICON, centre, pad, 0.17)
            square(NPC, centre, pad, 0.37)
            square(LI, centre, pad, 0.33)
            if outer is not None and index in (1, len(nets) - 2):
                # a dummy gate joins its outer side's wire, too close for a via of its own
                side = centre + (-1 if index == 1 else 1) * (length + outer) / 2
                square(MCON, centre, pad, 0.17)
                box(MET1, min(centre, side) - 0.13, pad - 0.145, max(centre, side) + 0.13, pad + 0.145)
                position += length
                continue
            square(MCON, centre, pad, 0.17)
            box(MET1, centre - 0.13, pad - 0.145, centre + 0.13, pad + 0.145)
            drops.append((net, centre, pad - away * 0.145, row))
            position += length
    return right


def overhead(net, x, y):
    box(MET1, x - 0.13, y, x + 0.13, OVERHEAD_Y + 0.16)
    square(VIA1, x, OVERHEAD_Y, 0.15)
    overhead_points.setdefault(net, []).append(x)


def tap_column(x, low, high, net, implant):
    box(TAP, x, low, x + 0.53, high)
    box(implant, x - 0.125, low - 0.125, x + 0.655, high + 0.125)
    centre = x + 0.265
    contacts = column(low + 0.12, high - 0.12, 0.34, 0.17)
    for y in contacts:
        square(LICON, centre, y, 0.17)
    li_low, li_high = contacts[0] - 0.165, contacts[-1] + 0.165
    box(LI, centre - 0.115, li_low, centre + 0.115, li_high)
    for y in column(li_low, min(li_high, li_low + 1.1), 0.36, 0.17):
        square(MCON, centre, y, 0.17)
    box(MET1, centre - 0.13, li_low - 0.06, centre + 0.13, min(li_high, li_low + 1.1) + 0.06)
    drops.append((net, centre, li_low - 0.06, "top"))


def tap_row(implant, x0, x1, y):
    box(TAP, x0, y - 0.265, x1, y + 0.265)
    box(implant, x0 - 0.125, y - 0.39, x1 + 0.125, y + 0.39)
    for x in column(x0 + 0.12, x1 - 0.12, 0.34, 0.17):
        square(LICON, x, y, 0.17)
    box(LI, x0 + 0.035, y - 0.165, x1 - 0.035, y + 0.165)
    for x in column(x0 + 0.035, x1 - 0.035, 0.36, 0.17):
        square(MCON, x, y, 0.17)


def ring(x0, x1):
    """n-tap ring around a strip from x0 to x1, joined to the n-tap row above and tied to VDD there."""
    low = TOP_EDGE - RING_DROP
    for x in (x0 - 0.6 - 0.53, x1 + 0.6):
        box(TAP, x, low - 0.265, x + 0.53, NTAP_Y)
        box(NSDM, x - 0.125, low - 0.39, x + 0.655, NTAP_Y)
        for y in column(low + 0.3, NTAP_Y - 0.5, 0.34, 0.17):
            square(LICON, x + 0.265, y, 0.17)
        box(LI, x + 0.15, low - 0.165, x + 0.38, NTAP_Y)
    left, right = x0 - 1.13, x1 + 1.13
    box(TAP, left, low - 0.265, right, low + 0.265)
    box(NSDM, left - 0.125, low - 0.39, right + 0.125, low + 0.39)
    for x in column(left + 0.12, right - 0.12, 0.34, 0.17):
        square(LICON, x, low, 0.17)
    box(LI, left + 0.035, low - 0.165, right - 0.035, low + 0.165)
    box(NWELL, left - 0.3, low - 0.265 - 0.3, right + 0.3, NTAP_Y)


# vertical plan
UNIT, UNIT_GAP, REF_UNIT = 16.05, 2.0, 22.0
STRAP = 0.25
RING_DROP = 1.1
ARRAY_Y = 2.5
ARRAY_TOP = ARRAY_Y + 2 * UNIT + UNIT_GAP
NORTH_BUS = ARRAY_TOP + 0.8
VSS_RAIL = NORTH_BUS + 2.0
BOTTOM_EDGE = VSS_RAIL + 1.0 + 0.6 + 2.0
LANDING = BOTTOM_EDGE + 1.3
TRACK_Y = {}
for row, nets in enumerate(reversed(TRACKS)):
    for net in nets:
        TRACK_Y[net] = LANDING + 0.6 + row * TRACK_PITCH
TOP_EDGE = LANDING + 0.6 + (len(TRACKS) - 1) * TRACK_PITCH + 1.3
TOP_HEIGHT = max(unwrap(strip)[0] for _, _, strips in TOP_SEGMENTS for strip in strips)
NTAP_Y = TOP_EDGE + TOP_HEIGHT + 0.9
OVERHEAD_Y = TOP_EDGE + OVERHEAD_RISE
VDD_RAIL = NTAP_Y - 0.5

# top row
x = 0.5
placed = {}
for kind, body, strips in TOP_SEGMENTS:
    if kind == "substrate":
        # a p-tap column in the gap between two wells, tied to the comparator's ground
        tap_column(x - STRIP_GAP - (WELL_GAP - 0.53) / 2 + 0.28, TOP_EDGE, TOP_EDGE + TOP_HEIGHT, body, PSDM)
        continue
    if kind == "n":
        x += ISLAND_GAP - STRIP_GAP
        tap_column(x, TOP_EDGE, TOP_EDGE + 1.0, body, PSDM)
        x += 0.53 + 0.6
    elif body != "VDD":
        x += WELL_GAP - STRIP_GAP
        tap_column(x, TOP_EDGE, TOP_EDGE + strips[0][0], body, NSDM)
        x += 0.53 + 0.6
    start, tallest = x, 0
    for strip in strips:
        ringed = strip[0] == "ring"
        if ringed:
            strip = strip[1]
            x += 0.53 + 0.6 + 0.6 - STRIP_GAP
        left = x
        x = mos("top", x, TOP_EDGE, *strip)
        box(PSDM if kind == "p" else NSDM, left - 0.125, TOP_EDGE - 0.125, x + 0.125, TOP_EDGE + strip[0] + 0.125)
        placed[tuple(strip[2])] = (left, x)
        if ringed:
            ring(left, x)
            x += 0.6 + 0.53 + 0.6 - STRIP_GAP
        x += STRIP_GAP
        tallest = max(tallest, strip[0])
    end = x - STRIP_GAP
    if kind == "n":
        # a second tap at the far end keeps every island diffusion within the latch-up distance
        tap_column(end + 0.6, TOP_EDGE, TOP_EDGE + 1.0, body, PSDM)
        x += 0.6 + 0.53 + ISLAND_GAP - STRIP_GAP
    elif body == "VDD":
        box(NWELL, start - 0.28, TOP_EDGE - 0.28, end + 0.28, NTAP_Y)
    else:
        tap_column(end + 0.6, TOP_EDGE, TOP_EDGE + tallest, body, NSDM)
        box(NWELL, start - 1.13 - 0.28, TOP_EDGE - 0.28, end + 1.13 + 0.28, TOP_EDGE + tallest + 0.28)
        x += 1.13 + WELL_GAP - STRIP_GAP
top_end = x - STRIP_GAP
for net, points in overhead_points.items():
    box(MET2, min(points) - 0.2, OVERHEAD_Y - 0.16, max(points) + 0.2, OVERHEAD_Y + 0.16)

# bottom row
x = 0.5
bottom_start = x
risers = {}
tallest = 0
for anchor, strips in BOTTOM_GROUPS:
    if anchor is not None:
        x = max(x, placed[tuple(anchor[2])][0])
    for strip in strips:
        if strip[0] == "strap":
            box(MET1, x + 0.05, VSS_RAIL + 0.5, x + 0.31, BOTTOM_EDGE)
            drops.append((strip[1], x + 0.18, BOTTOM_EDGE, "bottom"))
            x += 0.36 + STRIP_GAP
        elif strip[0] == "riser":
            x += 1.2
            risers[strip[1]] = x
            x += 1.2 + STRIP_GAP
        else:
            x = mos("bottom", x, BOTTOM_EDGE, *strip) + STRIP_GAP
            tallest = max(tallest, strip[0])
bottom_end = x - STRIP_GAP
box(NSDM, bottom_start - 0.125, BOTTOM_EDGE - tallest - 0.125, bottom_end + 0.125, BOTTOM_EDGE + 0.125)
row_end = max(top_end, bottom_end)

# supply rails
tap_row(NSDM, 0.0, row_end, NTAP_Y)
box(NWELL, -0.5, NTAP_Y - 0.6, row_end + 0.5, NTAP_Y + 0.6)
box(MET1, -0.5, VDD_RAIL, row_end + 0.5, VDD_RAIL + 1.0)
label(MET1, "VDD", 0.0, VDD_RAIL + 0.5)
tap_row(PSDM, 0.0, row_end, VSS_RAIL + 0.5)
box(MET1, -0.5, VSS_RAIL, row_end + 0.5, VSS_RAIL + 1.0)
label(MET1, "VSS", 2.0, VSS_RAIL + 0.5)

# capacitor array
# Row 0 faces the rows above and reads A B B A, row 1 reads B A A B, so C1 (A) and C2 (B) share
# one centroid. C1 leaves by a bus on the north side and C2 by one on the south side, and the
# units of the inner columns reach their bus through the lanes between columns.
pitch = UNIT + UNIT_GAP
ARRAY_X = risers["C2"] - 2.0 - (4 * pitch - UNIT_GAP)


def unit_box(row, col):
    x0 = ARRAY_X + col * pitch
    y0 = ARRAY_Y + (1 - row) * pitch
    return x0, y0, x0 + UNIT, y0 + UNIT


def mim(x0, y0, x1, y1, x, y):
    # The top plate is contacted by one patch of metal 4 where its wire arrives, rather than by
    # a full plate, because the extraction counts metal 4 over the bottom plate as wiring
    # capacitance even where the MIM layer lies between them.
    box(CAPM, x0, y0, x1, y1)
    square(MET4, x, y, 2.4)
    for dx in (-0.6, 0, 0.6):
        for dy in (-0.6, 0, 0.6):
            square(VIA3, x + dx, y + dy, 0.2)


lane = [ARRAY_X + (col + 1) * pitch - UNIT_GAP / 2 for col in range(3)]
south_bus = ARRAY_Y - 1.6
row_middle = [unit_box(row, 0)[1] + UNIT / 2 for row in range(2)]
STUB = {(0, 1): 0, (0, 2): 2, (1, 1): 1, (1, 2): 1}
for row in range(2):
    for col in range(4):
        x0, y0, x1, y1 = unit_box(row, col)
        centre = (x0 + x1) / 2
        if (row, col) in STUB:
            side = lane[STUB[row, col]]
            inside = x0 + 1.2 if side < x0 else x1 - 1.2
            mim(x0, y0, x1, y1, inside, row_middle[row])
            box(MET4, side, row_middle[row] - STRAP, inside, row_middle[row] + STRAP)
        elif row == 0:
            mim(x0, y0, x1, y1, centre, y1 - 1.2)
            box(MET4, centre - STRAP, y1 - 1.2, centre + STRAP, NORTH_BUS)
        else:
            mim(x0, y0, x1, y1, centre, y0 + 1.2)
            box(MET4, centre - STRAP, south_bus, centre + STRAP, y0 + 1.2)
box(MET4, lane[1] - STRAP, row_middle[1] - STRAP, lane[1] + STRAP, NORTH_BUS + 2 * STRAP)
for side in (lane[0], lane[2]):
    box(MET4, side - STRAP, south_bus, side + STRAP, row_middle[0] + STRAP)

# reference decoupling west of the array
reference = (risers["VREF"] - REF_UNIT / 2, ARRAY_Y, risers["VREF"] + REF_UNIT / 2, ARRAY_Y + REF_UNIT)
if reference[2] + 4.0 > ARRAY_X:
    sys.exit("the VREF capacitor overlaps the array")
mim(*reference, risers["VREF"], reference[3] - 1.2)

# bottom plate
# Two tabs under the row 0 units that have no north stub tie the plate to the VSS rail.
plate_left, plate_right = reference[0] - 0.5, ARRAY_X + 4 * pitch - UNIT_GAP + 0.5
box(MET3, plate_left, ARRAY_Y - 0.5, plate_right, ARRAY_TOP + 0.5)
for col in (1, 2):
    centre = (unit_box(0, col)[0] + unit_box(0, col)[2]) / 2
    box(MET3, centre - 1.0, ARRAY_TOP, centre + 1.0, VSS_RAIL + 1.0)
    for x in (centre - 0.5, centre + 0.5):
        square(VIA1, x, VSS_RAIL + 0.5, 0.15)
        square(MET2, x, VSS_RAIL + 0.5, 0.4)
        square(VIA2, x, VSS_RAIL + 0.5, 0.2)

# plate risers
box(MET4, unit_box(0, 0)[0] + UNIT / 2 - STRAP, NORTH_BUS, risers["C1"] + STRAP, NORTH_BUS + 2 * STRAP)
box(MET4, risers["C1"] - STRAP, NORTH_BUS, risers["C1"] + STRAP, TRACK_Y["C1"] + STRAP)
box(MET4, risers["VREF"] - STRAP, reference[3] - 1.2, risers["VREF"] + STRAP, TRACK_Y["VREF"] + STRAP)
box(MET4, unit_box(1, 0)[0] + UNIT / 2 - STRAP, south_bus, risers["C2"] + STRAP, south_bus + 2 * STRAP)
box(MET4, risers["C2"] - STRAP, south_bus, risers["C2"] + STRAP, TRACK_Y["C2"] + STRAP)
for net, x in risers.items():
    square(VIA3, x, TRACK_Y[net], 0.2)
    square(MET3, x, TRACK_Y[net], 0.5)
    square(VIA2, x, TRACK_Y[net], 0.2)
    drops.append((net, x, None, "end"))

# drops and tracks
reach = {}
for net, x, y, kind in drops:
    if kind == "rail":
        box(MET1, x - 0.13, y, x + 0.13, VDD_RAIL if net == "VDD" else VSS_RAIL + 1.0)
        continue
    reach.setdefault(net, []).append(x)
    if kind == "end":
        continue
    track = TRACK_Y[net]
    if kind == "top":
        box(MET1, x - 0.13, track - 0.16, x + 0.13, y)
        square(VIA1, x, track, 0.15)
    else:
        box(MET1, x - 0.13, y, x + 0.13, LANDING + 0.16)
        square(VIA1, x, LANDING, 0.15)
        square(MET2, x, LANDING, 0.37)
        square(VIA2, x, LANDING, 0.2)
        box(MET3, x - 0.185, LANDING - 0.185, x + 0.185, track + 0.185)
        square(VIA2, x, track, 0.2)

spans = {}
for nets in TRACKS:
    for net in nets:
        if net not in reach:
            sys.exit(f"track {net} has no terminal")
        spans[net] = (min(reach[net]) - 0.3, max(reach[net]) + 0.3)
    ordered = sorted(spans[net] for net in nets)
    if any(left[1] + 0.14 > right[0] for left, right in zip(ordered, ordered[1:])):
        sys.exit(f"tracks {nets} overlap")
if "--spans" in sys.argv:
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        print(f"{net:12s} {x0:7.2f} {x1:7.2f}")
for net, (x0, x1) in spans.items():
    box(MET2, x0, TRACK_Y[net] - TRACK_WIDTH / 2, x1, TRACK_Y[net] + TRACK_WIDTH / 2)
missing = sorted(net for net in reach if net not in spans)
if missing:
    sys.exit(f"nets without a track: {missing}")

# port labels
for net in ("VREF", "ITAIL", "IINJ", "ICMP1", "ICMP2", "BIAS_READY", "REF", "REFB", "INJ_EN", "PD", "OUT"):
    label(MET2, net, spans[net][0] + 0.2, TRACK_Y[net])

top.write(sys.argv[1])
bounds = top.dbbox()
print(f"{sys.argv[1]}: {bounds.width():.2f} um by {bounds.height():.2f} um")
