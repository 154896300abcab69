#!/usr/bin/env python3
# =============================================================================
# flow.py  control logic through the stock OpenROAD flow
# =============================================================================
"""Command bench of rtl/ametap_ctrl.sv through OpenROAD-flow-scripts for ihp-sg13g2, with the
design configuration flow/ametap_ctrl/config.mk, to a routed block. flow/ametap_ctrl/figures.tcl
then times 6_final.odb with the flow's extraction and the project's constraints, loading one
Liberty corner at a time.

    setup_slack_ns    = worst max-path slack (setup, recovery, max delay) of the slow and fast corners
    hold_slack_ns     = worst min-path slack (hold, removal) of the slow and fast corners
    route_violations  = the sum of the counts in VIOLATION_COUNTS, and the items of the flow's
                        KLayout DRC (make drc, the platform's minimal deck) outside CHIP_DENSITY
    lvs_mismatches    = mismatching circuits, nets, pins, devices and instances of the platform's
                        KLayout LVS deck on 6_final.gds against the flow's CDL (LVS_DECK)
    logic_power_mw    = total power at the typical corner, 75 MHz
    die_area_um2      = the die's area in the flow's final report (6_report.json)
    cell_area_um2     = the standard cells' instance area in the same report
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ametap_ctrl" / "config.mk"
FIGURES_TCL = ROOT / "flow" / "ametap_ctrl" / "figures.tcl"
SDC = ROOT / "flow" / "ametap_ctrl" / "constraint.sdc"
NUM_CORES = 1                   # at 2, repair_timing ran at 2.5 cores and took a fifth more CPU

# ---- corners -------------------------------------------------------------------------------
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
CORNER_LISTS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}

# ---- violation counts ----------------------------------------------------------------------
# (metrics file, key): the detailed router's DRC errors and the antenna-violating nets of its
# final check, then the electrical violations of the flow's final report.
VIOLATION_COUNTS = (
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
)

# ---- areas ---------------------------------------------------------------------------------
# (figure, key of the flow's final report 6_report.json), in um2
AREAS = (
    ("die_area_um2",  "finish__design__die__area"),
    ("cell_area_um2", "finish__design__instance__area__stdcell"),
)

# ---- chip density rules --------------------------------------------------------------------
# Global density windows of the whole die, met by the die's own fill around the block: the
# deck's items under these rules are printed and not counted.
CHIP_DENSITY = ("AFil.g/g1", "AFil.g2/g3", "GFil.g",
                "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
                "TM1.c/d", "TM2.c/d")


# ---- lvs -----------------------------------------------------------------------------------
# The stock make lvs stops on the platform's unset KLAYOUT_LVS_FILE: the platform's own deck
# runs directly, on the CDL that make builds for that target (6_final_concat.cdl: write_cdl of
# 6_final.odb, then CDL_FILE).
LVS_DECK = Path("platforms") / "ihp-sg13g2" / "lvs" / "sg13g2.lvs"    # under FLOW_HOME
LVS_MODE = "deep"                                                      # run_lvs.py's default
STDCELL_CDL = "sg13g2_stdcell.cdl"

# report database keys, short and long form
LVS_STATUS = {"1": "match", "match": "match", "W": "warning", "warning": "warning",
              "0": "mismatch", "mismatch": "mismatch", "X": "nomatch", "nomatch": "nomatch",
              "S": "skipped", "skipped": "skipped"}
LVS_PAIRS = {"N": "nets", "net": "nets", "P": "pins", "pin": "pins",
             "D": "devices", "device": "devices", "X": "instances", "circuit": "instances"}
LVSDB_TOKEN = re.compile(r"""\s*(?:#[^\n]*|(\()|(\))|'((?:[^'\\]|\\.)*)'|"((?:[^"\\]|\\.)*)"|"""
                         r"""([^\s()'"#]+))""")

# the deck's verdict lines
LVS_VERDICTS = {"INFO : Congratulations! Netlists match.": True,
                "ERROR : Netlists don't match": False}


class FlowError(RuntimeError):
    """A step that did not run, or a report that could not be read."""


