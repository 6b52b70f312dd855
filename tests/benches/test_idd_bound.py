#!/usr/bin/env python3
# Static current bound tests

import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path
from unittest import mock

REPO = Path(__file__).resolve().parent.parent.parent
SCRIPT = REPO / "benches" / "idd_bound.py"
sys.path.insert(0, str(SCRIPT.parent))

import idd_bound  # noqa: E402
from idd_bound import BoundError  # noqa: E402

PINS = """\
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
"""


def cell(name, states, extra="", pins=PINS):
    groups = "".join(
        f"    leakage_power () {{\n      value : {value};\n      when : \"{when}\";\n    }}\n"
        for value, when in zip(states, ["!A", "A", "!A&Y", "A&!Y"])
    )
    return f"  cell ({name}) {{\n    area : 5.4432;\n{extra}{groups}{pins}  }}\n"


def liberty(cells, unit='  leakage_power_unit : "1pW";\n', voltage="  nom_voltage : 1.25;\n"):
    return f"/* test library */\nlibrary (test_lib) {{\n{unit}{voltage}{''.join(cells)}}}\n"


def subckt(name, devices, fingers=1):
    lines = [f".SUBCKT {name} Y A VDD VSS"]
    for index in range(devices):
        lines.append(f"MN{index} Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng={fingers}")
    return "\n".join(lines + [".ENDS", ""])


INVERTER_CELL = cell("cell_inv_1", [500])
INVERTER = subckt("cell_inv_1", 2)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def write(self, name, text):
        path = self.path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def rows(self, lib_text, cdl_text):
        lib = self.write("test.lib", lib_text)
        cdl = self.write("test.cdl", cdl_text)
        return idd_bound.corner_rows(lib, cdl, idd_bound.cdl_cells(cdl))

    def assertFails(self, pattern, function, *arguments):
        with self.assertRaises(BoundError) as caught:
            function(*arguments)
        print(f"    message: {caught.exception}")
        self.assertRegex(str(caught.exception), pattern)
        return str(caught.exception)


class Pick(Folder):
    def test_leakiest_per_transistor_in_both_orders(self):
        # Give the leakier cell per transistor the smaller total, so a pick by total fails too
        for leaky, quiet in [("cell_a_1", "cell_b_1"), ("cell_b_1", "cell_a_1")]:
            for order in [1, -1]:
                with self.subTest(leaky=leaky, order=order):
                    cells = [cell(leaky, [1000]), cell(quiet, [1200])][::order]
                    cdl = subckt(leaky, 4) + subckt(quiet, 6)
                    voltage, rows = self.rows(liberty(cells), cdl)
                    self.assertEqual([row[1] for row in rows], [leaky, quiet])

    def test_worst_state_first_and_last(self):
        for states in [[900, 300, 300], [300, 300, 900], [300, 900, 300]]:
            with self.subTest(states=states):
                voltage, rows = self.rows(liberty([cell("cell_inv_1", states)]), subckt("cell_inv_1", 2))
                self.assertAlmostEqual(rows[0][3], 900 / 1.25)

    def test_state_without_when_left_out(self):
        extra = "    leakage_power () {\n      value : 5000;\n    }\n"
        voltage, rows = self.rows(liberty([cell("cell_inv_1", [400, 500], extra)]), subckt("cell_inv_1", 2))
        self.assertAlmostEqual(rows[0][3], 500 / 1.25)

    def test_cells_left_out(self):
        storage = "    ff (IQ, IQN) {\n      next_state : \"A\";\n      clocked_on : \"CLK\";\n    }\n"
        latch = "    latch (IQ, IQN) {\n      data_in : \"A\";\n      enable : \"G\";\n    }\n"
        cases = {
            "sequential": ("cell_dff_1", storage, PINS),
            "latch": ("cell_dlh_1", latch, PINS),
            "dont_use": ("cell_slow_1", "    dont_use : true;\n", PINS),
            "filler": ("cell_fill_1", "    is_filler_cell : true;\n", PINS),
            "decap": ("cell_decap_1", "    is_decap_cell : true;\n", PINS),
            "no pins": ("cell_tie_1", "", ""),
            "drive 2": ("cell_inv_2", "", PINS),
        }
        for reason, (name, extra, pins) in cases.items():
            with self.subTest(reason=reason):
                cells = [cell("cell_inv_1", [500]), cell(name, [9000], extra, pins)]
                voltage, rows = self.rows(liberty(cells), subckt("cell_inv_1", 2) + subckt(name, 2))
                self.assertEqual([row[1] for row in rows], ["cell_inv_1"])

    def test_dont_use_false_kept(self):
        cells = [cell("cell_inv_1", [500]), cell("cell_buf_1", [9000], "    dont_use : false;\n")]
        voltage, rows = self.rows(liberty(cells), subckt("cell_inv_1", 2) + subckt("cell_buf_1", 4))
        self.assertEqual(rows[0][1], "cell_buf_1")


