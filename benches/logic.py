#!/usr/bin/env python3
# ============================================================================
# logic.py  logic bench: RTL inside the edge model, reset test
# ============================================================================
"""    cases     = cocotb cases (tests/logic/logic_cases.py, every corner table) + reset tests
    failures  = those that failed or could not run; each is printed as a miss by name
"""
from __future__ import annotations

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import model  # noqa: E402

ROOT = model.ROOT
CASES = ROOT / "tests" / "cases"
RESET_TEST = ROOT / "tests" / "test_rtl_reset.py"
CORNERS = ("tt", "ss", "ff")


def run_folder() -> Path:
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "logic" if base else ROOT / "build" / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def n_coarse(corners, cases: Path) -> int:
    sizes = {model.Table.from_csv(cases / f"model_table_{c}.csv").n_coarse for c in corners}
    if len(sizes) != 1:
        raise ValueError(f"corner tables disagree on the coarse codes: {sizes}")
    return sizes.pop()


def cocotb_cases(folder: Path, corners, cases: Path, only=None) -> list[dict]:
    return model.run_cocotb("logic_cases", folder / "cocotb", n_coarse=n_coarse(corners, cases),
                            paths=[ROOT / "tests" / "logic"], test_filter=only,
                            env_extra={"AMETAP_LOGIC_CORNERS": ",".join(corners),
                                       "AMETAP_LOGIC_CASES": str(cases)})


def reset_test(folder: Path) -> list[dict]:
    """tests/test_rtl_reset.py under pytest; one entry a test from its JUnit file."""
    xml = folder / "reset.xml"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        f"--junitxml={xml}", str(RESET_TEST)],
                       cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (folder / "reset.log").write_text(p.stdout + p.stderr)
    if not xml.is_file():
        return [dict(name="rtl_reset", passed=False, message=f"pytest exit {p.returncode}, no results",
                     ran=False)]
    out = []
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        out.append(dict(name=f"rtl_reset.{case.get('name')}", passed=bad is None,
                        message="" if bad is None else (bad.get("message") or "")[:300]))
    if not out or p.returncode not in (0, 1):
        out.append(dict(name="rtl_reset", passed=False, message=f"pytest exit {p.returncode}",
                        ran=False))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description="logic bench: the RTL inside the edge model")
    ap.add_argument("--corners", default=",".join(CORNERS), help="corner tables to run")
    ap.add_argument("--no-reset-test", action="store_true", help="cocotb cases only")
    ap.add_argument("--only", default=None, help="regular expression of case names (cocotb cases)")
    ap.add_argument("--cases", default=str(CASES), help="folder of the corner tables")
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    wall = time.time()
    folder = run_folder()
    results = []
    try:
        results += cocotb_cases(folder, corners, Path(a.cases).resolve(), a.only)
    except Exception as e:                          # a run that cannot complete is a miss
        results.append(dict(name="cocotb", passed=False, message=f"{type(e).__name__}: {e}",
                            ran=False))
    if not a.no_reset_test:
        results += reset_test(folder)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (kids.ru_utime + kids.ru_stime + own.ru_utime + own.ru_stime) / 60
    cases = Path(a.cases).resolve()
    print(f"# logic bench: rtl/ametap_ctrl.sv on Icarus inside the edge model, corner tables "
          f"{', '.join(corners)} ({cases}); run folder {folder}")
    for c in corners:
        try:
            print(f"# table {c}: {model.Table.from_csv(cases / f'model_table_{c}.csv').source}")
        except (OSError, ValueError) as e:
            print(f"# table {c}: unreadable ({e})")
    for r in results:
        if r["passed"]:
            print(f"# pass {r['name']}")
    for r in results:
        if not r["passed"]:
            print(f"# miss {r['name']}: {r['message'].strip().splitlines()[0] if r['message'].strip() else ''}")
    failures = sum(1 for r in results if not r["passed"])
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"cpu_minutes = {cpu:.2f}")
    print(f"wall_minutes = {(time.time() - wall) / 60:.2f}")
    # A failing case is a figure for sign-off to judge; only a bench that could not run exits 2.
    return 2 if any(r.get("ran") is False for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
