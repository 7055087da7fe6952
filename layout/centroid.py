import math
import os
from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    kind: str
    gate: str
    sides: frozenset
    x: float
    y: float
    weight: float


def units(path, cell_name):
    """Transistor fingers and MIM units of a sky130 cell, each with its nets and the centre of its gate or plate."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name}")

    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: extraction.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    label = {name: extraction.make_text_layer(layout.layer(*number), f"{name}_label")
             for name, number in LABELS.items()}

    # device regions
    pactive = layer["diff"] & layer["psdm"] & layer["nwell"]
    nactive = (layer["diff"] & layer["nsdm"]) - layer["nwell"]
    pgate, ngate = pactive & layer["poly"], nactive & layer["poly"]
    psd, nsd = pactive - pgate, nactive - ngate
    extraction.register(psd, "psd")
    extraction.register(nsd, "nsd")
    extraction.register(pgate, "pgate")
    extraction.register(ngate, "ngate")
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": pgate, "P": layer["poly"]})
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": layer["poly"]})
    extraction.extract_devices(db.DeviceExtractorCapacitor("MIM", 2e-15), {"P1": layer["capm"], "P2": layer["met3"]})

    # connectivity
    # A via3 on the MIM layer contacts the top plate, and one beside it the bottom plate in metal 3.
    plate_via = layer["via3"] & layer["capm"]
    metal_via = layer["via3"] - layer["capm"]
    extraction.register(plate_via, "plate_via")
    extraction.register(metal_via, "metal_via")
    conductors = [psd, nsd, layer["poly"], layer["tap"], layer["licon"], layer["li"], layer["mcon"], layer["met1"],
                  layer["via1"], layer["met2"], layer["via2"], layer["met3"], plate_via, metal_via, layer["met4"],
                  layer["capm"]]
    for conductor in conductors:
        extraction.connect(conductor)
    for lower, via in ((psd, layer["licon"]), (nsd, layer["licon"]), (layer["poly"], layer["licon"]),
                       (layer["tap"], layer["licon"]), (layer["licon"], layer["li"]), (layer["li"], layer["mcon"]),
                       (layer["mcon"], layer["met1"]), (layer["met1"], layer["via1"]), (layer["via1"], layer["met2"]),
                       (layer["met2"], layer["via2"]), (layer["via2"], layer["met3"]), (layer["met3"], metal_via),
                       (metal_via, layer["met4"]), (layer["capm"], plate_via), (plate_via, layer["met4"])):
        extraction.connect(lower, via)
    for name, text in label.items():
        extraction.connect(layer[name], text)
    extraction.extract_netlist()

    circuit = extraction.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise LayoutError(f"{path}: cell {cell_name} holds no circuit")
    found = []
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = {terminal.name: terminal.id() for terminal in device.device_class().terminal_definitions()}

        def net(name):
            node = device.net_for_terminal(terminals[name])
            return node.expanded_name() if node is not None else ""

        def shape(name):
            region = db.Region()
            for part in extraction.shapes_of_terminal(device.terminal_ref(terminals[name])).values():
                region += part
            if region.is_empty():
                raise LayoutError(f"{path}: {kind} device {device.expanded_name()} has no {name} shape")
            return region

        if kind == "MIM":
            region = shape("A") & shape("B")
            area = region.area() * layout.dbu ** 2
            gate, sides = net("A"), frozenset([net("B")])
        else:
            region = shape("G")
            area = device.parameter("W")
            gate, sides = net("G"), frozenset([net("S"), net("D")])
        box = region.bbox()
        found.append(Unit(kind, gate, sides, box.center().x * layout.dbu, box.center().y * layout.dbu, area))
    if not found:
        raise LayoutError(f"{path}: cell {cell_name} holds no transistor or capacitor")
    return found


def centroid(group):
    total = sum(unit.weight for unit in group)
    if not group or total <= 0:
        raise LayoutError("a group without units has no centroid")
    return (sum(unit.x * unit.weight for unit in group) / total, sum(unit.y * unit.weight for unit in group) / total)


def offset(first, second):
    """Distance between the centroids of two groups of units, in um."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return math.hypot(x1 - x2, y1 - y2)
