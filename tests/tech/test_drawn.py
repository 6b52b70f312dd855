#!/usr/bin/env python3
# Drawn cells against the row template

import functools
import os
import re
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import test_template  # noqa: E402

REPO = test_template.REPO
RULES = test_template.RULES
MAKEFILE = os.path.join(REPO, "Makefile")
GDS_FOLDER = os.path.join(REPO, "build", "gds")

LAYERS = {name: test_template.LAYERS[name] for name in ("Activ", "Metal1", "pSD", "NWell", "prBoundary")}

# Groups of checks, each run by its own test over every cell
GROUPS = ("template", "boundary", "rails", "nwell", "ties", "psd", "psd_outline")

TEMPLATE_NAMES = [
    "row_height", "site_width", "rail_width",
    "nwell_bottom", "nwell_top", "nwell_side",
    "psd_bottom", "psd_top", "psd_side", "psd_tie_bottom", "psd_tie_top",
    "tie_sub_bottom", "tie_sub_top", "tie_well_bottom", "tie_well_top",
]

# Boxes listed in a message
SHOWN = 4


class DrawnError(Exception):
    pass


# Inputs

def library_cells(path=MAKEFILE):
    with open(path, encoding="utf-8") as stream:
        for line in stream:
            match = re.match(r"^CELLS\s*:?=\s*(.*)$", line)
            if match:
                cells = match.group(1).split()
                if not cells:
                    raise DrawnError(f"{path}: the CELLS line is empty")
                return cells
    raise DrawnError(f"{path}: no CELLS line")


@functools.lru_cache(maxsize=None)
def project_template():
    values, _ = test_template.tcl_template()
    grid = test_template.read_values(RULES, "rules").get("grid")
    if grid is None:
        raise DrawnError(f"{RULES}: the rule table has no grid entry")
    return values, grid


def read_cell(path, name):
    return test_template.read_regions(path, name, LAYERS, DrawnError)


# Template boxes

def template_boxes(value, width):
    height = value["row_height"]
    half = value["rail_width"] / 2.0
    return {
        "rails": [
            ("Metal1", "VSS rail", (0.0, -half, width, half)),
            ("Metal1", "VDD rail", (0.0, height - half, width, height + half)),
        ],
        "nwell": [
            ("NWell", "box", (-value["nwell_side"], value["nwell_bottom"],
                              width + value["nwell_side"], value["nwell_top"])),
        ],
        "ties": [
            ("Activ", "substrate tie", (0.0, value["tie_sub_bottom"], width, value["tie_sub_top"])),
            ("Activ", "well tie", (0.0, value["tie_well_bottom"], width, value["tie_well_top"])),
        ],
        "psd": [
            ("pSD", "PMOS box", (-value["psd_side"], value["psd_bottom"],
                                 width + value["psd_side"], value["psd_top"])),
            ("pSD", "substrate tie box", (-value["psd_side"], value["psd_tie_bottom"],
                                          width + value["psd_side"], value["psd_tie_top"])),
        ],
    }


# Text

def um(number, dbu):
    return f"{number * dbu:.3f}"


def box_text(box, dbu):
    return " ".join(um(number, dbu) for number in (box.left, box.bottom, box.right, box.top))


def region_text(region, dbu):
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    text = ", ".join(box_text(box, dbu) for box in boxes[:SHOWN])
    if len(boxes) > SHOWN:
        text += f" and {len(boxes) - SHOWN} more"
    return text


def bands_text(bands, dbu):
    return " and ".join(f"{um(low, dbu)} to {um(high, dbu)}" for low, high in bands) or "none"


# Comparison

class Results:

    def __init__(self, cell, dbu):
        self.cell = cell
        self.dbu = dbu
        self.items = []

    def add(self, group, label, condition, detail):
        self.items.append((group, f"{self.cell}: {label} {detail}", bool(condition)))
        return condition

    def lines(self, group=None):
        return [f"{text} {'ok' if passed else 'FAILED'}"
                for item_group, text, passed in self.items if group in (None, item_group)]

    def failures(self, group=None):
        return [text for item_group, text, passed in self.items
                if not passed and group in (None, item_group)]


