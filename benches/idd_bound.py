#!/usr/bin/env python3
# Static current bound from the kit's leakage
# usage: benches/idd_bound.py [MARGIN]

import math
import os
import re
import sys
from pathlib import Path

CELLS = ["ocs_xnx2_1", "ocs_mux2t_1", "ocs_fa_1", "ocs_cmp42e_1"]
FIGURES = {"ocs_xnx2_1": "xnx2", "ocs_mux2t_1": "mux2t", "ocs_fa_1": "fa", "ocs_cmp42e_1": "cmp42e"}
CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C"]
BOUND_CORNER = "slow_1p08V_125C"
MARGIN = 1.5

ROOT = Path(__file__).resolve().parent.parent


class BoundError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BoundError(f"{path}: cannot read ({error.strerror or error})") from None


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BoundError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not kit.is_dir():
        raise BoundError(f"{kit}: no such folder (PDK_ROOT is {pdk_root})")
    return kit


def number(path, where, text):
    try:
        value = float(text.strip().strip('"'))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BoundError(f"{path}: {where} '{text.strip()}' is not a number")
    return value


def line_of(text, match):
    return text.count("\n", 0, match.start()) + 1


# Split a Liberty file into cell groups by brace depth
def liberty_cells(path):
    # Blank out comments but keep their newlines, so line numbers stay true
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group().count("\n"), read_text(path), flags=re.S)

    cells = {}
    name = None
    depth = 0
    for token in re.finditer(r"^[ \t]*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{|[{}]", text, re.M):
        if token.group(1):
            if depth != 1:
                raise BoundError(
                    f"{path}: line {line_of(text, token)}: cell {token.group(1)} opens inside another group,"
                    " so a brace before it is missing or extra"
                )
            name, start = token.group(1), token.end()
            depth += 1
        elif token.group() == "{":
            depth += 1
        else:
            depth -= 1
            if depth < 0:
                raise BoundError(f"{path}: line {line_of(text, token)}: closing brace with no group open")
            if depth == 1 and name:
                cells[name] = text[start:token.end()]
                name = None
    if depth:
        raise BoundError(f"{path}: unbalanced braces, {depth} more opened than closed")

    unit = re.search(r"^\s*leakage_power_unit\s*:\s*\"?([^\";]*)\"?\s*;", text, re.M)
    if not unit:
        raise BoundError(f"{path}: no leakage_power_unit")
    if unit.group(1).strip() != "1pW":
        raise BoundError(f"{path}: leakage_power_unit is {unit.group(1).strip()}, not 1pW")

    voltage = re.search(r"^\s*nom_voltage\s*:\s*([^;]*);", text, re.M)
    if not voltage:
        raise BoundError(f"{path}: no nom_voltage")
    volts = number(path, "nom_voltage", voltage.group(1))
    if volts <= 0:
        raise BoundError(f"{path}: nom_voltage {volts:g} is not above zero")
    return cells, volts


# Keep cells with an input and a function, and no storage, no dont_use and no filler
def combinational(body):
    if re.search(r"\b(ff|latch|statetable)\s*\(", body):
        return False
    if re.search(r"dont_use\s*:\s*true|is_filler_cell|is_decap_cell", body):
        return False
    return bool(re.search(r"direction\s*:\s*\"?input", body)) and "function" in body


def state_leakages(path, cell, body):
    values = []
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", body):
        if not re.search(r"\bwhen\s*:", group.group(1)):
            continue
        value = re.search(r"\bvalue\s*:\s*([^;]*);", group.group(1))
        if not value:
            raise BoundError(f"{path}: {cell}: leakage_power with a when has no value")
        values.append(number(path, f"{cell}: leakage_power value", value.group(1)))
    return values


# Read the device lines of each subcircuit, joining continuation lines
def cdl_cells(path):
    bodies = {}
    name = None
    words = []
    for line in read_text(path).splitlines():
        if line.startswith("+"):
            words.extend(line[1:].split())
            continue
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "mx":
            bodies[name].append(words)
    return bodies


