#!/usr/bin/env python3
"""Bench `loop`: the closed loop at 500 MHz at one corner, in the specification's two-run form.

Run by signoff (SIGNOFF_* set: its corner, header and cells) or by hand (`make loop CORNER=tt`).
Steps, all at this corner, none read from an earlier run:
  0. the unit bench's delay table (ametap/unitbench.py) on transistors: every coarse code at fine
     codes 0 and 16, and every fine code at the coarse code of lock; the divider's clock-to-output
     delay (benches/div8.py);
  1. the settling run (ametap/loopbench.py, run 1), preset two fine codes short of lock;
  2. the reference run (run 2) on transistors alone at the two codes the settled loop dithers between.
Prints each figure as `name = number`, and which run made it; exits non-zero if a run fails.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import loopbench, spice, unitbench  # noqa: E402

PERIOD_NS = 2.0  # 500 MHz


def divider_cq_ps(corner: str) -> float:
    """The divider bench at this corner, for the behavioural divider of the settling run."""
    p = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "div8.py"), "--corner", corner],
                       capture_output=True, text=True, cwd=spice.ROOT, timeout=3600)
    m = re.search(r"^cq_ps\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    if p.returncode != 0 or not m:
        raise spice.SimError(f"divider bench failed ({p.returncode}): {p.stdout[-800:]}{p.stderr[-800:]}")
    return float(m.group(1))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = ap.parse_args()
    corner = args.corner
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    vdd = spice.vdd_of(corner)
    per_ps = PERIOD_NS * 1000.0
    base = spice.workdir("loop")

    # 0. The tables this corner's runs are fitted to.
    wall = time.time()
    # Coarse codes at fine codes 0 and 16, a batch of ten at a time from the shortest, until one
    # puts a quarter period inside its fine range (the lock sits at the low coarse codes at 500 MHz).
    table, c_lock = {}, None
    for lo in range(0, loopbench.NC, 10):
        batch = [(c, t) for c in range(lo, min(lo + 10, loopbench.NC)) for t in (0, loopbench.NF)]
        table.update(unitbench.delay_table(batch, base / f"table_coarse{lo}"))
        inside = [c for c in range(min(lo + 10, loopbench.NC))
                  if 4 * table[(c, 0)][0] <= per_ps <= 4 * table[(c, loopbench.NF)][0]]
        if inside:
            c_lock = min(inside, key=lambda c: abs(2 * (table[(c, 0)][0] + table[(c, loopbench.NF)][0]) - per_ps))
            break
    if c_lock is None:
        raise spice.SimError("no coarse code puts one period inside its fine range at 500 MHz")
    fine_pts = [(c, t) for c in (c_lock,) for t in range(loopbench.NF + 1)]
    table.update(unitbench.delay_table(fine_pts, base / "table_fine"))
    cq = divider_cq_ps(corner)
    table_minutes = (time.time() - wall) / 60.0
    lock = loopbench.lock_code({k: v for k, v in table.items() if k[0] == c_lock}, per_ps)  # first late code
    preset = (lock[0], lock[1] - 2)
    if preset[1] < 0:
        raise spice.SimError(f"lock code {lock} leaves no room for a preset two fine codes short")
    print(f"# corner {corner}: lock code estimate {lock}, preset {preset}, divider cq {cq:.1f} ps")

    # 1. Settling run.
    s = loopbench.settle_run(table, preset, cq, PERIOD_NS, vdd, base / "settle")
    counts = Counter(s["codes"])
    print(f"# settling run: codes after lock {dict(counts)}")
    # The dither: the two most frequent adjacent codes after lock, ordered by delay.
    (a, na), = counts.most_common(1)
    key = lambda ct: ct[0] * 64 + ct[1]
    near = [(ct, n) for ct, n in counts.items() if ct != a and abs(key(ct) - key(a)) == 1]
    if near:
        b, nb = max(near, key=lambda x: x[1])
    else:
        b, nb = a, 0
    lower, upper = sorted([a, b], key=key)
    if lower == upper:
        upper = (lower[0], lower[1] + 1)
    n_lo = counts.get(lower, 0); n_hi = counts.get(upper, 0)
    w_lo = n_lo / max(n_lo + n_hi, 1)

    # 2. Reference run on transistors.
    # The master two fine codes either side of the dither (a phase error each way, so that the
    # sign of the correction is unambiguous), the slave at the dither codes themselves.
    m_lo = (lower[0], max(lower[1] - 2, 0))
    m_hi = (upper[0], min(upper[1] + 2, loopbench.NF))
    r = loopbench.ref_run(m_lo, m_hi, lower, upper, PERIOD_NS, vdd, base / "ref")
    static = w_lo * r["err90_lower_ps"] + (1 - w_lo) * r["err90_upper_ps"]
    locked = int(s["locked"] == 1 and r["count_ok"] == 1 and r["sign_lower_ok"] == 1
                 and r["sign_upper_ok"] == 1)

    print(f"# settling run (behavioural units and divider fitted at {corner}; receiver, detector, RTL): "
          f"locked {s['locked']}, cycles {s['settle_cycles']:.1f}, dither {lower} x{n_lo} / {upper} x{n_hi}")
    print(f"# reference run (transistors alone, {loopbench.REF_CYCLES} reference cycles): count_ok {r['count_ok']}, "
          f"sign at lower {r['sign_lower_ok']}, at upper {r['sign_upper_ok']}, "
          f"clk90-clk0-T/4 {r['err90_lower_ps']:.2f} / {r['err90_upper_ps']:.2f} ps, divider ratio {r.get('div_ratio')}, "
          f"master phase error {r['phase_m_lo_ps']:.1f} ps at {m_lo} / {r['phase_m_hi_ps']:.1f} ps at {m_hi}; "
          f"d_cosim lag max {s['cosim_lag_max_ps']:.2f} ps over {s['cosim_reversals']} reversals")
    print(f"locked = {locked}")
    print(f"settle_cycles = {s['settle_cycles']:.2f}")
    print(f"settle_locked = {s['locked']}")
    print(f"ref_count_ok = {r['count_ok']}")
    print(f"ref_sign_ok = {int(r['sign_lower_ok'] and r['sign_upper_ok'])}")
    print(f"static_error_ps = {abs(static):.3f}")
    print(f"static_error_signed_ps = {static:.3f}")
    print(f"power_mw = {r['power_mw']:.4f}")
    print(f"table_minutes = {table_minutes:.2f}")
    print(f"settle_minutes = {s['settle_minutes']:.2f}")
    print(f"ref_minutes = {r['ref_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
