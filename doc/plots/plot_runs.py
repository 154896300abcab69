#!/usr/bin/env python3
# =============================================================================
# plot_runs.py  the datasheet's plots, from bench run folders
# =============================================================================
"""Writes doc/plots/tuning.png and doc/plots/lock_tt.png (generated files, committed with this
script) from the run folders named on the command line; each plot's title names its runs.

    tuning.png   unit rising delay at every measured code, from benches/unit.py delay_table.csv
    lock_tt.png  master code and lock against divided cycles, from the loop bench's settling run
                 (settle.txt) and, when given, the whole loop on transistors (make loop, ngspice.log)
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from ametap import loopbench  # noqa: E402
from ametap.wave import crossings, level_at  # noqa: E402

OUT = Path(__file__).resolve().parent
NF = 16
PROGRESS = re.compile(r"progress (\d+) [pf]s code (\d+) (\d+) lock (\d) K (\d+)")


# ---- tuning -----------------------------------------------------------------
def tuning(units: list[tuple[str, Path]], run: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for label, folder in units:
        rows = list(csv.DictReader(open(folder / "delay_table.csv")))
        pts = sorted((int(r["c"]) * NF + int(r["t"]), float(r["d_rise_ps"])) for r in rows)
        x, y = zip(*pts)
        ax.plot(x, y, ".", ms=2.5, label=label)
    ax.axhline(395, color="k", lw=0.6, ls="--")
    ax.axhline(625, color="k", lw=0.6, ls=":")
    ax.text(2, 405, "delay_min_ss: d(0,0) <= 395 ps at ss", fontsize=7)
    ax.text(2, 635, "delay_max_ff: d(15,16) - step >= 625 ps at ff", fontsize=7)
    ax.set_xlabel("code c*16 + t (each coarse code at t = 0 and 16; every t at c = 0, 8, 15)")
    ax.set_ylabel("unit rising delay (ps)")
    ax.set_title(f"Delay unit, schematic: benches/unit.py, {run}", fontsize=8)
    ax.legend(fontsize=7, markerscale=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


# ---- lock -------------------------------------------------------------------
def settle_codes(folder: Path, vdd: float) -> tuple[list, list, list]:
    t, v = loopbench.read_wrdata(folder / "settle.txt")
    t = t * 1e9
    half = vdd / 2
    div = crossings(t, v["v(clk_div)"], half)
    div = div[div > loopbench.SETTLE_RELEASE_NS]
    cyc, code, lock = [], [], []
    for k, e in enumerate(div):
        c = sum((level_at(t, v[f"v(cmb{i})"], e - 0.5) > half) << i for i in range(5))
        f = sum((level_at(t, v[f"v(tmb{i})"], e - 0.5) > half) << i for i in range(5))
        cyc.append(k)
        code.append(c * NF + f)
        lock.append(level_at(t, v["v(lock)"], e - 0.5) > half)
    return cyc, code, lock


def full_codes(folder: Path, release_ns: float) -> tuple[list, list, list]:
    cyc, code, lock = [], [], []
    for line in (folder / "ngspice.log").read_text().splitlines():
        m = PROGRESS.match(line)
        if m and int(m.group(1)) / 1e6 > release_ns:
            cyc.append(len(cyc))
            code.append(int(m.group(2)) * NF + int(m.group(3)))
            lock.append(m.group(4) == "1")
    return cyc, code, lock


def lock_tt(settle: Path, full: Path | None, run: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    cyc, code, lock = settle_codes(settle, 1.2)
    ax.step(cyc, code, where="post", lw=1.2, label="settling run (behavioural units)")
    lo, hi = min(code) - 1, max(code) + 1
    if full is not None:
        fc, fcode, flock = full_codes(full, 20.0)
        ax.step(fc, fcode, where="post", lw=0.9, ls="--", label="whole loop on transistors")
        lo, hi = min(lo, min(fcode) - 1), max(hi, max(fcode) + 1)
    ax.fill_between(cyc, lo, hi, where=lock, step="post", alpha=0.15, label="lock (settling run)")
    ax.set_xlabel("divided-clock cycles after reset release")
    ax.set_ylabel("master code c*16 + t")
    ax.set_title(f"Loop from preset, tt, 500 MHz, schematic: {run}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--unit", nargs=2, action="append", metavar=("LABEL", "FOLDER"), default=[],
                    help="a unit bench run folder holding delay_table.csv, and its legend label")
    ap.add_argument("--settle", type=Path, help="the loop bench's settling run folder at tt")
    ap.add_argument("--full", type=Path, default=None, help="the whole loop's run folder (make loop)")
    ap.add_argument("--run", default="", help="the runs' date and place, for the titles")
    a = ap.parse_args()
    if a.unit:
        tuning([(lab, Path(f)) for lab, f in a.unit], a.run)
    if a.settle:
        lock_tt(a.settle, a.full, a.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
