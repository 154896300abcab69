#!/usr/bin/env python3
"""Divider bench (schematic): division ratio, range, power and clock-to-q of ametap_div8.

Run by signoff (SIGNOFF_* set) or by hand: python3 benches/div8.py --corner tt

Drive: ckb comes from an ideal 60 ps PWL clock through two inverters, the second unit-like
(n 1u / p 2u, standing for the receiver's inverted driver) into a 5 fF wire estimate.
Load: q drives the clock pin of a kit flip-flop (sg13g2_dfrbp_1), as the logic's first register;
the block itself carries the 20 fF clk_div wire.
No reset: the divider starts from the operating point ngspice finds.

For each rate (350, 500, 700 MHz) one transient of 48 input cycles; the first 8 are dropped.
ratio_min / ratio_max: every full output period (rising q to rising q, vdd/2) over the input
period; each must be 8 within 0.5 %. fmax_ok = 1 when every rate divides by exactly 8 with a
full-swing q (min < 10 %, max > 90 % of vdd). power_uw: mean divider supply current x vdd at
500 MHz over whole output periods. cq_ps: from the ckb rising edge (vdd/2, block pin) that
moves q to q crossing vdd/2, mean of q rising and q falling at 500 MHz (both also printed).
Exit status is non-zero when a simulation fails, a figure can't be formed, or a check fails.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice  # noqa: E402
from ametap.wave import crossings  # noqa: E402

TR = 60e-12
NCYC = 48
SKIP = 8
STDCELL = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def deck(f: float) -> str:
    T = 1.0 / f
    tstop = (NCYC + 1) * T
    t_on = T / 2 - TR
    return f"""* div8 bench {f/1e6:.0f} MHz
{spice.header()}{spice.netlist(parents=False)}.include {STDCELL}
Vdd vdd 0 {{vdd}}
Vdv vdv 0 {{vdd}}
Vs cks 0 PULSE(0 {{vdd}} {T/2:.6e} {TR:.3e} {TR:.3e} {t_on:.6e} {T:.6e})
* two-inverter driver, the second unit-like (the receiver's inverted driver)
XN1 c1 cks 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP1 c1 cks vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN2 ckb c1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP2 ckb c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck ckb 0 5f
XDIV ckb q vdv 0 ametap_div8
* load: the logic's first register clock pin (kit cell), D and reset held
XFF fq fqn q 0 vdd vdd 0 sg13g2_dfrbp_1
.option chgtol=1e-15 method=trap
.tran 10p {tstop:.6e}
.meas tran idv avg i(Vdv) from={SKIP * T + T/2:.6e} to={(SKIP + 40) * T + T/2:.6e}
.control
run
wrdata wave.txt v(ckb) v(q)
.endc
.end
"""




def measure(f: float, vdd: float) -> dict:
    T = 1.0 / f
    folder = spice.workdir(f"div8_{f/1e6:.0f}")
    vals = spice.run(deck(f), folder, expect=["idv"])
    wf = folder / "wave.txt"
    if not wf.exists():
        raise spice.SimError(f"no waveform written in {folder}")
    d = np.loadtxt(wf)
    t, vck, vq = d[:, 0], d[:, 1], d[:, 3]
    keep = t >= SKIP * T
    qr = crossings(t, vq, vdd / 2, True)
    qf = crossings(t, vq, vdd / 2, False)
    qr, qf = qr[qr >= SKIP * T], qf[qf >= SKIP * T]
    ckr = crossings(t, vck, vdd / 2, True)
    per = np.diff(qr)
    swing_ok = vq[keep].min() < 0.1 * vdd and vq[keep].max() > 0.9 * vdd
    out = dict(per=per / T, swing_ok=swing_ok, p=-vals["idv"] * vdd)

    def cq(edges):
        res = []
        for e in edges:
            prior = ckr[ckr < e]
            if len(prior) == 0:
                raise spice.SimError("q edge before any ckb edge")
            res.append(e - prior[-1])
        return np.array(res)

    out["cq_r"] = cq(qr) if len(qr) else np.array([])
    out["cq_f"] = cq(qf) if len(qf) else np.array([])
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    vdd = spice.vdd_of()
    ratios, ok_all = [], True
    res = {}
    for f in (350e6, 500e6, 700e6):
        r = measure(f, vdd)
        res[f] = r
        if len(r["per"]) < 3:
            print(f"# {f/1e6:.0f} MHz: only {len(r['per'])} output periods (divider not toggling)")
            ok_all = False
            continue
        ratios.extend(r["per"])
        good = bool(np.all(np.abs(r["per"] - 8) < 0.04)) and r["swing_ok"]
        ok_all &= good
        print(f"# {f/1e6:.0f} MHz: {len(r['per'])} output periods, ratio "
              f"{r['per'].min():.4f} .. {r['per'].max():.4f}, full swing {int(r['swing_ok'])}")
    r5 = res[500e6]
    if len(r5["cq_r"]) == 0 or len(r5["cq_f"]) == 0 or not ratios:
        raise spice.SimError("no q edges at 500 MHz: clock-to-q can't be measured")
    cq_r, cq_f = r5["cq_r"].mean(), r5["cq_f"].mean()
    print(f"# div8 bench, corner {spice.corner_name()}, schematic")
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")
    print(f"fmax_ok = {1 if ok_all else 0}")
    print(f"power_uw = {r5['p'] * 1e6:.1f}")
    print(f"cq_rise_ps = {cq_r * 1e12:.1f}")
    print(f"cq_fall_ps = {cq_f * 1e12:.1f}")
    print(f"cq_ps = {0.5 * (cq_r + cq_f) * 1e12:.1f}")
    return 0 if ok_all and r5["p"] <= 150e-6 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"div8 bench failed: {e}", file=sys.stderr)
        sys.exit(2)
