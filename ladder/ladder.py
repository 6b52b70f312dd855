#!/usr/bin/env python3
# Ladder benchmark of ocstrip on sg13g2_stdcell

import argparse
import csv
import hashlib
import io
import json
import os
import re
import shutil
import signal
import statistics
import subprocess
import sys
import tempfile
import threading
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = "build/ladder"
REPORT = "reports/ladder.csv"
SIGNOFF_NAME = "ladder"
SIGNOFF_REPORT = "build/signoff/ladder/report.json"
CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE_WIDTH = 0.48
SOURCES = ("ocstrip", "tech")
REFUSING_STAGES = ("netlist", "fold", "order")
COLUMNS = ["cell", "transistors", "result", "breaks", "plan_breaks", "split_columns", "width_sites", "kit_sites",
           "ratio", "passes", "seconds"]
ORDER_KEYS = ["transistors", "breaks", "split_columns", "width_sites", "routing_passes"]
CHECKS = ("drc", "lvs")

SIGNOFF_TEMPLATE = """\
include = "signoff/ocstrip.limits.toml"
name = "{name}"

# every kit cell that ocstrip drew, written by ladder/ladder.py
[library]
cells = [{cells}]
layout = "{build}/gds/{{cell}}.gds"
schematic = "{build}/netlist/{{cell}}.spice"
lef = ["{build}/lef/{{cell}}.lef"]
"""


class LadderError(Exception):
    def __init__(self, step, message):
        super().__init__(f"{step}: {message}")
        self.step = step


class Subcircuit:
    def __init__(self, name, ports, text, transistors):
        self.name = name
        self.ports = ports
        self.text = text
        self.transistors = transistors


class CellRun:
    def __init__(self, cell, status, stderr, seconds, order=None, build=""):
        self.cell = cell
        self.status = status
        self.stderr = stderr
        self.seconds = seconds
        self.order = order
        self.build = build


def progress(text):
    print(text, flush=True)


# CDL reading

def read_cdl(text):
    if "\x00" in text:
        raise LadderError("cdl", "the file is not text")
    subcircuits = []
    names = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            if current is not None:
                current["lines"].append(raw)
            continue
        if line.startswith("+"):
            if current is None:
                raise LadderError("cdl", f"line {number}: continuation outside a subcircuit")
            current["lines"].append(raw)
            current["logical"][-1] += " " + line[1:]
            continue
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LadderError("cdl", f"line {number}: .SUBCKT inside {current['name']}, which has no .ENDS")
            words = line.split()
            if len(words) < 2:
                raise LadderError("cdl", f"line {number}: .SUBCKT without a name")
            name = words[1]
            if name in names:
                raise LadderError("cdl", f"line {number}: {name} is defined twice, first on line {names[name]}")
            names[name] = number
            current = {"name": name, "line": number, "lines": [raw], "logical": [line]}
        elif keyword == ".ends":
            if current is None:
                raise LadderError("cdl", f"line {number}: .ENDS without .SUBCKT")
            words = line.split()
            if len(words) > 1 and words[1] != current["name"]:
                raise LadderError("cdl", f"line {number}: .ENDS {words[1]} closes {current['name']}")
            current["lines"].append(raw)
            subcircuits.append(finish_subcircuit(current))
            current = None
        elif current is not None:
            current["lines"].append(raw)
            current["logical"].append(line)
        elif not keyword.startswith("."):
            raise LadderError("cdl", f"line {number}: element outside a subcircuit: {line}")
    if current is not None:
        raise LadderError("cdl", f"{current['name']} (line {current['line']}) has no .ENDS")
    if not subcircuits:
        raise LadderError("cdl", "no .SUBCKT found")
    return subcircuits


def finish_subcircuit(current):
    header = current["logical"][0].split()
    ports = []
    for word in header[2:]:
        if "=" in word:
            break
        ports.append(word)

    # Count MOSFET lines, because every stdcell netlist is flat
    transistors = sum(1 for line in current["logical"][1:] if line[:1] in "Mm")
    text = "\n".join(current["lines"]) + "\n"
    return Subcircuit(current["name"], ports, text, transistors)


def netlist_text(subcircuit):
    return f"* {subcircuit.name} from the kit's sg13g2_stdcell.cdl, written by ladder/ladder.py\n" + subcircuit.text


# LEF widths

