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
# The PMOS row sits above the channel and the NMOS row below it. PMOS terminals drop to their
# channel track in metal 1, and NMOS terminals climb in metal 3 from a landing row under the
# tracks, so drops from the two rows never share a layer.
PMOS_SD, NMOS_SD = 0.7, 1.25
PAD_OFFSET = 0.5
TRACK_PITCH, TRACK_WIDTH = 0.5, 0.32
STRIP_GAP, WELL_GAP = 0.8, 2.2

TRACKS = [
    ["VSS"], ["ICMP1", "ICMP2"], ["TAIL1", "TAIL2"], ["INA1", "INA2"], ["INB1", "INB2"],
    ["MIRROR1", "MIRROR2"], ["STAGE1", "STAGE2"], ["PDN1", "PDN2"], ["VREF"], ["C1"], ["C2"],
    ["TRIP1"], ["TRIP2"], ["PD"], ["Q"], ["QB"], ["OUTN"], ["OUT"], ["PDNL"], ["GATE1"], ["GATE2"],
    ["PDNS"], ["RST1"], ["RST2"], ["BIAS_READY"], ["ITAIL"], ["pdn"], ["enn"], ["en"], ["INJ_EN"],
    ["REF"], ["REFB"], ["g1n"], ["g2n"], ["g1"], ["g2"], ["IINJ"],
]


def pair(width, length, pattern, source, first, second):
    nets = [source]
    for unit in pattern:
        gate, drain = first if unit == "A" else second
        nets += [gate, drain, gate, source]
    return (width, length, nets)


def comparator(k):
    c, icmp, tail, ina, inb = f"C{k}", f"ICMP{k}", f"TAIL{k}", f"INA{k}", f"INB{k}"
    mirror, stage, trip, pdn = f"MIRROR{k}", f"STAGE{k}", f"TRIP{k}", f"PDN{k}"
    pmos = [
        (8, 1, [icmp, icmp, "VDD"] + [icmp, tail, icmp, "VDD"] * 3),
        pair(12.5, 0.15, "ABBABAAB", tail, (c, ina), ("VREF", inb)),
        (4, 0.18, [mirror, "VSS", ina]),
        (4, 0.18, [inb, "VSS", stage]),
        (0.42, 0.5, [trip, stage, "VDD"]),
        (0.63, 0.25, [pdn, "PD", "VDD"]),
        (0.42, 0.15, [icmp, pdn, "VDD"]),
    ]
    nmos = [
        (2, 2, [mirror, mirror, "VSS", mirror, stage]),
        (1, 0.15, [trip, stage, "VSS"]),
        (0.42, 0.15, [pdn, "PD", "VSS", "PD", stage]),
    ]
    return pmos, nmos


comparator1_pmos, comparator1_nmos = comparator(1)
comparator2_pmos, comparator2_nmos = comparator(2)

PMOS_SEGMENTS = [
    ("VDD", comparator1_pmos + [
        (2.25, 0.25, ["Q", "TRIP2", "VDD", "TRIP1", "QB"]),
        (1.26, 0.25, ["Q", "QB", "VDD", "Q", "QB"]),
        (0.63, 0.25, ["QB", "PDNL", "VDD", "PD", "PDNL"]),
        (0.84, 0.15, ["OUTN", "Q", "VDD"]),
        (4.5, 0.25, ["OUT", "OUTN", "VDD"]),
        (0.63, 0.25, ["PDNS", "PD", "VDD"]),
        (1.5, 0.25, ["GATE1", "Q", "VDD", "QB", "GATE2"]),
        (0.84, 0.15, ["RST1", "Q", "VDD", "PDNS", "RST1", "BIAS_READY", "VDD",
                      "BIAS_READY", "RST2", "PDNS", "VDD", "QB", "RST2"]),
    ]),
    ("ITAIL", [pair(6, 0.15, "ABBABAAB", "ITAIL", ("GATE1", "C1"), ("GATE2", "C2"))]),
    ("VDD", [
        (1.26, 0.25, ["pdn", "PD", "VDD", "INJ_EN", "enn", "pdn", "VDD", "enn", "en"]),
        (1.26, 0.25, ["g1n", "REF", "VDD", "en", "g1n"]),
        (1.26, 0.25, ["g2n", "REFB", "VDD", "en", "g2n"]),
        (2.52, 0.25, ["g1", "g1n", "VDD", "g2n", "g2"]),
    ]),
    ("IINJ", [pair(3, 0.15, "AB", "IINJ", ("g1", "C1"), ("g2", "C2"))]),
    ("VDD", comparator2_pmos[::-1]),
]

