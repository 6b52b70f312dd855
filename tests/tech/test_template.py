#!/usr/bin/env python3
# Row template against the kit's sg13g2_inv_1

import functools
import os
import re
import subprocess
import tempfile
import unittest
from unittest import mock

import klayout.db as db

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TEMPLATE = os.path.join(REPO, "tech", "template.tcl")
RULES = os.path.join(REPO, "tech", "rules.tcl")

CELL = "sg13g2_inv_1"
SIGNAL_PINS = ["A", "Y"]
TOLERANCE = 0.001
GRID = 0.005
SLACK = 1e-9

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

KIT_FILES = {
    "OCS_KIT_GDS": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "OCS_KIT_LEF": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "OCS_KIT_TECHLEF": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
}

NAMES = [
    "row_height", "site_width", "rail_width",
    "nwell_bottom", "nwell_top", "nwell_side",
    "psd_bottom", "psd_top", "psd_side", "psd_tie_bottom", "psd_tie_top",
    "tie_sub_bottom", "tie_sub_top", "tie_well_bottom", "tie_well_top",
    "pdiff_bottom", "pdiff_top", "ndiff_bottom", "ndiff_top", "end_space",
    "pin_pitch", "pin_offset",
]

# Names measured on the kit cell, as opposed to the diffusion bands bounded by rules
MEASURED = [
    "row_height", "site_width", "rail_width",
    "nwell_bottom", "nwell_top", "nwell_side",
    "psd_bottom", "psd_top", "psd_side", "psd_tie_bottom", "psd_tie_top",
    "tie_sub_bottom", "tie_sub_top", "tie_well_bottom", "tie_well_top",
    "pin_pitch", "pin_offset",
]

# Each band edge against the template edge beside it: upper - lower >= the sum of the rules
BAND_BOUNDS = [
    ("ndiff_bottom", "tie_sub_top", ("Act_b",)),
    ("ndiff_bottom", "tie_sub_top", ("Gat_c", "Gat_d")),
    ("ndiff_bottom", "psd_tie_top", ("pSD_j",)),
    ("ndiff_bottom", "psd_tie_top", ("pSD_d",)),
    ("nwell_bottom", "ndiff_top", ("NW_d",)),
    ("psd_bottom", "ndiff_top", ("pSD_j",)),
    ("psd_bottom", "ndiff_top", ("pSD_d",)),
    ("pdiff_bottom", "nwell_bottom", ("NW_c",)),
    ("pdiff_bottom", "psd_bottom", ("pSD_i",)),
    ("pdiff_bottom", "psd_bottom", ("pSD_c",)),
    ("psd_top", "pdiff_top", ("pSD_i",)),
    ("psd_top", "pdiff_top", ("pSD_c",)),
    ("tie_well_bottom", "pdiff_top", ("Act_b",)),
    ("tie_well_bottom", "pdiff_top", ("Gat_c", "Gat_d")),
]

# Band edges worked out from the kit's rules: 0.18 + pSD_j 0.30, 1.75 - NW_d 0.31,
# 1.75 + NW_c 0.31 (and 1.76 + pSD_i 0.30), 3.60 - pSD_i 0.30
BAND_EDGES = {"ndiff_bottom": 0.48, "ndiff_top": 1.44, "pdiff_bottom": 2.06, "pdiff_top": 3.30}

# One grid step outward from each band edge
OUTWARD = {"ndiff_bottom": -GRID, "ndiff_top": GRID, "pdiff_bottom": -GRID, "pdiff_top": GRID}


class KitError(Exception):
    pass


def kit_path(variable):
    path = os.environ.get(variable)
    if path:
        return path
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"neither {variable} nor PDK_ROOT is set, so the kit file cannot be found")
    return os.path.join(root, "ihp-sg13g2", KIT_FILES[variable])


def read_values(path, namespace):
    pattern = re.compile(rf"^set {namespace}::value\((\w+)\) (\S+)$")
    values = {}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if not line or line.startswith("#") or line == f"namespace eval {namespace} {{}}":
                continue
            match = pattern.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: cannot read {line!r}")
            values[match.group(1)] = float(match.group(2))
    return values


TCL_DUMP = """
source [lindex $argv 0]
source [lindex $argv 1]
foreach name [lsort [array names template::value]] {
    puts "value $name $template::value($name)"
}
foreach name [lsort [array names template::binding]] {
    puts "binding $name $template::binding($name)"
}
"""