def to_box(numbers, dbu):
    return db.Box(*[int(round(number / dbu)) for number in numbers])


def check_template(results, value, grid):
    missing = [name for name in TEMPLATE_NAMES if name not in value]
    if not results.add("template", "template names", not missing,
                       "missing " + " ".join(missing) if missing else f"all {len(TEMPLATE_NAMES)} present"):
        raise DrawnError("tech/template.tcl lacks " + " ".join(missing))
    off = [f"{name} {value[name]}" for name in TEMPLATE_NAMES
           if abs(value[name] / grid - round(value[name] / grid)) > 1e-6]
    results.add("template", "template grid", not off,
                ", ".join(off) + f" off the {grid} um grid" if off else f"every value on the {grid} um grid")


def check_boundary(results, regions, value):
    dbu = results.dbu
    boundary = regions["prBoundary"]
    if boundary.is_empty():
        raise DrawnError(f"{results.cell}: no prBoundary {layer_text('prBoundary')} shape, so the cell width is unknown")
    box = boundary.bbox()
    single = boundary.count() == 1 and all(polygon.is_box() for polygon in boundary.each())
    results.add("boundary", f"prBoundary {layer_text('prBoundary')}", single,
                f"one box {box_text(box, dbu)}" if single else f"{boundary.count()} shape(s) within {box_text(box, dbu)}")
    results.add("boundary", "prBoundary origin", box.left == 0 and box.bottom == 0,
                f"at {um(box.left, dbu)} {um(box.bottom, dbu)}, expected 0.000 0.000")
    height = int(round(value["row_height"] / dbu))
    results.add("boundary", "prBoundary height", box.height() == height,
                f"{um(box.height(), dbu)}, template {value['row_height']:.3f}")
    site = int(round(value["site_width"] / dbu))
    sites = box.width() / site
    results.add("boundary", "prBoundary width", box.width() > 0 and box.width() % site == 0,
                f"{um(box.width(), dbu)} is {sites:g} sites of {value['site_width']:.3f}")
    return box.width() * dbu


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{layer}/{datatype}"


def check_layer_present(results, group, regions, name):
    count = regions[name].count()
    return results.add(group, f"{name} {layer_text(name)}", count > 0,
                       f"{count} merged shape(s)" if count else "no shapes")


def check_covered(results, group, region, layer, name, box):
    dbu = results.dbu
    uncovered = db.Region(box) - region
    detail = "covered" if uncovered.is_empty() else f"not covered at {region_text(uncovered, dbu)}"
    results.add(group, f"{layer} {name}", uncovered.is_empty(), f"{detail} (template {box_text(box, dbu)})")


def check_strips(results, group, regions, entries, width):
    # Other shapes may touch a strip from inside the row, but only the strips span the full width
    dbu = results.dbu
    layer = entries[0][0]
    region = regions[layer]
    boxes = [to_box(numbers, dbu) for _, _, numbers in entries]
    right = int(round(width / dbu))
    check_layer_present(results, group, regions, layer)
    for (_, name, _), box in zip(entries, boxes):
        check_covered(results, group, region, layer, name, box)

    # Compare the full-width strips
    found = [(low, high) for _, low, _, high in test_template.full_width_bands(region, 0, right)]
    expected = sorted((box.bottom, box.top) for box in boxes)
    names = " and ".join(name for _, name, _ in entries)
    results.add(group, f"{layer} full-width strips", found == expected,
                f"at y {bands_text(found, dbu)} (template {names} at y {bands_text(expected, dbu)})")

    # Look past the outer edges of the strips
    outer = db.Box(0, min(box.bottom for box in boxes), right, max(box.top for box in boxes))
    outside = region - db.Region(outer)
    results.add(group, f"{layer} outside the row", outside.is_empty(),
                ("none" if outside.is_empty() else f"at {region_text(outside, dbu)}")
                + f" (row {box_text(outer, dbu)})")


