#!/usr/bin/env python3
# =============================================================================
# datasheet.py  the datasheet, from the last sign-off run
# =============================================================================
"""doc/datasheet.md from a sign-off build folder (default build/signoff) and the sources of the
project that holds it, at its commit. A configuration's run may come from another project at the
same commit (--run NAME=FOLDER), where the build stopped before it.

Nothing is filled in: a missing file, section or line, a line that can't be parsed, or two inputs
that disagree stop it with a message and exit status 1.

    margin = min(value - min, max - value) over the row's limits; the worst is the least margin
    commit = HEAD of the project that holds the run, every input of the run equal to it
    date   = the modification time of report.json, UTC

A run is named by its configuration, commit and date, never by its folder. A line of the text that
holds an absolute path stops it as well.
"""
from __future__ import annotations

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- sources inside a project ---------------------------------------------------------------
RTL        = "rtl/ametap_ctrl.sv"
TOP        = "blocks/ametap_analog.sp"
BLOCKS     = "blocks"
INTERFACES = "doc/interfaces.md"
LOOPBENCH  = "ametap/loopbench.py"
UNITBENCH  = "ametap/unitbench.py"
PENDING    = "signoff/pending"
STEP_RECORDS = "doc/records"
RIPPLE_RECORD = "ripple_crossings.json"
RIPPLE_ROW = "supply_ripple"
DUTY_ROW   = "duty_corners"
PLOTS      = "doc/plots"
GDS        = "build/gds/ametap_fine.gds"
DRAWN      = "ametap_fine"

NETLISTS = {"schematic", "layout", "configured"}
SOURCES  = {"model": "model", "logic": "RTL", "flow": "routed logic"}    # figures not of a netlist

# ---- figures that no row reads: the bench that prints each, and its name
FLOW        = "flow"                                   # routes the logic, prints its figures
FLOW_AREAS  = (("die_area_um2", "die"), ("cell_area_um2", "standard cells"))
FILTER      = "ametap_filt"                            # the supply filter's cell
FILTER_AREA = ("model", "filter_area_mm2")             # its decoupling bank's gate area
FILTER_MIM  = ("model", "filter_mim_mm2")              # its cap_cmim

# One sentence for each plot; a plot in doc/plots/ with no sentence here stops the generator.
PLOT_SENTENCES = {
    "tuning.png":      "The delay unit's rising delay at every measured code and corner, with the "
                       "limits of delay_min_ss and delay_max_ff; its title names the bench, the "
                       "view and the date of its runs.",
    "lock_tt.png":     "The lock transient of the whole loop on transistors at tt and 500 MHz: the "
                       "master code against the model's from the same start, and the master phase "
                       "at every reference edge; its title names the run, its commit and the view.",
    "phase_noise.png": "The phase noise of clk90 by source.",
    "layout_fine.png": "The drawn fine interpolator, from the shapes of the GDS whose area section 7 "
                       "gives.",
    "ripple_sweep.png": "The slave path's movement for 20 mV pk-pk of ripple on the pin against the "
                        "ripple's frequency at ss (make ripple-sweep): below the supply filter's "
                        "corner the path sees the ripple whole; its title names the corner and the "
                        "view.",
}

# The analog top's pins by group: direction and meaning. Every port of the .subckt must fall in
# exactly one group.
TOP_PINS = [
    ("vdd",          r"vdd",           "supply", "supply; every analog block sits on vdda behind the on-chip filter"),
    ("vss",          r"vss",           "ground", "analog ground"),
    ("clk_in",       r"clk_in",        "in",     "forwarded clock from the pad"),
    ("clk90",        r"clk90",         "out",    "sampling clock, a quarter period behind clk0"),
    ("clk0",         r"clk0",          "out",    "reference edge: clk_in through a buffer like clk90's"),
    ("clk_div",      r"clk_div",       "out",    "clk_in divided by 8, the logic's clock"),
    ("up",           r"up",            "out",    "detector: 1 when the master line's edge comes first"),
    ("c_mK_0..15",   r"c_m[1-4]_\d+",  "in",     "coarse word of master unit K (K = 1..4), thermometer"),
    ("t_mK_0..15",   r"t_m[1-4]_\d+",  "in",     "fine word of master unit K, thermometer"),
    ("c_s0..15",     r"c_s\d+",        "in",     "slave coarse word, into the retimer"),
    ("t_s0..15",     r"t_s\d+",        "in",     "slave fine word, into the retimer"),
    ("ld",           r"ld",            "in",     "each change loads the slave word, synchronised on the slave's edges"),
    ("rst_n",        r"rst_n",         "in",     "0 clears the retimer and pulls the slave's code pins low"),
]

# Fragments of the RTL that section 5 describes; if one is gone the text may be stale.
FLAG_LINES = {
    "lock":     ["turns >= LOCK_REV", "if (lock || slave_near) lock_nx = 1'b1",
                 "if (st_nx == S_SEARCH || st_nx == S_CHECK) lock_nx = 1'b0"],
    "lol":      ["lock && same_run_nx == 4'(LOL_RUN)", "lol_nx = lol & ~run_fall"],
    "cal_fail": ["end_pushes == 2'(END_PUSH - 1)", "st_nx = S_FAIL", "S_FAIL: ;"],
    "trim_sat": ["trim_sat <= slave_nx[10]", "for (int i = 0; i < 4; i++)",
                 "if (kv && x > $signed(8'(NF)) && cx < $signed(7'(NC - 1)))"],
}


# a slash opening a word, two parts or more
ABSOLUTE_PATH = re.compile(r"(?<![\w.~:/-])/(?:[\w.~-]+/)+[\w.~-]*")


class DatasheetError(Exception):
    """An input is missing, can't be parsed, or disagrees with another."""


# ---- numbers ----------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE value with its scale suffix: 4u, 0.13u, 50f."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not m:
        raise DatasheetError(f"'{text}' is not a SPICE number")
    return float(m[1]) * SUFFIX.get(m[2] or "", 1.0)


def finite(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def show(value: float) -> str:
    return f"{value:.5g}"


# ---- rows and margins -------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"
    at: dict = field(default_factory=dict)

    @property
    def bench(self) -> str:
        return self.figure.rpartition(".")[0]

    @property
    def bound(self) -> bool:
        return self.min is not None or self.max is not None

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}{unit}"
        elif self.min is not None:
            text = f">= {self.min:g}{unit}"
        elif self.max is not None:
            text = f"<= {self.max:g}{unit}"
        else:
            return "none"
        return text + (f", {self.statistic} of {self.samples} samples" if self.statistic != "worst" else "")


def margin(row: Row, value: float) -> float:
    """Distance inside the nearer limit: positive within, negative outside."""
    if not row.bound:
        raise DatasheetError(f"row {row.name} has no limit, so no margin")
    return min(sign * (value - bar) for sign, bar in ((1, row.min), (-1, row.max)) if bar is not None)


