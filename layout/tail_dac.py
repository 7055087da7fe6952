import sys

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tail_dac")
drawing = False
UPPER_PITCH, LOWER_PITCH = 0.425, 0.7
STRIP_GAP = 0.8


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    if drawing:
        top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def column(start, stop, pitch, size):
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


# strips
# A strip is (finger width, gate length, nets), its diffusion and gate nets alternating from the
# left, and adjacent fingers share their diffusion. units() lays out one finger per drain on a
# common gate and rail, so that neighbours of one drain net share that drain and every other
# neighbour shares the rail. A drain of the rail net is a dummy with its gate on the rail too. A
# tuple drain is a series stack from the rail, its last net the drain.
def units(width, length, gate, rail, drains):
    strips, nets = [], [rail]
    for drain in drains:
        stack = list(drain) if isinstance(drain, tuple) else [drain]
        if nets[-1] == rail:
            for net in stack:
                nets += [gate, net]
        elif stack[-1] == nets[-1]:
            for net in stack[-2::-1] + [rail]:
                nets += [gate, net]
        else:
            strips.append((width, length, nets))
            nets = [stack[-1]]
            for net in stack[-2::-1] + [rail]:
                nets += [gate, net]
    strips.append((width, length, nets))
    return tie_dummies(strips, rail)


def tie_dummies(strips, rail):
    tied = []
    for width, length, nets in strips:
        nets = list(nets)
        for index in range(1, len(nets), 2):
            if nets[index - 1] == nets[index + 1] == rail:
                nets[index] = rail
        tied.append((width, length, nets))
    return tied


def alternate(width, length, gate, first, second, count):
    nets = [first]
    for finger in range(count):
        nets += [gate, second if finger % 2 == 0 else first]
    return (width, length, nets)


def diffusion(row, length):
    pitch = UPPER_PITCH if row == "upper" else LOWER_PITCH
    return max(0.36, round((2 * pitch - length) * 200) / 200)


def strip_length(row, width, length, nets):
    return (len(nets) + 1) // 2 * diffusion(row, length) + len(nets) // 2 * length


def mirror(strips):
    return [(width, length, nets[::-1]) for width, length, nets in strips[::-1]]


def rename(strips, names):
    return [(width, length, [names.get(net, net) for net in nets]) for width, length, nets in strips]


# leg array
# The west and east tile groups and the unit group read the same in the lower row turned end for
# end, so every leg, the base and the reference diode share one centroid. The one tile and the
# one unit that each row holds alone (CENTRE_TILE, CENTRE_UNIT) are the eleventh reference tile
# and the LSB unit in the upper row and the fifth and sixth injection parts in the lower row.
TILE = (3.2, 2.8)
UNIT = (3.33, 8.4)
WEST_TILES = ["VDD", "nb", "nb", "nd", "nd", "nb", "nb", "ni", "nb", "nd", "CENTRE_TILE"]
EAST_TILES = ["nb", "nb", "nd", "nb", "nb", "ni", "nb", "nb", "nd", "nb", "nb", "VDD"]
LEG_UNITS = ["VDD", "ut4", "ut4", "ut3", "ut3", "ut4", "ut4", "ut2", "nb", "CENTRE_UNIT",
             "ut1", "ut2", "ut4", "ut4", "ut3", "ut3", "ut4", "ut4", "VDD"]
legs = (units(*TILE, "vbp", "VDD", WEST_TILES) + units(*UNIT, "vbp", "VDD", LEG_UNITS)
        + units(*TILE, "vbp", "VDD", EAST_TILES))
LEGS_UPPER = rename(legs, {"CENTRE_TILE": "nd", "CENTRE_UNIT": "ut0"})
LEGS_LOWER = rename(mirror(legs), {"CENTRE_TILE": "ni", "CENTRE_UNIT": "ni"})

# slice array
# Each slice is three 0.42 um devices in series from VDD, and the slices of one bit share their
# two inner nodes. The bit 0 slice sits at the centre of the upper row and a dummy stack at the
# centre of the lower row.
SLICE = (0.42, 5.2)