NMOS_STRIPS = comparator1_nmos + [
    (2, 0.15, ["C1", "RST1", "VSS", "RST2", "C2"]),
    (1, 0.15, ["Q", "TRIP2", "SET_X", "QB", "VSS"]),
    (1.5, 0.15, ["QB", "TRIP1", "RESET_X", "Q", "RESET_Y", "PDNL", "VSS", "OUTN", "OUT"]),
    (0.42, 0.15, ["PDNL", "PD", "VSS", "Q", "OUTN"]),
    (0.42, 0.15, ["PDNS", "PD", "VSS"]),
    (1.5, 0.15, ["GATE1", "Q", "VSS", "QB", "GATE2"]),
    (1.5, 0.15, ["RST1", "Q", "RST1_X", "PDNS", "RST1_Y", "BIAS_READY", "VSS",
                 "BIAS_READY", "RST2_Y", "PDNS", "RST2_X", "QB", "RST2"]),
    (0.42, 0.15, ["pdn", "PD", "VSS", "enn", "en"]),
    (0.84, 0.15, ["enn", "INJ_EN", "enx", "pdn", "VSS", "en", "r1x", "REF", "g1n"]),
    (0.84, 0.15, ["g2n", "REFB", "r2x", "en", "VSS", "g1n", "g1"]),
    (0.84, 0.15, ["g2", "g2n", "VSS"]),
] + comparator2_nmos[::-1]

# nets met by a single diffusion column join two series devices and need no wire
uses = {}
for _, strips in PMOS_SEGMENTS:
    for _, _, nets in strips:
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
for _, _, nets in NMOS_STRIPS:
    for net in nets:
        uses[net] = uses.get(net, 0) + 1

drops = []


def mos(kind, x, edge, width, length, nets):
    """One diffusion strip of fingers; returns its right edge. edge is the diffusion side facing the channel."""
    sd = PMOS_SD if kind == "p" else NMOS_SD
    away = 1 if kind == "p" else -1
    rail = "VDD" if kind == "p" else "VSS"
    far = edge + away * width
    low, high = min(edge, far), max(edge, far)
    right = x + (len(nets) + 1) // 2 * sd + len(nets) // 2 * length
    box(DIFF, x, low, right, high)
    pad = edge - away * PAD_OFFSET
    position = x
    for index, net in enumerate(nets):
        if index % 2 == 0:
            centre = position + sd / 2
            contacts = column(low + 0.06, high - 0.06, 0.34, 0.17)
            for y in contacts:
                square(LICON, centre, y, 0.17)
            li_low, li_high = contacts[0] - 0.165, contacts[-1] + 0.165
            box(LI, centre - 0.115, li_low, centre + 0.115, li_high)
            if uses[net] > 1 or net == rail:
                for y in column(li_low, li_high, 0.36, 0.17):
                    square(MCON, centre, y, 0.17)
                box(MET1, centre - 0.13, li_low - 0.06, centre + 0.13, li_high + 0.06)
                if net == rail:
                    drops.append((rail, centre, (low + high) / 2, "rail"))
                else:
                    drops.append((net, centre, li_low - 0.06 if kind == "p" else li_high + 0.06, kind))
            position += sd
        else:
            centre = position + length / 2
            tip = far + away * 0.13
            box(POLY, position, pad, position + length, tip)
            if length < 0.37:
                square(POLY, centre, pad, 0.37)
            else:
                box(POLY, position, pad - 0.185, position + length, pad + 0.185)
            square(LICON, centre, pad, 0.17)
            square(NPC, centre, pad, 0.37)
            square(LI, centre, pad, 0.33)
            square(MCON, centre, pad, 0.17)
            box(MET1, centre - 0.13, pad - 0.145, centre + 0.13, pad + 0.145)
            drops.append((net, centre, pad - away * 0.145, kind))
            position += length
    return right


def tap_column(x, low, high, net):
    box(TAP, x, low, x + 0.53, high)
    box(NSDM, x - 0.125, low - 0.125, x + 0.655, high + 0.125)
    centre = x + 0.265
    contacts = column(low + 0.12, high - 0.12, 0.34, 0.17)
    for y in contacts:
        square(LICON, centre, y, 0.17)
    li_low, li_high = contacts[0] - 0.165, contacts[-1] + 0.165
    box(LI, centre - 0.115, li_low, centre + 0.115, li_high)
    for y in column(li_low, li_high, 0.36, 0.17):
        square(MCON, centre, y, 0.17)
    box(MET1, centre - 0.13, li_low - 0.06, centre + 0.13, li_high + 0.06)
    drops.append((net, centre, li_low - 0.06, "p"))