def worst(row: Row, values: list) -> tuple:
    """The (value, where, ...) of least margin; a row with no limit gives its first value."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    if not row.bound:
        return values[0]
    return min(values, key=lambda v: margin(row, v[0]))


def read_rows(path: Path) -> tuple[list[Row], list[dict], str]:
    """The [[spec]] rows, [[corner]] entries and kind of a configuration and its includes."""
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    parts = [config]
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included = path.parent.parent / name
        if not included.is_file():
            raise DatasheetError(f"{path} includes {name}, which is missing")
        parts.append(tomllib.loads(included.read_text()))
    rows, corners, kind = [], [], None
    for part in parts:
        kind = part.get("kind", kind)
        corners += part.get("corner", [])
        for entry in part.get("spec", []):
            keys = {k: entry[k] for k in ("name", "figure", "unit", "about", "min", "max", "stretch",
                                          "corners", "samples", "statistic", "at") if k in entry}
            if "name" not in keys or "figure" not in keys:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            rows.append(Row(**keys))
    if not rows or not corners or kind is None:
        raise DatasheetError(f"{path}: no [[spec]] row, [[corner]] or kind in it and its includes")
    return rows, corners, kind


def extracted_cells(path: Path) -> list[tuple[str, str]]:
    """(cell, parasitics) of every [[cell]] of a configuration with a layout."""
    config = tomllib.loads(path.read_text())
    return [(c["name"], c.get("parasitics", "")) for c in config.get("cell", []) if c.get("layout")]


# ---- run inputs -------------------------------------------------------------------------------
def read_report(path: Path) -> dict:
    """report.json with the sections the datasheet reads."""
    if not path.is_file():
        raise DatasheetError(f"no report {path}: the run did not reach this configuration")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    for key in ("version", "name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no section '{key}'")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path} has no section 'checks.spec'")
    for key in ("status", "items", "notes"):
        if key not in spec:
            raise DatasheetError(f"{path} has no section 'checks.spec.{key}'")
    for item in spec["items"]:
        if not all(k in item for k in ("name", "status", "text")):
            raise DatasheetError(f"{path}: a checks.spec item lacks name, status or text: {item}")
    if report["verdict"] not in ("PASS", "OPEN", "PARTIAL", "FAIL"):
        raise DatasheetError(f"{path}: verdict '{report['verdict']}' is none of signoff's")
    return report


def read_values(path: Path, rows: dict[str, Row]) -> dict[str, list[tuple]]:
    """values.csv: {row: [(value, where, netlist)]}; every line whole and of a known row."""
    if not path.is_file():
        raise DatasheetError(f"no values {path}")
    found: dict[str, list[tuple]] = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: the header is not row,where,value,unit,netlist")
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != 5:
            raise DatasheetError(f"{where}: {len(fields)} fields, not 5")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{where}: no row '{name}' in the limits")
        if not place:
            raise DatasheetError(f"{where}: no corner")
        if unit != rows[name].unit:
            raise DatasheetError(f"{where}: unit '{unit}', the row's is '{rows[name].unit}'")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist '{netlist}' is none of {sorted(NETLISTS)}")
        found.setdefault(name, []).append((finite(text, where), place, netlist))
    return found


def read_table(path: Path, rows: list[Row]) -> dict[str, dict]:
    """table.md: {row: {worst, status}}, one line for every row."""
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = path.read_text().splitlines()
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 2 or lines[0] != header:
        raise DatasheetError(f"{path}:1: the header is not signoff's")
    by_about = {(row.about or row.name): row.name for row in rows}
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [c.strip().replace(r"\|", "|") for c in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}:{number}: not a line of 8 cells")
        about, _, worst_text, _, where, _, _, status = cells[1:-1]
        if about not in by_about:
            raise DatasheetError(f"{path}:{number}: no row is about '{about}'")
        found[by_about[about]] = {"worst": worst_text, "where": where, "status": status}
    if missing := [row.name for row in rows if row.name not in found]:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_pending(path: Path) -> list[tuple[str, str]]:
    """(key, reason) of every row of signoff/pending."""
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"(\S+)\s+(\S.*)", line)
        if not m:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        found.append((m[1], m[2].strip()))
    return found


def pending_of(pending: list[tuple[str, str]], config: str, row: str) -> str:
    """The reason that covers a row (NAME:spec:ROW, or the row's own name), or ""."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatch(config, parts[0]) and parts[1] == "spec" \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
        if key == row:
            return reason
    return ""


def bench_log(folder: Path, bench: str, point: str) -> str:
    path = folder / "spec" / bench / point / "command.log"
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    return path.read_text()


def printed(text: str, name: str, where: str) -> float | None:
    """The value printed as 'name = number', None if the bench printed none."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(found) > 1:
        raise DatasheetError(f"{where}: {name} printed {len(found)} times")
    return finite(found[0].strip(), where) if found else None


# ---- run identity -----------------------------------------------------------------------------
def git(root: Path, *args: str) -> bytes:
    done = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)} in {root}: {done.stderr.decode().strip()}")
    return done.stdout


def commit_of(root: Path, inputs: dict[str, str], name: str) -> str:
    """HEAD of the project, once every input the run read is that commit's (or, if untracked,
    the file now in the project)."""
    commit = git(root, "rev-parse", "--short=7", "HEAD").decode().strip()
    tracked = set(git(root, "ls-tree", "-r", "--name-only", "HEAD").decode().splitlines())
    for path, digest in sorted(inputs.items()):
        if path in tracked:
            data = git(root, "show", f"HEAD:{path}")
        elif (root / path).is_file():
            data = (root / path).read_bytes()
        else:
            raise DatasheetError(f"the run of {name} read {path}, which is neither at {commit} nor in {root}")
        if hashlib.sha256(data).hexdigest() != digest:
            raise DatasheetError(f"the run of {name} read {path} unlike commit {commit}: "
                                 "it was not run on this commit, or on uncommitted changes")
    return commit


# ---- one configuration's run -----------------------------------------------------------------
@dataclass
class Result:
    row: Row
    values: list
    worst: tuple | None
    status: str
    source: str
    reason: str = ""
    pending: str = ""
    text: str = ""


@dataclass
class Run:
    name: str
    folder: Path
    root: Path
    kind: str
    commit: str
    date: str
    verdict: str
    version: str
    report: dict
    rows: list[Row]
    corners: list[dict]
    results: list[Result]


def source_of(row: Row, netlists: set[str], extracted: list[tuple[str, str]], kind: str) -> str:
    """Model, RTL, schematic (with the cells extracted) or extracted layout."""
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if not netlists:
        return "none"
    if len(netlists) > 1:
        raise DatasheetError(f"row {row.name} mixes netlists {sorted(netlists)}")
    netlist = netlists.pop()
    if netlist == "layout":
        return "extracted layout"
    if netlist == "schematic" and extracted and kind == "models":
        return "schematic, " + ", ".join(f"{cell} extracted" for cell, _ in extracted)
    return {"schematic": "schematic", "configured": "configured netlist"}[netlist]


def results_of(name: str, kind: str, rows: list[Row], report: dict, values: dict, printed_table: dict,
               pending: list[tuple[str, str]], extracted: list[tuple[str, str]]) -> list[Result]:
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    stretch_notes = {}
    for note in spec["notes"]:
        m = re.fullmatch(r"stretch row ([\w.+-]+), ([^:]+): (.*)", note, re.S)
        if m:
            stretch_notes[m[1]] = (m[2], m[3])
    results = []
    for row in rows:
        found = values.get(row.name, [])
        top = worst(row, found) if found else None
        # an analog row with no layout yet is judged on its schematic by the item ROW/schematic
        item = items.get(f"{row.name}/schematic") or items.get(row.name)
        reason = ""
        if top is not None:
            figure = report["figures"].get(f"spec.{row.name}", report["figures"].get(f"spec.{row.name}.schematic"))
            if figure is None or not math.isclose(figure, top[0], rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"{name}: the worst of {row.name} in values.csv is {top[0]!r}, "
                                     f"report.json's figure {figure!r}")
            if printed_table[row.name]["worst"] != f"{top[0]:.5g}":
                raise DatasheetError(f"{name}: the worst of {row.name} is {top[0]:.5g} in values.csv "
                                     f"and {printed_table[row.name]['worst']} in table.md")
        if row.stretch:
            if row.name not in stretch_notes:
                raise DatasheetError(f"{name}: report.json has no note of the stretch row {row.name}")
            if top is None:
                reason = stretch_notes[row.name][1]
            status = "measured" if top is not None and not row.bound else \
                     "met" if top is not None and margin(row, top[0]) >= 0 else \
                     "missed" if top is not None else "no figure"
        else:
            if item is None:
                run_item = items.get("run")
                if run_item is None:
                    raise DatasheetError(f"{name}: report.json has no item for row {row.name}")
                item = run_item
            if top is None:
                reason = item["text"]
                status = "no figure"
            else:
                status = "met" if item["status"] == "pass" else "missed"
                if (margin(row, top[0]) >= 0) != (item["status"] == "pass") and row.bound:
                    raise DatasheetError(f"{name}: row {row.name} is {item['status']} in report.json "
                                         f"with a worst of {top[0]:g} against {row.limit}")
        why = pending_of(pending, name, row.name)
        if why and top is not None and "not built" in why:
            raise DatasheetError(f"{name}: signoff/pending says of row {row.name} that it is not built, "
                                 f"and the run holds its figure {top[0]:g}")
        if item is not None and "pending" in item and item["pending"] != why:
            raise DatasheetError(f"{name}: row {row.name} is pending in report.json for another "
                                 "reason than signoff/pending's")
        source = source_of(row, {v[2] for v in found}, extracted, kind)
        text = item["text"] if item is not None else stretch_notes[row.name][1]
        results.append(Result(row, found, top, status, source, reason, why, text))
    return results


def load_run(name: str, folder: Path, root: Path) -> Run:
    config = root / "signoff" / f"{name}.toml"
    rows, corners, kind = read_rows(config)
    report_path = folder / "report.json"
    report = read_report(report_path)
    if report["name"] != name:
        raise DatasheetError(f"{report_path} is of {report['name']}, not {name}")
    by_name = {row.name: row for row in rows}
    values = read_values(folder / "spec" / "values.csv", by_name)
    printed_table = read_table(folder / "spec" / "table.md", rows)
    pending = read_pending(root / PENDING)
    results = results_of(name, kind, rows, report, values, printed_table, pending, extracted_cells(config))
    commit = commit_of(root, report["inputs"], name)
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    return Run(name, folder, root, kind, commit, stamp.strftime("%Y-%m-%d %H:%M UTC"),
               report["verdict"], report["version"], report, rows, corners, results)


def configurations(root: Path) -> list[str]:
    names = sorted(p.stem for p in (root / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if not names:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    return names


# ---- figures of the run that no row reads ----------------------------------------------------
@dataclass
class Logic:
    """The routed logic in a run: the flow bench's rows, where it ran, its printed areas."""
    run: Run
    rows: list[Result]
    point: str | None                     # None when no flow row has a figure
    areas: dict[str, float | None]

    @property
    def routed(self) -> bool:
        return self.point is not None

    def row(self, figure: str) -> Result:
        found = [r for r in self.rows if r.row.figure == f"{FLOW}.{figure}"]
        if len(found) != 1:
            raise DatasheetError(f"{len(found)} rows of {self.run.name} read {FLOW}.{figure}, not 1")
        return found[0]


