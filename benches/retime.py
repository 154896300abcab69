#!/usr/bin/env python3
"""Code retimer bench (ametap_retime), schematic, one transient at 600 MHz.

ck: a 60 ps source through a unit-input-size inverter and a unit-like output inverter (nmos 2u,
pmos 4.4u), as the slave unit's output edge, which also carries one unit-input load (its OBUF).
ld, rst_n and the 40 code bits stand for standard-cell outputs: PWL sources with 80 ps edges
through 1 kohm. Each cq/tq drives one nmos 0.5u / pmos 1u inverter standing for a code pin
(the block holds the pin wire's Cw).

(a) Every capture latch node and every toggle flop starts at 1 by .ic, with ld = 1 and rst_n = 1;
    the run checks all 40 outputs read 1 at 0.9 ns (else the test could not show anything).
    rst_n falls at 1.0 ns (ld falls with it, the logic's reset), rises at 3.0 ns. reset_ok = 1
    when, 0.2 ns after rst_n falls and before any ck edge, every output and s1..s3 read 0, and the
    outputs stay 0 until the first load.
(b) Word A (bit i = i mod 2) with a toggle of ld at 5.1 ns; word B (its complement) with a toggle
    at 11.5 ns; word C (all ones) at 17.5 ns with no toggle; then a toggle at 21.2 ns. load_ok = 1
    when every output transition of the run falls within a quarter period after a rising ck
    edge, each word lands whole at one edge, within 3 rising ck edges of its toggle, with the
    right value, and no output moves between word C and its toggle. load_cycles = the worst
    count of rising ck edges from a toggle to its capture edge; ck_to_q_ps = the latest output
    transition after its capture edge; pulse_ps = the capture pulse width (node p);
    power_idle_uw = the block's supply over 16.6 to 21.6 ns (3 ck cycles, clock running, no
    word loaded: the steady cost of the gated design at 600 MHz).
Prints `name = number`; exits non-zero when a run, a crossing or a check fails.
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

FREQ = 600e6
PER = 1 / FREQ
TEDGE = 60e-12
TD = 80e-12                         # edge of the logic's PWL sources
T_RST = (1.0e-9, 3.0e-9)            # rst_n low
T_A, T_B, T_C, T_D = 5.1e-9, 11.5e-9, 17.5e-9, 21.2e-9
STOP = 27.5e-9
P0, P1 = 16.6e-9, 21.6e-9         # idle window: clock running, no word loaded (3 cycles)
BITS = [f"c{k}" for k in range(24)] + [f"t{k}" for k in range(16)]
OUTS = [f"cq{k}" for k in range(24)] + [f"tq{k}" for k in range(16)]
WORD_A = [i % 2 for i in range(40)]
WORD_B = [1 - b for b in WORD_A]
WORD_C = [1] * 40


def pwl(points, vdd):
    """PWL text from (time, level 0/1) steps with TD edges; level at t = 0 is points[0]."""
    s = f"0 {points[0][1] * vdd}"
    lvl = points[0][1]
    for t, v in points[1:]:
        s += f" {t:.4e} {lvl * vdd} {t + TD:.4e} {v * vdd}"
        lvl = v
    return f"pwl({s})"


def deck(vdd: float) -> str:
    s = spice.header() + spice.netlist(parents=False)
    s += f"""
* retimer bench, 600 MHz
Vrt vddr 0 {{vdd}}
Vdr vddd 0 {{vdd}}
Vsrc src 0 pulse(0 {{vdd}} 0.3n {TEDGE} {TEDGE} {PER / 2 - TEDGE:.4e} {PER:.4e})
XD1P d1 src vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1   ; unit-input-size inverter
XD1N d1 src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XD2P ck d1 vddd vddd sg13_lv_pmos w=4.4u l=0.13u ng=2  ; unit-like output inverter
XD2N ck d1 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XOP ckl ck vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1    ; the slave's OBUF input (unit-input load)
XON ckl ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vrst rst_s 0 {pwl([(0, 1), (T_RST[0], 0), (T_RST[1], 1)], vdd)}
Rrst rst_s rst_n 1k
Vld ld_s 0 {pwl([(0, 1), (T_RST[0], 0), (T_A, 1), (T_B, 0), (T_D, 1)], vdd)}
Rld ld_s ld 1k
"""
    for i, b in enumerate(BITS):
        pts = [(0, 0), (T_A, WORD_A[i]), (T_B, WORD_B[i]), (T_C, WORD_C[i])]
        s += f"V{b} {b}_s 0 {pwl(pts, vdd)}\nR{b} {b}_s {b} 1k\n"
    s += "Xr ck ld rst_n " + " ".join(BITS) + " " + " ".join(OUTS) + " vddr 0 ametap_retime\n"
    for q in OUTS:
        s += (f"XL{q}p l{q} {q} vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; code-pin stand-in\n"
              f"XL{q}n l{q} {q} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1\n")
    # every capture latch and toggle flop starts at 1 (test a)
    ic = []
    for b in BITS:
        ic.append(f"v(xr.x{b})=0")            # x holds not cq
    for q in OUTS:
        ic.append(f"v({q})={vdd}")
    for k in (1, 2, 3):
        ic += [f"v(xr.m{k}x)={vdd}", f"v(xr.m{k}y)=0", f"v(xr.s{k}x)=0", f"v(xr.q{k})={vdd}"]
    for j in range(0, len(ic), 6):
        s += ".ic " + " ".join(ic[j:j + 6]) + "\n"
    vecs = ["v(ck)", "v(xr.p)", "v(xr.q1)", "v(xr.q2)", "v(xr.q3)"] + [f"v({q})" for q in OUTS]
    s += f""".option chgtol=1e-15 method=trap