def check_nwell(results, regions, entries):
    dbu = results.dbu
    check_layer_present(results, "nwell", regions, "NWell")
    _, name, numbers = entries[0]
    box = to_box(numbers, dbu)
    region = regions["NWell"]
    extra = region - db.Region(box)
    lacking = db.Region(box) - region
    parts = []
    if not lacking.is_empty():
        parts.append(f"not covered at {region_text(lacking, dbu)}")
    if not extra.is_empty():
        parts.append(f"extra at {region_text(extra, dbu)}")
    results.add("nwell", f"NWell {name}", not parts,
                f"{', '.join(parts) or 'exact'} (template {box_text(box, dbu)})")


def check_psd(results, regions, entries):
    dbu = results.dbu
    region = regions["pSD"]
    boxes = [to_box(numbers, dbu) for _, _, numbers in entries]
    check_layer_present(results, "psd", regions, "pSD")
    for (_, name, _), box in zip(entries, boxes):
        check_covered(results, "psd", region, "pSD", name, box)

    # Look for pSD outside both boxes
    allowed = db.Region()
    for box in boxes:
        allowed.insert(box)
    outside = region - allowed
    results.add("psd_outline", "pSD outside the template boxes", outside.is_empty(),
                "none" if outside.is_empty() else f"at {region_text(outside, dbu)}")


def compare_cell(path, name, value, grid):
    dbu, regions = read_cell(path, name)
    results = Results(name, dbu)
    check_template(results, value, grid)
    width = check_boundary(results, regions, value)
    boxes = template_boxes(value, width)
    check_strips(results, "rails", regions, boxes["rails"], width)
    check_nwell(results, regions, boxes["nwell"])
    check_strips(results, "ties", regions, boxes["ties"], width)
    check_psd(results, regions, boxes["psd"])
    return results


@functools.lru_cache(maxsize=None)
def library_results():
    value, grid = project_template()
    found = {}
    for name in library_cells():
        path = os.path.join(GDS_FOLDER, f"{name}.gds")
        try:
            found[name] = compare_cell(path, name, value, grid)
        except DrawnError as error:
            found[name] = error
    return found


# Library cells

class CellGroup(unittest.TestCase):

    def check_group(self, group):
        results = library_results()
        self.assertTrue(results, "no library cells")
        for name, result in results.items():
            with self.subTest(cell=name):
                if isinstance(result, DrawnError):
                    print(f"drawn: {name}: {result} FAILED")
                    self.fail(str(result))
                lines = result.lines(group)
                self.assertTrue(lines, f"{name}: no {group} checks ran")
                for line in lines:
                    print(f"drawn: {line}")
                failures = result.failures(group)
                if failures:
                    self.fail(f"{name} differs from the row template:\n" + "\n".join(failures))


class DrawnCells(CellGroup):

    def test_template(self):
        self.check_group("template")

    def test_boundary(self):
        self.check_group("boundary")

    def test_rails(self):
        self.check_group("rails")

    def test_nwell(self):
        self.check_group("nwell")

    def test_ties(self):
        self.check_group("ties")

    def test_psd_covered(self):
        self.check_group("psd")


# Keep this check apart, because Magic grows pSD from the P diffusion and that can reach past the boxes
class DrawnPsdOutline(CellGroup):

    def test_psd_outline(self):
        self.check_group("psd_outline")


# Comparison on small cells

