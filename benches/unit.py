#!/usr/bin/env python3
# ============================================================================
# unit.py  delay unit between real units, over the model's code grid
# ============================================================================
"""Command bench of the delay unit (ametap/unitbench.py has its equations).

Run by signoff (SIGNOFF_* environment) or by hand: benches/unit.py --corner tt [--temp T].
The units sit on vdda, below the pin by the committed model's drop of the supply filter: the
grid and d(0, 0) at 600 MHz's drop (the lowest vdda, the slowest unit), the top codes at 400 MHz's
(the highest, the fastest); the drops are the corner's own at either temperature end.
Prints each figure as 'name = number', schematic figures of this run, and writes
delay_table.csv and fine_steps.csv in its run folder. Exits non-zero when a run or a measure
fails. One ngspice process at a time.
"""
from __future__ import annotations

import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import fit, spice, unitbench  # noqa: E402

# The delay rows' corners (signoff/ametap.limits.toml; tests/test_unitbench.py holds them to it):
# delay_min_ss reads d(0, 0) at ss alone and delay_max_ff the top codes at ff alone, each at the
# temperature entries; a plain corner run reads neither, and a run of the same bench at the
# entry gives them.
DELAY_ENDS = {"ss": ("min",), "ff": ("max",)}


def main() -> int:
    ap = argparse.ArgumentParser(description="delay unit bench")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--temp", type=float, default=None, help="junction temperature, C")
    ap.add_argument("--ends", action="store_true", help="only the delay rows' codes (see below)")
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = None if os.environ.get("SIGNOFF_HEADER") and not a.corner else (a.corner or spice.corner_name())
    temp = a.temp if a.temp is not None else spice.temp_of(corner)
    tag = f"unit_{spice.corner_name()}" + ("" if a.temp is None else f"_{a.temp:g}C")
    folder = spice.workdir(tag)
    cpu = time.process_time()
    child = os.times()
    # In a row's temperature entry (its header opens '* ss temp=125') sign-off judges only the delay
    # rows (delay_min_ss at ss, delay_max_ff at ff), so only that corner's row's codes run there, at
    # the corner's own temperature too, where the corner's plain run has the whole grid; the whole
    # grid at both temperature ends, and both ends at any corner with --ends, are run by hand
    # (benches/unit.py --corner ss --temp -40) and recorded in doc/.
    header = os.environ.get("SIGNOFF_HEADER")
    at_entry = bool(header) and " temp=" in Path(header).read_text().split("\n", 1)[0]
    own = spice.CORNERS[spice.corner_name()]["temp"]
    ends = a.ends or at_entry or (bool(header) and abs(temp - own) > 0.5)
    which = ("min", "max")
    if header and not a.ends:
        which = DELAY_ENDS.get(spice.corner_name(), which)
    params = fit.read_cases(spice.corner_name())[1]
    drop_min, drop_max = params.drop_at(600) / 1e3, params.drop_at(400) / 1e3
    try:
        if ends:
            fig = unitbench.measure_ends(corner=corner, temp=a.temp, folder=folder, drop_min=drop_min,
                                         drop_max=drop_max, ends=which)
            done = os.times()
            cpu_min = (time.process_time() - cpu + done.children_user - child.children_user
                       + done.children_system - child.children_system) / 60
            runs = " and ".join({"min": f"d(0, 0) {drop_min * 1e3:.1f} mV below the pin",
                                 "max": f"the top codes {drop_max * 1e3:.1f} mV"}[w] for w in which)
            print(f"# unit bench, delay rows only, {spice.view()}, corner {spice.corner_name()}, {temp:g} C, "
                  f"vdda for {runs}; run folder {folder}")
            for k, v in fig.items():
                print(f"{k[5:]} = {v:.2f}")
            print(f"cpu_minutes = {cpu_min:.2f}")
            return 0
        fig = unitbench.measure(corner=corner, temp=a.temp, folder=folder, drop=drop_min)
        # the grid's top codes sit at 600 MHz's drop, not at the delay_max row's 400 MHz: its
        # figures run at the temperature entries (DELAY_ENDS), and are not printed here
        for k in ("unit.delay_max_ps", "unit.delay_max_less_step_ps"):
            fig.pop(k)
    except (spice.SimError, KeyError, ValueError) as e:
        print(f"unit bench failed: {e}", file=sys.stderr)
        done = os.times()
        print(f"cpu_minutes = {(time.process_time() - cpu + done.children_user - child.children_user + done.children_system - child.children_system) / 60:.2f}")
        return 1
    done = os.times()
    cpu_min = (time.process_time() - cpu + done.children_user - child.children_user
               + done.children_system - child.children_system) / 60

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

    print(f"# unit bench, {spice.view()}, corner {spice.corner_name()}, {temp:g} C, vdda {drop_min * 1e3:.1f} mV "
          f"below the pin (600 MHz); the delay_max row's top codes run at the temperature entries (or "
          f"--ends); run folder {folder}")
    print("# load: DUT driven by a unit at (0, t), into a unit at (0, 0) (both cut behind coarse "
          "element 1: elements 2 to 15 hold still at code 0) whose output drives one "
          "unit-input load; 4 fF of wire on each hop")
    for k, v in fig.items():
        if k.startswith("unit."):
            print(f"{k[5:]} = {v:.3f}" if k.endswith(("steps_min", "ratio_max")) else f"{k[5:]} = {v:.2f}")
    print(f"cpu_minutes = {cpu_min:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
