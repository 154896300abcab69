#!/usr/bin/env python3
# =============================================================================
# duty.py  clk90 and clk0 duty cycle at 600 MHz
# =============================================================================
"""Command bench of the slave path's duty cycle, schematic, at 600 MHz with a 50 % source.

The slave path of ametap/slavepath.py with both buffers, the slave unit held at the corner's
600 MHz lock code from the model's search, every block and source on vdda (the pin less the
model's drop of the supply filter at 600 MHz). Under signoff a mismatch sample comes in with the
header; by hand, --seed N draws one and --samples N runs seeds 1..N.

    duty_pct       = clk90 high time / period, crossings at vdda/2, mean of whole cycles
    duty_clk0_pct  = the same of clk0
    duty_pad_pct   = the same at the receiver's input, behind the source impedance
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ametap import slavepath, spice  # noqa: E402
from ametap.loopbench import read_wrdata  # noqa: E402

# ---- run -------------------------------------------------------------------------------------
FREQ_MHZ = 600.0
T0_NS    = 1.0          # first source edge
SKIP     = 2            # cycles before the measured one
MEASURE  = 1            # whole cycles measured
TRAIL    = 1            # periods after them: the cycle's last rise lies inside at any path delay
TMAX_PS  = 10           # largest time step
SAMPLES  = 24           # seeds 1..N by hand


def deck(code: tuple[int, int], mismatch: bool, title: str, vdda: float) -> str:
    per = 1e6 / FREQ_MHZ
    stop = T0_NS + (SKIP + MEASURE + TRAIL) * per / 1e3
    return slavepath.deck(f"duty bench, {title}", "Vdd vdd 0 {vdd}", per, T0_NS, stop, code,
                          TMAX_PS, "v(pad) v(clk90) v(clk0)", mismatch, vdda=vdda)


def figures(folder: Path, vdd: float) -> dict:
    t, v = read_wrdata(folder / "wave.txt")
    t = t * 1e12
    per = 1e6 / FREQ_MHZ
    start = T0_NS * 1e3 + SKIP * per
    return {name: slavepath.duty(t, v[node], vdd / 2, start, MEASURE)
            for name, node in (("duty_pct", "v(clk90)"), ("duty_clk0_pct", "v(clk0)"),
                               ("duty_pad_pct", "v(pad)"))}


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def one(code: tuple[int, int], seed: int | None, vdda: float) -> dict:
    """One run: a seed by hand draws its own sample; under signoff the header carries it."""
    tag = f"seed{seed}" if seed else "nominal"
    folder = spice.workdir(f"duty_{tag}")
    # SPARSE: with KLU the deck at ff stopped on its first time step (ci-budget-klu note)
    spice.run(deck(code, seed is not None, tag, vdda), folder, seed=seed, solver="sparse")
    return figures(folder, vdda)


def main() -> int:
    ap = argparse.ArgumentParser(description="duty cycle of clk90 and clk0, 600 MHz")
    ap.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's corner)")
    ap.add_argument("--seed", type=int, default=None, help="one mismatch sample")
    ap.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1..N")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = spice.corner_name()
    signoff_seed = os.environ.get("SIGNOFF_SEED") if os.environ.get("SIGNOFF_HEADER") else None
    code, origin = slavepath.lock_code(corner, FREQ_MHZ, spice.workdir("duty_lock"))
    vdda = slavepath.vdda(corner, FREQ_MHZ)
    seeds = list(range(1, a.samples + 1)) if a.samples else [a.seed]
    if signoff_seed and (a.samples or a.seed):
        raise ValueError("signoff gives the mismatch sample: no --seed or --samples under it")

    # one ngspice at a time: signoff runs other benches beside this one
    results = [one(code, s, vdda) for s in seeds]

    where = (f"mismatch sample of signoff (seed {signoff_seed})" if signoff_seed else
             f"mismatch seeds {seeds[0]}..{seeds[-1]}" if a.samples else
             f"mismatch seed {a.seed}" if a.seed else "nominal")
    print(f"# duty bench, corner {corner}, {spice.temp_of():g} C, {spice.vdd_of():g} V at the pin, "
          f"{vdda:.4f} V on vdda (the model's drop of the filter), {spice.view()}, "
          f"{FREQ_MHZ:g} MHz, 50 % source through the pad; {where}")
    print(f"# slave code ({code[0]}, {code[1]}): the model's lock from reset at {FREQ_MHZ:g} MHz "
          f"on {origin}")
    print(f"lock_c = {code[0]}")
    print(f"lock_t = {code[1]}")
    if len(results) == 1:
        for name, value in results[0].items():
            print(f"{name} = {value:.3f}")
    else:
        for s, r in zip(seeds, results):
            print(f"# seed {s:3d}  clk90 {r['duty_pct']:.3f} %  clk0 {r['duty_clk0_pct']:.3f} %  "
                  f"pad {r['duty_pad_pct']:.3f} %")
        for name in results[0]:
            values = np.array([r[name] for r in results])
            far = values[np.argmax(np.abs(values - 50.0))]
            print(f"{name}_mean = {values.mean():.3f}")
            print(f"{name}_sigma = {values.std(ddof=1):.3f}")
            print(f"{name}_worst = {far:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError, RuntimeError) as e:
        print(f"duty bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(2)