class Netlist(Folder):
    def test_blank_and_continuation_lines(self):
        text = (
            ".SUBCKT cell_inv_1 Y A VDD VSS\n"
            "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n\n"
            "+ l=130.00n ng=1\n"
            "\n"
            "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n"
            ".ENDS\n"
        )
        voltage, rows = self.rows(liberty([INVERTER_CELL]), text)
        self.assertEqual(rows[0][1:3], ("cell_inv_1", 2))

    def test_nested_subcircuits_counted(self):
        text = ".subckt top A Y VDD VSS\nx1 A M VDD VSS half\nx2 M Y VDD VSS half\n.ends\n" + subckt("half", 3)
        cdl = self.write("cell.spice", text)
        self.assertEqual(idd_bound.device_count(cdl, idd_bound.cdl_cells(cdl), "top"), 6)


class Conversion(Folder):
    def test_power_to_current_at_nom_voltage(self):
        # 1000 pW / 1.25 V = 800 pA, over 4 devices = 200 pA each
        voltage, rows = self.rows(liberty([cell("cell_nand2_1", [1000, 700])]), subckt("cell_nand2_1", 4))
        self.assertEqual(voltage, 1.25)
        each, name, devices, current_pa = rows[0]
        self.assertEqual((name, devices), ("cell_nand2_1", 4))
        self.assertAlmostEqual(current_pa, 800.0)
        self.assertAlmostEqual(each, 200.0)

    def test_bound_from_kit_folder(self):
        # 200 pA each x 12 devices x 1.5 = 3.6 nA, and 200 x 60 x 1.5 = 18 nA
        # Write a one-cell kit and the four cells
        lib = liberty([cell("sg13g2_nand2_1", [1000, 700])])
        for corner in idd_bound.CORNERS:
            self.write(f"kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib", lib)
        self.write("kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl", subckt("sg13g2_nand2_1", 4))
        devices = {"ocs_xnx2_1": 12, "ocs_mux2t_1": 12, "ocs_fa_1": 26, "ocs_cmp42e_1": 60}
        for name, count in devices.items():
            self.write(f"cells/{name}/{name}.spice", subckt(name, count))

        # Check the bounds returned and printed
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.path / "kit")}), contextlib.redirect_stdout(output):
            bounds = idd_bound.report([], self.path / "cells")
        for name, count in devices.items():
            self.assertAlmostEqual(bounds[name], 200 * count * 1.5 / 1000)
        self.assertIn("xnx2_idd_bound_na = 3.60", output.getvalue())
        self.assertIn("cmp42e_idd_bound_na = 18.00", output.getvalue())


