#!/usr/bin/env python3
# ============================================================================
# slave_steps.py  the slave's coarse steps, from the logic itself
# ============================================================================
"""Runs the logic bench's case slave_steps_in_lock (rtl/ametap_ctrl.sv on Icarus inside the edge
model, every trim from -15 to +15 and back, 400, 500 and 600 MHz) on the corner tables and
writes every coarse step the slave took to tests/cases/slave_steps.json, the step list of the
code-step sweep (benches/retime_sweep.py). A failed case fails the run and writes nothing.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import model  # noqa: E402

ROOT = model.ROOT
CASES = ROOT / "tests" / "cases"
OUT = CASES / "slave_steps.json"
RATES = (400, 500, 600)


def main() -> int:
    ap = argparse.ArgumentParser(description="the slave's coarse steps from the logic")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--out", default=str(OUT))
    args = ap.parse_args()
    corners = [c for c in args.corners.split(",") if c]
    base = os.environ.get("SIGNOFF_DIR")
    folder = (Path(base) if base else ROOT / "build") / "slave_steps"
    if folder.exists():
        shutil.rmtree(folder)
    n_coarse = {model.Table.from_csv(CASES / f"model_table_{c}.csv").n_coarse for c in corners}
    if len(n_coarse) != 1:
        raise SystemExit(f"corner tables disagree on the coarse codes: {n_coarse}")
    results = model.run_cocotb("logic_cases", folder, n_coarse=n_coarse.pop(),
                               paths=[ROOT / "tests" / "logic"], test_filter="slave_steps_in_lock",
                               env_extra={"AMETAP_LOGIC_CORNERS": ",".join(corners),
                                          "AMETAP_LOGIC_CASES": str(CASES)})
    bad = [r for r in results if not r["passed"]]
    for r in bad:
        print(f"miss {r['name']}: {r['message'][:300]}")
    if bad or len(results) != len(corners) * len(RATES):
        print(f"slave_steps: {len(bad)} of {len(results)} cases failed; nothing written")
        return 1
    runs = []
    for corner in corners:
        for mhz in RATES:
            f = folder / f"slave_steps_{corner}_{mhz}.json"
            if not f.is_file():
                raise SystemExit(f"the case wrote no {f.name}")
            runs.append(json.loads(f.read_text()))
    out = dict(generated="by benches/slave_steps.py from the logic bench case slave_steps_in_lock "
                         "on the corner tables of tests/cases; do not edit",
               runs=runs)
    Path(args.out).write_text(json.dumps(out, indent=1) + "\n")
    for r in runs:
        pairs = sorted({(tuple(s["old"]), tuple(s["new"])) for s in r["steps"]})
        print(f"{r['corner']} {r['mhz']} MHz: {len(r['steps'])} slave coarse steps, "
              f"{len(pairs)} distinct: {pairs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
