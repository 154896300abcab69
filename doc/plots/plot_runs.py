#!/usr/bin/env python3
# =============================================================================
# plot_runs.py  the datasheet's plots, from bench run folders
# =============================================================================
"""Writes doc/plots/tuning.png and doc/plots/lock_tt.png (generated files, committed with this
script) from the run folders named on the command line; each plot's title names its runs.

    tuning.png   unit rising delay at every measured code, from benches/unit.py delay_table.csv
    lock_tt.png  the whole loop on transistors (make loop): master code against the model's on the
                 same start, and the master phase at every reference edge from reset
"""
from __future__ import annotations

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from ametap import loopbench  # noqa: E402
from ametap.wave import crossings  # noqa: E402

OUT = Path(__file__).resolve().parent
NF = 16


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
def lock_tt(full: Path, run: str) -> None:
    """Codes of the whole loop and of the model on the same start; the master phase at every
    reference edge from reset, each reference edge paired with its own line edge."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_full
    saved = json.loads((full / "model_step.json").read_text())
    vdd, trace = saved["vdd"], saved["step"]["trace"]
    steps = loop_full.divided_cycles(full)
    when = [w for w, _, _ in steps]
    t, v = loopbench.read_wrdata(full / "full.txt")
    t = t * 1e9
    ref = crossings(t, v["v(xtop.rx_pdck)"], vdd / 2)
    line = loop_full.line_of_each_edge(ref, crossings(t, v["v(xtop.m4)"], vdd / 2), loop_full.PERIOD_NS)
    ref = ref[:len(line)]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    a1.step(when, [c * NF + f for _, (c, f), _ in steps], where="post", lw=1.2,
            label="whole loop on transistors")
    mc = [(when[r[0]], r[1][0][0] * NF + r[1][0][1]) for r in trace if 0 <= r[0] < len(when)]
    a1.step([w for w, _ in mc], [c for _, c in mc], where="post", lw=0.9, ls="--",
            label="model, same start")
    a1.set_ylabel("master code c*16 + t")
    a1.legend(fontsize=7)
    phase = (line - ref - loop_full.PERIOD_NS) * 1000.0
    a2.plot(ref, phase, ".", ms=2)
    a2.axhline(0, color="k", lw=0.6)
    a2.set_ylim(-120, 60)
    a2.set_ylabel("master phase t(U4) - t(ref) - T (ps)")
    a2.set_xlabel("time (ns)")
    for ax in (a1, a2):
        on = [w for w, _, lk in steps if lk]
        if on:
            ax.axvspan(on[0], t[-1], alpha=0.12, color="g", label="lock")
        ax.grid(alpha=0.3)
    a1.set_title(f"Lock transient, tt, 500 MHz, schematic, make loop: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--unit", nargs=2, action="append", metavar=("LABEL", "FOLDER"), default=[],
                    help="a unit bench run folder holding delay_table.csv, and its legend label")
    ap.add_argument("--full", type=Path, default=None, help="the whole loop's run folder (make loop)")
    ap.add_argument("--run", default="", help="the runs' date and place, for the titles")
    a = ap.parse_args()
    if a.unit:
        tuning([(lab, Path(f)) for lab, f in a.unit], a.run)
    if a.full:
        lock_tt(a.full, a.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