# ---- readers -------------------------------------------------------------------------------
def read_make_vars(text: str, names) -> dict:
    """'NAME: value' lines of the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            found[name] = value.strip()
    missing = [n for n in names if not found.get(n)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return found


def read_slack(text: str) -> tuple[float, float]:
    """(max, min) from report_worst_slack's 'worst slack max X' and 'worst slack min Y' lines."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*worst slack (max|min)\s+(\S+)\s*", line)
        if not m:
            continue
        if m.group(1) in found:
            raise FlowError(f"two 'worst slack {m.group(1)}' lines")
        try:
            value = float(m.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack {m.group(2)!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path: worst slack {m.group(1)} {m.group(2)}")
        found[m.group(1)] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def read_power_mw(text: str) -> float:
    """Total power in mW from report_power -format json (watts)."""
    try:
        total = json.loads(text)["Total"]["total"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise FlowError(f"unreadable power report: {type(e).__name__}: {e}") from None
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) \
            or total <= 0:
        raise FlowError(f"power total {total!r} is not a positive number")
    return total * 1e3


def read_count(metrics: dict, key: str) -> int:
    """One count of the flow's metrics: present, an integer, not negative."""
    if key not in metrics:
        raise FlowError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) \
            or value < 0:
        raise FlowError(f"metric {key} = {value!r} is not a count")
    return int(value)


def read_area(metrics: dict, key: str) -> float:
    """One area of the flow's metrics in um2: present, a finite number above zero."""
    if key not in metrics:
        raise FlowError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise FlowError(f"metric {key} = {value!r} is not an area")
    return float(value)


def read_metrics(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise FlowError(f"unreadable metrics {path.name}: {e}") from None
    if not isinstance(data, dict):
        raise FlowError(f"metrics {path.name} is not an object")
    return data


def worst(values: dict) -> tuple[float, str]:
    """The smallest value and its corner."""
    if not values:
        raise FlowError("no corner to take a worst of")
    corner = min(values, key=lambda c: values[c])
    return values[corner], corner


def violations(log_dir: Path) -> tuple[int, list[str]]:
    """Sum of VIOLATION_COUNTS, and one line for each."""
    total, lines, cache = 0, [], {}
    for name, key in VIOLATION_COUNTS:
        if name not in cache:
            cache[name] = read_metrics(log_dir / name)
        n = read_count(cache[name], key)
        total += n
        lines.append(f"{key} {n}")
    return total, lines


def read_drc(lyrdb: str, log: str) -> tuple[int, dict]:
    """(items outside CHIP_DENSITY, items by rule) of a KLayout report database. The deck's own
    'Number of DRC errors: N' line in log must agree with the database's item count."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as e:
        raise FlowError(f"unreadable DRC database: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC database has no items section")
    by_rule = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError("a DRC item without a rule")
        by_rule[rule] = by_rule.get(rule, 0) + 1
    said = re.findall(r"^Number of DRC errors: (\d+)\s*$", log, flags=re.M)
    if len(said) != 1:
        raise FlowError("the DRC log has no single 'Number of DRC errors' line")
    if int(said[0]) != sum(by_rule.values()):
        raise FlowError(f"the DRC log counts {said[0]} errors, the database {sum(by_rule.values())}")
    return sum(n for r, n in by_rule.items() if r not in CHIP_DENSITY), by_rule


def lvsdb_xref(lvsdb: str) -> list:
    """The cross-reference section of a KLayout LVS database, as nested (key, items) nodes; an
    empty pair () is (None, [])."""
    stack, xref, depth, word, pos = [], None, 0, None, 0
    while m := LVSDB_TOKEN.match(lvsdb, pos):
        pos = m.end()
        opened, closed, single, double, bare = m.groups()
        key = word if opened and m.start(1) == m.start() else None     # KEY( with no space
        if word is not None and key is None and stack:
            stack[-1][1].append(word)
        word = None
        if opened:
            if depth == 0 and key in ("Z", "xref"):
                if xref is not None:
                    raise FlowError("the LVS database has two cross-reference sections")
                xref = (key, [])
                stack.append(xref)
            elif stack:
                stack[-1][1].append((key, []))
                stack.append(stack[-1][1][-1])
            depth += 1
        elif closed:
            if depth == 0:
                raise FlowError("the LVS database closes a bracket it never opened")
            depth -= 1
            if stack:
                stack.pop()
        else:
            word = next((w for w in (single, double, bare) if w is not None), None)
    if lvsdb[pos:].strip() or depth or word is not None:
        raise FlowError("the LVS database is truncated or garbled")
    if xref is None:
        raise FlowError("the LVS database has no cross-reference section: no comparison ran")
    return xref[1]


def lvs_status(node) -> str:
    """Status of one cross-reference pair; a side with no partner is ()."""
    key, items = node
    sides = items[:2]
    if len(sides) != 2 or any(not isinstance(x, str) and x != (None, []) for x in sides) \
            or sides == [(None, []), (None, [])]:
        raise FlowError(f"an LVS pair {key}(...) without its two sides")
    status = items[2] if len(items) > 2 and isinstance(items[2], str) else None
    if status not in LVS_STATUS:
        raise FlowError(f"an LVS pair {key}(...) with status {status!r}")
    return LVS_STATUS[status]


def read_lvs(lvsdb: Path, log: Path, top: str) -> tuple[int, dict, dict]:
    """(mismatches, pairs compared by kind, mismatches by kind) of a KLayout LVS database: the
    circuits, nets, pins, devices and instances that are not matched (mismatch, nomatch, skipped;
    a matched side with no partner is the deck's own call). The deck's verdict in log must agree,
    and the top circuit must be compared."""
    try:
        lvsdb, log = lvsdb.read_text(), log.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise FlowError(f"unreadable LVS report: {e}") from None
    compared = dict.fromkeys(("circuits", "nets", "pins", "devices", "instances", "warnings"), 0)
    mismatched = dict.fromkeys(("circuits", "nets", "pins", "devices", "instances"), 0)
    tops = 0
    for circuit in lvsdb_xref(lvsdb):
        if isinstance(circuit, str) or circuit[0] not in ("X", "circuit"):
            raise FlowError(f"the LVS cross-reference holds {circuit!r} where a circuit belongs")
        status = lvs_status(circuit)
        compared["circuits"] += 1
        mismatched["circuits"] += status not in ("match", "warning")
        tops += any(isinstance(x, str) and x.lower() == top.lower() for x in circuit[1][:2])
        for part in circuit[1][3:]:
            if isinstance(part, str) or part[0] not in ("Z", "xref"):
                continue
            for pair in part[1]:
                kind = None if isinstance(pair, str) else LVS_PAIRS.get(pair[0])
                if kind is None:
                    raise FlowError(f"unknown LVS cross-reference entry {pair!r}")
                status = lvs_status(pair)
                compared[kind] += 1
                compared["warnings"] += status == "warning"
                mismatched[kind] += status not in ("match", "warning")
    if tops != 1:
        raise FlowError(f"the LVS cross-reference holds the top circuit {top} {tops} times")
    if not compared["instances"]:
        raise FlowError("the LVS cross-reference compared no instance")
    said = [match for line in log.splitlines() for text, match in LVS_VERDICTS.items()
            if line.rstrip().endswith(text)]
    if len(said) != 1:
        raise FlowError("the LVS log has no single verdict line")
    count = sum(mismatched.values())
    if said[0] != (count == 0):
        raise FlowError(f"the LVS log says the netlists {'match' if said[0] else 'differ'}, "
                        f"the database counts {count} mismatches")
    return count, compared, mismatched


# ---- runs ----------------------------------------------------------------------------------
def run_folder() -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "flow" if base else ROOT / "build" / "runs" / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) holds no OpenROAD-flow-scripts Makefile")
    return Path(home)


def make(home: Path, folder: Path, targets: list[str], log: Path) -> str:
    cmd = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}",
           f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}", *targets]
    with open(log, "w") as out:
        out.write("# " + " ".join(cmd) + "\n")
        out.flush()
        p = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if p.returncode:
        raise FlowError(f"make {' '.join(targets) or '(all)'} exited {p.returncode}; see {log}")
    return log.read_text()


def figures_at(corner: str, lib: str, results: Path, folder: Path) -> Path:
    """figures.tcl at one corner; returns the prefix of its reports."""
    prefix = folder / f"figures_{corner}"
    env = dict(os.environ, AMETAP_LIB=lib, AMETAP_ODB=str(results / "6_final.odb"),
               AMETAP_SPEF=str(results / "6_final.spef"), AMETAP_SDC=str(SDC),
               AMETAP_OUT=str(prefix))
    log = folder / f"figures_{corner}.log"
    with open(log, "w") as out:
        p = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(FIGURES_TCL)],
                           stdout=out, stderr=subprocess.STDOUT, cwd=folder, env=env)
    if p.returncode:
        raise FlowError(f"figures.tcl at {corner} exited {p.returncode}; see {log}")
    return prefix


def lvs(home: Path, gds: Path, cdl: Path, top: str, folder: Path) -> tuple[int, dict, dict]:
    """The platform's LVS deck in batch mode on gds against cdl; one thread (it sets none)."""
    deck = home / LVS_DECK
    if not deck.is_file():
        raise FlowError(f"no LVS deck {LVS_DECK} under FLOW_HOME")
    report, log = folder / "6_lvs.lvsdb", folder / "6_lvs.log"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"schematic={cdl}",
           "-rd", f"report={report}", "-rd", f"target_netlist={folder / '6_lvs_extracted.cir'}",
           "-rd", f"topcell={top}", "-rd", f"run_mode={LVS_MODE}"]
    with open(log, "w") as out:
        p = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if p.returncode:
        raise FlowError(f"the LVS deck exited {p.returncode}; see {log}")
    return read_lvs(report, log, top)


def cpu_seconds() -> float:
    """CPU of this bench and its finished children."""
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return kids.ru_utime + kids.ru_stime + own.ru_utime + own.ru_stime


def main() -> int:
    ap = argparse.ArgumentParser(description="ametap_ctrl through the stock OpenROAD flow")
    ap.parse_args()
    wall = time.time()
    folder = run_folder()
    home = flow_home()

    names = ["DESIGN_NAME", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR", "CDL_FILE",
             *CORNER_LISTS.values()]
    found = read_make_vars(make(home, folder, [f"print-{n}" for n in names],
                                folder / "make_vars.log"), names)
    libs = {}
    for corner, name in CORNER_LISTS.items():
        files = found[name].split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{name} is not one Liberty file: {found[name]!r}")
        libs[corner] = files[0]
    results, logs = Path(found["RESULTS_DIR"]), Path(found["LOG_DIR"])
    reports = Path(found["REPORTS_DIR"])

    make(home, folder, [], folder / "make.log")
    for needed in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow ended without {needed}")
    drc_log = make(home, folder, ["drc"], folder / "make_drc.log")
    drc_count, drc_rules = read_drc((reports / "6_drc.lyrdb").read_text(), drc_log)

    if Path(found["CDL_FILE"]).name != STDCELL_CDL:
        raise FlowError(f"CDL_FILE is not the platform's {STDCELL_CDL}: {found['CDL_FILE']!r}")
    lvs_cpu = -cpu_seconds()
    cdl = Path(found["OBJECTS_DIR"]) / "6_final_concat.cdl"
    make(home, folder, [str(cdl)], folder / "make_cdl.log")
    lvs_count, lvs_compared, lvs_mismatched = lvs(home, results / "6_final.gds", cdl,
                                                  found["DESIGN_NAME"], folder)
    lvs_cpu += cpu_seconds()

    setup, hold, power = {}, {}, None
    for corner in (*TIMING_CORNERS, POWER_CORNER):
        prefix = figures_at(corner, libs[corner], results, folder)
        if corner in TIMING_CORNERS:
            setup[corner], hold[corner] = read_slack(Path(f"{prefix}.slack.txt").read_text())
        if corner == POWER_CORNER:
            power = read_power_mw(Path(f"{prefix}.power.json").read_text())
            typ_max, typ_min = read_slack(Path(f"{prefix}.slack.txt").read_text())
    count, count_lines = violations(logs)
    count += drc_count
    count_lines.append(f"klayout minimal deck, outside the chip density rules {drc_count}")
    final = read_metrics(logs / "6_report.json")
    areas = {name: read_area(final, key) for name, key in AREAS}

    setup_ns, setup_at = worst(setup)
    hold_ns, hold_at = worst(hold)
    cpu = cpu_seconds() / 60

    print(f"# flow bench: rtl/ametap_ctrl.sv through {home} (ihp-sg13g2), "
          f"flow/ametap_ctrl/config.mk, NUM_CORES={NUM_CORES}; run folder {folder}")
    print("# timing: 6_final.odb with 6_final.spef and flow/ametap_ctrl/constraint.sdc (75 MHz, "
          "set_timing_derate early 0.95, late 1.05), one Liberty corner loaded at a time")
    for corner in (*TIMING_CORNERS, POWER_CORNER):
        print(f"# {corner}: {libs[corner]}")
    for corner in TIMING_CORNERS:
        print(f"# {corner}: worst slack max {setup[corner]:.4f} ns, min {hold[corner]:.4f} ns")
    print(f"# typ: worst slack max {typ_max:.4f} ns, min {typ_min:.4f} ns (not judged)")
    print("# power: typical corner, up at 0.5 transitions a cycle, the other inputs held, "
          "activity propagated from them and from the clock")
    for line in count_lines:
        print(f"# count {line}")
    density = {r: n for r, n in sorted(drc_rules.items()) if r in CHIP_DENSITY}
    print(f"# not counted, chip density rules of the klayout deck: "
          f"{', '.join(f'{r} {n}' for r, n in density.items()) or 'none'}")
    print(f"# lvs: {LVS_DECK} ({LVS_MODE} mode, one thread) on 6_final.gds against "
          f"6_final_concat.cdl (write_cdl of 6_final.odb, then {STDCELL_CDL}); {lvs_cpu:.0f} s CPU")
    print("# lvs compared: " + ", ".join(f"{k} {n}" for k, n in lvs_compared.items()))
    print("# lvs mismatched: " + ", ".join(f"{k} {n}" for k, n in lvs_mismatched.items()))
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                "finish__design__instance__utilization", "finish__design__die__area",
                "finish__design__core__area", "finish__timing__setup__ws", "finish__timing__hold__ws"):
        print(f"# flow's final report: {key} {final.get(key, 'missing')}")
    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"route_violations = {count}")
    print(f"lvs_mismatches = {lvs_count}")
    print(f"logic_power_mw = {power:.4f}")
    for name, key in AREAS:
        print(f"{name} = {areas[name]:.1f}")
    print(f"# worst setup at {setup_at}, worst hold at {hold_at}")
    print(f"cpu_minutes = {cpu:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as e:
        print(f"flow bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        sys.exit(2)