def read_lef_widths(text, cells, site_width=SITE_WIDTH):
    sizes = {}
    macro = None
    size = None

    # Collect the SIZE of each MACRO up to its END line
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) >= 2:
            macro = words[1]
            size = None
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            match = re.fullmatch(r"SIZE\s+([0-9]*\.?[0-9]+)\s+BY\s+([0-9]*\.?[0-9]+)\s*;", raw.strip())
            if not match:
                raise LadderError("lef", f"{macro}: garbled SIZE on line {number}: {raw.strip()}")
            if size is not None:
                raise LadderError("lef", f"{macro}: second SIZE on line {number}")
            size = float(match.group(1))
        elif words[0] == "END" and len(words) >= 2 and words[1] == macro:
            sizes[macro] = size
            macro = None

    # Convert each width to sites
    widths = {}
    for cell in cells:
        if cell not in sizes:
            raise LadderError("lef", f"{cell}: no MACRO in the kit's LEF")
        if sizes[cell] is None:
            raise LadderError("lef", f"{cell}: MACRO has no SIZE")
        sites = sizes[cell] / site_width
        if sizes[cell] <= 0 or abs(sites - round(sites)) > 1e-6:
            raise LadderError("lef", f"{cell}: width {sizes[cell]} um is not a whole number of {site_width} um sites")
        widths[cell] = round(sites)
    return widths


# ocstrip report and messages

def read_order(text, cell):
    values = {}
    lines = text.splitlines()
    listing = None
    for number, line in enumerate(lines):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "order":
            listing = lines[number + 1:]
            break
        if len(words) >= 2:
            values[words[0]] = words[1]
    if values.get("cell") != cell:
        raise LadderError("report", f"{cell}: .order names cell {values.get('cell')}")
    result = {}
    for key in ORDER_KEYS:
        if key not in values:
            raise LadderError("report", f"{cell}: .order has no {key} line")
        if not re.fullmatch(r"[0-9]+", values[key]):
            raise LadderError("report", f"{cell}: .order has {key} {values[key]}, not a count")
        result[key] = int(values[key])
    if listing is None:
        raise LadderError("report", f"{cell}: .order has no order listing")
    result["plan_breaks"] = plan_breaks(listing, cell)
    return result


def plan_breaks(listing, cell):
    """The plan's break count of an order listing: in each row, neighbouring fingers share a
    diffusion when they are in adjacent columns and their facing terminals are the same net."""
    rows = {"p": [], "n": []}
    columns = 0
    for line in listing:
        if not line.strip():
            continue
        words = line.split()
        # site N gate NET, or site N gates PNET NNET for a split column, then TYPE DEVICE LEFT|RIGHT
        if len(words) >= 4 and words[0] == "site" and words[2] == "gate":
            fingers = words[4:]
        elif len(words) >= 5 and words[0] == "site" and words[2] == "gates":
            fingers = words[5:]
        else:
            raise LadderError("report", f"{cell}: .order line '{line.strip()}' is not a column")
        if not re.fullmatch(r"[0-9]+", words[1]) or not fingers or len(fingers) % 3:
            raise LadderError("report", f"{cell}: .order line '{line.strip()}' is not a column")
        for index in range(0, len(fingers), 3):
            kind, device, nets = fingers[index:index + 3]
            ends = nets.split("|")
            if kind not in rows or len(ends) != 2 or not all(ends):
                raise LadderError("report", f"{cell}: .order line '{line.strip()}' is not a column")
            rows[kind].append((columns, ends[0], ends[1]))
        columns += 1
    if not columns:
        raise LadderError("report", f"{cell}: .order lists no column")
    breaks = 0
    for row in rows.values():
        for (column, _, right), (next_column, left, _) in zip(row, row[1:]):
            if next_column != column + 1 or right != left:
                breaks += 1
    return breaks


def failure(cell, stderr):
    prefix = f"ocstrip: {cell}: "
    # Take the first line of this cell's message, or the first line of a crash
    for line in stderr.splitlines():
        if line.startswith(prefix):
            match = re.fullmatch(r"([a-z]+): (.*)", line[len(prefix):].strip())
            if match:
                return match.group(1), match.group(2)
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    return "", lines[0] if lines else "no message"


def one_line(text):
    return " ".join(text.split())


