import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import centroid  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "assilo_core.gds")
CELL = "assilo_core"
TOLERANCE = 0.01


def input_pairs(units):
    """Each comparator's fingers on VREF and on its capacitor, found from the shared tail."""
    pmos = [unit for unit in units if unit.kind == "PMOS"]
    reference = {}
    for unit in pmos:
        if unit.gate == "VREF":
            reference.setdefault(unit.sides, []).append(unit)
    pairs = []
    for sides, second in reference.items():
        # the tail is the side that a device on VDD also reaches
        tails = [net for net in sides if any(unit.sides == frozenset([net, "VDD"]) for unit in pmos)]
        if len(tails) != 1:
            raise centroid.LayoutError(f"no single tail among {sorted(sides)}")
        first = [unit for unit in pmos
                 if tails[0] in unit.sides and len(unit.sides) == 2 and "VDD" not in unit.sides
                 and unit.gate != "VREF"]
        pairs.append((first, second))
    return pairs


def mirrors(units):
    """Each NMOS mirror as its diode fingers and its output fingers."""
    nmos = [unit for unit in units if unit.kind == "NMOS"]
    diodes = sorted({unit.gate for unit in nmos if unit.gate in unit.sides})
    return [([unit for unit in nmos if unit.gate == net and net in unit.sides],
             [unit for unit in nmos if unit.gate == net and net not in unit.sides]) for net in diodes]


def timing_capacitors(units):
    """The MIM units grouped by top plate, leaving out the VREF decoupling unit."""
    plates = {}
    for unit in units:
        if unit.kind == "MIM" and unit.gate != "VREF":
            plates.setdefault(unit.gate, []).append(unit)
    return list(plates.values())


def open_sides(group, everything):
    """Unit sides that face no other unit of the array, summed over a group."""
    x = sorted({round(unit.x, 3) for unit in everything})
    y = sorted({round(unit.y, 3) for unit in everything})
    return sum((round(unit.x, 3) in (x[0], x[-1])) + (round(unit.y, 3) in (y[0], y[-1])) for unit in group)


class CoreLayoutTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not os.path.isfile(GDS):
            raise AssertionError(f"{GDS} is missing; run make layout first")
        cls.units = centroid.units(GDS, CELL)

    def test_input_pairs(self):
        pairs = input_pairs(self.units)
        self.assertEqual(len(pairs), 2)
        for first, second in pairs:
            self.assertEqual((len(first), len(second)), (8, 8))
            self.assertLess(centroid.offset(first, second), TOLERANCE)

    def test_mirrors(self):
        found = mirrors(self.units)
        self.assertEqual(len(found), 2)
        for diode, output in found:
            self.assertEqual((len(diode), len(output)), (2, 2))
            self.assertLess(centroid.offset(diode, output), TOLERANCE)

    def test_timing_capacitors(self):
        plates = timing_capacitors(self.units)
        self.assertEqual([len(plate) for plate in plates], [4, 4])
        self.assertLess(centroid.offset(*plates), TOLERANCE)

        # edge treatment
        everything = plates[0] + plates[1]
        self.assertEqual(open_sides(plates[0], everything), open_sides(plates[1], everything))


if __name__ == "__main__":
    unittest.main()
