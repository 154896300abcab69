#!/usr/bin/env python3
# ============================================================================
# div8.py  divider bench: ratio, range, clock to q, power
# ============================================================================
from __future__ import annotations

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ametap import spice  # noqa: E402
from ametap.wave import crossings  # noqa: E402
import rx  # noqa: E402

# ----------------------------------------------------------------------------
# Rates, temperatures, runs
# ----------------------------------------------------------------------------
RATES     = (350e6, 500e6, 700e6)   # 350 MHz holds a dynamic node longest, 700 MHz is fastest
F_POWER   = 500e6
CYCLES    = 44                      # input cycles a run
SKIP      = 12                      # dropped: the divider starts from the operating point
RATIO_TOL = 0.005                   # relative, each output period
ENDS      = {"tt": [27.0], "ss": [125.0, -40.0], "ff": [-40.0, 125.0]}
BUDGET    = dict(power_uw=150.0)
STDCELL   = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LOAD_TEXT = ("q into a kit flip-flop clock pin (sg13g2_dfrbp_1) after the block's 20 fF wire; "
             "ckb from ametap_rx ob, its other drivers each into one unit-input load")


def deck(freq: float, temp: float | None) -> str:
    period = 1.0 / freq
    stop = rx.START + CYCLES * period
    lines = [f"* div8 bench {freq / 1e6:.0f} MHz",
             spice.header() if temp is None else spice.header(temp=temp),
             spice.netlist(parents=False), rx.UNIT_INPUT,
             f".include {STDCELL}",
             "Vdv vdv 0 {vdd}",
             "Vdd vdd 0 {vdd}",
             rx.SOURCE.format(start=rx.START, edge=rx.EDGE, high=period / 2 - rx.EDGE,
                              period=period, pad="pad"),
             "Xrx pad o1 o2 o3 o4 ckb vdd 0 ametap_rx"]
    lines += [f"Xl{o} {o} vdd 0 unit_input" for o in rx.DRIVERS]
    lines += ["Xdiv ckb q vdv 0 ametap_div8",
              "XFF fq fqn q 0 vdd vdd 0 sg13g2_dfrbp_1",
              ".option chgtol=1e-15 method=trap",
              f".tran 10p {stop:.4e} 0 10p",
              f".meas tran idv avg i(vdv) from={rx.START + SKIP * period:.4e} "
              f"to={rx.START + (SKIP + 32) * period:.4e}",
              ".control", "run", "wrdata wave.txt v(ckb) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def measure(t: np.ndarray, ckb: np.ndarray, q: np.ndarray, vdd: float, period: float,
            begin: float) -> dict:
    """Output periods over the input period, full swing of q, and clock to q: from the ckb rising
    edge (vdd/2) before each q edge to that edge, rising and falling."""
    keep = t >= begin
    if keep.sum() < 10:
        raise ValueError("no samples after the start-up cycles")
    qr = crossings(t, q, vdd / 2, True)
    qf = crossings(t, q, vdd / 2, False)
    qr, qf = qr[qr >= begin], qf[qf >= begin]
    ckr = crossings(t, ckb, vdd / 2, True)
    if len(ckr) < 8:
        raise ValueError("the divider's clock has too few edges")
    ratios = np.diff(qr) / period
    swing = bool(q[keep].min() < 0.1 * vdd and q[keep].max() > 0.9 * vdd)

    def clock_to_q(edges: np.ndarray) -> np.ndarray:
        out = []
        for e in edges:
            prior = ckr[ckr < e]
            if len(prior) == 0:
                raise ValueError("a q edge before any clock edge")
            out.append(e - prior[-1])
        return np.array(out)

    return dict(ratios=ratios, swing=swing, cq_rise=clock_to_q(qr), cq_fall=clock_to_q(qf))


def divides(m: dict, ratio: int = 8, periods: int = 2) -> bool:
    """Every whole output period is ratio input periods within RATIO_TOL, at least periods of
    them, with a full-swing q."""
    r = m["ratios"]
    return bool(len(r) >= periods and np.all(np.abs(r / ratio - 1) <= RATIO_TOL) and m["swing"])


