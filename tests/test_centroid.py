import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import centroid  # noqa: E402

UNIT, PITCH = 5.0, 10.0


def capacitor_array(path, order, cell_name="array"):
    """Four MIM units in a row on one metal 3 plate, each top plate tied in metal 4 to the bus of its letter."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box(centroid.LAYERS["met3"], -1, -1, 3 * PITCH + UNIT + 1, UNIT + 1)
    buses = {"A": UNIT + 3, "B": -4}
    for letter, y in buses.items():
        box(centroid.LAYERS["met4"], -1, y, 3 * PITCH + UNIT + 1, y + 1)
        cell.shapes(layout.layer(*centroid.LABELS["met4"])).insert(db.DText(letter, db.DTrans(0, y + 0.5)))
    for index, letter in enumerate(order):
        x = index * PITCH
        box(centroid.LAYERS["capm"], x, 0, x + UNIT, UNIT)
        box(centroid.LAYERS["via3"], x + 2.4, 2.4, x + 2.6, 2.6)
        box(centroid.LAYERS["met4"], x + 2.2, min(2.2, buses[letter]), x + 2.8, max(2.8, buses[letter] + 1))
    layout.write(path)


def groups(path):
    found = [unit for unit in centroid.units(path, "array") if unit.kind == "MIM"]
    return [unit for unit in found if unit.gate == "A"], [unit for unit in found if unit.gate == "B"]


class CentroidTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "array.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_common_centroid(self):
        capacitor_array(self.path, "ABBA")
        first, second = groups(self.path)
        self.assertEqual((len(first), len(second)), (2, 2))
        self.assertAlmostEqual(first[0].weight, UNIT * UNIT, places=6)
        x, y = centroid.centroid(first)
        self.assertAlmostEqual(x, 1.5 * PITCH + UNIT / 2, places=6)
        self.assertAlmostEqual(y, UNIT / 2, places=6)
        self.assertLess(centroid.offset(first, second), 1e-6)

    def test_swapped_unit(self):
        capacitor_array(self.path, "ABAB")
        first, second = groups(self.path)
        self.assertAlmostEqual(centroid.centroid(first)[0], PITCH + UNIT / 2, places=6)
        self.assertAlmostEqual(centroid.offset(first, second), PITCH, places=6)
        self.assertAlmostEqual(centroid.offset(second, first), PITCH, places=6)

    def test_missing_file(self):
        with self.assertRaises(centroid.LayoutError):
            centroid.units(self.path, "array")

    def test_missing_cell(self):
        capacitor_array(self.path, "ABBA")
        with self.assertRaises(centroid.LayoutError):
            centroid.units(self.path, "nocell")

    def test_garbled_file(self):
        with open(self.path, "w") as file:
            file.write("not a layout\n")
        with self.assertRaises(centroid.LayoutError):
            centroid.units(self.path, "array")

    def test_empty_group(self):
        with self.assertRaises(centroid.LayoutError):
            centroid.centroid([])


if __name__ == "__main__":
    unittest.main()