def slice_of(bit):
    if bit is None:
        return ("pis_0", "pis_1", "ni")
    return (f"ps{bit}_0", f"ps{bit}_1", f"us{bit}")


DUMMY_SLICE = ("VDD", "VDD", "VDD")
slice_order = [DUMMY_SLICE] + [slice_of(bit) for bit in (4, 3, 4, 2, 4, 3, 4, None)] + ["CENTRE"]
slice_order += [slice_of(bit) for bit in (4, 3, 4, 1, 4, 3, 4, 2)] + [DUMMY_SLICE]
slices = units(*SLICE, "vbp", "VDD", [("c0", "c1", "c2") if stack == "CENTRE" else stack for stack in slice_order])
SLICES_UPPER = rename(slices, {"c0": "ps0_0", "c1": "ps0_1", "c2": "us0"})
SLICES_LOWER = tie_dummies(rename(mirror(slices), {"c0": "VDD", "c1": "VDD", "c2": "VDD"}), "VDD")

# cascodes
CASCODES = [
    alternate(0.42, 0.15, "vbp", "nd", "vbp", 35),
    alternate(0.42, 0.15, "vbp", "ni", "IINJ", 17),
    alternate(0.42, 0.15, "vbp", "nb", "ITAIL", 85),
]
TRIM_CASCODES = [strip for bit in (4, 3, 2, 1, 0) for strip in (
    alternate(0.42, 0.15, f"cg{bit}", "ITAIL", f"ut{bit}", 2 ** bit),
    alternate(0.42, 0.15, f"cg{bit}", "IINJ", f"us{bit}", 2 ** bit),
)]

# gate switches
# The switches sit under and beside the switched cascodes, because every femtofarad on a gate line
# is charge that the bit's change dumps on vbp.
GATE_SWITCHES_PMOS = [
    (0.42, 0.5, ["cg4", "TRIM4", "VDD", "TRIM3", "cg3"]),
    (0.42, 0.5, ["cg2", "TRIM2", "VDD", "TRIM1", "cg1"]),
    (0.42, 0.5, ["VDD", "TRIM0", "cg0"]),
]
SLICE_PULLUPS = [
    (0.42, 0.5, ["us4", "TRIM4", "VDD", "TRIM3", "us3"]),
    (0.42, 0.5, ["us2", "TRIM2", "VDD", "TRIM1", "us1"]),
    (0.42, 0.5, ["VDD", "TRIM0", "us0"]),
]
GATE_SWITCHES_NMOS = [
    (1, 0.5, ["cg4", "TRIM4", "vbp", "TRIM3", "cg3"]),
    (1, 0.5, ["cg2", "TRIM2", "vbp", "TRIM1", "cg1"]),
    (1, 0.5, ["vbp", "TRIM0", "cg0"]),
]

# nmos mirror
# The input tile, the reference sink and both comparator sinks share one row of 2 um tiles on
# vbn, with dummies at its ends.
MIRROR_TILES = ["VSS", "yr", "yc1", "yr", "yr", "y0", "yr", "yr", "yc2", "yr", "yr", "VSS"]
NMOS_MIRROR = units(2, 2, "vbn", "VSS", MIRROR_TILES) + [
    alternate(6, 0.5, "vbn", "y0", "vbn", 8),
    alternate(4, 0.3, "vbnc", "yr", "vbp", 7),
    (4, 0.3, ["ICMP1", "vbnc", "yc1"]),
    (4, 0.3, ["yc2", "vbnc", "ICMP2"]),
    (2, 0.5, ["IBIAS", "pdb", "vbn"]),
    (4, 0.5, ["yq", "vbn", "vbq", "vbn", "yq"]),
    (1, 2, ["VSS", "vbn", "yq"]),
    (0.42, 9, ["VSS", "vbnc", "vbnc"]),
]

# restart diode
RESTART_DIODE = [
    *units(3.2, 2.8, "xp", "VDD", ["VDD"] + ["np"] * 33 + ["VDD"]),
    alternate(0.42, 0.15, "xp", "np", "xp", 105),
]