class BadInput(Folder):
    def test_missing_liberty(self):
        cdl = self.write("test.cdl", subckt("cell_inv_1", 2))
        lib = self.path / "missing.lib"
        message = self.assertFails("cannot read", idd_bound.corner_rows, lib, cdl, idd_bound.cdl_cells(cdl))
        self.assertIn(str(lib), message)

    def test_missing_cdl(self):
        cdl = self.path / "missing.cdl"
        message = self.assertFails("cannot read", idd_bound.cdl_cells, cdl)
        self.assertIn(str(cdl), message)

    def rows_fail(self, pattern, cells, cdl=INVERTER, **options):
        message = self.assertFails(pattern, self.rows, liberty(cells, **options), cdl)
        self.assertIn(str(self.path), message)

    def test_unit_other_than_picowatt(self):
        for unit in ["1nW", "10pW", "1pw"]:
            with self.subTest(unit=unit):
                line = f'  leakage_power_unit : "{unit}";\n'
                self.rows_fail(rf"test\.lib: leakage_power_unit is {unit}, not 1pW", [INVERTER_CELL], unit=line)

    def test_no_unit(self):
        self.rows_fail(r"test\.lib: no leakage_power_unit", [INVERTER_CELL], unit="")

    def test_no_nom_voltage(self):
        self.rows_fail(r"test\.lib: no nom_voltage", [INVERTER_CELL], voltage="")

    def test_nom_voltage_garbled_or_zero(self):
        for value, pattern in [("1.2V", "'1.2V' is not a number"), ("0", "0 is not above zero")]:
            with self.subTest(value=value):
                line = f"  nom_voltage : {value};\n"
                self.rows_fail(rf"test\.lib: nom_voltage {pattern}", [INVERTER_CELL], voltage=line)

    def test_cell_never_closed(self):
        unclosed = INVERTER_CELL.rstrip().removesuffix("}") + "\n"
        self.rows_fail(r"test\.lib: unbalanced braces, 1 more opened than closed", [unclosed])

        cells = [unclosed, cell("cell_buf_1", [600])]
        line = liberty(cells).splitlines().index("  cell (cell_buf_1) {") + 1
        pattern = rf"test\.lib: line {line}: cell cell_buf_1 opens inside another group"
        self.rows_fail(pattern, cells, INVERTER + subckt("cell_buf_1", 4))

    def test_extra_closing_brace(self):
        cells = [INVERTER_CELL, "  }\n", cell("cell_buf_1", [600])]
        pattern = r"test\.lib: line \d+: cell cell_buf_1 opens inside another group"
        self.rows_fail(pattern, cells, INVERTER + subckt("cell_buf_1", 4))

    def test_value_not_a_number(self):
        for value in ["abc", "1.2.3", "nan", ""]:
            with self.subTest(value=value):
                pattern = rf"test\.lib: cell_inv_1: leakage_power value '{value}' is not a number"
                self.rows_fail(pattern, [cell("cell_inv_1", [500, value])])

    def test_no_states(self):
        self.rows_fail(r"test\.lib: cell_inv_1 has no leakage_power with a when", [cell("cell_inv_1", [])])

    def test_no_cells(self):
        self.rows_fail(r"test\.lib: no drive-1 combinational cell", [])

    def test_cell_missing_from_cdl(self):
        cells = [INVERTER_CELL, cell("cell_buf_1", [600])]
        self.rows_fail(r"test\.cdl: no subcircuit cell_buf_1, which test\.lib lists", cells)

    def test_multi_finger_device(self):
        pattern = r"test\.cdl: cell_inv_1 has a device with more than one finger"
        self.rows_fail(pattern, [INVERTER_CELL], subckt("cell_inv_1", 2, fingers=2))

    def test_instance_of_unknown_subcircuit(self):
        cdl = self.write("cell.spice", ".subckt top A Y VDD VSS\nx1 A Y VDD VSS nokit_inv\n.ends\n")
        bodies = idd_bound.cdl_cells(cdl)
        self.assertFails(r"cell\.spice: top: instance x1 of nokit_inv", idd_bound.device_count, cdl, bodies, "top")

    def test_missing_pdk_root(self):
        errors = io.StringIO()
        with mock.patch.dict(os.environ), contextlib.redirect_stderr(errors):
            os.environ.pop("PDK_ROOT", None)
            status = idd_bound.main([])
        print(f"    message: {errors.getvalue().strip()}")
        self.assertEqual(status, 1)
        self.assertEqual(errors.getvalue(), "idd_bound: PDK_ROOT is not set\n")

    def test_empty_pdk_root_exits_non_zero(self):
        environment = dict(os.environ, PDK_ROOT=str(self.path))
        command = [sys.executable, str(SCRIPT)]
        run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)
        print(f"    status {run.returncode}, message: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertIn(str(self.path / "ihp-sg13g2"), run.stderr)
        self.assertNotIn("Traceback", run.stderr)

    def test_margin_not_a_number(self):
        self.assertFails("MARGIN 'x1.5' is not a number", idd_bound.margin_argument, ["x1.5"])
        self.assertFails("MARGIN 0 is not above zero", idd_bound.margin_argument, ["0"])


class Kit(unittest.TestCase):
    def test_bounds_equal_spec_rows(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
            self.fail(f"no kit: $PDK_ROOT/ihp-sg13g2 does not exist (PDK_ROOT is {pdk_root!r})")

        # Run the script on the kit
        run = subprocess.run([sys.executable, str(SCRIPT)], cwd=REPO, capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stderr)
        printed = dict(re.findall(r"^(\w+)_idd_bound_na = ([\d.]+) ", run.stdout, re.M))
        print("    " + "".join(re.findall(r"^bound = .*$", run.stdout, re.M)))

        # Read the spec rows
        with open(REPO / "signoff" / "ocstrip.toml", "rb") as spec:
            rows = {row["name"]: row for row in tomllib.load(spec)["spec"]}
        figures = list(idd_bound.FIGURES.values())
        self.assertEqual(sorted(printed), sorted(figures))
        for figure in figures:
            with self.subTest(figure=figure):
                self.assertIn(f"{figure}_idd_max", rows)
                limit = rows[f"{figure}_idd_max"]["max"]
                # Take the precision from the TOML value, so 20 keeps none and 4.0 keeps one place
                places = 0 if isinstance(limit, int) else len(repr(limit).split(".")[1])
                rounded = Decimal(printed[figure]).quantize(Decimal(1).scaleb(-places), rounding=ROUND_FLOOR)
                print(f"    {figure}: printed {printed[figure]} nA, rounded {rounded}, spec max {limit}")
                self.assertTrue(math.isfinite(limit))
                self.assertEqual(rounded, Decimal(repr(limit)))


if __name__ == "__main__":
    unittest.main(verbosity=2)