class Comparison(unittest.TestCase):

    NAME = "ocs_probe_1"
    SITES = 3

    @classmethod
    def setUpClass(cls):
        cls.value, cls.grid = project_template()

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def correct_shapes(self):
        value = self.value
        width = self.SITES * value["site_width"]
        shapes = {(layer, name): numbers
                  for entries in template_boxes(value, width).values() for layer, name, numbers in entries}
        shapes[("prBoundary", "box")] = (0.0, 0.0, width, value["row_height"])
        return shapes

    def extras(self):
        value = self.value
        half = value["rail_width"] / 2.0
        top = value["row_height"] - half

        # Add signal Metal1 and diffusion that touch the strips from inside the row
        return [
            ("Metal1", (0.16, half, 0.32, 1.0)),
            ("Metal1", (0.64, 2.8, 0.8, top)),
            ("Activ", (0.105, value["tie_sub_top"], 0.5, 1.0)),
            ("Activ", (0.11, 2.1, 1.33, 3.2)),
            ("pSD", (-0.07, 1.92, 1.51, 3.4)),
        ]

    def write(self, shapes, extras=None, dbu=0.001):
        layout = db.Layout()
        layout.dbu = dbu
        cell = layout.create_cell(self.NAME)
        items = [(layer, numbers) for (layer, _), numbers in shapes.items()]
        items += self.extras() if extras is None else extras
        for layer, numbers in items:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(to_box(numbers, dbu))
        path = os.path.join(self.folder, f"{self.NAME}.gds")
        layout.write(path)
        return path

    def compare(self, path, value=None):
        return compare_cell(path, self.NAME, value or self.value, self.grid)

    def expect_failure(self, case, shapes, layer, name=None, extras=None, group=None):
        results = self.compare(self.write(shapes, extras))
        failures = results.failures(group)
        print(f"drawn: {case}: {failures[0] if failures else 'NOT REPORTED'}")
        self.assertTrue(failures, f"{case} was not reported")
        named = [text for text in failures if f": {layer}" in text and (name is None or name in text)]
        self.assertTrue(named, f"{case}: no failure names {layer} {name or ''}:\n" + "\n".join(failures))
        return failures

    def expect_error(self, case, path, words):
        with self.assertRaises(DrawnError) as caught:
            self.compare(path)
        print(f"drawn: {case}: {caught.exception}")
        self.assertIn(path, str(caught.exception), f"{case}: message does not name the file")
        self.assertIn(words, str(caught.exception))

    def moved(self, key, side, step):
        shapes = self.correct_shapes()
        numbers = list(shapes[key])
        numbers[side] = round(numbers[side] + step, 6)
        shapes[key] = tuple(numbers)
        return shapes

    def test_correct_cell(self):
        results = self.compare(self.write(self.correct_shapes()))
        for line in results.lines():
            print(f"drawn: {line}")
        self.assertEqual(results.failures(), [])
        for group in GROUPS:
            self.assertTrue(results.lines(group), f"no {group} checks ran")

    def test_vdd_rail_top_one_step_low(self):
        shapes = self.moved(("Metal1", "VDD rail"), 3, -self.grid)
        failures = self.expect_failure("VDD rail top one step low", shapes, "Metal1", "VDD rail")
        self.assertTrue(any("Metal1 VDD rail not covered at 0.000 3.995 1.440 4.000" in text for text in failures))

    def test_rail_one_step_short(self):
        self.expect_failure("VSS rail one step short of the right end",
                            self.moved(("Metal1", "VSS rail"), 2, -self.grid), "Metal1", "VSS rail")
        self.expect_failure("VDD rail one step short of the left end",
                            self.moved(("Metal1", "VDD rail"), 0, self.grid), "Metal1", "VDD rail")

    def test_nwell_one_step_narrow(self):
        self.expect_failure("NWell one step narrow", self.moved(("NWell", "box"), 2, -self.grid), "NWell", "box")

    def test_psd_box_one_step_short(self):
        self.expect_failure("pSD PMOS box one step short",
                            self.moved(("pSD", "PMOS box"), 2, -self.grid), "pSD", "PMOS box")

    def test_every_edge_one_step_either_way(self):
        for key in self.correct_shapes():
            if key[0] == "prBoundary":
                continue
            for side in range(4):
                for step in (self.grid, -self.grid):
                    case = f"{key[0]} {key[1]} edge {side} moved by {step:+.3f}"
                    with self.subTest(case=case):
                        self.expect_failure(case, self.moved(key, side, step), key[0])

    def test_signal_strip_across_the_cell(self):
        value = self.value
        half = value["rail_width"] / 2.0
        width = self.SITES * value["site_width"]
        extras = self.extras() + [("Metal1", (0.0, half, width, 0.5))]
        self.expect_failure("Metal1 across the cell touching the VSS rail", self.correct_shapes(),
                            "Metal1 full-width strips", extras=extras)

    def test_shapes_outside(self):
        value = self.value
        width = self.SITES * value["site_width"]
        top = value["row_height"] + value["rail_width"] / 2.0
        cases = [
            ("Metal1 above the VDD rail", "Metal1 outside the row", "rails",
             ("Metal1", (0.4, top, 0.6, top + self.grid))),
            ("Metal1 past the right end", "Metal1 outside the row", "rails",
             ("Metal1", (width, 1.0, width + self.grid, 1.2))),
            ("Activ below the substrate tie", "Activ outside the row", "ties",
             ("Activ", (0.4, value["tie_sub_bottom"] - self.grid, 0.6, value["tie_sub_bottom"]))),
            ("pSD past the PMOS box", "pSD outside the template boxes", "psd_outline",
             ("pSD", (-value["psd_side"] - self.grid, 1.92, -value["psd_side"], 3.4))),
            ("pSD between the boxes", "pSD outside the template boxes", "psd_outline",
             ("pSD", (0.4, 1.0, 0.6, 1.2))),
        ]
        for case, label, group, extra in cases:
            with self.subTest(case=case):
                self.expect_failure(case, self.correct_shapes(), label, extras=self.extras() + [extra], group=group)

    def test_boundary_off_the_sites(self):
        shapes = self.correct_shapes()
        width, height = shapes[("prBoundary", "box")][2:]
        shapes[("prBoundary", "box")] = (0.0, 0.0, round(width + self.grid, 6), height)
        self.expect_failure("boundary one step wider than 3 sites", shapes, "prBoundary width")
        shapes = self.correct_shapes()
        shapes[("prBoundary", "box")] = (0.0, 0.0, width, round(height + self.grid, 6))
        self.expect_failure("boundary one step taller than the row", shapes, "prBoundary height")

    def test_template_off_grid(self):
        value = dict(self.value)
        value["rail_width"] = 0.443
        results = self.compare(self.write(self.correct_shapes()), value)
        failures = results.failures("template")
        print(f"drawn: rail_width of 0.443: {failures[0] if failures else 'NOT REPORTED'}")
        self.assertTrue(failures and "rail_width 0.443" in failures[0])

    def test_missing_layer(self):
        for layer in ("Metal1", "Activ", "pSD", "NWell"):
            with self.subTest(layer=layer):
                shapes = {key: numbers for key, numbers in self.correct_shapes().items() if key[0] != layer}
                extras = [extra for extra in self.extras() if extra[0] != layer]
                failures = self.expect_failure(f"no {layer}", shapes, layer, extras=extras)
                self.assertIn(f"{self.NAME}: {layer} {layer_text(layer)} no shapes", failures)

    def test_missing_boundary(self):
        shapes = {key: numbers for key, numbers in self.correct_shapes().items() if key[0] != "prBoundary"}
        with self.assertRaises(DrawnError) as caught:
            self.compare(self.write(shapes))
        print(f"drawn: no prBoundary: {caught.exception}")
        self.assertIn("prBoundary", str(caught.exception))

    def test_missing_gds(self):
        self.expect_error("GDS missing", os.path.join(self.folder, "absent.gds"), "not found")

    def test_garbled_gds(self):
        path = self.write(self.correct_shapes())
        with open(path, "rb") as stream:
            content = stream.read()
        truncated = os.path.join(self.folder, "truncated.gds")
        with open(truncated, "wb") as stream:
            stream.write(content[:len(content) // 2])
        self.expect_error("GDS truncated", truncated, "cannot read GDS")
        text = os.path.join(self.folder, "text.gds")
        with open(text, "w", encoding="utf-8") as stream:
            stream.write("not a stream file\n")
        self.expect_error("GDS of text", text, "cannot read GDS")

    def test_gds_without_cell(self):
        path = self.write(self.correct_shapes())
        with self.assertRaises(DrawnError) as caught:
            compare_cell(path, "ocs_other_1", self.value, self.grid)
        print(f"drawn: GDS without the cell: {caught.exception}")
        self.assertIn("holds no cell ocs_other_1", str(caught.exception))

    def test_cell_list(self):
        path = os.path.join(self.folder, "Makefile")
        with open(path, "w", encoding="utf-8") as stream:
            stream.write("BUILD := build\n")
        with self.assertRaises(DrawnError) as caught:
            library_cells(path)
        print(f"drawn: Makefile without CELLS: {caught.exception}")
        cells = library_cells()
        print(f"drawn: library cells {' '.join(cells)}")
        self.assertTrue(cells)


if __name__ == "__main__":
    unittest.main(verbosity=2)
