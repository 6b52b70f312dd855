#!/usr/bin/env python3
# Static current bound from the kit's leakage
# usage: benches/idd_bound.py [MARGIN]

import os
import re
import sys
from pathlib import Path

CELLS = ["ocs_xnx2_1", "ocs_mux2t_1", "ocs_fa_1", "ocs_cmp42e_1"]
FIGURES = {"ocs_xnx2_1": "xnx2", "ocs_mux2t_1": "mux2t", "ocs_fa_1": "fa", "ocs_cmp42e_1": "cmp42e"}
CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C"]
MARGIN = 1.5

ROOT = Path(__file__).resolve().parent.parent


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("idd_bound: PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


# Split a Liberty file into cell groups by brace depth
def liberty_cells(path):
    text = path.read_text()
    cells = {}
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M):
        depth = 1
        position = match.end()
        while depth:
            character = text[position]
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
            position += 1
        cells[match.group(1)] = text[match.end():position]
    voltage = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    unit = re.search(r"leakage_power_unit\s*:\s*\"1(\w+)\"", text).group(1)
    if unit != "pW":
        sys.exit(f"idd_bound: {path.name}: leakage_power_unit is 1{unit}, not 1pW")
    return cells, voltage


# Keep cells with an input and a function, and no storage, no dont_use and no filler
def combinational(body):
    if re.search(r"\b(ff|latch|statetable)\s*\(", body):
        return False
    if re.search(r"dont_use\s*:\s*true|is_filler_cell|is_decap_cell", body):
        return False
    return bool(re.search(r"direction\s*:\s*\"?input", body)) and "function" in body


def state_leakages(body):
    values = []
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", body):
        value = re.search(r"value\s*:\s*([-\d.eE+]+)", group.group(1))
        if value and "when" in group.group(1):
            values.append(float(value.group(1)))
    return values


# Count devices of each subcircuit, expanding instances of subcircuits in the same file
def device_counts(path):
    bodies = {}
    name = None
    for line in path.read_text().splitlines():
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

    def count(cell):
        total = 0
        for words in bodies[cell]:
            if words[0][0].lower() == "m":
                total += 1
            else:
                model = [word for word in words[1:] if "=" not in word][-1]
                total += count(model) if model in bodies else 1
        return total

    return {cell: count(cell) for cell in bodies}


def single_finger(path, cell):
    text = path.read_text()
    block = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    devices = [line for line in block.splitlines() if line[:1] in "Mm"]
    return all(re.search(r"\bm=1\b", line) and re.search(r"\bng=1\b", line) for line in devices)


def main():
    margin = float(sys.argv[1]) if len(sys.argv) > 1 else MARGIN
    kit = kit_folder()
    cdl = kit / "cdl" / "sg13g2_stdcell.cdl"
    kit_counts = device_counts(cdl)

    print(f"idd_bound: kit Liberty and {cdl.name}, drive-1 combinational cells, worst state per transistor")
    worst = {}
    for corner in CORNERS:
        cells, voltage = liberty_cells(kit / "lib" / f"sg13g2_stdcell_{corner}.lib")
        rows = []
        for cell, body in sorted(cells.items()):
            if not cell.endswith("_1") or not combinational(body):
                continue
            values = state_leakages(body)
            if not values:
                sys.exit(f"idd_bound: {corner}: {cell} has no leakage_power with a when")
            if cell not in kit_counts or not single_finger(cdl, cell):
                sys.exit(f"idd_bound: {cell}: not in the CDL as single-finger devices")
            current_pa = max(values) / voltage
            rows.append((current_pa / kit_counts[cell], cell, kit_counts[cell], current_pa))
        rows.sort(reverse=True)

        print(f"\n{corner}, {voltage} V, {len(rows)} cells, pW / V = pA")
        print(f"  {'cell':<22} {'devices':>7} {'worst pA':>9} {'pA each':>8}")
        for each, cell, devices, current_pa in rows:
            print(f"  {cell:<22} {devices:>7} {current_pa:>9.1f} {each:>8.1f}")
        worst[corner] = rows[0]

    each, cell, devices, current_pa = worst["slow_1p08V_125C"]
    print(f"\nbound = {each:.2f} pA a transistor ({cell}, {current_pa:.1f} pA / {devices}) x devices x {margin:g}")
    counts = {}
    for cell in CELLS:
        counts.update(device_counts(ROOT / "cells" / cell / f"{cell}.spice"))
    for cell in CELLS:
        bound_na = each * counts[cell] * margin / 1000
        print(f"{FIGURES[cell]}_idd_bound_na = {bound_na:.2f}   ({cell}, {counts[cell]} devices)")


if __name__ == "__main__":
    main()
