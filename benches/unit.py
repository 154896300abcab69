#!/usr/bin/env python3
"""Command bench: the delay unit between copies of a unit, over the model's code grid.

Run by signoff (SIGNOFF_* environment) or by hand: benches/unit.py --corner tt [--temp T].
Prints each figure as 'name = number' (schematic figures of this run) and writes the signed
fine steps d(c, t+1) - d(c, t), rising and falling, as fine_steps.csv and the whole delay table
as delay_table.csv in its run folder. Exits non-zero when any simulation or measure fails.
"""
from __future__ import annotations

import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice, unitbench  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--temp", type=float, default=None, help="junction temperature, C")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    tag = f"unit_{spice.corner_name()}" + ("" if a.temp is None else f"_{a.temp:g}C")
    folder = spice.workdir(tag)
    try:
        fig = unitbench.measure(corner=corner, temp=a.temp, folder=folder)
    except spice.SimError as e:
        print(f"unit bench failed: {e}", file=sys.stderr)
        return 1
    with open(folder / "fine_steps.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["c", "t", "step_rise_ps", "step_fall_ps"])
        for c, t, r, fa in fig["_fine_steps"]:
            w.writerow([c, t, f"{r:.2f}", f"{fa:.2f}"])
    with open(folder / "delay_table.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["c", "t", "d_rise_ps", "d_fall_ps"])
        for (c, t), (r, fa) in sorted(fig["_table"].items()):
            w.writerow([c, t, f"{r:.2f}", f"{fa:.2f}"])
    print(f"# unit bench, schematic, corner {spice.corner_name()}"
          + ("" if a.temp is None else f", {a.temp:g} C") + f", run folder {folder}")
    for k, v in fig.items():
        if k.startswith("unit."):
            print(f"{k[5:]} = {v:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