def tcl_template(rules_path=RULES):
    # Source the template in tclsh, because its band edges are derived there from the rule table
    result = subprocess.run(["tclsh", "/dev/stdin", rules_path, TEMPLATE], input=TCL_DUMP,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TemplateError(result.stderr.strip() or f"tclsh exited with {result.returncode}")
    values, bindings = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("value", "binding"):
            raise TemplateError(f"cannot read tclsh output line {line!r}")
        if words[0] == "value":
            values[words[1]] = float(words[2])
        else:
            bindings[words[1]] = words[2]
    return values, bindings


class TemplateError(Exception):
    pass


# GDS

def full_width_bands(region, left, right):
    # Return the y ranges over which the region covers left..right without a gap
    edges = sorted({y for edge in region.edges() for y in (edge.p1.y, edge.p2.y)})
    bands = []
    for low, high in zip(edges, edges[1:]):
        strip = db.Box(left, low, right, high)
        if (region & db.Region(strip)).area() != strip.area():
            continue
        if bands and bands[-1][1] == low:
            bands[-1][1] = high
        else:
            bands.append([low, high])

    # Give each band the full x extent of the region inside it
    outer = region.bbox()
    result = []
    for low, high in bands:
        inside = (region & db.Region(db.Box(outer.left, low, outer.right, high))).bbox()
        result.append((inside.left, low, inside.right, high))
    return result


def read_regions(path, name, layers, error=KitError):
    if not os.path.isfile(path):
        raise error(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise error(f"{path}: cannot read GDS: {problem}")
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: GDS holds no cell {name}")

    # Copy each layer of the cell and its children into a flat region
    # Under klayout 0.30.8 a region built on the iterator can still refer to the layout, which is
    # freed when the caller drops it, so a layer of one shape came back empty.
    regions = {}
    for layer_name, (layer, datatype) in layers.items():
        region = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
        regions[layer_name] = region.merged()
    return layout.dbu, regions


def read_gds(path):
    dbu, regions = read_regions(path, CELL, LAYERS)
    boundary = regions["prBoundary"]
    if boundary.is_empty():
        raise KitError(f"{path}: cell {CELL} has no prBoundary 189/4 shape")

    # Measure in um
    box = boundary.bbox()

    def um(values):
        return tuple(round(value * dbu, 6) for value in values)

    return {
        "boundary": um((box.left, box.bottom, box.right, box.top)),
        "boundary_is_box": boundary.count() == 1 and all(polygon.is_box() for polygon in boundary.each()),
        "shapes": {name: region.count() for name, region in regions.items()},
        "bands": {name: [um(band) for band in full_width_bands(regions[name], box.left, box.right)]
                  for name in ("Metal1", "Activ", "pSD", "NWell")},
    }


# LEF

def read_text(path, kind):
    if not os.path.isfile(path):
        raise KitError(f"{path}: {kind} file not found")
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read {kind}: {error}")


def lef_block(text, keyword, name):
    pattern = rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$"
    match = re.search(pattern, text, re.M | re.S)
    return match.group(1) if match else None


def lef_numbers(body, keyword, path, where):
    match = re.search(rf"^\s*{keyword}\s+([^;]*);", body, re.M)
    if not match:
        raise KitError(f"{path}: {where} has no {keyword}")
    words = [word for word in match.group(1).split() if word != "BY"]
    try:
        return [float(word) for word in words]
    except ValueError:
        raise KitError(f"{path}: {where} has an unreadable {keyword}: {match.group(1).strip()}")


def read_cell_lef(path):
    text = read_text(path, "cell LEF")
    macro = lef_block(text, "MACRO", CELL)
    if macro is None:
        raise KitError(f"{path}: LEF holds no complete MACRO {CELL}")
    width, height = lef_numbers(macro, "SIZE", path, f"MACRO {CELL}")[:2]
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", macro, re.M)

    # Gather the rectangles of each pin by layer
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\S+)\s*;", match.group(2), re.M)
        layer = None
        rects = []
        for line in match.group(2).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                try:
                    rects.append((layer, *[float(word) for word in words[-4:]]))
                except ValueError:
                    raise KitError(f"{path}: pin {match.group(1)} has an unreadable RECT: {line.strip()}")
        pins[match.group(1)] = {"use": use.group(1) if use else None, "rects": rects}

    return {"text": text, "size": (width, height), "site": site.group(1) if site else None, "pins": pins}


def read_tech_lef(path):
    text = read_text(path, "technology LEF")
    metal2 = lef_block(text, "LAYER", "Metal2")
    if metal2 is None:
        raise KitError(f"{path}: technology LEF holds no complete LAYER Metal2")
    direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", metal2, re.M)
    return {
        "text": text,
        "metal2_direction": direction.group(1) if direction else None,
        "metal2_pitch": lef_numbers(metal2, "PITCH", path, "LAYER Metal2")[0],
        "metal2_offset": lef_numbers(metal2, "OFFSET", path, "LAYER Metal2")[0],
    }


def read_site(files):
    # Look for the site in the technology LEF first, then beside the cells
    for path, text in files:
        body = lef_block(text, "SITE", "CoreSite")
        if body is not None:
            width, height = lef_numbers(body, "SIZE", path, "SITE CoreSite")[:2]
            return {"path": path, "size": (width, height)}
    raise KitError("no SITE CoreSite in " + " or ".join(path for path, _ in files))


def read_kit():
    gds, lef, techlef = (kit_path(variable) for variable in KIT_FILES)
    kit = read_gds(gds)
    cell = read_cell_lef(lef)
    tech = read_tech_lef(techlef)
    kit.update({
        "lef_size": cell["size"],
        "lef_site": cell["site"],
        "pins": cell["pins"],
        "site": read_site([(techlef, tech["text"]), (lef, cell["text"])]),
        "metal2_direction": tech["metal2_direction"],
        "metal2_pitch": tech["metal2_pitch"],
        "metal2_offset": tech["metal2_offset"],
    })
    return kit


@functools.lru_cache(maxsize=None)
def kit_cached():
    return read_kit()


# Comparison

class Checker:

    def __init__(self, report):
        self.report = report
        self.failures = []

    def holds(self, label, names, condition, detail):
        if not condition:
            self.failures.append((label, tuple(names), detail))
        if self.report:
            self.report(f"template: {label}: {detail} {'ok' if condition else 'FAILED'}")
        return condition

    def equal(self, label, names, found, expected):
        condition = abs(found - expected) <= TOLERANCE + SLACK
        source = "template" if names else "expected"
        return self.holds(label, names, condition, f"kit {found:.3f} {source} {expected:.3f}")


def band_at(bands, y):
    found = [band for band in bands if band[1] < y < band[3]]
    return found[0] if len(found) == 1 else None


def compare(template, rules, kit, report=None):
    check = Checker(report)
    missing = [name for name in NAMES if name not in template]
    if not check.holds("template names", missing, not missing,
                       "missing " + " ".join(missing) if missing else f"all {len(NAMES)} present"):
        return check.failures
    value = template

    # Layers
    for name, (layer, datatype) in LAYERS.items():
        count = kit["shapes"][name]
        check.holds(f"{name} {layer}/{datatype}", (), count > 0, f"{count} merged shape(s)")

    # Boundary and row
    left, bottom, right, top = kit["boundary"]
    width = right - left
    site_width, site_height = kit["site"]["size"]
    lef_width, lef_height = kit["lef_size"]
    check.holds("prBoundary shape", (), kit["boundary_is_box"], "one rectangle")
    check.equal("prBoundary left", (), left, 0.0)
    check.equal("prBoundary bottom", (), bottom, 0.0)
    check.equal("row height, prBoundary", ["row_height"], top - bottom, value["row_height"])
    check.equal("row height, LEF SIZE", ["row_height"], lef_height, value["row_height"])
    check.equal("cell width, LEF SIZE against prBoundary", (), lef_width, width)
    check.holds("cell site, LEF", (), kit["lef_site"] == "CoreSite", f"SITE {kit['lef_site']}")
    check.equal(f"site width, CoreSite in {os.path.basename(kit['site']['path'])}",
                ["site_width"], site_width, value["site_width"])
    check.equal("site height, CoreSite", ["row_height"], site_height, value["row_height"])
    sites = round(width / value["site_width"]) if value["site_width"] > 0 else 0
    check.holds("cell width, whole sites", ["site_width"],
                sites > 0 and abs(width - sites * value["site_width"]) <= TOLERANCE + SLACK,
                f"{width:.3f} um is {width / value['site_width']:.3f} sites")

    # Metal1 rails
    for net, centre, names in (("VSS", 0.0, []), ("VDD", value["row_height"], ["row_height"])):
        rail = band_at(kit["bands"]["Metal1"], centre)
        if not check.holds(f"{net} rail", ["rail_width", *names], rail is not None,
                           f"full-width Metal1 across y = {centre:.3f}"):
            continue
        check.equal(f"{net} rail width", ["rail_width"], rail[3] - rail[1], value["rail_width"])
        check.equal(f"{net} rail centre", names, (rail[1] + rail[3]) / 2, centre)
        check.equal(f"{net} rail left", (), rail[0], left)
        check.equal(f"{net} rail right", (), rail[2], right)

    # NWell
    wells = kit["bands"]["NWell"]
    if check.holds("NWell", ["nwell_bottom", "nwell_top"], len(wells) == 1,
                   f"{len(wells)} full-width band(s)"):
        well = wells[0]
        check.equal("NWell bottom", ["nwell_bottom"], well[1], value["nwell_bottom"])
        check.equal("NWell top", ["nwell_top"], well[3], value["nwell_top"])
        check.equal("NWell past left side", ["nwell_side"], left - well[0], value["nwell_side"])
        check.equal("NWell past right side", ["nwell_side"], well[2] - right, value["nwell_side"])

    # pSD over the substrate tie and over the PMOS
    implants = kit["bands"]["pSD"]
    tie = band_at(implants, 0.0)
    others = [band for band in implants if band is not tie]
    boxes = [("pSD over the tie", tie, "psd_tie_bottom", "psd_tie_top"),
             ("pSD over the PMOS", others[0] if len(others) == 1 else None, "psd_bottom", "psd_top")]
    for label, box, low, high in boxes:
        if not check.holds(label, [low, high], box is not None,
                           f"{len(implants)} full-width band(s), one across y = 0"):
            continue
        check.equal(f"{label}, bottom", [low], box[1], value[low])
        check.equal(f"{label}, top", [high], box[3], value[high])
        check.equal(f"{label}, past left side", ["psd_side"], left - box[0], value["psd_side"])
        check.equal(f"{label}, past right side", ["psd_side"], box[2] - right, value["psd_side"])

    # Tie Activ under the rails
    for label, centre, low, high in (("substrate tie Activ", 0.0, "tie_sub_bottom", "tie_sub_top"),
                                     ("well tie Activ", value["row_height"], "tie_well_bottom", "tie_well_top")):
        box = band_at(kit["bands"]["Activ"], centre)
        if not check.holds(label, [low, high], box is not None, f"full-width Activ across y = {centre:.3f}"):
            continue
        check.equal(f"{label}, bottom", [low], box[1], value[low])
        check.equal(f"{label}, top", [high], box[3], value[high])
        check.equal(f"{label}, left", (), box[0], left)
        check.equal(f"{label}, right", (), box[2], right)

    # Pin tracks
    check.holds("Metal2 direction", (), kit["metal2_direction"] == "VERTICAL",
                f"DIRECTION {kit['metal2_direction']}")
    check.equal("pin pitch, Metal2 PITCH", ["pin_pitch"], kit["metal2_pitch"], value["pin_pitch"])
    check.equal("pin offset, Metal2 OFFSET", ["pin_offset"], kit["metal2_offset"], value["pin_offset"])
    signals = sorted(name for name, pin in kit["pins"].items() if pin["use"] == "SIGNAL")
    check.holds("signal pins", (), signals == SIGNAL_PINS, " ".join(signals) or "none")
    for name in signals:
        rects = [rect[1:] for rect in kit["pins"][name]["rects"] if rect[0] == "Metal1"]
        tracks = [(k, value["pin_offset"] + value["pin_pitch"] * k) for k in range(1, sites)]
        covered = [(k, x) for k, x in tracks
                   if any(x1 - SLACK <= x <= x2 + SLACK for x1, _, x2, _ in rects)]
        where = ", ".join(f"x = {x:.3f} (k = {k})" for k, x in covered) or "no track"
        check.holds(f"pin {name} on a track", ["pin_pitch", "pin_offset"], bool(covered),
                    f"Metal1 covers {where}")

    # Diffusion bands against the rules
    needed = sorted({rule for _, _, names in BAND_BOUNDS for rule in names} | {"Act_b"})
    absent = [rule for rule in needed if rule not in rules]
    if not check.holds("rules in tech/rules.tcl", (), not absent,
                       "missing " + " ".join(absent) if absent else " ".join(needed)):
        return check.failures
    for upper, lower, names in BAND_BOUNDS:
        space = value[upper] - value[lower]
        need = sum(rules[name] for name in names)
        check.holds(f"{upper} - {lower} >= {' + '.join(names)}", [upper, lower], space >= need - SLACK,
                    f"{space:.3f} against {need:.3f}")
    check.holds("end_space * 2 >= Act_b", ["end_space"], value["end_space"] * 2 >= rules["Act_b"] - SLACK,
                f"{value['end_space'] * 2:.3f} against {rules['Act_b']:.3f}")

    return check.failures


def failure_text(failures):
    return "\n".join(f"{label}: {detail}" for label, _, detail in failures)


# Tests

class TemplateAgainstKit(unittest.TestCase):

    def test_template_file(self):
        template, _ = tcl_template()
        with open(TEMPLATE, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
        self.assertTrue(lines[0].startswith("# "), "first line is not a title comment")
        self.assertEqual(lines[1], "namespace eval template {}")
        self.assertEqual(sorted(template), sorted(NAMES), "template names differ")

    def test_template_matches_kit(self):
        template, _ = tcl_template()
        rules = read_values(RULES, "rules")
        failures = compare(template, rules, kit_cached(), report=print)
        if failures:
            self.fail("template differs from the kit:\n" + failure_text(failures))


class BandEdges(unittest.TestCase):

    def test_edges_from_rules(self):
        template, bindings = tcl_template()
        for edge, expected in BAND_EDGES.items():
            with self.subTest(edge=edge):
                print(f"template: {edge} {template[edge]:.3f} expected {expected:.3f}, bound by {bindings[edge]}")
                self.assertAlmostEqual(template[edge], expected, delta=SLACK)

    def test_n_band_bottom_bound_by_psd_j(self):
        _, bindings = tcl_template()
        self.assertEqual(bindings["ndiff_bottom"], "pSD_j")

    def test_missing_psd_j(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rules.tcl")
            with open(RULES, encoding="utf-8") as stream:
                kept = [line for line in stream if "(pSD_j)" not in line]
            with open(path, "w", encoding="utf-8") as stream:
                stream.writelines(kept)
            with self.assertRaises(TemplateError) as caught:
                tcl_template(path)
        print(f"template: rule table without pSD_j: {caught.exception}")
        self.assertIn("pSD_j", str(caught.exception))
        self.assertIn("ndiff_bottom", str(caught.exception))

    def changed_rules(self, changes):
        # Derive the template from a copy of the rule table with some values changed
        with open(RULES, encoding="utf-8") as stream:
            text = stream.read()
        for name, value in changes.items():
            line = re.search(rf"^set rules::value\({name}\) \S+$", text, re.M).group(0)
            text = text.replace(line, f"set rules::value({name}) {value}")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rules.tcl")
            with open(path, "w", encoding="utf-8") as stream:
                stream.write(text)
            return tcl_template(path)

    def test_edge_follows_rule(self):
        template, _ = self.changed_rules({"pSD_j": 0.35})
        print(f"template: pSD_j of 0.35 puts ndiff_bottom at {template['ndiff_bottom']:.3f}")
        self.assertAlmostEqual(template["ndiff_bottom"], 0.18 + 0.35, delta=SLACK)

    def test_tightest_bound_in_any_place(self):
        # Act_b of 0.40 leads the N bottom (first of its bounds) and the P top (third of its bounds)
        template, bindings = self.changed_rules({"Act_b": 0.40})
        print(f"template: Act_b of 0.40: ndiff_bottom {template['ndiff_bottom']:.3f} by {bindings['ndiff_bottom']}, "
              f"pdiff_top {template['pdiff_top']:.3f} by {bindings['pdiff_top']}")
        self.assertAlmostEqual(template["ndiff_bottom"], 0.15 + 0.40, delta=SLACK)
        self.assertEqual(bindings["ndiff_bottom"], "Act_b")
        self.assertAlmostEqual(template["pdiff_top"], 3.63 - 0.40, delta=SLACK)
        self.assertEqual(bindings["pdiff_top"], "Act_b")

        # pSD_j of 0.10 hands the N bottom to the poly end cap, the second of its bounds
        template, bindings = self.changed_rules({"pSD_j": 0.10})
        print(f"template: pSD_j of 0.10: ndiff_bottom {template['ndiff_bottom']:.3f} by {bindings['ndiff_bottom']}")
        self.assertAlmostEqual(template["ndiff_bottom"], 0.15 + 0.18 + 0.07, delta=SLACK)
        self.assertEqual(bindings["ndiff_bottom"], "Gat_c+Gat_d")

    def test_edge_off_grid_narrows_band(self):
        # A rule off the 0.005 um grid moves each edge into its band, to the next grid line
        template, _ = self.changed_rules({"pSD_j": 0.302, "pSD_i": 0.302})
        print(f"template: pSD_j and pSD_i of 0.302: ndiff_bottom {template['ndiff_bottom']:.3f}, "
              f"pdiff_top {template['pdiff_top']:.3f}")
        self.assertAlmostEqual(template["ndiff_bottom"], 0.485, delta=SLACK)
        self.assertAlmostEqual(template["pdiff_top"], 3.295, delta=SLACK)

    def test_garbled_rule_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "rules.tcl")
            with open(path, "w", encoding="utf-8") as stream:
                stream.write("namespace eval rules {}\nset rules::value(grid\n")
            with self.assertRaises(TemplateError) as caught:
                tcl_template(path)
        print(f"template: garbled rule table: {caught.exception}")


class OneGridStep(unittest.TestCase):

    def shifted(self, name, step):
        template, _ = tcl_template()
        template[name] = round(template[name] + step, 6)
        failures = compare(template, read_values(RULES, "rules"), kit_cached())
        named = [failure for failure in failures if name in failure[1]]
        print(f"template: {name} moved by {step:+.3f}: "
              f"{failure_text(named).splitlines()[0] if named else 'NOT REPORTED'}")
        return named

    def test_measured_values(self):
        for name in MEASURED:
            for step in (GRID, -GRID):
                with self.subTest(name=name, step=step):
                    self.assertTrue(self.shifted(name, step), f"{name} moved by {step} was not reported")

    def test_band_values_at_their_bound(self):
        cases = [*OUTWARD.items(), ("end_space", -GRID)]
        for name, step in cases:
            with self.subTest(name=name, step=step):
                self.assertTrue(self.shifted(name, step), f"{name} moved by {step} was not reported")


class BrokenKit(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, content):
        path = os.path.join(self.folder, name)
        with open(path, "wb") as stream:
            stream.write(content if isinstance(content, bytes) else content.encode())
        return path

    def kit_bytes(self, variable):
        with open(kit_path(variable), "rb") as stream:
            return stream.read()

    def expect_error(self, case, variable, path):
        with mock.patch.dict(os.environ, {variable: path}):
            with self.assertRaises(KitError) as caught:
                read_kit()
        print(f"template: {case}: {caught.exception}")
        self.assertIn(path, str(caught.exception), f"{case}: message does not name the file")

    def test_missing_files(self):
        for variable in KIT_FILES:
            with self.subTest(variable=variable):
                self.expect_error(f"{variable} missing", variable, os.path.join(self.folder, "absent"))

    def test_garbled_gds(self):
        self.expect_error("GDS truncated", "OCS_KIT_GDS",
                          self.write("truncated.gds", self.kit_bytes("OCS_KIT_GDS")[:4096]))
        self.expect_error("GDS of text", "OCS_KIT_GDS", self.write("text.gds", "not a stream file\n"))

    def test_gds_without_cell(self):
        layout = db.Layout()
        cell = layout.create_cell("other")
        cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 480, 3780))
        path = os.path.join(self.folder, "other.gds")
        layout.write(path)
        self.expect_error("GDS without the cell", "OCS_KIT_GDS", path)

    def test_garbled_cell_lef(self):
        text = self.kit_bytes("OCS_KIT_LEF").decode()
        start = text.index(f"MACRO {CELL}\n")
        self.expect_error("cell LEF cut inside the macro", "OCS_KIT_LEF",
                          self.write("cut.lef", text[:start + 300]))
        self.expect_error("cell LEF of binary bytes", "OCS_KIT_LEF", self.write("binary.lef", bytes(range(256))))

    def test_cell_lef_without_cell(self):
        text = self.kit_bytes("OCS_KIT_LEF").decode()
        self.expect_error("cell LEF without the cell", "OCS_KIT_LEF",
                          self.write("other.lef", text[:text.index(f"MACRO {CELL}\n")]))

    def test_garbled_tech_lef(self):
        text = self.kit_bytes("OCS_KIT_TECHLEF").decode()
        start = text.index("LAYER Metal2\n")
        self.expect_error("technology LEF cut inside Metal2", "OCS_KIT_TECHLEF",
                          self.write("cut.lef", text[:start + 60]))
        self.expect_error("technology LEF of binary bytes", "OCS_KIT_TECHLEF",
                          self.write("binary.lef", bytes(range(256))))


if __name__ == "__main__":
    unittest.main(verbosity=2)