def classify(run, checks=None):
    if run.status == "drawn":
        if checks is None:
            raise LadderError("signoff", f"{run.cell}: drawn but not judged")
        failed = [name for name in CHECKS if not checks[name][0]]
        return " and ".join(failed) if failed else "clean"
    stage, reason = failure(run.cell, run.stderr)
    if stage in REFUSING_STAGES:
        return "refused: " + one_line(reason)
    if stage == "route":
        return "not routed: " + one_line(reason)
    if stage:
        return f"failed: {stage}: {one_line(reason)}"
    return "failed: " + one_line(reason)


# Signoff report

def read_signoff_report(report, cells):
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise LadderError("signoff", "report has no checks")
    results = {cell: {} for cell in cells}
    for name in CHECKS:
        if not isinstance(checks.get(name), dict) or not isinstance(checks[name].get("items"), list):
            raise LadderError("signoff", f"report has no {name} items")
        items = checks[name]["items"]

        # Judge a cell by its own item and sub-items such as CELL/port_order. A cell that fails
        # drc has only items named CELL/RULE, so a failing sub-item also shows the cell was judged.
        for cell in cells:
            own = [item for item in items if item.get("name") == cell or str(item.get("name", "")).startswith(cell + "/")]
            judged = any(item.get("name") == cell or item.get("status") in ("fail", "error") for item in own)
            if not judged:
                raise LadderError("signoff", f"report has no {name} item for {cell}")
            missed = []
            for item in own:
                status = item.get("status")
                if status not in ("pass", "fail", "error"):
                    raise LadderError("signoff", f"{name} item {item.get('name')} has status {status}")
                if status != "pass":
                    missed.append(f"{item['name']}: {item.get('text', '')}")
            results[cell][name] = (not missed, "; ".join(missed))
    return results


# Figures

def ratio(width_sites, kit_sites):
    return width_sites / kit_sites


def median(values):
    if not values:
        return None
    return statistics.median(values)


def summary(rows, seconds, sources):
    total = len(rows)
    accepted = sum(1 for row in rows if not row["result"].startswith("refused"))
    drawn = [row for row in rows if row["width_sites"] != ""]
    clean = [row for row in rows if row["result"] == "clean"]
    middle = median([ratio(row["width_sites"], row["kit_sites"]) for row in clean])
    middle_text = "none" if middle is None else f"{middle:.2f}"
    differ = [row["cell"] for row in drawn if row["breaks"] != row["plan_breaks"]]
    if differ:
        breaks_text = f"break count differs from the plan's on {len(differ)}: {' '.join(differ)}"
    else:
        breaks_text = f"break count the plan's on all {len(drawn)} drawn"
    return (f"drawn {len(drawn)} of {total} ({len(drawn)} of {accepted} accepted), "
            f"clean {len(clean)} of {total} ({len(clean)} of {accepted} accepted), "
            f"median width ratio {middle_text} over clean cells, {breaks_text}, wall time {seconds:.0f} s, "
            f"ocstrip sources {sources}")


def csv_text(rows, summary_line):
    out = io.StringIO()
    out.write("# Generated by ladder/ladder.py (make ladder); do not edit\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        values = dict(row)
        if values["width_sites"] != "":
            values["ratio"] = f"{ratio(values['width_sites'], values['kit_sites']):.2f}"
        else:
            values["ratio"] = ""
        values["seconds"] = f"{values['seconds']:.1f}"
        writer.writerow([values[name] for name in COLUMNS])
    out.write(f"# {summary_line}\n")
    return out.getvalue()


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".ladder.", dir=folder)
    try:
        # Give the report the usual mode, because mkstemp makes it readable by its owner only
        os.chmod(temporary, 0o644)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# Running ocstrip