def logic_of(runs: dict[str, Run]) -> Logic:
    """The flow bench's rows and, where one has a figure, its log's areas; every row's figure
    must be what the log printed."""
    found = [(run, r) for run in runs.values() for r in run.results if r.row.bench == FLOW]
    if not found:
        raise DatasheetError(f"no configuration has a row of the {FLOW} bench, which routes the logic")
    if len({run.name for run, _ in found}) > 1:
        raise DatasheetError(f"the rows of the {FLOW} bench are in more than one configuration")
    run, rows = found[0][0], [r for _, r in found]
    points = {v[1] for r in rows for v in r.values}
    if not points:
        return Logic(run, rows, None, {name: None for name, _ in FLOW_AREAS})
    if len(points) > 1:
        raise DatasheetError(f"the {FLOW} bench's rows have figures at {sorted(points)}, not one point")
    point = points.pop()
    where = f"{FLOW} {point}"
    text = bench_log(run.folder, FLOW, point)
    for r in rows:
        name = r.row.figure.rpartition(".")[2]
        for value, _, _ in r.values:
            said = printed(text, name, where)
            if said is None or not math.isclose(said, value, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"{where}: the log prints {name} = {said}, the row {r.row.name} "
                                     f"holds {value:g}")
    areas = {name: printed(text, name, where) for name, _ in FLOW_AREAS}
    for name, value in areas.items():
        if value is not None and value <= 0:
            raise DatasheetError(f"{where}: {name} = {value:g} is no area")
    return Logic(run, rows, point, areas)


def filter_area(runs: dict[str, Run], figure: tuple[str, str] = FILTER_AREA) -> tuple[Run, float | None, list[str]]:
    """An area of the filter as its bench printed it at each corner (one value), and those corners:
    the bank's gate area, or with FILTER_MIM its cap_cmim."""
    bench, name = figure
    run = next((r for r in runs.values() if any(x.row.bench == bench for x in r.results)), None)
    if run is None:
        raise DatasheetError(f"no configuration has the {bench} bench, which prints {name}")
    found = {}
    for c in run.corners:
        value = printed(bench_log(run.folder, bench, c["name"]), name, f"{bench} {c['name']}")
        if value is not None:
            found[c["name"]] = value
    if len(set(found.values())) > 1:
        raise DatasheetError(f"the {bench} bench printed {name} unlike at each corner: {found}")
    value = next(iter(found.values()), None)
    if value is not None and value <= 0:
        raise DatasheetError(f"{bench}: {name} = {value:g} is no area")
    return run, value, list(found)


def drawn_cells(root: Path, run: Run) -> tuple[list[str], list[str]]:
    """(drawn, not drawn) leaf blocks of a configuration: a [[cell]] with a layout is drawn."""
    config = root / "signoff" / f"{run.name}.toml"
    cells = tomllib.loads(config.read_text()).get("library", {}).get("cells", [])
    if not cells:
        raise DatasheetError(f"{config}: no [library] cells")
    drawn = [name for name, _ in extracted_cells(config)]
    if stray := sorted(set(drawn) - set(cells)):
        raise DatasheetError(f"{config}: drawn cells {', '.join(stray)} are not in [library] cells")
    return drawn, [c for c in cells if c not in drawn]


def logic_section(runs: dict[str, Run]) -> str:
    return f"4.{len(runs) + 2}"


def flow_reasons(logic: Logic) -> str:
    """Why the run holds no figure of the flow, in signoff's words."""
    return "; ".join(f"{r.row.name}: {r.reason or r.text}" for r in logic.rows)


# ---- netlists: the analog top's pins ---------------------------------------------------------
def read_subckts(files: list[Path]) -> dict[str, dict]:
    """{name: {ports, elements}} of every .subckt in these netlists."""
    found = {}
    if not files:
        raise DatasheetError("no netlist to read")
    for path in files:
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise DatasheetError(f"{path}: a continuation with no line before it")
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = found[words[1]] = {"ports": words[2:], "elements": [], "file": path.name}
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["elements"].append(words)
    return found


def pin_loads(subckts: dict, top: str) -> dict[str, dict]:
    """For every port of top: gate width on it (n, p, um), drain width (n, p, um), wire fF."""
    if top not in subckts:
        raise DatasheetError(f"no .subckt {top}")
    load = {p: {"gate_n": 0.0, "gate_p": 0.0, "drain_n": 0.0, "drain_p": 0.0, "wire_ff": 0.0}
            for p in subckts[top]["ports"]}

    def walk(name: str, nets: dict[str, str], path: str, depth: int) -> None:
        if depth > 8:
            raise DatasheetError(f"{name}: the hierarchy is deeper than 8")
        for words in subckts[name]["elements"]:
            kind = words[0][0]
            net = lambda n: nets.get(n, f"{path}/{n}")           # noqa: E731
            if kind == "c":
                for n in words[1:3]:
                    if net(n) in load:
                        load[net(n)]["wire_ff"] += spice_number(words[3]) * 1e15
            elif kind == "x":
                plain = [w for w in words[1:] if "=" not in w]
                model, nodes = plain[-1], plain[:-1]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    if len(nodes) != 4 or "w" not in params:
                        raise DatasheetError(f"{name}: {words[0]} is not 'd g s b model w=...'")
                    side = model[-4]                              # n or p
                    width = spice_number(params["w"]) * 1e6
                    d, g, s, _ = (net(n) for n in nodes)
                    if g in load:
                        load[g][f"gate_{side}"] += width
                    for n in {d, s} & set(load):
                        if n not in ("vdd", "vss"):
                            load[n][f"drain_{side}"] += width
                elif model in subckts:
                    ports = subckts[model]["ports"]
                    if len(ports) != len(nodes):
                        raise DatasheetError(f"{name}: {words[0]} has {len(nodes)} nodes for {model}'s {len(ports)}")
                    walk(model, {p: net(n) for p, n in zip(ports, nodes)}, f"{path}/{words[0]}", depth + 1)
                elif model not in ("rppd", "cap_cmim"):
                    raise DatasheetError(f"{name}: {words[0]} is of {model}, no block or device known here")
            elif kind not in ("r", "v", "."):
                raise DatasheetError(f"{name}: element {words[0]} not read")

    walk(top, {p: p for p in subckts[top]["ports"]}, top, 0)
    return load


def copies(subckts: dict, top: str, cell: str) -> int:
    """How many instances of cell the hierarchy under top holds."""
    def count(name: str) -> int:
        total = 0
        for words in subckts[name]["elements"]:
            if words[0][0] == "x":
                model = [w for w in words[1:] if "=" not in w][-1]
                total += 1 if model == cell else count(model) if model in subckts else 0
        return total
    return count(top)


def pin_groups(ports: list[str]) -> list[tuple[tuple, list[str]]]:
    """TOP_PINS with the ports each takes; every port in exactly one group."""
    taken, groups = {}, []
    for group in TOP_PINS:
        members = [p for p in ports if re.fullmatch(group[1], p)]
        if not members:
            raise DatasheetError(f"{TOP}: no port is {group[0]}")
        for p in members:
            if p in taken:
                raise DatasheetError(f"{TOP}: port {p} is in {taken[p]} and {group[0]}")
            taken[p] = group[0]
        groups.append((group, members))
    if stray := [p for p in ports if p not in taken]:
        raise DatasheetError(f"{TOP}: ports {', '.join(stray[:6])} have no description here")
    return groups


def span(values: list[float], digits: int = 2) -> str:
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if math.isclose(low, high, abs_tol=10 ** -digits / 2) \
        else f"{low:.{digits}f} to {high:.{digits}f}"


def bench_loads(root: Path) -> dict[str, str]:
    """The loads the loop bench puts on the top's outputs."""
    path = root / LOOPBENCH
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    text = path.read_text()
    pins = re.search(r"(?m)^OBUF_LOAD_FF\s*=\s*(\d+)\s*\*\s*([\d.]+)", text)
    up = re.search(r'"Cl_up up 0 ([\d.]+f)', text)
    div = re.search(r'"Cl_div clk_div 0 ([\d.]+f)', text)
    if not (pins and up and div):
        raise DatasheetError(f"{path}: the loads of clk90, clk0, up or clk_div are not where they were")
    clock = f"{pins[1]} clock pins of {pins[2]} fF ({int(pins[1]) * float(pins[2]):.2f} fF)"
    return {"clk90": clock, "clk0": clock, "up": f"{spice_number(up[1]) * 1e15:g} fF",
            "clk_div": f"{spice_number(div[1]) * 1e15:g} fF"}


