#!/usr/bin/env python3
# ============================================================================
# match.py  master line and slave path in the top's wiring
# ============================================================================
"""Command bench of the drive and load match (design review R11), schematic, 500 MHz.

The line is wired as in the analog top: the pad source, the receiver, U1 on the receiver's
driver and U2 to U4 each on the unit before, the unit-to-unit wires, the detector on U4 and on
the receiver's own driver; the slave unit US on its driver into the clk90 buffer, the clk0
buffer on its driver, each buffer into eight clock pins with a copy of the retimer's clock
input on its tap, and the divider. Every unit holds the same code. With d the delay at vdd/2
from a block's input to its output, rising and falling apart:

    mean    = (d_U2 + d_U3 + d_U4) / 3
    offset  = d_Uk - mean,     mismatch = max over k = 1..4 of |offset_k|    (R11: <= 1 ps)
    slave   = d_US - (d_U1 + d_U2 + d_U3 + d_U4) / 4
    pair    = d_OB90 - d_OB0
    quarter = slave + pair

At lock the four master units sum to T, so slave is how far US sits from T/4 at the same code,
and quarter is what drive and load match add to clk90 - clk0 - T/4. Edges are 20-80 % at U1's
and U2's inputs and at the two buffers' inputs. Each corner runs at a mid fine code and at both
ends of the fine range, at one coarse code. Exits non-zero when a run or a measure fails, and
when the mid code's mismatch is over 1 ps.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import spice, unitbench  # noqa: E402
from ametap.loopbench import OBUF_LOAD_FF, SOURCE  # noqa: E402
import retime as rb  # noqa: E402

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
PER_PS      = 2000.0                # 500 MHz, the loop's rate
T0_NS       = 1.0
EDGE_NUMBER = 3                     # the third edge of every node; the first two settle the line
COARSE      = 2
FINE        = (8, 0, 16)            # mid code first, then the ends of the fine range
MID         = FINE[0]
LIMIT_PS    = 1.0                   # R11
CORNERS     = ("tt", "ss")
UNITS       = ["u1", "u2", "u3", "u4", "us"]
BUFFERS     = ["ob90", "ob0"]
EDGES       = {"u1_in": "rx_u1", "u2_in": "m1", "clk90_in": "s90", "clk0_in": "rx_clk0"}
PATHS       = {"u1": ("rx_u1", "m1"), "u2": ("m1", "m2"), "u3": ("m2", "m3"), "u4": ("m3", "m4"),
               "us": ("rx_us", "s90"), "ob90": ("s90", "clk90"), "ob0": ("rx_clk0", "clk0")}


def measures() -> list[str]:
    """Every .meas name the deck prints: delays d_<path>_<r|f>, edges e_<node>_<r|f>."""
    return ([f"d_{p}_{e}" for p in PATHS for e in "rf"]
            + [f"e_{n}_{e}" for n in EDGES for e in "rf"])


def clock_input() -> str:
    """The analog top's copy of the retimer's clock input, as a subcircuit on node tap."""
    return "\n".join([".subckt clock_input tap vdd", rb.clock_input_copy("tap"), ".ends clock_input"])


def deck(corner: str | None, code: tuple[int, int]) -> str:
    bits = " ".join("vdd" if b else "0" for b in rb.word(code))
    lines = [f"* master line and slave path at code {code}", spice.header(corner), spice.netlist(),
             clock_input(), ".option method=trap chgtol=1e-15", "Vdd vdd 0 {vdd}",
             SOURCE.format(vdd="{vdd}", t0=T0_NS, hi=f"{PER_PS / 2 - 60:.1f}", per=f"{PER_PS:.1f}"),
             "Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx"]

    # master line, as in ametap_analog
    prev = "rx_u1"
    for k in range(1, 5):
        lines += [f"Xu{k} {prev} m{k} ck{k} {bits} vdd 0 ametap_unit",
                  f"Cwm{k} m{k} 0 4f   $ unit-to-unit hop (ametap_analog)",
                  *unitbench.ckc_load(f"ck{k}", f"m{k}")]
        prev = f"m{k}"
    lines += ["Xpd rx_pdck m4 up vdd 0 ametap_pd", "Cl_up up 0 3f"]

    # slave path and reference path
    lines += [f"Xus rx_us s90 cks {bits} vdd 0 ametap_unit",
              *unitbench.ckc_load("cks", "s"),
              "Cws90 s90 0 4f   $ US to its buffer (ametap_analog)",
              "Xob90 s90 clk90 tap90 vdd 0 ametap_obuf",
              "Xob0 rx_clk0 clk0 tap0 vdd 0 ametap_obuf",
              f"Cl90 clk90 0 {OBUF_LOAD_FF:.2f}f   $ 8 flip-flop clock pins",
              f"Cl0 clk0 0 {OBUF_LOAD_FF:.2f}f",
              "Cwtap90 tap90 0 2f", "Cwtap0 tap0 0 2f",
              "Xci90 tap90 vdd clock_input   $ the retimer's clock input, held between loads",
              "Xci0 tap0 vdd clock_input     $ its copy in the analog top",
              "Xdiv rx_ckb clk_div vdd 0 ametap_div8", "Cl_div clk_div 0 3f"]

    stop = T0_NS + 4 * PER_PS / 1e3
    vdd = spice.vdd_of(corner)
    hv, lo, hi, n = vdd / 2, 0.2 * vdd, 0.8 * vdd, EDGE_NUMBER
    lines += [".control", f"tran 5p {stop:.3f}n 0 5p"]
    for name, (a, b) in PATHS.items():
        lines.append(f"meas tran d_{name}_r trig v({a}) val={hv} rise={n} targ v({b}) val={hv} rise={n}")
        lines.append(f"meas tran d_{name}_f trig v({a}) val={hv} fall={n} targ v({b}) val={hv} fall={n}")
    for name, node in EDGES.items():
        lines.append(f"meas tran e_{name}_r trig v({node}) val={lo} rise={n} targ v({node}) val={hi} rise={n}")
        lines.append(f"meas tran e_{name}_f trig v({node}) val={hi} fall={n} targ v({node}) val={lo} fall={n}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def summarize(values: dict) -> dict:
    """Figures in ps from one run's measures (seconds), as the module's equations give them."""
    ps = {}
    for name in measures():
        v = values.get(name)
        if v is None or not math.isfinite(v) or v <= 0.0:
            raise ValueError(f"measure {name} missing or not a positive time: {v}")
        ps[name] = v * 1e12
    fig = {}
    for e, tag in (("r", "rise"), ("f", "fall")):
        d = {p: ps[f"d_{p}_{e}"] for p in PATHS}
        mean = (d["u2"] + d["u3"] + d["u4"]) / 3
        offsets = {u: d[u] - mean for u in ("u1", "u2", "u3", "u4")}
        for p in PATHS:
            fig[f"{p}_{tag}_ps"] = d[p]
        fig[f"u1_offset_{tag}_ps"] = offsets["u1"]
        fig[f"mismatch_{tag}_ps"] = max(abs(x) for x in offsets.values())
        fig[f"slave_{tag}_ps"] = d["us"] - (d["u1"] + d["u2"] + d["u3"] + d["u4"]) / 4
        fig[f"pair_{tag}_ps"] = d["ob90"] - d["ob0"]
        fig[f"quarter_{tag}_ps"] = fig[f"slave_{tag}_ps"] + fig[f"pair_{tag}_ps"]
        for n in EDGES:
            fig[f"edge_{n}_{tag}_ps"] = ps[f"e_{n}_{e}"]
    fig["mismatch_max_ps"] = max(fig["mismatch_rise_ps"], fig["mismatch_fall_ps"])
    return fig


def run_one(corner: str, fine: int) -> tuple[dict, float]:
    code = (COARSE, fine)
    folder = spice.workdir(f"match_{corner}_{code[0]}_{code[1]}")
    return spice.run(deck(corner, code), folder, expect=measures()), spice.temp_of(corner)


def main() -> int:
    ap = argparse.ArgumentParser(description="master line and slave path match bench")
    ap.add_argument("--corner", default=",".join(CORNERS), help="corners, comma separated (default tt,ss)")
    a = ap.parse_args()
    corners = [c for c in a.corner.split(",") if c]
    bad = [c for c in corners if c not in spice.CORNERS]
    if bad or not corners:
        print(f"match bench failed: unknown corner {bad or a.corner}", file=sys.stderr)
        return 2
    jobs = [(c, t) for c in corners for t in FINE]
    wall, child = time.time(), os.times()
    try:
        with ThreadPoolExecutor(2) as ex:
            done = list(ex.map(lambda j: run_one(*j), jobs))
        figures = [summarize(values) for values, _ in done]
    except (spice.SimError, ValueError) as e:
        print(f"match bench failed: {e}", file=sys.stderr)
        return 1
    end = os.times()
    cpu = (end.children_user - child.children_user + end.children_system - child.children_system) / 60

    worst = 0.0
    for (corner, fine), (_, temp), fig in zip(jobs, done, figures):
        print(f"# match bench, {spice.view()}, corner {corner}, {temp:g} C, every unit at ({COARSE}, {fine}), "
              f"{1e6 / PER_PS:.0f} MHz")
        for k, v in fig.items():
            print(f"{corner}.t{fine}.{k} = {v:.2f}")
        if fine == MID:
            worst = max(worst, fig["mismatch_max_ps"])
    print(f"# R11 at the mid code ({COARSE}, {MID}), corners {','.join(corners)}")
    print(f"mismatch_max_ps = {worst:.2f}")
    print(f"r11_ok = {int(worst <= LIMIT_PS)}")
    print(f"cpu_minutes = {cpu:.2f}")
    print(f"# {(time.time() - wall) / 60:.2f} minutes wall")
    return 0 if worst <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