# cascode bias pmos
BIAS_PMOS = [
    (0.42, 2, ["vbq", "vbq", "VDD", "vbq", "vbnc"]),
    *units(0.42, 2, "xq", "VDD", ["xq"] * 8 + ["qn"] * 16),
    (2, 0.15, ["qn", "boostb", "xn"]),
    (2, 0.15, ["xp", "boostb", "vbp"]),
]

# pmos logic and clamps
LOGIC_PMOS = [
    (3.2, 2.8, ["VDD", "vbp", "det"]),
    (1, 0.5, ["pdb", "PD", "VDD", "det", "slewm", "PD", "slew"]),
    (1, 0.5, ["s1", "r1", "VDD", "s1", "bstm", "PD", "boost"]),
    (1, 0.5, ["VDD", "boost", "boostb"]),
    (1, 0.5, ["s2", "r2", "VDD", "s2", "s2b"]),
    (2, 0.5, ["VDD", "s2b", "BIAS_READY"]),
    (0.42, 0.5, ["ch", "pdb", "VDD", "pdb", "vbq"]),
    (0.42, 0.5, ["r1", "pdb", "VDD", "pdb", "r2"]),
    (0.42, 0.5, ["vbp", "pdb", "VDD", "boost", "xq"]),
    (0.42, 0.5, ["xp", "boost", "VDD"]),
]

# nmos restart and logic
RESTART_SWITCHES = [
    (1.6, 0.15, ["vbnb", "boost", "vbn"]),
    (0.8, 0.15, ["vbn", "boostb", "vbn"]),
    (1, 0.15, ["xq", "boost", "vbq"]),
    (0.84, 0.15, ["xn", "boost", "vbnc"]),
    (0.42, 0.15, ["vbnc", "boostb", "vbnc"]),
    (2, 0.15, ["xp", "boost", "vbp"]),
]
RESTART_NMOS = [
    *units(1, 2, "vbnb", "VSS", ["yqb"] * 8),
    alternate(2, 0.5, "vbnb", "yqb", "xq", 8),
    *units(2, 2, "vbnb", "VSS", ["VSS"] + ["ybs"] * 21 + ["VSS"]),
    alternate(4, 0.3, "xn", "ybs", "xp", 21),
    *units(0.42, 6, "xn", "VSS", ["xn"] * 16),
]
LOGIC_NMOS = [
    (1, 2, ["VSS", "vbn", "det"]),
    (0.42, 0.5, ["xn", "PD", "VSS", "PD", "det"]),
    (0.42, 0.5, ["slew", "det", "VSS", "PD", "slew"]),
    (1, 0.5, ["ch", "slew", "vbn"]),
    (1, 2, ["sd1", "vbnb", "yt1"]),
    (1, 2, ["yt2", "vbt", "sd2"]),
    (0.42, 2, ["sd1", "pdb", "VSS", "pdb", "sd2"]),
    (0.42, 0.15, ["r1", "vbnc", "yt1"]),
    (0.42, 0.15, ["yt2", "vbnc", "r2"]),
    (0.42, 4, ["r1", "s1", "VSS", "BIAS_READY", "r2"]),
    (0.5, 0.5, ["pdb", "PD", "VSS", "r1", "s1"]),
    (0.5, 0.5, ["s2", "r2", "VSS", "s2", "s2b"]),
    (0.5, 0.5, ["VSS", "boost", "boostb"]),
    (1, 0.5, ["VSS", "s2b", "BIAS_READY"]),
    (0.42, 0.5, ["vbn", "PD", "VSS", "PD", "vbnc"]),
    (0.42, 0.5, ["boost", "s1", "VSS", "PD", "boost"]),
    (0.42, 0.5, ["vbnb", "boostb", "VSS", "BIAS_READY", "vbt"]),
    (0.42, 0.15, ["vbt", "s2b", "vbn", "BIAS_READY", "vbn"]),
    (2, 1, ["VSS", "slew", "vbp"]),
]


def gap(row, strips):
    """An empty stretch of a row as long as the given strips of the facing row."""
    return ("gap", sum(strip_length(row, *strip) + STRIP_GAP for strip in strips), [])


