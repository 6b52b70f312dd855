#!/usr/bin/env python3
# Rule table tests

import difflib
import importlib.util
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = os.path.join(REPO, "tech", "rules.py")
COMMITTED = os.path.join(REPO, "tech", "rules.tcl")
SET_LINE = re.compile(r"^set rules::value\((\w+)\) (\S+)$")

spec = importlib.util.spec_from_file_location("rules", GENERATOR)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def kit_json():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT is not set, so the kit's rule file cannot be found")
    path = os.path.join(root, rules.KIT_JSON)
    if not os.path.isfile(path):
        raise AssertionError(f"kit rule file missing: {path}")
    return path


def run_generator(*args):
    return subprocess.run([sys.executable, GENERATOR, *args],
                          capture_output=True, text=True, timeout=60)


def read_tcl(path):
    values = {}
    with open(path, encoding="utf-8") as stream:
        for line in stream.read().splitlines()[2:]:
            match = SET_LINE.match(line)
            if not match:
                raise AssertionError(f"{path}: unexpected line: {line!r}")
            values[match.group(1)] = match.group(2)
    return values


class CommittedTable(unittest.TestCase):

    def test_committed_file_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            fresh = os.path.join(folder, "rules.tcl")
            result = run_generator("--json", kit_json(), "--out", fresh)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(fresh, encoding="utf-8") as stream:
                expected = stream.read()
        with open(COMMITTED, encoding="utf-8") as stream:
            committed = stream.read()
        same = committed == expected
        print(f"rules: tech/rules.tcl against a fresh run of rules.py: {'same' if same else 'DIFFERENT'}")
        if not same:
            changed = difflib.unified_diff(committed.splitlines(), expected.splitlines(),
                                           "tech/rules.tcl", "rules.py now", lineterm="")
            self.fail("tech/rules.tcl is stale; rerun python3 tech/rules.py\n" + "\n".join(changed))

    def test_values_match_kit(self):
        with open(kit_json(), encoding="utf-8") as stream:
            kit = json.load(stream)["drc_rules"]
        with open(COMMITTED, encoding="utf-8") as stream:
            head = stream.read().splitlines()[:2]
        self.assertEqual(head, [rules.HEADER, "namespace eval rules {}"])

        table = read_tcl(COMMITTED)
        self.assertEqual(list(table), rules.RULES, "entries or their order differ from RULES")
        for name in rules.RULES:
            with self.subTest(rule=name):
                self.assertIn(name, kit, f"kit has no entry {name}")
                same = float(table[name]) == float(kit[name])
                print(f"rules: {name:6} tcl {table[name]:6} kit {kit[name]!s:6} {'ok' if same else 'DIFFERENT'}")
                self.assertTrue(same, f"{name}: rules.tcl has {table[name]}, kit has {kit[name]}")


class BrokenInput(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        self.out = os.path.join(self.folder, "out", "rules.tcl")
        os.mkdir(os.path.dirname(self.out))
        with open(kit_json(), encoding="utf-8") as stream:
            self.kit_text = stream.read()

    def tearDown(self):
        self.scratch.cleanup()

    def write_input(self, text):
        path = os.path.join(self.folder, "rules.json")
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(text)
        return path

    def edited_kit(self, edit):
        deck = json.loads(self.kit_text)
        edit(deck["drc_rules"])
        return self.write_input(json.dumps(deck, indent=4))

    def expect_failure(self, case, path, *words):
        result = run_generator("--json", path, "--out", self.out)
        message = result.stderr.strip()
        print(f"rules: {case}: exit {result.returncode}: {message}")
        self.assertNotEqual(result.returncode, 0, f"{case}: rules.py succeeded")
        self.assertIn(path, message, f"{case}: message does not name the file")
        for word in words:
            self.assertIn(word, message, f"{case}: message does not name {word}")
        self.assertEqual(os.listdir(os.path.dirname(self.out)), [], f"{case}: output left behind")

    def test_missing_json(self):
        self.expect_failure("missing file", os.path.join(self.folder, "absent.json"))

    def test_truncated_json(self):
        path = self.write_input(self.kit_text[:len(self.kit_text) // 2])
        self.expect_failure("truncated file", path)

    def test_missing_table(self):
        path = self.write_input(json.dumps({"rules": {"grid": 0.005}}))
        self.expect_failure("no drc_rules", path, "drc_rules")

    def test_missing_entry(self):
        path = self.edited_kit(lambda table: table.pop("Cnt_f"))
        self.expect_failure("entry removed", path, "Cnt_f")

    def test_string_value(self):
        path = self.edited_kit(lambda table: table.update(M1_b="0.18"))
        self.expect_failure("string value", path, "M1_b")

    def test_existing_output_kept(self):
        with open(self.out, "w", encoding="utf-8") as stream:
            stream.write("previous\n")
        path = self.edited_kit(lambda table: table.pop("grid"))
        result = run_generator("--json", path, "--out", self.out)
        with open(self.out, encoding="utf-8") as stream:
            kept = stream.read() == "previous\n"
        print(f"rules: failed run over an existing output: exit {result.returncode}, "
              f"output {'kept' if kept else 'CHANGED'}")
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(kept, "a failed run changed the existing output")
        self.assertEqual(os.listdir(os.path.dirname(self.out)), ["rules.tcl"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
