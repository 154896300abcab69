#!/usr/bin/env python3
# ============================================================================
# spread.py  90 degree spread under mismatch at the lock point
# ============================================================================
"""One mismatch sample of the master line, detector and slave path, wired as in the analog top,
at 500 MHz, in the view spice.netlist gives. Every block of the sample is one instance of one
deck, so each has its own draws, and every figure of the sample comes from those draws (one
deck, the same instance list in every run, only the sources differ). With every unit at code k = (c, t):

    D(k)     = t(PD.d) - t(PD.ck), U4's rising edge less the receiver's PD.ck driver edge of
               the same source edge (the master sum, U1's driver included)
    s0       = the detector's balance skew t(d) - t(ck) at its pins, up = 1 below (benches/pd.py)
    x        = c, t + f: D(c, t) + f (D(c, t+1) - D(c, t)) = T + s0, the sample's lock point
    edge(k)  = t(clk90) - t(clk0), the same source edge
    phase90  = edge(x) - T/4, interpolated as x (before trim)

The parts of edge: slave = US's delay, pair = clk90 buffer less clk0 buffer, drivers = the
receiver's US driver less its clk0 driver. Each cycle is a code (fine steps of one code at a
time, each unit switched in its own quiet window) and a detector test: the source's next edge
is placed, while the run is paused, to put the next test's skew where a bisection wants it.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ametap import fit, model, spice, unitbench  # noqa: E402
from ametap.loopbench import OBUF_LOAD_FF, SOURCE, read_wrdata, supply_param  # noqa: E402
from ametap.wave import crossings, level_at  # noqa: E402
import retime as rb  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and search
# ----------------------------------------------------------------------------
PERIOD_PS   = 2000.0        # 500 MHz
EDGE_PS     = 60.0          # source edges (ametap/loopbench.py SOURCE)
RAMP_NS     = 0.2           # supply ramp from 0 (uic): the operating point of this deck took 33 s
FIRST_NS    = 2.0           # first source edge: the power-up pulse has left m4 (spread-power-up-pulse note)
READ_NS     = 1.0           # decision read after a source edge: resolve is about 0.2 ns
STEP_OUT_PS = 4.0           # next test beyond a one-sided bracket
WIDTH_PS    = 3.0           # detector bracket wanted: about 0.3 of it reaches phase90
HYST_PS     = 1.0           # an early reading this far above a late one fails the sample
START_PS    = 1.0           # first detector test: the nominal's balance at tt (+1.12 ps, 0fd9d7a)
FIRST_PS    = -8.5          # first edge after the ramp short of a steady one: 8.5 ps long (8.4
                            # and 8.8, tt nominal and seed 1, 0fd9d7a); later runs measure it
LINE_PS     = 3.5           # the line against four table units (tt nominal, 0fd9d7a); then measured
LINE_STEP   = 0.95          # the line's fine step against four table units (tt nominal, 0fd9d7a)
BELOW       = 1             # fine codes held below the dither's lower code
ABOVE       = 1             # and above its upper one
ATTEMPTS    = 4             # runs of one sample: bracket extensions and more tests
TMAX_PS     = 10            # delay benches: 10 ps or less (ametap interfaces, Simulation)
SAMPLES     = 24
PARALLEL    = 1             # ngspice processes at a time (signoff runs other benches beside)
NC, NF      = 16, 16
UNITS       = 4

# Plausible spans from a source edge to each node's rising edge, ps (checked, never used as data).
NODES = {"rx_pdck": (80, 600), "rx_u1": (80, 600), "m1": (250, 1300), "m2": (500, 2000),
         "m3": (800, 2700), "m4": (1100, 3400), "rx_us": (80, 600), "s90": (250, 1300),
         "clk90": (300, 1500), "rx_clk0": (80, 600), "clk0": (120, 800)}


# ----------------------------------------------------------------------------
# Units cut behind the highest element that can move
# ----------------------------------------------------------------------------
def element_nodes(last: int) -> set[str]:
    """Nets of coarse elements 0..last (ametap_coarse's names), r(last + 1) included."""
    nodes = {"in", "out", "vdd", "vss"}
    for j in range(last + 1):
        nodes |= {f"c{j}", f"f{j + 1}", f"nf{j}", f"s{j}", f"b{j}", f"nb{j}", f"nr{j}", f"r{j + 1}",
                  f"ns{j}", f"sa{j}", f"sd{j}"}
    return nodes


def cut_unit_text(last: int) -> str:
    """ametap_unit_cut (in out c0..c<last> t0..t15 vdd vss): the unit with its coarse line cut
    behind element last, r(last + 1) tied high, its ckc on a copy of the retimer's coarse clock
    input.

    At a coarse code c < last every f(j) for j > c rests high and every r(j) for j > c rests
    high, so nothing behind element c + 1 moves; element last stays whole as the load on f(last).
    """
    src = os.environ.get("SIGNOFF_NETLIST") or str(spice.BLOCKS / "ametap_coarse.sp")
    _, body = unitbench._statements(Path(src).read_text(), "ametap_coarse")
    keep = element_nodes(last)
    kept = []
    for st in body:
        tok = st.split()
        n = 4 if tok[0][0] in "Xx" else 2
        nodes = [x.lower() for x in tok[1:1 + n]]
        mapped = ["vdd" if x == f"r{last + 1}" else x for x in nodes]
        if all(x in keep for x in nodes) and not set(mapped) <= {"vdd", "vss"}:
            kept.append(" ".join([tok[0]] + mapped + tok[1 + n:]))
    if len(kept) != 22 * (last + 1):
        raise spice.SimError(f"cutting ametap_coarse behind element {last} kept {len(kept)} devices, "
                             f"{22 * (last + 1)} expected: its element nets are not those this bench knows")
    cports = " ".join(f"c{j}" for j in range(last + 1))
    tports = " ".join(f"t{i}" for i in range(NF))
    ports, unit = unitbench._statements((spice.BLOCKS / "ametap_unit.sp").read_text(), "ametap_unit")
    if ports[:3] != ["in", "out", "ckc"]:
        raise spice.SimError(f"ametap_unit ports {ports[:3]} are not in, out, ckc")
    out = [f".subckt ametap_coarse_cut in out {cports} vdd vss"] + kept + [".ends ametap_coarse_cut",
           f".subckt ametap_unit_cut in out {cports} {tports} vdd vss"]
    for st in unit:
        tok = st.split()
        if tok[-1] == "ametap_coarse":
            st = " ".join(tok[:3] + cports.split() + ["vdd", "vss", "ametap_coarse_cut"])
        out.append(st)
    out += unitbench.ckc_load("ckc", "k", vdd="vdd", vss="vss")      # the retimer's or its copy
    out.append(".ends ametap_unit_cut")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Schedule of one run
# ----------------------------------------------------------------------------
def thermo(code: tuple[int, int], last: int) -> list[int]:
    """Bits c0..c<last>, t0..t15 of code (c, t)."""
    c, t = code
    if not (0 <= c <= last - 1 and 0 <= t <= NF):
        raise ValueError(f"code {code} outside the cut unit's codes (coarse 0..{last - 1})")
    return [1 if j < c else 0 for j in range(last + 1)] + [1 if i < t else 0 for i in range(NF)]


def schedule(codes: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """The code of every source edge: codes[0] twice (the first edge follows the supply ramp),
    then each code; successive codes must differ by one fine code at most on one coarse code."""
    if not codes:
        raise ValueError("no codes to run")
    for a, b in zip(codes, codes[1:]):
        if a[0] != b[0] or abs(a[1] - b[1]) > 1:
            raise ValueError(f"code step {a} -> {b}: one fine code at most, on one coarse code")
    return [codes[0]] + list(codes)


def order_codes(codes) -> list[tuple[int, int]]:
    """Codes of one coarse row in a walk of single fine steps, each code once."""
    codes = sorted(set(codes))
    if len({c for c, _ in codes}) != 1:
        raise ValueError(f"codes {codes} are not on one coarse code")
    c = codes[0][0]
    lo, hi = codes[0][1], codes[-1][1]
    return [(c, t) for t in range(lo, hi + 1)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pulse_vars(k: int) -> list[tuple[str, str]]:
    return [(f"$&e{k}a", "0"), (f"$&e{k}b", "{vh2}"), (f"$&e{k}c", "{vh2}"), (f"$&e{k}d", "0")]


def deck(seq, last: int, table: model.Table, state: dict, vdd: float, mismatch: bool,
         name: str) -> tuple[str, dict]:
    """The sample's deck and its timing plan. seq: the code of each source edge; state: the
    detector bracket so far (early, late: skews in ps or None), the nominal offset (guess), the
    predicted master sum of edge 0 (d0) and the predicted change of the sum from each edge to
    the next (steps), ps."""
    per = PERIOD_PS * 1e-12
    n_edges = len(seq) + 1                        # one more edge for the last test
    if len(state["steps"]) != len(seq) - 1:
        raise ValueError(f"{len(state['steps'])} predicted steps for {len(seq)} edges")
    first = provisional([(state["early"], True)] * (state["early"] is not None)
                        + [(state["late"], False)] * (state["late"] is not None), state["guess"])
    # each edge a predicted master sum less the first target after the one before, so that the
    # code switches, set now, follow the source where the tests will move it
    line = [state["d0"]]
    for step in state["steps"]:
        line.append(line[-1] + step)
    line.append(line[-1])                          # the last test's edge holds the last code
    e_nom = [FIRST_NS * 1e-9]
    for k in range(1, n_edges):
        e_nom.append(e_nom[-1] + (line[k - 1] - first) * 1e-12)
    stops = [e + READ_NS * 1e-9 for e in e_nom[1:]]
    # the receiver's delay, for the code switches' windows (benches/rx.py: 214 ps tt, 306 ps ss;
    # ff taken as 150 ps); check_switches verifies every window in the run
    rx = {"tt": 214e-12, "ss": 306e-12}.get(spice.corner_name(), 150e-12)
    vh = vdd / 2
    # ---- netlist
    lines = [f"* spread sample {name}",
             spice.header(mismatch=True) if mismatch and not os.environ.get("SIGNOFF_HEADER")
             else spice.header(),
             supply_param(vdd),
             spice.netlist(parents=False),
             f".include {spice.BLOCKS / 'ametap_unit.sp'}",
             cut_unit_text(last) if last < NC - 1 else "",
             ".subckt clock_input tap vdd", rb.clock_input_copy("tap"), ".ends clock_input",
             ".option method=trap chgtol=1e-15",
             f"Vdd vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
             "* pad source (ametap/loopbench.py SOURCE), its edges placed by the run",
             f"Vsrc src 0 pwl(0 0 {e_nom[0]:.6e} 0)"]
    lines += SOURCE.strip().splitlines()[1:]
    lines += ["Xrx pad rx_u1 rx_us rx_pdck rx_clk0 rx_ckb vdd 0 ametap_rx"]
    # ---- code words: each unit switches in its own quiet window between two edges
    # one unit: a quarter of the predicted sum, its fall as the table's against its rise
    d_rise = [line[j] / UNITS * 1e-12 for j in range(len(seq))]
    d_fall = [(line[j] / UNITS + table.fall(*k) - table.rise(*k)) * 1e-12 for j, k in enumerate(seq)]
    words = {}
    for u in range(1, UNITS + 2):                 # 1..4 master, 5 slave
        k = 1 if u == UNITS + 1 else u
        pts = []
        for j in range(1, len(seq)):
            # unit k's input rises at E + rx + (k-1) d, its output falls at E + T/2 + rx + k d
            lo = e_nom[j - 1] + per / 2 + rx + k * d_fall[j - 1]
            hi = e_nom[j] + rx + (k - 1) * d_rise[j]
            pts.append((0.5 * (lo + hi), seq[j]))
        words[u] = pts
    nodes = {1: ("rx_u1", "m1"), 2: ("m1", "m2"), 3: ("m2", "m3"), 4: ("m3", "m4"), 5: ("rx_us", "s90")}
    names = [f"c{j}" for j in range(last + 1)] + [f"t{i}" for i in range(NF)]
    for u, (a, b) in nodes.items():
        pins = []
        for i, bit in enumerate(names):
            levels = [thermo(seq[0], last)[i]] + [thermo(code, last)[i] for _, code in words[u]]
            if all(x == levels[0] for x in levels):
                pins.append("vdd" if levels[0] else "0")
                continue
            src = [f"0 {levels[0] * vdd}"]
            for (when, _), was, now in zip(words[u], levels, levels[1:]):
                if was != now:
                    src += [f"{when:.6e} {was * vdd}", f"{when + 50e-12:.6e} {now * vdd}"]
            lines.append(f"Vw{u}{bit} w{u}{bit} 0 pwl({' '.join(src)})")
            pins.append(f"w{u}{bit}")
        inst = f"Xu{u}" if u <= UNITS else "Xus"
        if last < NC - 1:
            lines.append(f"{inst} {a} {b} {' '.join(pins)} vdd 0 ametap_unit_cut")
        else:
            lines.append(f"{inst} {a} {b} ck{u} {' '.join(pins)} vdd 0 ametap_unit")
            lines += unitbench.ckc_load(f"ck{u}", f"u{u}")
        lines.append(f"Cw{b} {b} 0 4f   $ hop to the next input (ametap_analog)")
    lines += ["Xpd rx_pdck m4 up vdd 0 ametap_pd",
              "Cl_up up 0 3f       $ the logic's synchroniser input",
              "Xob90 s90 clk90 tap90 vdd 0 ametap_obuf",
              "Xob0 rx_clk0 clk0 tap0 vdd 0 ametap_obuf",
              f"Cl90 clk90 0 {OBUF_LOAD_FF:.2f}f   $ 8 flip-flop clock pins",
              f"Cl0 clk0 0 {OBUF_LOAD_FF:.2f}f",
              "Cwtap90 tap90 0 2f", "Cwtap0 tap0 0 2f",
              "Xci90 tap90 vdd clock_input   $ the retimer's clock input, held between loads",
              "Xci0 tap0 vdd clock_input     $ its copy in the analog top",
              "Xdiv rx_ckb clk_div vdd 0 ametap_div8",
              "Cl_div clk_div 0 5f $ the logic's clock pin"]
    # ---- control: a test each edge, the next edge placed by the bracket so far
    tests = n_edges - 1
    half = per / 2
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           "save " + " ".join(NODES) + " up",
           f"let has_e = {0 if state['early'] is None else 1}",
           f"let s_e = {0.0 if state['early'] is None else state['early'] * 1e-12:.6e}",
           f"let has_l = {0 if state['late'] is None else 1}",
           f"let s_l = {0.0 if state['late'] is None else state['late'] * 1e-12:.6e}"]
    for k, e in enumerate(e_nom):
        ctl.append(f"let e{k} = {e:.6e}")

    def corners(k):
        return [f"let e{k}a = e{k}", f"let e{k}b = e{k} + {EDGE_PS * 1e-12:.6e}",
                f"let e{k}c = e{k} + {half:.6e}", f"let e{k}d = e{k} + {half + EDGE_PS * 1e-12:.6e}"]

    def alter():
        pts = ["0", "0"]
        for k in range(n_edges):
            for a, b in pulse_vars(k):
                pts += [a, b.format(vh2=f"{vdd}")]
        return "alter @vsrc[pwl] = [ " + " ".join(pts) + " ]"

    for k in range(n_edges):
        ctl += corners(k)
    ctl.append(alter())
    for s in stops[:-1]:
        ctl.append(f"stop when time = {s:.6e}")
    stop_at = stops[-1] + 0.05e-9
    ctl.append(f"tran {TMAX_PS}p {stop_at:.6e} 0 {TMAX_PS}p uic")
    for n in range(1, tests + 1):
        s = stops[n - 1]
        ctl += [f"meas tran tck{n} when v(rx_pdck)={vh:.4f} rise={n + 1} td={e_nom[0] - 50e-12:.6e}",
                f"meas tran tcp{n} when v(rx_pdck)={vh:.4f} rise={n} td={e_nom[0] - 50e-12:.6e}",
                f"meas tran td{n} when v(m4)={vh:.4f} rise={n} td={e_nom[0] - 50e-12:.6e}",
                f"meas tran up{n} find v(up) at={s - 20e-12:.6e}",
                f"let sk = td{n} - tck{n}",
                f"if up{n} > {vh:.4f}",
                "if has_e > 0.5", "if sk > s_e", "let s_e = sk", "end",
                "else", "let s_e = sk", "let has_e = 1", "end",
                "else",
                "if has_l > 0.5", "if sk < s_l", "let s_l = sk", "end",
                "else", "let s_l = sk", "let has_l = 1", "end",
                "end",
                f'echo "spreadtest {n} $&sk $&up{n}"']
        if n == tests:
            break
        # next edge: the test skew t(m4 of edge n) - t(ck of edge n+1) = E_n + D_n - E_(n+1)
        # the sum of edge n: an earlier edge of the same code where there is one, else edge n-1's
        # and the predicted step
        same = [m for m in range(1, n) if seq[m] == seq[n]]
        pairs = [j for j in range(2, n) if seq[j] != seq[j - 1]]
        if same:
            m = same[-1]
            base, step = f"td{m + 1} - tcp{m + 1}", "0"
        elif state["measured"][n - 1] or not pairs:
            base, step = f"td{n} - tcp{n}", f"{state['steps'][n - 1] * 1e-12:.6e}"
        else:
            # a new code: the table's step scaled as this line's last measured step
            j = pairs[-1]
            tab = UNITS * (table.rise(*seq[n]) - table.rise(*seq[n - 1]))
            tab_j = UNITS * (table.rise(*seq[j]) - table.rise(*seq[j - 1]))
            base = f"td{n} - tcp{n}"
            step = f"({tab / tab_j:.6f}) * ((td{j + 1} - tcp{j + 1}) - (td{j} - tcp{j}))"
        # one-sided: a step beyond the bound, but no nearer than the nominal offset
        guess = state["guess"] * 1e-12
        ctl += [f"let tgt = {guess:.6e}",
                "if has_e > 0.5", f"let tgt = s_e + {STEP_OUT_PS * 1e-12:.6e}",
                f"if tgt < {guess:.6e}", f"let tgt = {guess:.6e}", "end", "end",
                "if has_l > 0.5", f"let tgt = s_l - {STEP_OUT_PS * 1e-12:.6e}",
                f"if tgt > {guess:.6e}", f"let tgt = {guess:.6e}", "end",
                "if has_e > 0.5", "let tgt = (s_e + s_l) / 2",
                # a wide bracket (a far first test): a step in from the bound nearer the guess
                f"if s_l - s_e > {2 * STEP_OUT_PS * 1e-12:.6e}",
                f"let tgt = s_e + {STEP_OUT_PS * 1e-12:.6e}",
                f"if abs(s_l - {STEP_OUT_PS * 1e-12:.6e} - {guess:.6e}) < abs(s_e + {STEP_OUT_PS * 1e-12:.6e} - {guess:.6e})",
                f"let tgt = s_l - {STEP_OUT_PS * 1e-12:.6e}", "end", "end", "end", "end",
                f"let dn = {base} + {step}",
                f"let e{n + 1} = e{n} + dn - tgt"]
        for k in range(n + 2, n_edges):
            ctl.append(f"let e{k} = e{k - 1} + {(e_nom[k] - e_nom[k - 1]):.6e}")
        for k in range(n + 1, n_edges):
            ctl += corners(k)
        ctl += [alter(), "resume"]
    ctl += [f'echo "spreadedge {k} $&e{k}"' for k in range(n_edges)]
    ctl += ['echo "spreadstate $&has_e $&s_e $&has_l $&s_l"',
            "wrdata wave.txt " + " ".join(f"v({x})" for x in NODES) + " v(up)",
            ".endc", ".end"]
    plan = dict(seq=seq, e_nom=e_nom, stops=stops, words=words, tests=tests, stop_at=stop_at)
    return "\n".join(lines + ctl) + "\n", plan


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Rising crossings of level, each on the cubic through the two samples on either side
    (the 10 ps steps leave a linear reading up to about 0.5 ps off on an edge's bend)."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0]
    out = []
    for i in idx:
        lin = t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
        if i < 1 or i + 2 >= len(t):
            out.append(lin)
            continue
        tt, vv = t[i - 1:i + 3] - t[i], v[i - 1:i + 3]
        scale = t[i + 1] - t[i]
        coef = np.polyfit(tt / scale, vv - level, 3)
        roots = [r.real * scale for r in np.roots(coef) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        out.append(t[i] + roots[0] if len(roots) == 1 else lin)
    return np.array(out)


def edge_times(t: np.ndarray, v: np.ndarray, vdd: float, starts, span, count: int,
               name: str = "node") -> np.ndarray:
    """The rising vdd/2 crossings of the first count source edges, in order; each must lie
    within span (ps) after its own source edge, and none may come before the first edge."""
    if len(t) < 10 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise spice.SimError(f"{name}: garbled waveform")
    x = rising(t, v, vdd / 2)
    x = x[x > starts[0] - 50e-12]
    if len(x) < count:
        raise spice.SimError(f"{name}: {len(x)} rising edges, {count} expected")
    lo, hi = span
    for k in range(count):
        d = (x[k] - starts[k]) * 1e12
        if not lo <= d <= hi:
            raise spice.SimError(f"{name}: edge {k} at {d:.0f} ps from its source edge, "
                                 f"outside {lo}..{hi} ps (a lost or extra edge)")
    return x[:count]


def offset_bracket(tests) -> tuple[float | None, float | None]:
    """(highest skew read early, lowest read late), ps: the balance lies between them."""
    early = [s for s, up in tests if up]
    late = [s for s, up in tests if not up]
    return (max(early) if early else None, min(late) if late else None)


def offset_of(tests) -> tuple[float, float]:
    """The detector's balance skew s0 (ps, t(d) - t(ck), up = 1 below) and its bracket width."""
    early, late = offset_bracket(tests)
    if early is None or late is None:
        side = "late" if early is None else "early"
        raise spice.SimError(f"every detector test read {side}: no balance bracketed")
    if early - late > HYST_PS:
        raise spice.SimError(f"detector read early at {early:.2f} ps and late at {late:.2f} ps: "
                             f"not monotonic in skew")
    return 0.5 * (early + late), late - early


def lock_point(rows: dict, target: float) -> dict:
    """The fractional code at which D = target (ps), on one coarse code, and the figures there.

    rows: (c, t) -> dict with D and any other figures (ps). Returns c, x (fractional fine code),
    and every figure interpolated at x. Raises Outside('below' | 'above' | 'gap', c, t) when the
    measured codes do not bracket the target."""
    if not rows:
        raise ValueError("no codes measured")
    cs = {c for c, _ in rows}
    if len(cs) != 1:
        raise ValueError(f"codes on several coarse codes: {sorted(rows)}")
    c = cs.pop()
    ts = sorted(t for _, t in rows)
    d = [rows[(c, t)]["D"] for t in ts]
    for (ta, da), (tb, db) in zip(zip(ts, d), zip(ts[1:], d[1:])):
        if not db > da:
            raise spice.SimError(f"master sum not rising with the code: D({c}, {ta}) = {da:.2f}, "
                                 f"D({c}, {tb}) = {db:.2f} ps")
    if target < d[0]:
        raise Outside("below", c, ts[0])
    if target > d[-1]:
        raise Outside("above", c, ts[-1])
    for i in range(len(ts) - 1):
        if d[i] <= target <= d[i + 1]:
            if ts[i + 1] - ts[i] != 1:
                raise Outside("gap", c, ts[i])
            f = (target - d[i]) / (d[i + 1] - d[i])
            a, b = rows[(c, ts[i])], rows[(c, ts[i + 1])]
            out = {k: a[k] + f * (b[k] - a[k]) for k in a if k in b}
            out.update(c=c, x=ts[i] + f)
            return out
    raise Outside("gap", c, ts[0])      # target equals a lone code: never reached with ts sorted


def lock_from(rows: dict, tests) -> tuple[dict, float, float]:
    """The lock point of measured codes and detector tests: the line one period plus the
    detector's balance skew long, D(x) = T + s0 (d that late against ck reads neither way)."""
    s0, width = offset_of(tests)
    return lock_point(rows, PERIOD_PS + s0), s0, width


class Outside(Exception):
    """The measured codes do not bracket the lock point."""

    def __init__(self, side: str, c: int, t: int):
        super().__init__(f"lock point {side} the measured codes at ({c}, {t})")
        self.side, self.c, self.t = side, c, t


def next_codes(rows: dict, target: float, table: model.Table) -> list[tuple[int, int]]:
    """The codes of the next run when rows do not bracket target: the two fine codes around the
    lock point predicted from the nearest measured code and the model's table, across the
    handover to the next coarse code when the fine range ends."""
    try:
        lock_point(rows, target)
        return []
    except Outside as e:
        side, c, t = e.side, e.c, e.t
    base = rows[(c, t)]["D"]
    shift = base - UNITS * table.rise(c, t)          # this line against four table units
    want = (target - shift) / UNITS                   # one unit's delay at the lock point

    def frac(cc):
        ds = [table.rise(cc, tt) for tt in range(NF + 1)]
        for tt in range(NF):
            if ds[tt] <= want <= ds[tt + 1]:
                return tt + (want - ds[tt]) / (ds[tt + 1] - ds[tt])
        return None
    if side == "gap":
        return order_codes([(c, t), (c, t + 1)])
    cc = c
    f = frac(cc)
    if f is None:
        cc = c - 1 if side == "below" else c + 1
        if not 0 <= cc < table.n_coarse:
            raise spice.SimError(f"lock point {side} every code")
        f = frac(cc)
        if f is None:
            raise spice.SimError(f"lock point {side} the fine range of coarse codes {c} and {cc}")
    lo = max(0, min(NF - 1, int(math.floor(f))))
    if cc == c:
        return [(cc, lo), (cc, lo + 1)]
    # across the handover the table places the line less well: one code more below
    return [(cc, t) for t in range(max(0, lo - 1), lo + 2)]


def analyse(folder: Path, plan: dict, vdd: float) -> dict:
    """Per measured edge, the figures of its code (ps), and the detector tests of the run."""
    t, w = read_wrdata(folder / "wave.txt")
    v = {k.replace("v(", "").rstrip(")"): x for k, x in w.items()}
    seq, e_nom = plan["seq"], plan["e_nom"]
    starts = [float(x) for x in edge_source_times(folder, e_nom)]
    n_line = len(seq)                     # edges 0..len(seq)-1 reach m4 before the run ends
    times = {}
    for node, span in NODES.items():
        times[node] = edge_times(t, v[node], vdd, starts, span, n_line, name=node)
    per = PERIOD_PS
    edges = []
    for j in range(1, len(seq)):          # edge 0 follows the supply ramp
        g = {x: times[x][j] * 1e12 for x in times}
        edges.append(dict(code=seq[j], D=g["m4"] - g["rx_pdck"],
                          u1=g["m1"] - g["rx_u1"], u2=g["m2"] - g["m1"], u3=g["m3"] - g["m2"],
                          u4=g["m4"] - g["m3"], drv_line=g["rx_u1"] - g["rx_pdck"],
                          slave=g["s90"] - g["rx_us"],
                          pair=(g["clk90"] - g["s90"]) - (g["clk0"] - g["rx_clk0"]),
                          drv_edge=g["rx_us"] - g["rx_clk0"],
                          edge=g["clk90"] - g["clk0"], P=g["clk90"] - g["clk0"] - per / 4))
    first = dict(code=seq[0], D=(times["m4"][0] - times["rx_pdck"][0]) * 1e12)
    # detector tests: d of edge n-1 against ck of edge n, read at the run's own stop
    ck = rising(t, v["rx_pdck"], vdd / 2)
    ck = ck[ck > starts[0] - 50e-12]
    tests = []
    for n in range(1, plan["tests"] + 1):
        if n >= len(ck) or n - 1 >= len(times["m4"]):
            raise spice.SimError(f"detector test {n}: its edges are missing")
        at = plan["stops"][n - 1] - 20e-12
        if not (ck[n] + 0.3e-9 < at < starts[n] + PERIOD_PS * 1e-12):
            raise spice.SimError(f"detector test {n}: read at {at:.4e} s, outside its cycle")
        up = level_at(t, v["up"], at)
        if 0.2 * vdd < up < 0.8 * vdd:
            raise spice.SimError(f"detector test {n}: up at {up:.3f} V, not decided")
        tests.append(((times["m4"][n - 1] - ck[n]) * 1e12, up > vdd / 2))
    check_switches(t, v, plan, vdd)
    return dict(edges=edges, first=first, tests=tests)


def edge_source_times(folder: Path, e_nom) -> list[float]:
    """The source edges the run placed, from its echoed control variables (e_k)."""
    log = (folder / "ngspice.log").read_text()
    out = list(e_nom)
    for line in log.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "spreadedge":
            out[int(f[1])] = float(f[2])
    return out


def check_switches(t, v, plan, vdd) -> None:
    """Every code switch fell in its unit's quiet time: input and output low, no edge within
    100 ps (a switch during an edge would measure a mixed code)."""
    nodes = {1: ("rx_u1", "m1"), 2: ("m1", "m2"), 3: ("m2", "m3"), 4: ("m3", "m4"), 5: ("rx_us", "s90")}
    for u, pts in plan["words"].items():
        for when, _ in pts:
            for node in nodes[u]:
                x = crossings(t, v[node], vdd / 2, None)
                if np.any(np.abs(x - when) < 100e-12) or np.any(np.abs(x - when - 50e-12) < 100e-12):
                    raise spice.SimError(f"unit {u}: code switch at {when:.4e} s within 100 ps of an "
                                         f"edge at {node}")
                if level_at(t, v[node], when) > 0.2 * vdd:
                    raise spice.SimError(f"unit {u}: code switch at {when:.4e} s while {node} is high")


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def mean_rows(edges) -> dict:
    """(c, t) -> the mean of each figure over the code's measured edges, and the spread of D."""
    by = {}
    for e in edges:
        by.setdefault(e["code"], []).append(e)
    rows = {}
    for code, es in by.items():
        keys = [k for k in es[0] if k not in ("code", "run")]
        rows[code] = {k: float(np.mean([e[k] for e in es])) for k in keys}
        rows[code]["repeat"] = float(max(e["D"] for e in es) - min(e["D"] for e in es))
        rows[code]["n"] = len(es)
    return rows


def rerun_spread(edges) -> float:
    """The largest difference between two runs' mean master sums at one code, ps: the runs of a
    sample share its draws, so this stays at the edge-to-edge noise (0 with one run a code)."""
    out = 0.0
    for code in {e["code"] for e in edges}:
        means = [np.mean([e["D"] for e in edges if e["code"] == code and e.get("run") == r])
                 for r in sorted({e.get("run") for e in edges if e["code"] == code})]
        out = max(out, float(max(means) - min(means)))
    return out


def provisional(tests, guess: float) -> float:
    """The balance as the tests stand: the bracket's middle, else a step past its one side."""
    early, late = offset_bracket(tests)
    if early is not None and late is not None:
        return 0.5 * (early + late)
    if early is not None:
        return max(early + STEP_OUT_PS, guess)
    if late is not None:
        return min(late - STEP_OUT_PS, guess)
    return guess


def walk(codes, n: int) -> list[tuple[int, int]]:
    """Back and forth over a row of adjacent codes, n codes long (at least each code once)."""
    codes = order_codes(codes)
    if len(codes) == 1:
        return codes * max(1, n)
    cycle = codes + codes[-2:0:-1]
    return [cycle[i % len(cycle)] for i in range(max(n, len(codes)))]


def first_codes(dither) -> list[tuple[int, int]]:
    """The run's walk on the dither's coarse code: from ABOVE fine codes over the dither's upper
    code down to BELOW under its lower code, then back up to the code under the top (the
    dither's upper code with one code each side), moved inside the fine range at its ends. Each
    edge is also a detector test on U4's code of that edge, and the balance moves with that
    code, so the last tests, which set the bracket, fall on the dither's codes and their
    neighbours (seven tests with one code each side)."""
    codes = order_codes(dither)
    c = codes[0][0]
    lo, hi = codes[0][1] - BELOW, codes[-1][1] + ABOVE
    if lo < 0:
        lo, hi = 0, hi - lo
    if hi > NF:
        lo, hi = max(0, lo - (hi - NF)), NF
    down = [(c, t) for t in range(hi, lo - 1, -1)]
    return down + down[-2:0:-1]


def predict(seq, rows: dict, first_ps: float, table: model.Table) -> tuple[float, list[float], list[bool]]:
    """The master sum of a run's first edge, its change from each edge to the next (ps), and
    whether each change is measured: measured codes where known (rows), else the nearest
    measured code (or the table's four units) moved by LINE_STEP of the table's steps."""
    def d(k):
        if k in rows:
            return rows[k]["D"]
        if rows:
            ref = min(rows, key=lambda r: (abs(r[0] - k[0]), abs(r[1] - k[1])))
            return rows[ref]["D"] + LINE_STEP * UNITS * (table.rise(*k) - table.rise(*ref))
        ref = seq[0]
        return (UNITS * table.rise(*ref) + LINE_PS
                + LINE_STEP * UNITS * (table.rise(*k) - table.rise(*ref)))
    d0 = d(seq[0]) - first_ps
    steps = [d(b) - d(a) for a, b in zip(seq, seq[1:])]
    measured = [a in rows and b in rows for a, b in zip(seq, seq[1:])]
    steps[0] += first_ps                  # the first edge after the supply ramp is not steady
    return d0, steps, measured


def sample(seed: int | None, table: model.Table, dither, guess: float, vdd: float,
           folder: Path, whole: bool = False) -> dict:
    """One run of the sample over first_codes, a detector test on each edge; another run only
    where its codes leave the lock point unbracketed or the detector's balance wider than
    WIDTH_PS. seed None is the nominal (no mismatch). whole: every unit whole (the check of the
    cut), else cut behind the element two above the dither's coarse code, so that codes up to
    one coarse code above it can run."""
    last = NC - 1 if whole else max(c for c, _ in dither) + 2
    codes = first_codes(dither)
    edges, tests, firsts = [], [], []
    first_ps = FIRST_PS
    for attempt in range(ATTEMPTS):
        early, late = offset_bracket(tests)
        seq = schedule(codes)
        row = codes[0][0]
        d0, steps, measured = predict(seq, mean_rows(edges), first_ps, table)
        state = dict(early=early, late=late, guess=guess, d0=d0, steps=steps, measured=measured)
        name = "nominal" if seed is None else f"seed {seed}"
        text, plan = deck(seq, last, table, state, vdd, seed is not None, f"{name}, run {attempt}")
        sub = folder / f"run{attempt}"
        spice.run(text, sub, seed=None if os.environ.get("SIGNOFF_HEADER") else seed)
        res = analyse(sub, plan, vdd)
        for e in res["edges"]:
            e["run"] = attempt
        edges += res["edges"]
        tests += res["tests"]
        firsts.append(res["first"])
        first_ps = res["edges"][0]["D"] - res["first"]["D"]
        rows = mean_rows([e for e in edges if e["code"][0] == row])
        s0 = provisional(tests, guess)
        e, l = offset_bracket(tests)
        narrow = e is not None and l is not None and l - e <= WIDTH_PS
        target = PERIOD_PS + s0
        try:
            lock = lock_point(rows, target)
        except Outside:
            codes = next_codes(rows, target, table)
            codes = walk(codes, len(codes) if narrow else 4)   # more tests while it is wide
            continue
        if narrow:
            lock, s0, width = lock_from(rows, tests)
            return dict(lock=lock, s0=s0, width=width, rows=rows, tests=tests, runs=attempt + 1,
                        firsts=firsts, edges=edges, first_ps=first_ps)
        c, x = lock["c"], lock["x"]
        t0 = min(int(math.floor(x)), NF - 1)
        codes = walk([(c, t0), (c, t0 + 1)], 2)   # three more tests, placed from measured codes
    raise spice.SimError(f"no lock point after {ATTEMPTS} runs: codes {sorted({e['code'] for e in edges})}, "
                         f"detector bracket {offset_bracket(tests)} ps")


def lock_code(corner: str, folder: Path) -> tuple[model.Table, list, float, float]:
    """The model's dither at 500 MHz from reset on the committed table of the corner (on vdda),
    its table, the detector's nominal offset there (ps) and the filter's drop (mV)."""
    table, params = fit.read_cases(corner, 1e6 / PERIOD_PS)
    res = model.lock_search(table, params, PERIOD_PS, seed=500, folder=folder)
    if not res["locked"] or res["dither"] is None:
        raise spice.SimError(f"the model did not lock at 500 MHz from reset ({corner})")
    dither = [tuple(x) for x in res["dither"]]
    if isinstance(dither[0][0], (list, tuple)):
        raise spice.SimError(f"the model's dither {dither} is not one code for every unit")
    return table, dither, params.offset_ps, params.drop_at(1e6 / PERIOD_PS)


def report(r: dict, seed, cpu: float) -> list[str]:
    lock = r["lock"]
    rows = r["rows"]
    lo = (lock["c"], int(math.floor(lock["x"])) if lock["x"] < NF else NF - 1)
    a = rows[lo]
    units = [a[f"u{k}"] for k in range(1, UNITS + 1)]
    out = [f"# spread sample, {'nominal (no mismatch)' if seed is None else f'seed {seed}'}, corner "
           f"{spice.corner_name()}, {spice.temp_of():g} C, {spice.vdd_of():g} V at the pin, {r['vdda']:.4f} V "
           f"on vdda, {spice.view()}, 500 MHz",
           f"# runs {r['runs']}, codes measured: " + ", ".join(
               f"({c},{t}) D {v['D']:.2f} edge {v['edge']:.2f} x{v['n']}" for (c, t), v in sorted(rows.items())),
           "# detector tests (skew ps, up): " + " ".join(f"{s:+.2f}:{int(u)}" for s, u in r["tests"]),
           f"# master units at ({lo[0]},{lo[1]}), ps: " + " ".join(f"{u:.2f}" for u in units),
           f"phase90_ps = {lock['P']:.3f}",
           f"master_sum_ps = {lock['D']:.3f}",
           f"offset_ps = {r['s0']:.3f}",
           f"offset_bracket_ps = {r['width']:.3f}",
           f"slave_ps = {lock['slave']:.3f}",
           f"buffer_pair_ps = {lock['pair']:.3f}",
           f"driver_pair_ps = {lock['drv_edge']:.3f}",
           f"lock_c = {lock['c']}",
           f"lock_t = {lock['x']:.3f}",
           f"unit_spread_ps = {max(units[1:]) - min(units[1:]):.3f}",
           f"repeat_ps = {max(v['repeat'] for v in rows.values()):.3f}",
           f"rerun_ps = {rerun_spread(r['edges']):.3f}",
           f"cpu_minutes = {cpu:.2f}"]
    return out


def cpu_minutes() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def one(seed: int | None, whole: bool = False) -> int:
    corner = spice.corner_name()
    tag = ("spread_nominal" if seed is None else f"spread_seed{seed}") + ("_whole" if whole else "")
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else spice.workdir(tag)
    table, dither, _, drop = lock_code(corner, folder / "model")
    # every block and source on vdda, the model's drop of the filter below the pin
    vdd = spice.vdd_of() - drop / 1e3
    guess = START_PS
    r = sample(seed, table, dither, guess, vdd, folder, whole)
    r["vdda"] = vdd
    print(f"# model dither from reset at 500 MHz: {dither}, table: {table.source}; run folder {folder}")
    print("\n".join(report(r, seed, cpu_minutes())))
    return 0


def many(n: int) -> int:
    """Seeds 1..n and the nominal, each in its own process as signoff runs it, PARALLEL at a time."""
    wall = time.time()

    def go(seed):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        arg = ["--nominal"] if seed is None else ["--seed", str(seed)]
        p = subprocess.run([sys.executable, str(Path(__file__).resolve())] + arg,
                           capture_output=True, text=True, env=env, cwd=ROOT)
        return seed, p

    with ThreadPoolExecutor(PARALLEL) as ex:
        done = list(ex.map(go, [None] + list(range(1, n + 1))))
    seed, p = done.pop(0)
    nominal = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    if p.returncode != 0 or "phase90_ps" not in nominal:
        print(f"# nominal failed: {p.stderr.strip()[-400:]}")
        return 1
    print(f"# nominal (no mismatch): phase90 {nominal['phase90_ps']:+7.3f} ps, sum {nominal['master_sum_ps']:.2f}, "
          f"offset {nominal['offset_ps']:+.2f}, slave {nominal['slave_ps']:.2f}, pair {nominal['buffer_pair_ps']:+.2f}, "
          f"lock ({nominal['lock_c']:.0f}, {nominal['lock_t']:.3f}), units {nominal['unit_spread_ps']:.2f}")
    phases, cpus, bad = [], [], []
    for seed, p in done:
        fig = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
        if p.returncode != 0 or "phase90_ps" not in fig:
            bad.append(seed)
            print(f"# seed {seed} failed: {p.stderr.strip()[-400:]}")
            continue
        phases.append(fig["phase90_ps"])
        cpus.append(fig["cpu_minutes"])
        print(f"# seed {seed:2d}: phase90 {fig['phase90_ps']:+7.3f} ps, sum {fig['master_sum_ps']:.2f}, "
              f"offset {fig['offset_ps']:+.2f}, slave {fig['slave_ps']:.2f}, pair {fig['buffer_pair_ps']:+.2f}, "
              f"drivers {fig['driver_pair_ps']:+.2f}, lock ({fig['lock_c']:.0f}, {fig['lock_t']:.3f}), "
              f"units {fig['unit_spread_ps']:.2f}, {fig['cpu_minutes']:.2f} min")
    if bad:
        print(f"samples_failed = {len(bad)}")
        return 1
    ph = np.array(phases)
    sigma = float(np.std(ph, ddof=1))
    print(f"samples = {len(ph)}")
    print(f"phase90_mean_ps = {ph.mean():.3f}")
    print(f"phase90_sigma_ps = {sigma:.3f}")
    print(f"phase90_3sigma_ps = {3 * sigma:.3f}")
    print(f"distinct_samples = {len(set(np.round(ph, 3)))}")
    print(f"samples_at_nominal = {int(np.sum(np.abs(ph - nominal['phase90_ps']) < 0.001))}")
    print(f"cpu_minutes_mean = {np.mean(cpus):.2f}")
    print(f"cpu_minutes_max = {np.max(cpus):.2f}")
    print(f"# {(time.time() - wall) / 60:.1f} minutes wall")
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description="90 degree spread under mismatch, one sample a run")
    ap.add_argument("--seed", type=int, default=None, help="mismatch seed (default: SIGNOFF_SEED)")
    ap.add_argument("--nominal", action="store_true", help="no mismatch")
    ap.add_argument("--samples", type=int, default=None, help="seeds 1..N, each in its own process")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--whole", action="store_true", help="whole units, to check the cut ones")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    if a.samples:
        return many(a.samples)
    if a.nominal:
        return one(None, a.whole)
    seed = a.seed if a.seed is not None else os.environ.get("SIGNOFF_SEED")
    if seed is None:
        print("spread bench: no seed (SIGNOFF_SEED, --seed, --nominal or --samples)", file=sys.stderr)
        return 2
    return one(int(seed), a.whole)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError, RuntimeError) as e:
        print(f"spread bench failed: {e}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(2)
