#!/usr/bin/env python3
# =============================================================================
# ripple_crossings.py  supply_ripple at every crossing, into a record
# =============================================================================
"""The ripple bench (benches/ripple.py) once at each crossing of 1.14 and 1.26 V with -40 and
125 C on tt, ss and ff transistors, passives by process; on tt and ss transistors again with rppd,
cap_cmim and hbt at bcs, the filter's least R and C; and at tt itself; one ngspice a job,
--jobs jobs at once. Each run's output goes to build/ripple_crossings/NAME.log; with --record
the figures go to doc/records/ripple_crossings.json, which the datasheet reads. A run that fails
or prints no figure fails the whole, and nothing is written.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import spice  # noqa: E402

OUT = ROOT / "build" / "ripple_crossings"
RECORD = ROOT / "doc" / "records" / "ripple_crossings.json"
FIGURES = ("lock_c", "lock_t", "delay_pkpk_ps", "rx_pkpk_ps", "slave_unit_pkpk_ps",
           "clk90_buffer_pkpk_ps", "vdda_pkpk_mv")
POINTS = ([(p, v, t, None) for p in ("tt", "ss", "ff") for v in (1.14, 1.26) for t in (-40, 125)]
          + [(p, v, t, "bcs") for p in ("tt", "ss") for v in (1.14, 1.26) for t in (-40, 125)]
          + [("tt", 1.20, 27, None)])


def run(point: tuple[str, float, float, str | None]) -> dict:
    process, vdd, temp, passives = point
    name = f"{process}_{vdd:g}V_{temp:g}C" + (f"_{passives}" if passives else "")
    env = dict(os.environ, SIGNOFF_DIR=str(OUT / name))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_PASSIVES", None)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "ripple.py"), "--corner", process,
                        "--vdd", f"{vdd:g}", "--temp", f"{temp:g}"]
                       + (["--passives", passives] if passives else []), cwd=ROOT, env=env,
                       capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(p.stdout + p.stderr)
    values = dict(re.findall(r"(?m)^([a-z_0-9]+) = ([-+0-9.eE]+)$", p.stdout))
    missing = [k for k in FIGURES if k not in values]
    if p.returncode != 0 or missing:
        raise RuntimeError(f"{name}: ripple bench exited {p.returncode}, missing {missing} "
                           f"(build/ripple_crossings/{name}.log)")
    return {"process": process, "vdd": vdd, "temp": temp,
            "passives": passives or spice.CORNERS[process]["res"],
            "code": [int(float(values["lock_c"])), int(float(values["lock_t"]))],
            **{k: float(values[k]) for k in FIGURES[2:]}}


def main() -> int:
    ap = argparse.ArgumentParser(description="supply_ripple at every crossing")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--record", action="store_true", help="write doc/records/ripple_crossings.json")
    a = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        try:
            runs = list(ex.map(run, POINTS))
        except RuntimeError as e:
            print(f"ripple crossings failed: {e}", file=sys.stderr)
            return 2
    for r in runs:
        print(f"{r['process']} {r['vdd']:g} V {r['temp']:g} C passives {r['passives']}: "
              f"{r['delay_pkpk_ps']:.2f} ps at {tuple(r['code'])}")
    if a.record:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        RECORD.parent.mkdir(parents=True, exist_ok=True)
        RECORD.write_text(json.dumps({
            "generated_by": "benches/ripple_crossings.py --record (make ripple-crossings); do not edit",
            "commit": head + ("+changes" if dirty else ""), "date": time.strftime("%Y-%m-%d"),
            "view": spice.view(), "runs": runs}, indent=1) + "\n")
        print(f"# wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