class Runner:
    def __init__(self, environment):
        self.environment = environment
        self.lock = threading.Lock()
        self.running = set()
        self.stopping = False

    def draw(self, cell, netlist, build):
        with self.lock:
            if self.stopping:
                return None
            start = time.monotonic()
            process = subprocess.Popen([f"{BUILD}/source/ocstrip/run.sh", cell, netlist, build], cwd=REPO,
                                       env=self.environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            self.running.add(process)
        stdout, stderr = process.communicate()
        seconds = time.monotonic() - start
        with self.lock:
            self.running.discard(process)
        with open(os.path.join(REPO, BUILD, "log", f"{cell}.ocstrip.log"), "w") as log:
            log.write(stdout + stderr)
        if self.stopping:
            return None
        views = [os.path.join(REPO, build, folder, f"{cell}.{extension}")
                 for folder, extension in (("mag", "mag"), ("gds", "gds"), ("lef", "lef"), ("report", "order"))]
        if process.returncode != 0:
            return CellRun(cell, "stopped", stderr, seconds, build=build)
        missing = [view for view in views if not os.path.exists(view)]
        if missing:
            message = f"ocstrip: {cell}: write: exit 0 without {os.path.basename(missing[0])}"
            return CellRun(cell, "stopped", message, seconds, build=build)
        with open(views[3]) as stream:
            order = read_order(stream.read(), cell)
        return CellRun(cell, "drawn", stderr, seconds, order, build)

    def stop(self):
        # Send TERM to each run.sh, which then ends its own Magic
        with self.lock:
            self.stopping = True
            for process in self.running:
                if process.poll() is None:
                    process.terminate()


def draw_all(subcircuits, workers, runner):
    runs = {}
    errors = []
    done = [0]
    lock = threading.Lock()
    total = len(subcircuits)

    def work(index):
        build = f"{BUILD}/worker{index + 1}"
        for subcircuit in subcircuits[index::workers]:
            netlist = f"{BUILD}/netlist/{subcircuit.name}.spice"
            try:
                run = runner.draw(subcircuit.name, netlist, build)
            except Exception as error:
                with lock:
                    errors.append(error)
                runner.stop()
                return
            if run is None:
                return
            with lock:
                runs[subcircuit.name] = run
                done[0] += 1
                if run.status == "drawn":
                    text = f"drawn, {run.order['width_sites']} sites"
                else:
                    text = classify(run)
                progress(f"[{done[0]}/{total}] worker {index + 1}: {subcircuit.name}: {text} ({run.seconds:.1f} s)")

    threads = [threading.Thread(target=work, args=(index,)) for index in range(workers)]
    for thread in threads:
        thread.start()
    try:
        # Join with a period, so that the main thread still takes an interrupt
        for thread in threads:
            while thread.is_alive():
                thread.join(0.5)
    except KeyboardInterrupt:
        runner.stop()
        for thread in threads:
            thread.join()
        raise
    if errors:
        raise errors[0]
    return runs


# Sign-off

def judge(cells, environment):
    text = SIGNOFF_TEMPLATE.format(name=SIGNOFF_NAME, build=BUILD,
                                   cells=", ".join(f'"{cell}"' for cell in cells))
    config = f"{BUILD}/{SIGNOFF_NAME}.toml"
    with open(os.path.join(REPO, config), "w") as stream:
        stream.write(text)

    progress(f"signoff run {config} --only drc,lvs ({len(cells)} cells)")
    start = time.time()
    process = subprocess.Popen(["signoff", "run", config, "--only", "drc,lvs"], cwd=REPO, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    try:
        for line in process.stdout:
            print("  " + line, end="", flush=True)
            lines.append(line.rstrip("\n"))
        process.wait()
    except KeyboardInterrupt:
        process.terminate()
        process.wait()
        raise
    with open(os.path.join(REPO, BUILD, "log", "signoff.log"), "w") as log:
        log.write("\n".join(lines) + "\n")

    # Accept exit 1, which is a FAIL verdict with items to read, but never a crash or an unread configuration
    last = lines[-1] if lines else ""
    if process.returncode not in (0, 1) or not re.match(r"SIGNOFF (PASS|PARTIAL|OPEN|FAIL)\b", last):
        raise LadderError("signoff", f"signoff ended with status {process.returncode}: {last or 'no output'}")
    path = os.path.join(REPO, SIGNOFF_REPORT)
    if not os.path.exists(path) or os.path.getmtime(path) < start - 1:
        raise LadderError("signoff", f"signoff wrote no fresh {SIGNOFF_REPORT}")
    with open(path) as stream:
        try:
            report = json.load(stream)
        except json.JSONDecodeError as error:
            raise LadderError("signoff", f"{SIGNOFF_REPORT} is not JSON: {error}")
    if report.get("name") != SIGNOFF_NAME:
        raise LadderError("signoff", f"{SIGNOFF_REPORT} is for {report.get('name')}, not {SIGNOFF_NAME}")
    return read_signoff_report(report, cells)


# Whole run

def kit_file(relative, step):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LadderError(step, "PDK_ROOT is not set")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise LadderError(step, f"cannot read $PDK_ROOT/{relative}")
    with open(path, errors="replace") as stream:
        return stream.read()


def copy_sources():
    target = os.path.join(REPO, BUILD, "source")
    digest = hashlib.sha256()
    for folder in SOURCES:
        shutil.copytree(os.path.join(REPO, folder), os.path.join(target, folder),
                        ignore=shutil.ignore_patterns("__pycache__"))
        for parent, folders, files in sorted(os.walk(os.path.join(target, folder))):
            for name in sorted(files):
                path = os.path.join(parent, name)
                digest.update(os.path.relpath(path, target).encode() + b"\0")
                with open(path, "rb") as stream:
                    digest.update(stream.read() + b"\0")
    return digest.hexdigest()[:12]


def collect_views(runs):
    for run in runs.values():
        if run.status != "drawn":
            continue
        for folder in ("gds", "lef"):
            source = os.path.join(REPO, run.build, folder, f"{run.cell}.{folder}")
            shutil.copyfile(source, os.path.join(REPO, BUILD, folder, f"{run.cell}.{folder}"))


def ladder(workers):
    start = time.monotonic()

    # Check the tools before any long step
    for tool in ("signoff", "magic"):
        if not shutil.which(tool):
            raise LadderError("start", f"{tool} is not on PATH")

    progress("read the kit's CDL")
    subcircuits = read_cdl(kit_file(CDL, "cdl"))
    cells = [subcircuit.name for subcircuit in subcircuits]
    progress(f"  {len(cells)} subcircuits")
    progress("read the kit's LEF widths")
    kit_sites = read_lef_widths(kit_file(LEF, "lef"), cells)

    # Start from an empty build folder, so that no view of an earlier run is judged
    build = os.path.join(REPO, BUILD)
    shutil.rmtree(build, ignore_errors=True)
    for folder in ("netlist", "log", "gds", "lef"):
        os.makedirs(os.path.join(build, folder))
    for subcircuit in subcircuits:
        with open(os.path.join(build, "netlist", f"{subcircuit.name}.spice"), "w") as stream:
            stream.write(netlist_text(subcircuit))

    # Draw every cell from one copy of ocstrip, because its sources may change while the ladder runs
    sources = copy_sources()
    progress(f"copied ocstrip and tech to {BUILD}/source (sources {sources})")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    progress(f"draw {len(cells)} cells with ocstrip on {workers} workers")
    runner = Runner(environment)
    runs = draw_all(subcircuits, workers, runner)

    # Check the transistor count of each drawn cell against the CDL
    drawn = [cell for cell in cells if runs[cell].status == "drawn"]
    for cell in drawn:
        if runs[cell].order["transistors"] != subcircuits[cells.index(cell)].transistors:
            raise LadderError("report", f"{cell}: ocstrip reports {runs[cell].order['transistors']} transistors, "
                                        f"the CDL has {subcircuits[cells.index(cell)].transistors}")
    collect_views(runs)

    checks = {}
    if drawn:
        checks = judge(drawn, environment)
    else:
        progress("no cell was drawn, so signoff has nothing to judge")

    # Write the report only once every cell is classified
    rows = []
    for subcircuit in subcircuits:
        run = runs[subcircuit.name]
        order = run.order or {}
        rows.append({
            "cell": subcircuit.name,
            "transistors": subcircuit.transistors,
            "result": classify(run, checks.get(subcircuit.name)),
            "breaks": order.get("breaks", ""),
            "plan_breaks": order.get("plan_breaks", ""),
            "split_columns": order.get("split_columns", ""),
            "width_sites": order.get("width_sites", ""),
            "kit_sites": kit_sites[subcircuit.name],
            "passes": order.get("routing_passes", ""),
            "seconds": run.seconds,
        })
    summary_line = summary(rows, time.monotonic() - start, sources)
    write_atomic(os.path.join(REPO, REPORT), csv_text(rows, summary_line))
    progress(f"wrote {REPORT}")
    progress(summary_line)

    failed = [row["cell"] for row in rows if row["result"].startswith("failed")]
    if failed:
        raise LadderError("draw", f"ocstrip failed without a refusal on {len(failed)} cells: {' '.join(failed)}")


def interrupt(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every cell of the kit's sg13g2_stdcell CDL with ocstrip, "
                                                 "judge them with signoff and write " + REPORT)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                        help="number of ocstrip runs at a time (default: the number of cores)")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    # Treat TERM and HUP as an interrupt, so that every ocstrip run is ended with the ladder
    signal.signal(signal.SIGTERM, interrupt)
    signal.signal(signal.SIGHUP, interrupt)
    try:
        ladder(options.workers)
    except LadderError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("ladder: stopped; every ocstrip run was ended and no report was written", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