def tap_row(kind, x0, x1, y):
    box(TAP, x0, y - 0.265, x1, y + 0.265)
    box(NSDM if kind == "n" else PSDM, x0 - 0.125, y - 0.39, x1 + 0.125, y + 0.39)
    for x in column(x0 + 0.12, x1 - 0.12, 0.34, 0.17):
        square(LICON, x, y, 0.17)
    box(LI, x0 + 0.035, y - 0.165, x1 - 0.035, y + 0.165)
    for x in column(x0 + 0.035, x1 - 0.035, 0.36, 0.17):
        square(MCON, x, y, 0.17)


# vertical plan
UNIT, UNIT_GAP, REF_UNIT = 16.7, 2.0, 22.0
ARRAY_Y = 2.5
ARRAY_TOP = ARRAY_Y + 2 * UNIT + UNIT_GAP
NORTH_BUS = ARRAY_TOP + 0.8
VSS_RAIL = NORTH_BUS + 2.0
NMOS_EDGE = VSS_RAIL + 1.0 + 0.6 + 2.0
LANDING = NMOS_EDGE + 1.3
TRACK_Y = {}
for row, nets in enumerate(reversed(TRACKS)):
    for net in nets:
        TRACK_Y[net] = LANDING + 0.6 + row * TRACK_PITCH
PMOS_EDGE = LANDING + 0.6 + (len(TRACKS) - 1) * TRACK_PITCH + 1.3
PMOS_HEIGHT = max(width for _, strips in PMOS_SEGMENTS for width, _, _ in strips)
NTAP_Y = PMOS_EDGE + PMOS_HEIGHT + 0.9
VDD_RAIL = NTAP_Y - 0.5

# pmos row
x = 0.5
segments = []
for body, strips in PMOS_SEGMENTS:
    if body != "VDD":
        x += WELL_GAP
        tap_column(x, PMOS_EDGE, PMOS_EDGE + strips[0][0], body)
        x += 0.53 + 0.6
    start, tallest = x, 0
    for width, length, nets in strips:
        x = mos("p", x, PMOS_EDGE, width, length, nets) + STRIP_GAP
        tallest = max(tallest, width)
    end = x - STRIP_GAP
    box(PSDM, start - 0.125, PMOS_EDGE - 0.125, end + 0.125, PMOS_EDGE + tallest + 0.125)
    if body == "VDD":
        box(NWELL, start - 0.28, PMOS_EDGE - 0.28, end + 0.28, NTAP_Y)
    else:
        tap_column(end + 0.6, PMOS_EDGE, PMOS_EDGE + tallest, body)
        box(NWELL, start - 1.13 - 0.28, PMOS_EDGE - 0.28, end + 1.13 + 0.28, PMOS_EDGE + tallest + 0.28)
        x += 1.13 + WELL_GAP - STRIP_GAP
    segments.append((body, start, end))
pmos_end = x - STRIP_GAP

# nmos row
x = 0.5
nmos_start = x
nmos_tallest = max(width for width, _, _ in NMOS_STRIPS)
for width, length, nets in NMOS_STRIPS:
    x = mos("n", x, NMOS_EDGE, width, length, nets) + STRIP_GAP
nmos_end = x - STRIP_GAP
box(NSDM, nmos_start - 0.125, NMOS_EDGE - nmos_tallest - 0.125, nmos_end + 0.125, NMOS_EDGE + 0.125)
row_end = max(pmos_end, nmos_end)

# supply rails
tap_row("n", 0.0, row_end, NTAP_Y)
box(NWELL, -0.5, NTAP_Y - 0.6, row_end + 0.5, NTAP_Y + 0.6)
box(MET1, -0.5, VDD_RAIL, row_end + 0.5, VDD_RAIL + 1.0)
label(MET1, "VDD", 0.0, VDD_RAIL + 0.5)
tap_row("p", -1.5, row_end, VSS_RAIL + 0.5)
box(MET1, -1.5, VSS_RAIL, row_end + 0.5, VSS_RAIL + 1.0)
label(MET1, "VSS", 2.0, VSS_RAIL + 0.5)

