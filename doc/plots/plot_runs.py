#!/usr/bin/env python3
"""Plots for the README from bench runs left in build/runs/ (generated files: this script writes
doc/plots/*.png; run the benches first, then `python3 doc/plots/plot_runs.py`).

- tuning.png: the unit's rising delay against the combined code c*K + t (K = 16 here, for the
  plot's axis only), from benches/unit.py at ss 125 C, ss -40 C, ff -40 C and ff 125 C (schematic).
- lock_tt.png: the settling run of the loop bench at tt (make loop CORNER=tt): the master's fine
  code and the lock flag against divided-clock cycles after reset release.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from ametap import loopbench  # noqa: E402
from ametap.wave import crossings, level_at  # noqa: E402

OUT = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "runs"


def tuning():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp in (("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125)):
        f = RUNS / corner / f"unit_{corner}_{temp}C" / "delay_table.csv"
        rows = list(csv.DictReader(open(f)))
        pts = sorted((int(r["c"]) * 16 + int(r["t"]), float(r["d_rise_ps"])) for r in rows
                     if int(r["t"]) in (0, 16))
        x, y = zip(*pts)
        ax.plot(x, y, ".-", ms=3, lw=0.8, label=f"{corner} {temp} C")
    ax.axhline(395, color="k", lw=0.6, ls="--")
    ax.text(250, 300, "delay_min_ss limit: 395 ps (dashed)", fontsize=7)
    ax.set_xlabel("code c*16 + t (every coarse code at t = 0 and 16)")
    ax.set_ylabel("unit rising delay (ps)")
    ax.set_title("Delay unit tuning, schematic (benches/unit.py, 2026-12-21)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "tuning.png")


def lock_tt():
    t, v = loopbench.read_wrdata(RUNS / "tt" / "loop" / "settle" / "settle.txt")
    t = t * 1e9
    half = 0.6
    div = crossings(t, v["v(clk_div)"], half)
    div = div[div > loopbench.SETTLE_RELEASE_NS]
    cyc, code, lock = [], [], []
    for k, e in enumerate(div):
        c = sum((level_at(t, v[f"v(cmb{i})"], e - 0.5) > half) << i for i in range(5))
        f = sum((level_at(t, v[f"v(tmb{i})"], e - 0.5) > half) << i for i in range(5))
        cyc.append(k)
        code.append(c * 16 + f)
        lock.append(level_at(t, v["v(lock)"], e - 0.5) > half)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.step(cyc, code, where="post", label="master code c*16 + t")
    ax.fill_between(cyc, min(code) - 1, max(code) + 1, where=lock, step="post", alpha=0.2,
                    label="lock raised")
    ax.set_xlabel("divided-clock cycles after reset release")
    ax.set_ylabel("code")
    ax.set_title("Loop settling at tt, 500 MHz (bench loop, run 1 of 2, 2026-12-21)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock_tt()