# bands, top first
# Each band is an upper row facing down and a lower row facing up across a channel of metal 2
# tracks, as in the core. Terminals of the upper row drop to their tracks in metal 1, and those of
# the lower row climb in metal 3 from a landing row under the tracks. Nets that reach more than one
# band rise in metal 4 east of the rows.
BANDS = [
    (("p", LEGS_UPPER), ("p", LEGS_LOWER)),
    (("p", SLICES_UPPER), ("p", SLICES_LOWER)),
    (("p", CASCODES + TRIM_CASCODES + GATE_SWITCHES_PMOS + SLICE_PULLUPS), ("n", [gap("upper", CASCODES)] + GATE_SWITCHES_NMOS)),
    (("p", LOGIC_PMOS + BIAS_PMOS + RESTART_DIODE), ("n", LOGIC_NMOS + RESTART_SWITCHES + NMOS_MIRROR + RESTART_NMOS)),
]
PORTS = ["IBIAS", "PD", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "ITAIL", "IINJ", "ICMP1", "ICMP2", "BIAS_READY"]
PAD_OFFSET = 0.5
TRACK_PITCH, TRACK_WIDTH = 0.5, 0.32
BAND_GAP = 2.0
RISER_PITCH, STRAP = 1.2, 0.25

# nets met by a single diffusion column join two series devices and need no wire
uses = {}
for band in BANDS:
    for _, strips in band:
        for _, _, nets in strips:
            for net in nets:
                uses[net] = uses.get(net, 0) + 1

drops = []


def mos(band, row, rail, rail_y, x, edge, width, length, nets):
    """One diffusion strip of fingers; returns its right edge. edge is the diffusion side facing the channel."""
    sd = diffusion(row, length)
    away = 1 if row == "upper" else -1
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
            if uses[net] > 1 or net == rail or net in PORTS:
                # Metal 1 covers only the end of the column where its wire leaves, which keeps
                # the coupling between neighbouring columns of a wide strip low.
                leaves_up = (net == rail) == (row == "upper")
                end_low = max(li_low, li_high - 1.1) if leaves_up else li_low
                end_high = li_high if leaves_up else min(li_high, li_low + 1.1)
                for y in column(end_low, end_high, 0.36, 0.17):
                    square(MCON, centre, y, 0.17)
                box(MET1, centre - 0.13, end_low - 0.06, centre + 0.13, end_high + 0.06)
                if net == rail:
                    box(MET1, centre - 0.13, (end_low + end_high) / 2, centre + 0.13, rail_y)
                else:
                    drops.append((band, net, centre, end_low - 0.06 if row == "upper" else end_high + 0.06, row))
            position += sd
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
            square(MCON, centre, pad, 0.17)
            box(MET1, centre - 0.13, pad - 0.145, centre + 0.13, pad + 0.145)
            drops.append((band, net, centre, pad - away * 0.145, row))
            position += length
    return right


def tap_row(implant, x0, x1, y):
    box(TAP, x0, y - 0.265, x1, y + 0.265)
    box(implant, x0 - 0.125, y - 0.39, x1 + 0.125, y + 0.39)
    for x in column(x0 + 0.12, x1 - 0.12, 0.34, 0.17):
        square(LICON, x, y, 0.17)
    box(LI, x0 + 0.035, y - 0.165, x1 - 0.035, y + 0.165)
    for x in column(x0 + 0.035, x1 - 0.035, 0.36, 0.17):
        square(MCON, x, y, 0.17)


def draw_row(band, row, kind, strips, edge, rail_y):
    rail = "VDD" if kind == "p" else "VSS"
    x = 0.5
    for strip in strips:
        if strip[0] == "gap":
            x += strip[1]
        else:
            x = mos(band, row, rail, rail_y, x, edge, *strip) + STRIP_GAP
    end = x - STRIP_GAP
    tallest = max(strip[0] for strip in strips if strip[0] != "gap")
    far = edge + (tallest if row == "upper" else -tallest)
    box(PSDM if kind == "p" else NSDM, 0.5 - 0.125, min(edge, far) - 0.125, end + 0.125, max(edge, far) + 0.125)
    if kind == "p":
        box(NWELL, 0.5 - 0.28, edge - (0.28 if row == "upper" else -0.28), end + 0.28, rail_y)
    return end