# Count devices, expanding instances of subcircuits in the same file
def device_count(path, bodies, cell, parents=()):
    if cell not in bodies:
        raise BoundError(f"{path}: no subcircuit {cell}")
    if cell in parents:
        raise BoundError(f"{path}: subcircuit {cell} instantiates itself")
    total = 0
    for words in bodies[cell]:
        if words[0][0].lower() == "m":
            total += 1
            continue
        names = [word for word in words[1:] if "=" not in word]
        model = names[-1] if names else ""
        if model not in bodies:
            raise BoundError(f"{path}: {cell}: instance {words[0]} of {model}, which is not in the file")
        total += device_count(path, bodies, model, parents + (cell,))
    return total


def single_finger(bodies, cell):
    devices = [words for words in bodies[cell] if words[0][0] in "Mm"]
    return all("m=1" in words and "ng=1" in words for words in devices)


# Rank the drive-1 combinational cells of one corner by worst-state current per transistor
def corner_rows(lib, cdl, bodies):
    cells, voltage = liberty_cells(lib)
    rows = []
    for cell, body in sorted(cells.items()):
        if not cell.endswith("_1") or not combinational(body):
            continue
        values = state_leakages(lib, cell, body)
        if not values:
            raise BoundError(f"{lib}: {cell} has no leakage_power with a when")
        if cell not in bodies:
            raise BoundError(f"{cdl}: no subcircuit {cell}, which {lib.name} lists")
        if not single_finger(bodies, cell):
            raise BoundError(f"{cdl}: {cell} has a device with more than one finger or multiplier")
        devices = device_count(cdl, bodies, cell)
        current_pa = max(values) / voltage
        rows.append((current_pa / devices, cell, devices, current_pa))
    if not rows:
        raise BoundError(f"{lib}: no drive-1 combinational cell with leakage states")
    rows.sort(reverse=True)
    return voltage, rows


def margin_argument(argv):
    if len(argv) > 1:
        raise BoundError(f"one argument (MARGIN) at most, not {len(argv)}")
    if not argv:
        return MARGIN
    margin = number("command line", "MARGIN", argv[0])
    if margin <= 0:
        raise BoundError(f"MARGIN {argv[0]} is not above zero")
    return margin


def report(argv, cells_folder=ROOT / "cells"):
    margin = margin_argument(argv)
    kit = kit_folder()
    cdl = kit / "cdl" / "sg13g2_stdcell.cdl"
    bodies = cdl_cells(cdl)

    print(f"idd_bound: kit Liberty and {cdl.name}, drive-1 combinational cells, worst state per transistor")
    worst = {}
    for corner in CORNERS:
        voltage, rows = corner_rows(kit / "lib" / f"sg13g2_stdcell_{corner}.lib", cdl, bodies)
        print(f"\n{corner}, {voltage} V, {len(rows)} cells, pW / V = pA")
        print(f"  {'cell':<22} {'devices':>7} {'worst pA':>9} {'pA each':>8}")
        for each, cell, devices, current_pa in rows:
            print(f"  {cell:<22} {devices:>7} {current_pa:>9.1f} {each:>8.1f}")
        worst[corner] = rows[0]

    each, cell, devices, current_pa = worst[BOUND_CORNER]
    print(f"\nbound = {each:.2f} pA a transistor ({cell}, {current_pa:.1f} pA / {devices}) x devices x {margin:g}")
    counts = {}
    for cell in CELLS:
        spice = cells_folder / cell / f"{cell}.spice"
        counts[cell] = device_count(spice, cdl_cells(spice), cell)
    bounds = {}
    for cell in CELLS:
        bounds[cell] = each * counts[cell] * margin / 1000
        print(f"{FIGURES[cell]}_idd_bound_na = {bounds[cell]:.2f}   ({cell}, {counts[cell]} devices)")
    return bounds


def main(argv=None):
    try:
        report(sys.argv[1:] if argv is None else argv)
    except BoundError as error:
        sys.stdout.flush()
        print(f"idd_bound: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