def run_rate(freq: float, temp: float | None, vdd: float) -> dict:
    tag = f"div8_{freq / 1e6:.0f}" + ("" if temp is None else f"_{temp:g}C")
    folder = spice.workdir(tag)
    vals = spice.run(deck(freq, temp), folder, expect=["idv"])
    wf = folder / "wave.txt"
    if not wf.exists():
        raise ValueError(f"no waveform written in {folder}")
    d = np.loadtxt(wf)
    if d.ndim != 2 or d.shape[1] != 4:
        raise ValueError(f"garbled waveform file {wf}")
    period = 1.0 / freq
    m = measure(d[:, 0], d[:, 1], d[:, 3], vdd, period, rx.START + SKIP * period)
    m["power"] = -vals["idv"] * vdd
    return m


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None, help="one temperature, C (default: both "
                    "ends at ss and ff, the corner's own first)")
    ap.add_argument("--rate", type=float, default=None, help="one input rate, MHz (default: 350, "
                    "500 and 700); fmax_ok needs all three and is not printed with it")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = spice.corner_name()
    vdd = spice.vdd_of()
    own = spice.temp_of()
    temps = [a.temp] if a.temp is not None else ENDS.get(corner, [own])
    rates = RATES if a.rate is None else (a.rate * 1e6,)
    if F_POWER not in rates:
        raise ValueError(f"clock to q and power are taken at {F_POWER / 1e6:.0f} MHz, which --rate leaves out")
    jobs = [(f, tc) for tc in temps for f in rates]
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda j: run_rate(j[0], None if j[1] == own else j[1], vdd), jobs))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    ok_all = True
    print(f"# div8 bench, corner {corner}, {vdd:g} V, {spice.view()}")
    print(f"# load: {LOAD_TEXT}")
    for tc in temps:
        suffix = "" if tc == own else ("_125c" if tc > 0 else "_m40c")
        runs = {f: m for (f, t), m in zip(jobs, res) if t == tc}
        ratios = np.concatenate([m["ratios"] for m in runs.values()])
        fmax_ok = all(divides(m) for m in runs.values())
        p = runs[F_POWER]
        if len(p["cq_rise"]) == 0 or len(p["cq_fall"]) == 0:
            raise ValueError("no q edges at 500 MHz: clock to q can't be measured")
        cq_r, cq_f = p["cq_rise"].mean(), p["cq_fall"].mean()
        print(f"# temperature {tc:g} C" + ("" if tc == own else ", the other end of the range"))
        for f, m in runs.items():
            print(f"#   {f / 1e6:.0f} MHz: {len(m['ratios'])} output periods, ratio "
                  + (f"{m['ratios'].min():.4f} .. {m['ratios'].max():.4f}" if len(m["ratios"])
                     else "none") + f", full swing {int(m['swing'])}")
        print(f"temp_c{suffix} = {tc:g}")
        print(f"ratio{suffix} = {np.median(ratios) if len(ratios) else 0:.4f}")
        print(f"ratio_min{suffix} = {ratios.min() if len(ratios) else 0:.4f}")
        print(f"ratio_max{suffix} = {ratios.max() if len(ratios) else 0:.4f}")
        if a.rate is None:
            print(f"fmax_ok{suffix} = {int(fmax_ok)}")
        else:
            print(f"# fmax_ok not judged: only {a.rate:g} MHz was run")
        print(f"cq_rise_ps{suffix} = {cq_r * 1e12:.1f}")
        print(f"cq_fall_ps{suffix} = {cq_f * 1e12:.1f}")
        print(f"cq_ps{suffix} = {0.5 * (cq_r + cq_f) * 1e12:.1f}")
        print(f"power_uw{suffix} = {p['power'] * 1e6:.1f}")
        ok_all &= fmax_ok and p["power"] * 1e6 <= BUDGET["power_uw"]
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"budget_ok = {int(ok_all)}")
    return 0 if ok_all else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError) as e:
        print(f"div8 bench failed: {e}", file=sys.stderr)
        sys.exit(2)