# ---- RTL: ports, constants, reset values ------------------------------------------------------
def rtl_ports(text: str) -> tuple[list[tuple[str, str, int, str]], dict[str, int]]:
    """[(name, direction, width, comment)] and the parameters and localparams of the module."""
    params = {m[1]: int(m[2]) for m in re.finditer(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    if not params:
        raise DatasheetError(f"{RTL}: no parameter")
    header = re.search(r"module\s+ametap_ctrl\s*#\s*\((.*?)\)\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{RTL}: no module ametap_ctrl header")
    ports = []
    for line in header[2].splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(input|output)\s+logic\s*(?:\[([^:\]]+):0\])?\s*(\w+)\s*,?\s*(?://\s*(.*))?", line)
        if not m:
            raise DatasheetError(f"{RTL}: port line '{line.strip()}' not read")
        width = 1 if m[2] is None else evaluate(m[2], params) + 1
        ports.append((m[3], "in" if m[1] == "input" else "out", width, (m[4] or "").strip()))
    constants = dict(params)
    for m in re.finditer(r"localparam\s+(?:int\s+|logic\s*\[[^\]]*\]\s*)(\w+)\s*=\s*([^;]+);", text):
        constants[m[1]] = evaluate(m[2], constants)
    return ports, constants


def evaluate(expression: str, names: dict[str, int]) -> int:
    """An integer constant of the RTL: sized literals (3'd7, 4'b1010, 8'hff), size casts (CW'(...)),
    + - * / and names."""
    def literal(m: re.Match) -> str:
        try:
            return str(int(m[2].replace("_", ""), {"d": 10, "b": 2, "h": 16, "o": 8}[m[1].lower()]))
        except ValueError:
            raise DatasheetError(f"{RTL}: constant '{expression}' not read") from None

    plain = re.sub(r"(?<![\w'])\d*'([dbhoDBHO])([0-9a-fA-F_]+)\b", literal, expression)
    plain = re.sub(r"\w+'\(", "(", plain).replace("/", "//")
    if not re.fullmatch(r"[\w\s()+\-*/]+", plain):
        raise DatasheetError(f"{RTL}: constant '{expression}' not read")
    for word in re.findall(r"[A-Za-z_]\w*", plain):
        if word not in names:
            raise DatasheetError(f"{RTL}: constant '{expression}' names {word}, not known")
    return int(eval(plain, {"__builtins__": {}}, dict(names)))


def reset_values(text: str, names: list[str], constants: dict[str, int]) -> dict[str, int]:
    """Each register's value under reset, from the first assignment in the registers' reset."""
    block = re.search(r"// registers\n.*?if \(!arst_n\) begin(.*?)end else begin", text, re.S)
    if not block:
        raise DatasheetError(f"{RTL}: no reset branch in the registers")
    found = {}
    for name in names:
        m = re.search(rf"(?m)^\s*{name}\s*<=\s*([^;]+);", block[1])
        if not m:
            raise DatasheetError(f"{RTL}: {name} has no reset value")
        value = m[1].strip()
        literal = re.fullmatch(r"(?:\d*'([bd]))?(\d+)|'0", value)
        if literal:
            found[name] = int(literal[2] or "0", 2 if literal[1] == "b" else 10)
        elif value in constants:
            found[name] = constants[value]
        else:
            raise DatasheetError(f"{RTL}: reset value '{value}' of {name} not read")
    return found


def interface_meanings(text: str) -> dict[str, tuple[str, str]]:
    """{port: (direction, meaning)} from the logic's table in the interfaces document."""
    section = re.search(r"## 1\.5 Logic\n(.*?)(?:\n## |\Z)", text, re.S)
    if not section:
        raise DatasheetError(f"{INTERFACES}: no section 1.5 Logic")
    found = {}
    for line in section[1].splitlines():
        cells = [c.strip() for c in line.split("|")]
        if len(cells) != 6 or not cells[1].startswith("`"):
            continue
        names = []
        for part in cells[1].split(","):
            ends = re.findall(r"`(\w+)`", part)
            if ".." in part and len(ends) == 2:
                a, b = (re.fullmatch(r"(\D\w*?)(\d+)", e) for e in ends)
                if not (a and b and a[1] == b[1]):
                    raise DatasheetError(f"{INTERFACES}: range '{part.strip()}' not read")
                names += [f"{a[1]}{i}" for i in range(int(a[2]), int(b[2]) + 1)]
            elif len(ends) == 1:
                names += ends
            else:
                raise DatasheetError(f"{INTERFACES}: port cell '{part.strip()}' not read")
        for name in names:
            found[name] = (cells[2], cells[4])
    if not found:
        raise DatasheetError(f"{INTERFACES}: no port in section 1.5")
    return found


# ---- area -------------------------------------------------------------------------------------
def drawn_area(path: Path) -> tuple[float, float, str]:
    """Width and height (um) of the GDS's one top cell, and the file's sha256."""
    import gdstk
    if not path.is_file():
        raise DatasheetError(f"no layout {path}: run make layout")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, not 1")
    box = tops[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path}: the top cell is empty")
    scale = library.unit / 1e-6
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * scale, (y1 - y0) * scale, hashlib.sha256(path.read_bytes()).hexdigest()


def drawing(path: Path) -> tuple[list, list]:
    """The flattened shapes and labels of a GDS's top cell, to compare two files of one drawing."""
    import gdstk
    if not path.is_file():
        raise DatasheetError(f"no layout {path}")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, not 1")
    flat = tops[0].copy(tops[0].name).flatten()
    shapes = sorted((q.layer, q.datatype, tuple(map(tuple, q.points.round(4).tolist()))) for q in flat.polygons)
    labels = sorted((t.layer, t.texttype, t.text, tuple(t.origin)) for t in flat.labels)
    return shapes, labels


# ---- writing ----------------------------------------------------------------------------------
def place(where: str) -> str:
    """signoff's point as a datasheet says it: 'ss temp=-40' is 'ss, -40 C', 'vdd=1.14' is '1.14 V'."""
    text = re.sub(r" temp=(-?[\d.]+)", r", \1 C", where)
    text = re.sub(r" vdd=([\d.]+)", r", \1 V", text)
    return re.sub(r" sample (\d+)", r", sample \1", text)


def run_name(run: Run) -> str:
    return f"commit {run.commit}, {run.date}"


def table(header: list[str], lines: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(c.replace("|", r"\|") for c in line) + " |" for line in lines]
    return out


def section_about(runs: dict[str, Run], logic: Logic) -> list[str]:
    analog = next((r for r in runs.values() if r.kind == "models"), None)
    if analog is None:
        raise DatasheetError("no configuration of kind models holds the analog blocks")
    drawn, _ = drawn_cells(analog.root, analog)
    drawn_text = (f"Of the analog leaf blocks of signoff/{analog.name}.toml, {', '.join(drawn)} "
                  f"{'is' if len(drawn) == 1 else 'are'} drawn and the others are not" if drawn else
                  f"None of the analog leaf blocks of signoff/{analog.name}.toml is drawn")
    routed = (f"the logic is placed and routed by the flow bench in the run of {logic.run.name} "
              f"(section {logic_section(runs)})" if logic.routed else
              f"the run of {logic.run.name} holds no figure of the logic's flow (section "
              f"{logic_section(runs)})")
    return ["## 1. The block", "",
            "ametap is a quarter-cycle delay-locked loop for the forwarded-clock receiver of a die-to-die "
            "link, in IHP SG13G2 (sg13_lv devices, rppd, cap_cmim). It takes the forwarded clock at 400 "
            "to 600 MHz and returns clk90, a quarter period (417 to 625 ps) behind clk0, which is the same "
            "clock through an identical buffer.", "",
            "A master line of four identical delay units is held at one period of the clock by a bang-bang "
            "phase detector and control logic that runs on the clock divided by eight. A fifth unit, the "
            "slave, takes the master's code through a retimer that loads it between the slave's edges, so "
            "clk90 - clk0 is one unit's delay, a quarter period. Each unit is a 16-element NAND coarse "
            "line, a fine interpolator of 16 thermometer-coded legs and an output inverter, and its delay "
            "rises with every code. After lock the logic measures K, the fine codes in one coarse step, "
            "and hands over between the ends of the fine range and the next coarse code by it; a signed "
            "trim moves the slave alone.", "",
            "The block is delivered as the analog top `ametap_analog` (blocks/ametap_analog.sp, transistor "
            "level) and its control logic `ametap_ctrl` (rtl/ametap_ctrl.sv, SystemVerilog). "
            f"{drawn_text}; {routed}.", ""]


def section_pins(root: Path, vdd: tuple[float, float], flow: Logic, number: str) -> list[str]:
    subckts = read_subckts(sorted((root / BLOCKS).glob("*.sp")))
    loads = pin_loads(subckts, "ametap_analog")
    outside = bench_loads(root)
    lines = []
    for (label, _, direction, meaning), members in pin_groups(subckts["ametap_analog"]["ports"]):
        if direction in ("supply", "ground"):
            level = f"{vdd[0]:g} to {vdd[1]:g} V" if direction == "supply" else "0 V"
            lines.append([label, direction, level, meaning, "", "", ""])
            continue
        gate = [loads[p]["gate_n"] + loads[p]["gate_p"] for p in members]
        drain = [loads[p]["drain_n"] + loads[p]["drain_p"] for p in members]
        wire = [loads[p]["wire_ff"] for p in members]
        if direction == "in" and not any(drain) and not any(gate):
            raise DatasheetError(f"{TOP}: input {label} reaches no gate")
        if direction == "out" and not any(drain):
            raise DatasheetError(f"{TOP}: output {label} has no driver")
        level = "0 to vdd, 60 ps edges through the pad" if label == "clk_in" else "0 to vdd (CMOS)"
        parts = [f"gates {span(gate)} um"] if direction == "in" or any(gate) else []
        if direction == "out":
            parts.insert(0, f"driven by {span(drain)} um of drains")
        elif any(drain):
            parts.append(f"pass-device diffusion {span(drain)} um")
        inside = ", ".join(parts + [f"wire {span(wire, 1)} fF"])
        lines.append([label, direction, level, meaning, inside, outside.get(label, ""),
                      str(len(members))])
    ports, _ = rtl_ports((root / RTL).read_text())
    meanings = interface_meanings((root / INTERFACES).read_text())
    logic = []
    for name, direction, width, _ in ports:
        if name not in meanings:
            raise DatasheetError(f"{INTERFACES}: section 1.5 has no row for port {name}")
        if meanings[name][0] != direction:
            raise DatasheetError(f"port {name} is '{direction}' in the RTL, '{meanings[name][0]}' in the interfaces")
        meaning = meanings[name][1]
        meaning = {"flags": "flag (section 5)", "readback": "read-back (section 6)"}.get(meaning, meaning)
        logic.append([f"`{name}`", direction, str(width), meaning])
    if stray := sorted(set(meanings) - {p[0] for p in ports}):
        raise DatasheetError(f"{INTERFACES}: section 1.5 names {', '.join(stray)}, which the RTL lacks")
    return (["## 2. Pins", "",
             "The table below gives the analog top's pins from its netlist (blocks/ametap_analog.sp). The "
             "load inside the block is the total gate width (nmos and pmos) that a pin reaches through "
             "the schematic hierarchy and its estimated wire capacitance; an output's drive is the drain "
             "width on it. Where a group's pins differ, the range is given (the coarse bit 15 reaches no "
             "select, as the interfaces require). The load outside is what the loop bench "
             "(ametap/loopbench.py) puts on each output; clk_in is driven through rppd 50 ohm and a "
             "150 fF cap_cmim pad with 60 ps edges (ametap interfaces, section 1.4).", ""]
            + table(["pin", "dir", "level", "function", "load or drive inside", "load outside", "pins"], lines)
            + ["", "The table below gives the control logic's ports (rtl/ametap_ctrl.sv), with their meaning "
               "from the ametap interfaces, section 1.5. Its code words and `ld` drive the analog top's "
               "pins of the same names and `up` comes from it; its clock is clk_div. "
               + (f"The flow bench routes it (section {number}); the run gives no load on its pins."
                  if flow.routed else
                  f"The run holds no figure of its flow (section {number}) and no load on its pins."),
               ""]
            + table(["port", "dir", "width", "function"], logic) + [""])


def section_conditions(runs: dict[str, Run]) -> list[str]:
    first = next(iter(runs.values()))
    lines = []
    for c in first.corners:
        passives = ", ".join(f"{k} {c[k]}" for k in ("res", "cap", "hbt") if k in c) or "typical"
        lines.append([c["name"], c["process"], f"{c['vdd']:.2f} V", f"{c['temp']:g} C", passives])
    for run in runs.values():
        if [c["name"] for c in run.corners] != [c["name"] for c in first.corners]:
            raise DatasheetError(f"the corners of {run.name} differ from {first.name}'s")
    vdds = [c["vdd"] for c in first.corners]
    middle = (min(vdds) + max(vdds)) / 2
    temps = sorted({c["temp"] for c in first.corners} | {t for r in first.rows for t in r.at.get("temp", [])})
    ran = []
    for run in runs.values():
        names = {v[1].split()[0].rstrip(",") for res in run.results for v in res.values}
        seen = [c["name"] for c in run.corners if c["name"] in names]
        ran.append(f"{run.name}: {', '.join(seen) or 'none'}")
    return (["## 3. Operating conditions", "",
             f"The block works from one supply of {min(vdds):g} to {max(vdds):g} V ({middle:g} V +- "
             f"{(max(vdds) - middle) / middle * 100:.3g} %), at "
             f"junction temperatures of {min(temps):g} to {max(temps):g} C, with a forwarded clock of "
             "400 to 600 MHz. The table below gives the process corners of the specification "
             "(signoff/ametap.limits.toml); passives follow the process corner. The delay rows are also "
             "run at both ends of the temperature range, the loop, spread and ripple benches at 500 MHz, "
             "the duty bench at 600 MHz and the model's lock at 400, 500 and 600 MHz. The unit rows "
             "(delay_min_ss, delay_max_ff, fine_overlap, fine_monotonic) are measured on a unit driven by "
             "a unit at coarse code 0 and its own fine code, as U2 to U4 are driven in the master line "
             "(benches/unit.py). The slave unit and U1 are "
             "driven by the receiver, whose edge does not change with the code, so their rising fine range "
             "is shorter than the unit rows give.", ""]
            + table(["corner", "process", "vdd", "temperature", "passives"], lines)
            + ["", "The corners at which each configuration's run gave figures are "
               + "; ".join(ran) + ".", ""])


def result_line(r: Result) -> list[str]:
    row = r.row
    name = row.name + (" (stretch)" if row.stretch else "")
    if r.worst is None:
        status = r.status + (", pending" if r.pending else "")
        return [name, row.about, row.limit, "", "", "", "", r.source, status]
    value, where, _ = r.worst
    numbers = [v[0] for v in r.values]
    spread = f"{len(numbers)}: {show(min(numbers))} to {show(max(numbers))}" if len(numbers) > 1 else "1"
    room = f"{margin(row, value) + 0.0:+.4g}" if row.bound else ""     # + 0.0: no -0
    status = r.status + (", pending" if r.pending else "")
    return [name, row.about, row.limit, show(value), place(where), room, spread, r.source, status]


def section_results(runs: dict[str, Run]) -> list[str]:
    out = ["## 4. Results", "",
           "Each row of the specification is given with its limit, its worst figure over every corner, "
           "condition and sample, where that worst lies, its margin to the nearer limit (positive "
           "inside), the number and range of its values, and what the figure comes from: the edge model "
           "(lock_time, with the RTL inside it), the RTL (logic_bench), the routed logic (the flow "
           "bench's rows), the schematic with the listed cells extracted, or the extracted layout. A "
           "place names the corner, with its temperature where a row runs at both ends of the range and "
           "a mismatch sample where it has them (signoff's own fixed seeds). Stretch rows gate nothing.", ""]
    number = 0
    for run in runs.values():
        number += 1
        out += [f"### 4.{number} {run.name}", "",
                f"The table below is from the sign-off run of signoff/{run.name}.toml at {run_name(run)} "
                f"(signoff {run.version}), which ended SIGNOFF {run.verdict}.", ""]
        out += table(["row", "about", "limit", "worst", "at", "margin", "values", "from", "status"],
                     [result_line(r) for r in run.results])
        missed = [r for r in run.results if r.status == "missed"]
        if missed:
            out += ["", "The rows below are missed in that run, as signoff states them.", ""]
            out += table(["row", "signoff's item"], [[r.row.name, r.text] for r in missed])
        missing = [r for r in run.results if r.worst is None]
        if missing:
            out += ["", "The rows below have no figure in that run, for the reason signoff gives.", ""]
            out += table(["row", "reason"], [[r.row.name, r.reason] for r in missing])
        waiting = [r for r in run.results if r.pending]
        if waiting:
            out += ["", "The rows below stand in signoff/pending, with these reasons.", ""]
            out += table(["row", "reason"], [[r.row.name, r.pending] for r in waiting])
        out.append("")
    return out


def section_steps(root: Path, runs: dict[str, Run]) -> list[str]:
    """The slave's code steps from the code-step sweep's records (make retime-sweep), judged
    against one fine LSB and the duty row."""
    duty = [r for run in runs.values() for r in run.rows if r.name == DUTY_ROW]
    if not duty:
        raise DatasheetError(f"no row {DUTY_ROW} in the runs: the code-step sweep's duty has no limit")
    band = (duty[0].min, duty[0].max)
    number = len(runs) + 1
    files = sorted((root / STEP_RECORDS).glob("retime_sweep_*.json"))
    if not files:
        raise DatasheetError(f"no code-step sweep record (retime_sweep_<corner>.json) in {STEP_RECORDS}")
    lines, made, rates, phases = [], [], set(), set()
    for f in files:
        try:
            rec = json.loads(f.read_text())
            cases = rec["cases"]
            for c in cases:
                for key in ("mhz", "element", "extra", "missing", "runts", "load_fails", "lsb",
                            "displacement_rise_ps", "displacement_fall_ps", "displacement_lsb",
                            "duty_min_pct", "duty_max_pct", "phases"):
                    float(c[key])
            made_of = f"{rec['corner']} at {rec['commit']} on {rec['date']} ({rec['view']})"
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise DatasheetError(f"{STEP_RECORDS}/{f.name}: unreadable code-step record: {e}") from None
        if not cases:
            raise DatasheetError(f"{f.name}: no case")
        rise = max(cases, key=lambda c: c["displacement_rise_ps"])
        fall = max(cases, key=lambda c: c["displacement_fall_ps"])
        bad = sum(c["extra"] + c["missing"] + c["runts"] + c["load_fails"] for c in cases)
        met = bad == 0 and all(c["displacement_lsb"] <= 1.0 and band[0] <= c["duty_min_pct"]
                               and c["duty_max_pct"] <= band[1] for c in cases)
        lines.append([rec["corner"], ", ".join(str(m) for m in sorted({c["mhz"] for c in cases})),
                      str(len(cases)), ", ".join(str(e) for e in sorted({c["element"] for c in cases})),
                      str(bad), f"{rise['displacement_rise_ps']:.2f} ps ({rise['displacement_rise_ps'] / rise['lsb']:.2f} LSB)",
                      f"{fall['displacement_fall_ps']:.2f} ps ({fall['displacement_fall_ps'] / fall['lsb']:.2f} LSB)",
                      f"{min(c['duty_min_pct'] for c in cases):.2f} to {max(c['duty_max_pct'] for c in cases):.2f} %",
                      "met" if met else "missed"])
        made.append(made_of)
        rates |= {c["mhz"] for c in cases}
        phases |= {c["phases"] for c in cases}
    return ([f"### 4.{number} Slave code steps", "",
             "Every coarse step the slave takes in the logic bench at trims from -15 to +15 is applied on "
             f"transistors at {' or '.join(str(n) for n in sorted(phases))} phases of the period, up and "
             f"down, at {', '.join(f'{m:g}' for m in sorted(rates))} MHz as the records hold them, through "
             "the receiver, slave unit, clk90 buffer and retimer (make retime-sweep, runs of "
             + "; ".join(made) + "). Both edges of clk90 must lie within one fine LSB of their delay at "
             "the old or the new code, every cycle's duty within the duty row, and no edge may be added, "
             "lost or cut short; the table below gives each corner's worst.", ""]
            + table(["corner", "MHz", "steps", "elements", "extra, missing, runt or unloaded",
                     "rising edge moved", "falling edge moved", "duty", "status"], lines) + [""])


def section_ripple_crossings(root: Path, runs: dict[str, Run]) -> list[str]:
    """supply_ripple at every crossing of supply, temperature and process, from the record of make
    ripple-crossings, judged against the supply_ripple row's limit."""
    rows = [r for run in runs.values() for r in run.rows if r.name == RIPPLE_ROW]
    if not rows or rows[0].max is None:
        raise DatasheetError(f"no row {RIPPLE_ROW} with a limit in the runs: the crossings have no limit")
    limit = rows[0].max
    path = root / STEP_RECORDS / RIPPLE_RECORD
    try:
        rec = json.loads(path.read_text())
        points = rec["runs"]
        for c in points:
            for key in ("vdd", "temp", "delay_pkpk_ps", "rx_pkpk_ps", "slave_unit_pkpk_ps",
                        "clk90_buffer_pkpk_ps", "vdda_pkpk_mv"):
                float(c[key])
            str(c["process"])
            str(c["passives"])
            code = tuple(int(x) for x in c["code"])
            if len(code) != 2:
                raise ValueError(f"code {c['code']}")
        made = f"at {rec['commit']} on {rec['date']} ({rec['view']})"
    except FileNotFoundError:
        raise DatasheetError(f"no supply_ripple crossings record ({RIPPLE_RECORD}) in {STEP_RECORDS}: "
                             "make ripple-crossings writes it") from None
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise DatasheetError(f"{STEP_RECORDS}/{RIPPLE_RECORD}: unreadable crossings record: {e}") from None
    if not points:
        raise DatasheetError(f"{RIPPLE_RECORD}: no run")
    lines = [[c["process"], c["passives"], f"{c['vdd']:g} V", f"{c['temp']:g} C", f"({c['code'][0]}, {c['code'][1]})",
              f"{c['delay_pkpk_ps']:.2f} ps",
              f"{c['rx_pkpk_ps']:.2f} / {c['slave_unit_pkpk_ps']:.2f} / {c['clk90_buffer_pkpk_ps']:.2f} ps",
              f"{c['vdda_pkpk_mv']:.2f} mV", "met" if c["delay_pkpk_ps"] <= limit else "missed"]
             for c in points]
    worst = max(points, key=lambda c: c["delay_pkpk_ps"])
    return ([f"### 4.{len(runs) + 3} Supply ripple at the crossings", "",
             f"The {RIPPLE_ROW} row's bench, benches/ripple.py, run once at each crossing of supply, "
             "temperature and transistor corner, passives by process and on tt and ss transistors again "
             "with the passives at bcs, by make ripple-crossings, by hand "
             f"{made}: 20 mV pk-pk at 10 MHz on the pin, 500 MHz, clk90's rising edge pk-pk over one "
             "ripple period. Away from a process corner's own supply and temperature the slave sits at the "
             "code whose delay is nearest T/4 on transistors; at the corner itself, at the model's lock "
             f"code. The worst is {worst['delay_pkpk_ps']:.2f} ps at {worst['process']}, {worst['vdd']:g} V, "
             f"{worst['temp']:g} C, passives {worst['passives']}, against the row's {limit:g} ps.", ""]
            + table(["transistors", "passives", "supply", "temperature", "slave code", "clk90 pk-pk",
                     "receiver / slave unit / buffer", "on vdda", "status"], lines) + [""])


def section_logic(runs: dict[str, Run], logic: Logic) -> list[str]:
    """The flow bench's figures: its rows with their status, and the areas it printed."""
    head = [f"### {logic_section(runs)} The routed logic", ""]
    if not logic.routed:
        return head + [f"The run of {logic.run.name} at {run_name(logic.run)} holds no figure of the "
                       f"{FLOW} bench (benches/flow.py), which synthesises, places and routes the logic: "
                       f"its rows give these reasons: {flow_reasons(logic)}.", ""]
    lines = []
    for r in logic.rows:
        unit = f" {r.row.unit}" if r.row.unit else ""
        value = f"{show(r.worst[0])}{unit}" if r.worst is not None else f"not in the run: {r.reason or r.text}"
        status = r.status + (", pending" if r.pending else "")
        lines.append([r.row.about or r.row.name, value, r.row.name + (" (stretch)" if r.row.stretch else ""),
                      status])
    for name, part in FLOW_AREAS:
        value = logic.areas[name]
        lines.append([f"area of the {part}",
                      f"{value:.1f} um2 ({value * 1e-6:.4f} mm2)" if value is not None else
                      f"not in the run: the {FLOW} bench printed no {name}", "none", "printed"])
    return head + [f"The {FLOW} bench (benches/flow.py) synthesises, places and routes rtl/ametap_ctrl.sv "
                   "with the stock OpenROAD flow for ihp-sg13g2 (flow/ametap_ctrl/config.mk). The table "
                   f"below gives what it printed in the sign-off run of {logic.run.name} at "
                   f"{run_name(logic.run)}: its rows, and the areas of the flow's final report, which no row "
                   "reads.", ""] + table(["figure", "value", "row", "status"], lines) + [""]


def section_flags(root: Path) -> list[str]:
    text = (root / RTL).read_text()
    plain = re.sub(r"\s+", " ", text)
    for flag, fragments in FLAG_LINES.items():
        for fragment in fragments:
            if re.sub(r"\s+", " ", fragment) not in plain:
                raise DatasheetError(f"{RTL}: '{fragment}' of the {flag} flag is gone; section 5 may be stale")
    _, const = rtl_ports(text)
    reset = reset_values(text, ["lock", "lol", "cal_fail", "trim_sat"], const)
    if any(reset.values()):
        raise DatasheetError(f"{RTL}: a flag is not 0 under reset")
    c_max, t_max = const["NC"] - 1, const["NF"]
    lines = [
        ["`lock`", f"In tracking, a majority decision (two of three synchronised detector readings) "
                   f"leaves at least {const['LOCK_REV']} reversals among the last {const['HIST']} steps, with the "
                   "slave's code within one code of its target (the master's code plus the trim). The first "
                   "such balance, while K is unmeasured, also starts the K walk, with lock held.",
         "lol; cal_fail raised in tracking; reset."],
        ["`lol`", f"After lock, {const['LOL_RUN']} tracking steps in a row go the same way; lock falls with it.",
         "run falls to 0 (hold); reset."],
        ["`cal_fail`", f"The coarse search ends at ({c_max}, {t_max}) without an early-to-late flip; or, "
                       f"in tracking, {const['END_PUSH']} decisions in a row push past an end of the combined "
                       f"code, (0, 0) down or ({c_max}, {t_max}) up; or the state register holds no state. "
                       "The logic then holds its codes; the slave still follows the trim.",
         "reset only."],
        ["`trim_sat`", f"The slave's code, the master's common code plus the applied trim, lies past fine "
                       f"code 0 or {t_max} after the carries the logic allows: up to four handovers into "
                       "the next coarse code once K is measured and outside the K walk, none before it, and "
                       f"none past coarse code 0 or {c_max}. The slave then stands at that fine end.",
         "as soon as the sum lies within range again (registered each cycle)."],
    ]
    return (["## 5. Flags", "",
             "The table below gives when each flag of the logic rises and falls, as rtl/ametap_ctrl.sv "
             "implements it. Every flag is a register on clk_div, 0 under reset; a condition met on one "
             "edge shows after that edge. In hold (run = 0) the codes, lock and cal_fail stand still; lol "
             "clears as run falls, and trim_sat follows the trim, which the slave takes in hold too.", ""]
            + table(["flag", "rises when", "falls on"], lines) + [""])


def section_registers(root: Path) -> list[str]:
    text = (root / RTL).read_text()
    ports, const = rtl_ports(text)
    meanings = interface_meanings((root / INTERFACES).read_text())
    width = {p[0]: p[2] for p in ports}
    for name in ("run", "preset", "c_init", "t_init", "trim"):
        if name not in width:
            raise DatasheetError(f"{RTL}: no register input {name}")
    if "RETRIES" not in const:
        raise DatasheetError(f"{RTL}: no RETRIES, the measurements of K taken again")
    trim_low, trim_high = -2 ** (width["trim"] - 1), 2 ** (width["trim"] - 1) - 1
    inputs = [
        ["`run`", str(width["run"]), "1 tracks, 0 holds the master's codes; its falling edge clears lol."],
        ["`preset`", str(width["preset"]), f"1 starts from (c_init, t_init) after a period check, if "
                                           f"c_init <= {const['NC'] - 1} and t_init <= {const['NF']}; else the search "
                                           "starts from (0, 0)."],
        ["`c_init`", str(width["c_init"]), "stored coarse code of the preset; the period check must first "
                                           "read the line late at c_init + 1 or c_init + 2."],
        ["`t_init`", str(width["t_init"]), "stored fine code of the preset."],
        ["`trim`", str(width["trim"]), f"signed fine codes, {trim_low} to +{trim_high}, added to the slave's "
                                       "combined code; "
                                       "the applied trim moves one code a cycle towards it, never on a "
                                       "cycle that moves the master's code."],
    ]
    readback = ["c_m_bin", "t_m_bin", "c_s_bin", "t_s_bin", "k_bin", "k_valid", "k_retries"]
    reset = reset_values(text, readback, const)
    words = {"c_m_bin": "the master's common coarse code", "t_m_bin": "the master's common fine code",
             "c_s_bin": "the slave's coarse code", "t_s_bin": "the slave's fine code",
             "k_bin": "K, the fine codes in one coarse step (measured after lock)",
             "k_valid": "1 once K is measured inside its window",
             "k_retries": f"measurements of K taken again, at most {const['RETRIES']}"}
    reads = []
    for name in readback:
        if name not in width or name not in meanings:
            raise DatasheetError(f"no read-back port {name} in the RTL or the interfaces")
        reads.append([f"`{name}`", str(width[name]), words[name], str(reset[name])])
    return (["## 6. Registers", "",
             "The logic takes its register inputs through two flip-flops on clk_div and uses a word only "
             "when two successive synchronised samples agree; preset, c_init and t_init are taken as one "
             "word. The table below gives the register inputs (rtl/ametap_ctrl.sv).", ""]
            + table(["input", "bits", "meaning"], inputs)
            + ["", "The table below gives the read-back outputs, binary, registered on clk_div, with their "
               "value under reset.", ""]
            + table(["output", "bits", "meaning", "reset"], reads) + [""])


def section_area(root: Path, runs: dict[str, Run], logic: Logic) -> list[str]:
    if DRAWN not in runs:
        raise DatasheetError(f"no run of {DRAWN}, which checked the drawn block")
    run = runs[DRAWN]
    width, height, digest = drawn_area(run.root / GDS)
    if run.report["inputs"].get(GDS) != digest:
        raise DatasheetError(f"{run.root / GDS} is not the layout the run of {DRAWN} read")
    figure = run.report["figures"].get(f"{DRAWN}.area_um2")
    if figure is None:
        raise DatasheetError(f"report.json of {DRAWN} has no figure {DRAWN}.area_um2")
    if not math.isclose(figure, width * height, rel_tol=1e-4):
        raise DatasheetError(f"{GDS}: bounding box {width * height:.3f} um2, {DRAWN}'s run {figure}")
    # The other runs simulated the extraction of the GDS in their own project: the same drawing.
    if run.root != root and drawing(root / GDS) != drawing(run.root / GDS):
        raise DatasheetError(f"{root / GDS} and {run.root / GDS} are different drawings")
    used = copies(read_subckts(sorted((root / BLOCKS).glob("*.sp"))), "ametap_analog", DRAWN)
    if not used:
        raise DatasheetError(f"the analog top holds no {DRAWN}")
    model, bank, corners = filter_area(runs)
    _, mim, mim_corners = filter_area(runs, FILTER_MIM)
    drawn, rest = drawn_cells(model.root, model)
    if FILTER not in rest:
        raise DatasheetError(f"{FILTER}, the supply filter, is no undrawn cell of signoff/{model.name}.toml")
    rest.remove(FILTER)
    areas = [f"{part} {logic.areas[name]:.1f} um2 ({logic.areas[name] * 1e-6:.4f} mm2)"
             for name, part in FLOW_AREAS if logic.areas[name] is not None]
    missing = [name for name, _ in FLOW_AREAS if logic.areas[name] is None]
    if not logic.routed:
        said = (f"The logic's area is not in the run: the run of {logic.run.name} holds no figure of the "
                f"{FLOW} bench (section {logic_section(runs)}).")
    elif not areas:
        said = (f"The logic's area is not in the run: the {FLOW} bench, which routed it in the run of "
                f"{logic.run.name} at {run_name(logic.run)} (section {logic_section(runs)}), printed no "
                f"{' or '.join(missing)}.")
    else:
        said = (f"The logic, as the {FLOW} bench routed it in the run of {logic.run.name} at "
                f"{run_name(logic.run)} (section {logic_section(runs)}), measures {', '.join(areas)}, by "
                "the flow's final report" + (f"; its {' and '.join(missing)} is not in the run, as the "
                                             f"{FLOW} bench printed none." if missing else "."))
    if bank is not None:
        filt = (f"The supply filter ({FILTER}) is not drawn; its decoupling bank's devices have "
                f"{bank:g} mm2 of gate area (W L m summed over the schematic's devices, not a drawn "
                f"area), as the {FILTER_AREA[0]} bench printed it ({FILTER_AREA[1]}) at {', '.join(corners)} "
                f"in the run of {model.name} at {run_name(model)}.")
    else:
        filt = (f"The supply filter ({FILTER}) is not drawn, and its bank's area is not in the run: the "
                f"{FILTER_AREA[0]} bench of {model.name} printed no {FILTER_AREA[1]} at any corner.")
    if mim is not None:
        filt += (f" Its cap_cmim have {mim:g} mm2 of MIM (W L m summed, not a drawn area), over the bank and "
                 f"beside it, as the {FILTER_MIM[0]} bench printed it ({FILTER_MIM[1]}) at "
                 f"{', '.join(mim_corners)}.")
    else:
        filt += (f" Its MIM's area is not in the run: the {FILTER_MIM[0]} bench of {model.name} printed no "
                 f"{FILTER_MIM[1]} at any corner.")
    return ["## 7. Area", "",
            f"The drawn fine interpolator ({DRAWN}, {GDS}, drawn by layout/{DRAWN}.py) measures "
            f"{width:.2f} x {height:.2f} um, {width * height:.1f} um2, by the bounding box of its top "
            f"cell. It is the layout that the run of {DRAWN} at {run_name(run)} checked (DRC, LVS, "
            f"extraction), whose figure {DRAWN}.area_um2 is {figure:g} um2, and the analog top holds "
            f"{used} copies of it, one in each delay unit.", "",
            said, "", filt, "",
            f"The other leaf blocks ({', '.join(rest)}) and the devices of the units and the analog top "
            "outside them are not drawn, and the run gives no area for them.", ""]


def section_power(runs: dict[str, Run], logic: Logic) -> list[str]:
    run = next((r for r in runs.values() if any(x.row.bench == "loop" for x in r.results)), None)
    if run is None:
        raise DatasheetError("no configuration has the loop bench, which prints the analog power")
    units = next((r for r in runs.values() if any(x.row.bench == "unit" for x in r.results)), None)
    if units is not run:
        raise DatasheetError("the loop and unit benches are not in one configuration")
    text = (run.root / UNITBENCH).read_text() if (run.root / UNITBENCH).is_file() else ""
    code = re.search(r"(?m)^POWER_CODE\s*=\s*\((\d+),\s*(\d+)\)", text)
    period = re.search(r"def measure\(.*period_ns=([\d.]+)[,)]", text)
    if not (code and period):
        raise DatasheetError(f"{UNITBENCH}: no POWER_CODE or measure(period_ns=...)")
    views = {r.source for r in run.results if r.row.bench == "loop" and r.worst is not None}
    if len(views) > 1:
        raise DatasheetError(f"the loop rows of {run.name} come from {sorted(views)}")
    view = views.pop() if views else "no loop row has a figure, so its view is not known"
    lines = []
    for c in run.corners:
        name = c["name"]
        loop = printed(bench_log(run.folder, "loop", name), "power_mw", f"loop {name}")
        text = bench_log(run.folder, "unit", name)
        head = re.search(r"(?m)^# unit bench, (.+?), corner (\w+), (-?[\d.]+) C,[^\n]*? run folder", text)
        if not head or head[2] != name:
            raise DatasheetError(f"unit {name}: the log's first line does not name its view and corner")
        unit = printed(text, "power_uw", f"unit {name}")
        if unit is None:
            raise DatasheetError(f"unit {name}: the unit bench printed no power_uw")
        lines.append([name, f"{loop:.3f} mW" if loop is not None else "no figure (the loop bench printed none)",
                      f"{unit:.1f} uW", head[1]])
    power = logic.row("logic_power_mw")
    if power.worst is not None:
        said = (f"The logic's power is the {FLOW} bench's figure for the routed logic at the flow's "
                f"typical Liberty corner, {show(power.worst[0])} {power.row.unit}, in the row "
                f"{power.row.name} (\"{power.row.about or power.row.name}\"); the run of {logic.run.name} "
                "holds it once, for every analog corner.")
    else:
        said = (f"The logic's power is not in the run of {logic.run.name}: its row {power.row.name} "
                f"has no figure ({power.reason or power.text}).")
    return (["## 8. Power", "",
             f"The table below gives the power that the sign-off run of {run.name} at {run_name(run)} "
             "printed, by block. The loop bench's figure is the whole analog top at 500 MHz near lock, "
             f"from its reference run on transistors ({view}), weighted over the two dither codes; it is "
             "the power_tt row at tt. The unit bench's figure is one delay unit at code "
             f"({code[1]}, {code[2]}) and {1e3 / float(period[1]):g} MHz. " + said + " The run gives "
             "no other block's power: the receiver, detector, divider, buffers, retimer and filter lie "
             "inside the analog top's total.", ""]
            + table(["corner", "analog top (loop.power_mw)", "one unit (unit.power_uw)", "unit bench view"], lines)
            + [""])


def section_plots(root: Path, out: Path) -> list[str]:
    found = sorted(p.name for p in (root / PLOTS).glob("*.png"))
    if not found:
        raise DatasheetError(f"no plot in {root / PLOTS}")
    lines = ["## 9. Plots", "",
             "The plots below are drawn from the runs their titles name (doc/plots/plot_runs.py and "
             "layout/ametap_fine.py), not from the sign-off run of this datasheet.", ""]
    for name in found:
        if name not in PLOT_SENTENCES:
            raise DatasheetError(f"{PLOTS}/{name} has no sentence in {Path(__file__).name}")
        if not (out.parent / "plots" / name).is_file():
            raise DatasheetError(f"{out.parent / 'plots' / name} is missing beside the datasheet")
        lines += [PLOT_SENTENCES[name], "", f"![{Path(name).stem}](plots/{name})", ""]
    return lines


def section_open(runs: dict[str, Run]) -> list[str]:
    run = next(iter(runs.values()))
    rows = {r.name for each in runs.values() for r in each.rows}
    own = [(k, v) for k, v in read_pending(run.root / PENDING) if ":" not in k and k not in rows]
    if not own:
        return []
    return (["## 10. Open items", "",
             "The table below gives the project's own open items from signoff/pending, which no row of "
             "the specification carries.", ""]
            + table(["item", "reason"], [[k, v] for k, v in own]) + [""])


def write(runs: dict[str, Run], out: Path) -> str:
    first = next(iter(runs.values()))
    root = first.root
    for run in runs.values():
        if run.commit != first.commit:
            note = " The configurations' runs are of different commits."
            break
    else:
        note = ""
    vdd = (min(c["vdd"] for c in first.corners), max(c["vdd"] for c in first.corners))
    made = "; ".join(f"{r.name} at {run_name(r)}, SIGNOFF {r.verdict}" for r in runs.values())
    lines = ["# ametap datasheet", "",
             f"Generated by ametap/datasheet.py (`make datasheet`) from the sign-off runs of {made}, "
             "and from the sources of their commit; edit the generator, not this file." + note +
             " The table below names the runs by configuration, commit and date.", ""]
    lines += table(["configuration", "commit", "date", "signoff", "verdict"],
                   [[r.name, r.commit, r.date, r.version, f"SIGNOFF {r.verdict}"]
                    for r in runs.values()])
    lines.append("")
    logic = logic_of(runs)
    lines += section_about(runs, logic)
    lines += section_pins(root, vdd, logic, logic_section(runs))
    lines += section_conditions(runs)
    lines += section_results(runs)
    lines += section_steps(root, runs)
    lines += section_logic(runs, logic)
    lines += section_ripple_crossings(root, runs)
    lines += section_flags(root)
    lines += section_registers(root)
    lines += section_area(root, runs, logic)
    lines += section_power(runs, logic)
    lines += section_plots(root, out)
    lines += section_open(runs)
    text = "\n".join(lines).rstrip() + "\n"
    no_paths(text)
    return text


def no_paths(text: str) -> None:
    """Stops on a line that holds an absolute path, a path of the machine that ran it."""
    for number, line in enumerate(text.splitlines(), start=1):
        if found := ABSOLUTE_PATH.search(line):
            raise DatasheetError(f"line {number} of the datasheet holds the absolute path {found[0]}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the datasheet from the last sign-off run")
    ap.add_argument("build", nargs="?", default="build/signoff", help="sign-off build folder (default build/signoff)")
    ap.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER",
                    help="take configuration NAME's run from FOLDER (of a project at the same commit)")
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"), help="the datasheet (default doc/datasheet.md)")
    a = ap.parse_args(argv)
    try:
        build = Path(a.build).resolve()
        if not build.is_dir():
            raise DatasheetError(f"no build folder {build}")
        root = build.parent.parent
        chosen = {}
        for entry in a.run:
            name, sep, folder = entry.partition("=")
            if not sep or not name or not folder:
                raise DatasheetError(f"--run {entry}: not NAME=FOLDER")
            chosen[name] = Path(folder).resolve()
        names = configurations(root)
        if stray := sorted(set(chosen) - set(names)):
            raise DatasheetError(f"--run names {', '.join(stray)}, no configuration of {root}")
        runs = {}
        for name in names:
            folder = chosen.get(name, build / name)
            runs[name] = load_run(name, folder, folder.parent.parent.parent if name in chosen else root)
        out = Path(a.out).resolve()
        text = write(runs, out)
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out} from " + "; ".join(f"{r.name} at {run_name(r)}, SIGNOFF {r.verdict}"
                                                    for r in runs.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