.control
tran 10p {STOP:.4e} 0 10p
meas tran iavg avg i(vrt) from={P0:.4e} to={P1:.4e}
let p_uw = -iavg * 1e6 * {vdd}
print p_uw
wrdata wave.txt {" ".join(vecs)}
.endc
.end
"""
    return s, vecs



def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    args = ap.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = args.corner
    vdd = spice.vdd_of()
    d = spice.workdir("retime")
    text, vecs = deck(vdd)
    try:
        vals = spice.run(text, d, expect=["p_uw"])
        raw = np.loadtxt(d / "wave.txt")
    except (spice.SimError, OSError, ValueError) as e:
        print(f"retime bench failed: {e}", file=sys.stderr)
        return 1
    t = raw[:, 0]
    w = {v: raw[:, 2 * k + 1] for k, v in enumerate(vecs)}
    hi, lo = 0.9 * vdd, 0.1 * vdd
    fails = []

    def at(v, tx):
        return float(np.interp(tx, t, w[v]))

    # ck rising edges at vdd/2
    ck = w["v(ck)"]
    a_, b_ = ck[:-1], ck[1:]
    i = np.where((a_ < vdd / 2) & (b_ >= vdd / 2))[0]
    ck_r = t[i] + (vdd / 2 - a_[i]) * (t[i + 1] - t[i]) / (b_[i] - a_[i])
    if len(ck_r) < 15:
        print("retime bench failed: too few ck edges", file=sys.stderr)
        return 1
    outs = [f"v({q})" for q in OUTS]

    # (a) reset
    pre = [q for q in outs if at(q, 0.9e-9) < hi]
    if pre:
        fails.append(f"precondition: {len(pre)} outputs not at 1 at 0.9 ns (.ic not taken)")
    t_chk = T_RST[0] + 0.9e-9
    if np.any((ck_r > T_RST[0]) & (ck_r < t_chk)):
        fails.append("a ck edge falls inside the asynchronous reset check window")
    bad = [q for q in outs + ["v(xr.q1)", "v(xr.q2)", "v(xr.q3)"] if at(q, t_chk) > lo]
    if bad:
        fails.append(f"reset: {bad[:4]} not 0 at {t_chk * 1e9:.2f} ns")
    m = (t > t_chk) & (t < T_A + PER)
    if max(w[q][m].max() for q in outs) > lo:
        fails.append("reset: an output left 0 before the first load")
    reset_ok = int(not fails)

    # (b) loading
    events = [(T_A, WORD_A, T_B), (T_B, WORD_B, T_D), (T_D, WORD_C, STOP)]
    cycles, lat = [], []
    load_fails = []
    all_x = {q: crossings(t, w[q], vdd / 2, rising=None) for q in outs}
    for q, xs in all_x.items():
        for x in xs[xs > T_RST[1]]:
            e = ck_r[ck_r <= x]
            if not len(e) or x - e[-1] > PER / 4:
                load_fails.append(f"{q} moved at {x * 1e9:.3f} ns, not within T/4 of a rising ck edge")
    for t0, word, t1 in events:
        edges_after = ck_r[ck_r > t0]
        xs = np.concatenate([x[(x > t0) & (x < t1)] for x in all_x.values()])
        if not len(xs):
            load_fails.append(f"no output moved after the toggle at {t0 * 1e9:.1f} ns")
            continue
        idx = {int(np.searchsorted(edges_after, x, side="right")) for x in xs}  # 1 = first edge
        if len(idx) != 1:
            load_fails.append(f"word of {t0 * 1e9:.1f} ns landed over edges {sorted(idx)}")
        n = max(idx)
        cycles.append(n)
        lat.append(float(max(x - edges_after[n - 1] for x in xs)))
        ts = t1 - 0.05e-9
        wrong = [q for q, b in zip(outs, word) if (at(q, ts) < hi if b else at(q, ts) > lo)]
        if wrong:
            load_fails.append(f"word of {t0 * 1e9:.1f} ns wrong at {ts * 1e9:.2f} ns: {wrong[:4]}")
    moved = [q for q, x in all_x.items() if np.any((x > T_C) & (x < T_D))]
    if moved:
        load_fails.append(f"outputs moved without a toggle: {moved[:4]}")
    if cycles and max(cycles) > 3:
        load_fails.append(f"load took {max(cycles)} ck edges (limit 3)")
    load_ok = int(not load_fails and len(cycles) == 3)

    # capture pulse width on node p (first pulse after the first toggle)
    px = crossings(t, w["v(xr.p)"], vdd / 2, rising=None)
    px = px[px > T_A]
    pulse = px[1] - px[0] if len(px) >= 2 else float("nan")

    for f in (fails + load_fails)[:12]:
        print(f"retime check failed: {f}", file=sys.stderr)
    if len(fails + load_fails) > 12:
        print(f"retime check failed: {len(fails + load_fails) - 12} more", file=sys.stderr)
    print(f"reset_ok = {reset_ok}")
    print(f"load_ok = {load_ok}")
    if cycles:
        print(f"load_cycles = {max(cycles)}")
        print(f"ck_to_q_ps = {max(lat) * 1e12:.1f}")
    print(f"pulse_ps = {pulse * 1e12:.1f}")
    print(f"power_idle_uw = {vals['p_uw']:.1f}")
    if not (reset_ok and load_ok) or not np.isfinite(pulse):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