# capacitor array
# Row 0 faces the rows above and reads A B B A, row 1 reads B A A B, so C1 (A) and C2 (B) share
# one centroid. C1 leaves by a bus on the north side and C2 by one on the south side, and the
# units of the inner columns reach their bus through the lanes between columns.
pitch = UNIT + UNIT_GAP


def unit_box(row, col):
    x0 = col * pitch
    y0 = ARRAY_Y + (1 - row) * pitch
    return x0, y0, x0 + UNIT, y0 + UNIT


def mim(x0, y0, x1, y1):
    box(CAPM, x0, y0, x1, y1)
    box(MET4, x0, y0, x1, y1)
    for x in column(x0 + 0.5, x1 - 0.5, 1.5, 0.2):
        for y in column(y0 + 0.5, y1 - 0.5, 1.5, 0.2):
            square(VIA3, x, y, 0.2)


for row in range(2):
    for col in range(4):
        mim(*unit_box(row, col))

lane = [(col + 1) * pitch - UNIT_GAP / 2 for col in range(3)]
south_bus = ARRAY_Y - 1.6
row_middle = [unit_box(row, 0)[1] + UNIT / 2 for row in range(2)]
STUB = {(0, 1): 0, (0, 2): 2, (1, 1): 1, (1, 2): 1}
for row in range(2):
    for col in range(4):
        x0, y0, x1, y1 = unit_box(row, col)
        centre = (x0 + x1) / 2
        if (row, col) in STUB:
            side = lane[STUB[row, col]]
            edge = x0 if side < x0 else x1
            box(MET4, side, row_middle[row] - 0.4, edge, row_middle[row] + 0.4)
        elif row == 0:
            box(MET4, centre - 0.4, y1, centre + 0.4, NORTH_BUS)
        else:
            box(MET4, centre - 0.4, south_bus, centre + 0.4, y0)
box(MET4, lane[1] - 0.4, row_middle[1] - 0.4, lane[1] + 0.4, NORTH_BUS + 0.8)
for side in (lane[0], lane[2]):
    box(MET4, side - 0.4, south_bus, side + 0.4, row_middle[0] + 0.4)

# reference decoupling west of the array
reference = (-4.0 - REF_UNIT, ARRAY_Y, -4.0, ARRAY_Y + REF_UNIT)
mim(*reference)

# bottom plate, tied to the VSS rail
plate_left, plate_right = reference[0] - 0.5, 4 * pitch - UNIT_GAP + 0.5
box(MET3, plate_left, ARRAY_Y - 0.5, plate_right, ARRAY_TOP + 0.5)
box(MET3, 0.0, ARRAY_TOP, plate_right, VSS_RAIL + 1.0)
for x in column(0.5, plate_right - 0.5, 2.0, 0.4):
    square(VIA1, x, VSS_RAIL + 0.5, 0.15)
    square(MET2, x, VSS_RAIL + 0.5, 0.4)
    square(VIA2, x, VSS_RAIL + 0.5, 0.2)

# plate risers to the channel ends
C1_RISER, REF_RISER, C2_RISER, VSS_STRAP = -2.0, -7.0, row_end + 2.0, -1.0
box(MET4, C1_RISER - 0.4, NORTH_BUS, 3 * pitch + UNIT / 2 + 0.4, NORTH_BUS + 0.8)
box(MET4, C1_RISER - 0.4, NORTH_BUS, C1_RISER + 0.4, TRACK_Y["C1"] + 0.4)
box(MET4, REF_RISER - 0.4, reference[3], REF_RISER + 0.4, TRACK_Y["VREF"] + 0.4)
box(MET4, UNIT / 2 - 0.4, south_bus, C2_RISER + 0.4, south_bus + 0.8)
box(MET4, C2_RISER - 0.4, south_bus, C2_RISER + 0.4, TRACK_Y["C2"] + 0.4)
for net, x in (("C1", C1_RISER), ("VREF", REF_RISER), ("C2", C2_RISER)):
    square(VIA3, x, TRACK_Y[net], 0.2)
    square(MET3, x, TRACK_Y[net], 0.5)
    square(VIA2, x, TRACK_Y[net], 0.2)
    drops.append((net, x, None, "end"))
box(MET1, VSS_STRAP - 0.13, VSS_RAIL, VSS_STRAP + 0.13, TRACK_Y["VSS"] + 0.16)
square(VIA1, VSS_STRAP, TRACK_Y["VSS"], 0.15)
drops.append(("VSS", VSS_STRAP, None, "end"))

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
    if kind == "p":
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