# row lengths and terminals
row_ends = []
for band, (upper, lower) in enumerate(BANDS):
    row_ends.append(draw_row(band, "upper", *upper, 0.0, 10.0))
    row_ends.append(draw_row(band, "lower", *lower, 0.0, -10.0))
row_end = max(row_ends)
bands_of = {}
for band, net, *_ in drops:
    bands_of.setdefault(net, set()).add(band)

# risers east of the rows
# The capacitors of the restart and the timer lie west of the lowest band, beside the logic that
# they serve, and each top plate rises at the centre of its own unit.
CAPACITORS = [("r2", 4.5), ("r1", 3.75), ("ch", 15)]
riser_x = {}
x = row_end + 2.0
for net in ["VDD", "VSS"] + sorted(net for net, bands in bands_of.items() if len(bands) > 1 and net not in ("VDD", "VSS")):
    riser_x[net] = x
    x += RISER_PITCH
east_end = x - RISER_PITCH + 0.5
capacitor_x = {}
x = -2.0
for net, size in CAPACITORS:
    x -= size
    capacitor_x[net] = x
    riser_x[net] = x + size / 2
    x -= 1.5
west_end = x + 1.5 - 0.5

# tracks of each band
# Tracks are packed from the west, each into the first row of the band that is free along its span.
band_tracks = []
for band in range(len(BANDS)):
    reach = {}
    for drop_band, net, x, _, _ in drops:
        if drop_band == band:
            reach.setdefault(net, []).append(x)
    for net in reach:
        if net in riser_x:
            reach[net].append(riser_x[net])
    spans = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in reach.items()}
    rows = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        for row in rows:
            if spans[row[-1]][1] + 0.14 + 0.2 < x0:
                row.append(net)
                break
        else:
            rows.append([net])
    band_tracks.append((rows, spans))

# vertical plan, bottom band first
# Each band holds its lower rail, lower row, landing row, tracks, upper row and upper rail.
drops.clear()
drawing = True
y = 0.0
plan = []
for band in reversed(range(len(BANDS))):
    (upper_kind, upper), (lower_kind, lower) = BANDS[band]
    rows, spans = band_tracks[band]
    lower_rail = y
    lower_edge = lower_rail + 1.0 + 0.6 + max(strip[0] for strip in lower if strip[0] != "gap")
    landing = lower_edge + 1.3
    track_y = {}
    for index, nets in enumerate(rows):
        for net in nets:
            track_y[net] = landing + 0.6 + index * TRACK_PITCH
    upper_edge = landing + 0.6 + (len(rows) - 1) * TRACK_PITCH + 1.3
    upper_tap = upper_edge + max(strip[0] for strip in upper if strip[0] != "gap") + 0.9
    plan.append((band, lower_kind, lower_rail, upper_kind, upper_tap - 0.5, landing, track_y, spans))
    draw_row(band, "upper", upper_kind, upper, upper_edge, upper_tap - 0.5)
    draw_row(band, "lower", lower_kind, lower, lower_edge, lower_rail + 1.0)
    y = upper_tap + 0.5 + BAND_GAP
top_y = y - BAND_GAP

# rails
rail_y = {"VDD": [], "VSS": []}
for band, lower_kind, lower_rail, upper_kind, upper_rail, *_ in plan:
    for kind, rail in ((lower_kind, lower_rail), (upper_kind, upper_rail)):
        net = "VDD" if kind == "p" else "VSS"
        tap_row(NSDM if kind == "p" else PSDM, 0.0, row_end + 0.5, rail + 0.5)
        if kind == "p":
            box(NWELL, -0.5, rail - 0.1, row_end + 1.0, rail + 1.1)
        west = west_end if rail == 0.0 else -0.5
        box(MET1, west, rail, riser_x[net] + 0.5, rail + 1.0)
        rail_y[net].append(rail + 0.5)
        square(VIA1, riser_x[net], rail + 0.5, 0.15)
        square(MET2, riser_x[net], rail + 0.5, 0.4)
        square(VIA2, riser_x[net], rail + 0.5, 0.2)
        square(MET3, riser_x[net], rail + 0.5, 0.5)
        square(VIA3, riser_x[net], rail + 0.5, 0.2)
for net, ys in rail_y.items():
    box(MET4, riser_x[net] - STRAP, min(ys) - STRAP, riser_x[net] + STRAP, max(ys) + STRAP)
label(MET1, "VDD", 0.0, rail_y["VDD"][0])
label(MET1, "VSS", 0.0, rail_y["VSS"][0])

# drops and tracks
landed, labelled = {}, set()
for band, _, _, _, _, landing, track_y, spans in plan:
    for drop_band, net, x, y, row in drops:
        if drop_band != band:
            continue
        track = track_y[net]
        if row == "upper":
            box(MET1, x - 0.13, track - 0.16, x + 0.13, y)
            square(VIA1, x, track, 0.15)
        else:
            box(MET1, x - 0.13, y, x + 0.13, landing + 0.16)
            square(VIA1, x, landing, 0.15)
            square(MET2, x, landing, 0.37)
            square(VIA2, x, landing, 0.2)
            box(MET3, x - 0.185, landing - 0.185, x + 0.185, track + 0.185)
            square(VIA2, x, track, 0.2)
    for net, (x0, x1) in spans.items():
        box(MET2, x0, track_y[net] - TRACK_WIDTH / 2, x1, track_y[net] + TRACK_WIDTH / 2)
        if net in riser_x:
            square(VIA2, riser_x[net], track_y[net], 0.2)
            square(MET3, riser_x[net], track_y[net], 0.5)
            square(VIA3, riser_x[net], track_y[net], 0.2)
            landed.setdefault(net, []).append(track_y[net])
        if net in PORTS and net not in labelled:
            label(MET2, net, x0 + 0.2, track_y[net])
            labelled.add(net)
for net, ys in landed.items():
    if net in capacitor_x:
        continue
    ys = ys + rail_y.get(net, [])
    if len(ys) < 2:
        sys.exit(f"riser {net} lands once")
    box(MET4, riser_x[net] - STRAP, min(ys) - STRAP, riser_x[net] + STRAP, max(ys) + STRAP)
missing = sorted(set(PORTS) - labelled)
if missing:
    sys.exit(f"ports without a track: {missing}")


def mim(x0, y0, x1, y1, x, y):
    # The top plate is contacted by one patch of metal 4 where its wire arrives, rather than by
    # a full plate, because the extraction counts metal 4 over the bottom plate as wiring
    # capacitance even where the MIM layer lies between them.
    box(CAPM, x0, y0, x1, y1)
    square(MET4, x, y, 2.4)
    for dx in (-0.6, 0, 0.6):
        for dy in (-0.6, 0, 0.6):
            square(VIA3, x + dx, y + dy, 0.2)


# capacitors west of the lowest band
# The bottom plate is one sheet of metal 3 tied to the VSS rail of the lowest band by vias in the
# gaps between the units, and each top plate rises to its track from a patch at its north edge.
plate_top = min(landed[net][0] for net, _ in CAPACITORS) - 2.0
plate_bottom = plate_top - 1.0 - max(size for _, size in CAPACITORS)
box(MET3, west_end, plate_bottom, -1.5, plate_top)
box(MET3, west_end, 0.0, -1.5, plate_top)
for net, size in CAPACITORS:
    x0 = capacitor_x[net]
    mim(x0, plate_top - 0.5 - size, x0 + size, plate_top - 0.5, riser_x[net], plate_top - 0.5 - 1.2)
    box(MET4, riser_x[net] - STRAP, plate_top - 0.5 - 1.2, riser_x[net] + STRAP, max(landed[net]) + STRAP)
for net, size in CAPACITORS[1:]:
    x = capacitor_x[net] + size + 0.75
    square(VIA1, x, 0.5, 0.15)
    square(MET2, x, 0.5, 0.4)
    square(VIA2, x, 0.5, 0.2)

top.write(sys.argv[1])
bounds = top.dbbox()
print(f"{sys.argv[1]}: {bounds.width():.2f} um by {bounds.height():.2f} um")
