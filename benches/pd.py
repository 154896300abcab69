#!/usr/bin/env python3
# ============================================================================
# pd.py  phase detector bench: offset, mismatch spread, resolve, power
# ============================================================================
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ametap import spice, unitbench  # noqa: E402
from ametap.wave import crossings  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and search
# ----------------------------------------------------------------------------
PERIOD    = 2e-9       # 500 MHz, the loop bench's rate; --mhz sets another
EDGE      = 60e-12     # source edge into the pre-driver, 0 to 100 %
START     = 0.5e-9     # first ck edge of the source
PRESET    = 25e-12     # history cycle skew, outside any sample's offset
SPAN      = 20e-12     # bisection range, +-
STEPS     = 7          # 40 ps / 2^7 = 0.31 ps
READ      = 0.9        # decision read, fraction of a period after the ck source edge
RESOLVE   = 2e-12      # resolve test, skew from the balance point
SIGN      = 10e-12     # sign test skew
WIRE_FF   = 6.0        # driver to pin wire, as a unit's output hop
SAMPLES   = 24         # mismatch seeds 1..24, every corner
TEMP      = None       # the corner's own; --temp sets another
BUDGET    = dict(offset_ps=8.0, resolve_ps=300.0, power_uw=150.0)
STDCELL   = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Check run: (skew, expected decision) a cycle; "lo" and "hi" are the balance point -+ RESOLVE,
# each after a history of the other decision. The sign cycles see both histories.
CHECK = [(PRESET, 0), ("lo", 1), (-PRESET, 1), ("hi", 0),
         (-SIGN, 1), (-SIGN, 1), (SIGN, 0), (SIGN, 0), (-SIGN, 1)]
LO, HI = 1, 3


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pulse_points(starts: list, vdd: float, lead: float = EDGE, trail: float = EDGE,
                 invert: bool = False) -> list:
    """PWL points of 50 % pulses; a start is a number or the name of a control variable. lead and
    trail are the pulse's first and second edges; an inverted pulse falls first."""
    lo, hi = (f"{vdd}", "0") if invert else ("0", f"{vdd}")
    pts = [("0", lo)]
    for k, s in enumerate(starts):
        if isinstance(s, str):
            names = [f"{s}{k}{j}" for j in "abcd"]
            pts += [(f"$&{names[0]}", lo), (f"$&{names[1]}", hi),
                    (f"$&{names[2]}", hi), (f"$&{names[3]}", lo)]
        else:
            pts += [(f"{s:.6e}", lo), (f"{s + lead:.6e}", hi),
                    (f"{s + PERIOD / 2:.6e}", hi), (f"{s + PERIOD / 2 + trail:.6e}", lo)]
    return pts


def set_pulse(var: str, k: int, expr: str, lead: float = EDGE, trail: float = EDGE) -> str:
    """Control lines giving the four corners of pulse k whose start is expr."""
    return "\n".join([f"let {var}{k}a = {expr}", f"let {var}{k}b = {var}{k}a + {lead:.6e}",
                      f"let {var}{k}c = {var}{k}a + {PERIOD / 2:.6e}",
                      f"let {var}{k}d = {var}{k}c + {trail:.6e}"])


def alter(source: str, pts: list) -> str:
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]"


def deck(vdd: float, mismatch: bool, check: bool, name: str) -> str:
    ck4 = [START + k * PERIOD for k in range(4)]
    search_d = [START - PRESET, "s", START + 2 * PERIOD + PRESET, "s"]
    ck9 = [START + k * PERIOD for k in range(len(CHECK))]
    lines = [f"* pd bench {name}",
             spice.header(temp=TEMP, mismatch=mismatch),
             spice.netlist(parents=False),
             f".include {STDCELL}",
             "Vdd vdd 0 {vdd}",
             "Vpd vpd 0 {vdd}",
             f"Vck cks 0 PWL(0 0 {START:.6e} 0)",
             f"Vd  ds  0 PWL(0 0 {START:.6e} 0)",
             "* pre-drivers and the receiver's drivers (the unit's output inverter) into the wire"]
    for side in ("ck", "d"):
        src = "cks" if side == "ck" else "ds"
        lines += [
            f"XPp{side} p{side} {src} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2",
            f"XNp{side} p{side} {src} 0 0 sg13_lv_nmos w=1u l=0.13u ng=2",
            f"XPo{side} {side} p{side} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2",
            f"XNo{side} {side} p{side} 0 0 sg13_lv_nmos w=1u l=0.13u ng=2",
            f"Cw{side} {side} 0 {WIRE_FF}f"]
    lines += ["XPD ck d up vpd 0 ametap_pd",
              "* load: the synchroniser's first flop, D pin",
              "XFF q qn 0 up vdd vdd 0 sg13g2_dfrbp_1",
              ".option chgtol=1e-15 method=trap",
              ".control"]
    # search: each step holds four cycles, a history of up = 1, a test, a history of up = 0, a
    # test; each history keeps its own bracket
    stop4 = START + 4 * PERIOD
    vh = vdd / 2
    body = [f"let lo1 = {-SPAN:.6e}", f"let hi1 = {SPAN:.6e}",
            f"let lo0 = {-SPAN:.6e}", f"let hi0 = {SPAN:.6e}", "let k = 0",
            f"{alter('vck', pulse_points(ck4, vdd))}",
            f"while k < {STEPS}",
            "let s1 = (lo1 + hi1) / 2",
            "let s3 = (lo0 + hi0) / 2",
            set_pulse("s", 1, f"{START + PERIOD:.6e} + s1"),
            set_pulse("s", 3, f"{START + 3 * PERIOD:.6e} + s3"),
            alter("vd", pulse_points(search_d, vdd)),
            f"tran 10p {stop4:.6e} 0 10p"]
    for c in range(4):
        body.append(f"meas tran u{c} find v(up) at={START + (c + READ) * PERIOD:.6e}")
    for c in (1, 3):
        body.append(f"meas tran tc{c} when v(ck)={vh:.4f} rise={c + 1}")
        body.append(f"meas tran td{c} when v(d)={vh:.4f} rise={c + 1}")
    body += ['echo "pdstep $&k $&s1 $&s3 $&tc1 $&td1 $&tc3 $&td3 $&u0 $&u1 $&u2 $&u3"',
             f"if u1 > {vh:.4f}", "let lo1 = s1", "else", "let hi1 = s1", "end",
             f"if u3 > {vh:.4f}", "let lo0 = s3", "else", "let hi0 = s3", "end",
             "let k = k + 1",
             "end",
             "let so = (lo1 + hi1 + lo0 + hi0) / 4",
             'echo "pdsource $&so"']
    if check:
        starts = []
        for k, (skew, _) in enumerate(CHECK):
            if skew == "lo":
                body.append(set_pulse("q", k, f"{START + k * PERIOD:.6e} + so - {RESOLVE:.6e}"))
                starts.append("q")
            elif skew == "hi":
                body.append(set_pulse("q", k, f"{START + k * PERIOD:.6e} + so + {RESOLVE:.6e}"))
                starts.append("q")
            else:
                starts.append(START + k * PERIOD + skew)
        stop = START + len(CHECK) * PERIOD
        body += [alter("vck", pulse_points(ck9, vdd)),
                 alter("vd", pulse_points(starts, vdd)),
                 f"tran 10p {stop:.6e} 0 10p",
                 f"meas tran ipd avg i(vpd) from={START:.6e} to={stop:.6e}",   # mixed decisions
                 "wrdata check.txt v(ck) v(d) v(up)"]
    lines += body + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- the loop's own edges -------------------------------------------------------------------
# PD.ck from the receiver's driver, PD.d from a unit at a code through U4's wire, each receiver
# with the loads it has in the analog top: the balance moves with the fine code, whose stage
# sets PD.d's edge, where the symmetric deck above has none.
LOOP_START = 0.8e-9             # leaves room for the d path's lead before the first cycle
LOOP_CODES = ((0, 0), (0, 16))  # U4 at the ends of the fine range
LOOP_SPAN = 8e-12               # bisection range, +-, about zero skew at the pins
LOOP_STEPS = 6                  # 16 ps / 2^6 = 0.25 ps
SOURCE_LOOP = """Xrs{s} src{s} pad{s} 0 rppd w=4u l=0.5u b=0
Xpad{s} pad{s} 0 cap_cmim w=10u l=10u
.nodeset v(pad{s})=0 v(xrs{s}.dt)=0
Xrx{s} pad{s} u1{s} us{s} pdck{s} c0{s} ckb{s} vdd 0 ametap_rx
"""
# the ck side's receiver carries its loads in the analog top: U1, US, the clk0 buffer, the divider
LOADS_CK = """Xlm u1ck nm tm vdd 0 ametap_obuf
Xlu usck nu tu vdd 0 ametap_obuf
Xl0 c0ck n0 t0 vdd 0 ametap_obuf
Cl0 n0 0 23.76f
Xld ckbck nd vdd 0 ametap_div8
"""


def loop_deck(vdd: float, name: str, d_path: list[str], lead: float = EDGE, trail: float = EDGE,
              invert: bool = False) -> str:
    """The search of deck() with the loop's drivers: ck through a loaded receiver, d from source
    srcd through d_path into m4 and U4's wire; the d source leads by the measured path difference
    d0. lead, trail and invert shape the d source's pulses."""
    start = LOOP_START
    ck4 = [start + k * PERIOD for k in range(4)]
    dp = dict(lead=lead, trail=trail, invert=invert)
    dset = dict(lead=lead, trail=trail)
    lines = [f"* pd bench {name}",
             spice.header(temp=TEMP), spice.netlist(),
             f".include {STDCELL}",
             "Vdd vdd 0 {vdd}", "Vpd vpd 0 {vdd}",
             f"Vck srcck 0 PWL(0 0 {start:.6e} 0)",
             f"Vd srcd 0 PWL(0 {vdd if invert else 0} {start:.6e} {vdd if invert else 0})",
             SOURCE_LOOP.format(s="ck"), LOADS_CK, *d_path,
             "Cwm4 m4 0 4f  $ U4 to PD.d, as in the analog top",
             "XPD pdckck m4 up vpd 0 ametap_pd",
             "XFF q qn 0 up vdd vdd 0 sg13g2_dfrbp_1",
             ".option chgtol=1e-15 method=trap", ".control"]
    vh = vdd / 2
    # the path difference at zero source skew
    body = [alter("vck", pulse_points(ck4[:2], vdd)), alter("vd", pulse_points(ck4[:2], vdd, **dp)),
            f"tran 10p {start + 2 * PERIOD:.6e} 0 10p",
            f"meas tran tc0 when v(pdckck)={vh:.4f} rise=2",
            f"meas tran td0 when v(m4)={vh:.4f} rise=2",
            "* the search's variables live in the const plot, which every later tran plot sees",
            "setplot const",
            "let d0 = tran1.td0 - tran1.tc0",
            f"let lo1 = -d0 - {LOOP_SPAN:.6e}", f"let hi1 = -d0 + {LOOP_SPAN:.6e}",
            f"let lo0 = -d0 - {LOOP_SPAN:.6e}", f"let hi0 = -d0 + {LOOP_SPAN:.6e}", "let k = 0",
            set_pulse("h", 0, f"{start:.6e} - d0 - {PRESET:.6e}", **dset),
            set_pulse("h", 2, f"{start + 2 * PERIOD:.6e} - d0 + {PRESET:.6e}", **dset),
            alter("vck", pulse_points(ck4, vdd)),
            f"while k < {LOOP_STEPS}",
            "let s1 = (lo1 + hi1) / 2", "let s3 = (lo0 + hi0) / 2",
            set_pulse("s", 1, f"{start + PERIOD:.6e} + s1", **dset),
            set_pulse("s", 3, f"{start + 3 * PERIOD:.6e} + s3", **dset),
            alter("vd", pulse_points(["h", "s", "h", "s"], vdd, **dp)),
            f"tran 10p {start + 4 * PERIOD:.6e} 0 10p"]
    for k in range(4):
        body.append(f"meas tran u{k} find v(up) at={start + (k + READ) * PERIOD:.6e}")
    for k in (1, 3):
        body.append(f"meas tran tc{k} when v(pdckck)={vh:.4f} rise={k + 1}")
        body.append(f"meas tran td{k} when v(m4)={vh:.4f} rise={k + 1}")
    body += ['echo "pdstep $&k $&s1 $&s3 $&tc1 $&td1 $&tc3 $&td3 $&u0 $&u1 $&u2 $&u3"',
             f"if u1 > {vh:.4f}", "let lo1 = s1", "else", "let hi1 = s1", "end",
             f"if u3 > {vh:.4f}", "let lo0 = s3", "else", "let hi0 = s3", "end",
             "let k = k + 1", "end"]
    return "\n".join(lines + body + [".endc", ".end"]) + "\n"


def unit_path(t: int) -> list[str]:
    """PD.d through a receiver and a unit at (0, t), as U4's edge in the analog top. The unit is
    cut behind coarse element 1, which holds every node that moves at coarse code 0
    (doc/notes/unit-bench-neighbours-cut.md)."""
    pins = ["c0", "c1"] + [f"t{i}" for i in range(16)]
    bits = [0, 0] + [1 if i < t else 0 for i in range(16)]
    return [SOURCE_LOOP.format(s="d"), unitbench.neighbour_text(),
            "Xu u1d m4 " + " ".join(pins) + " vdd 0 ametap_unit_c0",
            *[f"V{q} {q} 0 {'{vdd}' if b else 0}" for q, b in zip(pins, bits)]]


def whole_unit_path(code: tuple[int, int]) -> list[str]:
    """PD.d through a receiver and a whole unit at code (c, t), its ckc on a copy of the
    retimer's coarse clock input, as U4's edge in the analog top."""
    c, t = code
    pins = [f"c{i}" for i in range(16)] + [f"t{i}" for i in range(16)]
    bits = [1 if i < c else 0 for i in range(16)] + [1 if i < t else 0 for i in range(16)]
    return [SOURCE_LOOP.format(s="d"),
            "Xu u1d m4 ckcd " + " ".join(pins) + " vdd 0 ametap_unit", *unitbench.ckc_load("ckcd", "ud"),
            *[f"V{q} {q} 0 {'{vdd}' if b else 0}" for q, b in zip(pins, bits)]]


def search_balance(deck_text: str, folder: Path, vdd: float, width: bool = False):
    """The balance skew, s; with width, also the span within which no decision was seen, the
    brackets after both histories together."""
    spice.run(deck_text, folder)
    steps = read_steps((folder / "ngspice.log").read_text(), LOOP_STEPS)
    after1, after0 = balance(steps, vdd)
    if not width:
        return 0.5 * (after1 + after0)
    spans = brackets(steps, vdd)
    return 0.5 * (after1 + after0), max(hi for _, hi in spans) - min(lo for lo, _ in spans)


def loop_offset(vdd: float, code: tuple[int, int], folder: Path | None = None) -> tuple[float, float]:
    """The detector's balance skew t(PD.d) - t(PD.ck) at vdd/2 with the loop's edges, and the
    span about it within which the search saw no decision, s; the unit at coarse code 0 (code[0]
    must be 0)."""
    if code[0] != 0:
        raise ValueError(f"the loop deck's unit is cut at coarse code 0, not {code}")
    folder = folder or spice.workdir(f"pd_loop_{code[0]}_{code[1]}")
    return search_balance(loop_deck(vdd, f"loop edges, unit at {code}", unit_path(code[1])), folder, vdd,
                          width=True)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
_STEP = re.compile(r"^pdstep\s+(.*)$")


def read_steps(log: str, count: int = STEPS) -> list[dict]:
    """The search steps the deck echoed: pin skews of the two test cycles and four decisions."""
    steps = []
    for line in log.splitlines():
        m = _STEP.match(line.strip())
        if not m:
            continue
        f = m.group(1).split()
        if len(f) != 11:
            raise spice.SimError(f"garbled search step: {line!r}")
        k, _, _, tc1, td1, tc3, td3, u0, u1, u2, u3 = (float(x) for x in f)
        steps.append(dict(k=int(k), skew1=td1 - tc1, skew3=td3 - tc3, up=(u0, u1, u2, u3)))
    if len(steps) != count:
        raise spice.SimError(f"{len(steps)} search steps in the log, {count} expected")
    return steps


def balance(steps: list[dict], vdd: float) -> tuple[float, float]:
    """Balance skews at the pins after a history of up = 1 and of up = 0: up = 1 below, 0 above.

    Each is the middle of the highest skew read early and the lowest read late.
    """
    (lo1, hi1), (lo0, hi0) = brackets(steps, vdd)
    return 0.5 * (lo1 + hi1), 0.5 * (lo0 + hi0)


def brackets(steps: list[dict], vdd: float) -> list[tuple[float, float]]:
    """(highest skew read early, lowest read late) after a history of up = 1, then of up = 0."""
    early = {1: [], 0: []}
    late = {1: [], 0: []}
    for st in steps:
        u0, u1, u2, u3 = (u > vdd / 2 for u in st["up"])
        if not u0 or u2:
            raise spice.SimError(f"history cycles of step {st['k']} did not set up = 1 then 0")
        (early if u1 else late)[1].append(st["skew1"])
        (early if u3 else late)[0].append(st["skew3"])
    out = []
    for hist in (1, 0):
        if not early[hist] or not late[hist]:
            side = "late" if not early[hist] else "early"
            raise spice.SimError(f"every step after up = {hist} read {side}: "
                                 f"balance outside +-{SPAN * 1e12:.0f} ps")
        lo, hi = max(early[hist]), min(late[hist])
        if lo >= hi:
            raise spice.SimError(f"decisions not monotonic in skew after up = {hist}: "
                                 f"early at {lo}, late at {hi}")
        out.append((lo, hi))
    return out


def worst(values: list[float]) -> float:
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return float(max(values, key=abs))


def check_run(t, vck, vd, vup, vdd: float, expect: list[int]) -> dict:
    """Decisions, settling and hold of a run of len(expect) cycles.

    settle: from the later pin edge (vdd/2) to up's last entry into its 10 % band of the
    decided rail. hold: once in that band up stays there until the next cycle's first edge, and
    through the whole cycle when the decision repeats the last one.
    """
    n = len(expect)
    rck = crossings(t, vck, vdd / 2, True)
    rd = crossings(t, vd, vdd / 2, True)
    if len(rck) != n or len(rd) != n:
        raise spice.SimError(f"expected {n} rising edges on ck and d, found {len(rck)} and {len(rd)}")
    dec, settle, hold = [], [], []
    for k in range(n):
        later = max(rck[k], rd[k])
        nxt = min(rck[k + 1], rd[k + 1]) if k + 1 < n else t[-1]
        win = (t >= later) & (t <= nxt)
        tt, vv = t[win], vup[win]
        if len(tt) < 2:
            raise spice.SimError(f"cycle {k}: no samples after the edges")
        u = 1 if vv[-1] > vdd / 2 else 0
        good = vv >= 0.9 * vdd if u else vv <= 0.1 * vdd
        if not good[-1]:
            raise spice.SimError(f"cycle {k}: up not settled to its rail before the next edge")
        bad = np.nonzero(~good)[0]
        if len(bad) == 0:
            ts = later
        else:
            i = bad[-1]
            lvl = 0.9 * vdd if u else 0.1 * vdd
            ts = tt[i] + (tt[i + 1] - tt[i]) * (lvl - vv[i]) / (vv[i + 1] - vv[i])
        ok = bool(np.all(good[np.argmax(good):]))
        if k > 0 and dec[-1] == u:
            ok = ok and bool(np.all(good))
        dec.append(u)
        settle.append(ts - later)
        hold.append(ok)
    r10 = crossings(t, vck, 0.1 * vdd, True)
    r90 = crossings(t, vck, 0.9 * vdd, True)
    return dict(skew=rd - rck, dec=dec, settle=np.array(settle), hold=hold,
                match=[d == e for d, e in zip(dec, expect)], edge=float(r90[0] - r10[0]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def nominal(vdd: float) -> dict:
    folder = spice.workdir("pd_nominal")
    vals = spice.run(deck(vdd, False, True, "nominal"), folder, expect=["ipd"])
    log = (folder / "ngspice.log").read_text()
    after1, after0 = balance(read_steps(log), vdd)
    f = folder / "check.txt"
    if not f.exists():
        raise spice.SimError(f"no waveform written in {folder}")
    data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] < 6:
        raise spice.SimError(f"garbled waveform in {f}")
    r = check_run(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd, [e for _, e in CHECK])
    r["offset"] = 0.5 * (after1 + after0)
    r["hysteresis"] = after1 - after0      # above zero: the detector tends to repeat itself
    r["power"] = -vals["ipd"] * vdd
    return r


def sample(vdd: float, seed: int) -> float:
    folder = spice.workdir(f"pd_seed{seed}")
    spice.run(deck(vdd, True, False, f"seed {seed}"), folder, seed=seed)
    after1, after0 = balance(read_steps((folder / "ngspice.log").read_text()), vdd)
    return 0.5 * (after1 + after0)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1..N")
    ap.add_argument("--temp", type=float, default=None, help="temperature, C (default: the corner's)")
    ap.add_argument("--mhz", type=float, default=500.0, help="clock rate (the loop bench's: 500)")
    ap.add_argument("--loop-edges", action="store_true",
                    help="also the balance with the loop's own edges, U4 at each end of the fine range")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (the model's fit: 1)")
    a = ap.parse_args()
    if a.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["SIGNOFF_CORNER"] = a.corner
    corner = spice.corner_name()
    vdd = spice.vdd_of()
    global PERIOD, TEMP
    PERIOD = 1e-6 / a.mhz
    TEMP = a.temp
    seeds = list(range(1, a.samples + 1))
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        jn = ex.submit(nominal, vdd)
        jl = [ex.submit(loop_offset, vdd, code) for code in (LOOP_CODES if a.loop_edges else ())]
        offsets = list(ex.map(lambda s: sample(vdd, s), seeds))
        r = jn.result()
        loop_offsets = [j.result() for j in jl]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not (r["match"][LO] and r["match"][HI]):
        raise spice.SimError("the resolve cycles at the balance point +-2 ps did not toggle up")
    resolve = max(r["settle"][LO], r["settle"][HI])
    sign_ok = int(all(r["match"][k] for k, (s, _) in enumerate(CHECK) if s in (SIGN, -SIGN)))
    hold_ok = int(all(r["hold"]))
    sigma = float(np.std(offsets, ddof=1)) if len(offsets) > 1 else float("nan")
    wst = worst(offsets) if offsets else 0.0
    temp = spice.temp_of() if TEMP is None else TEMP
    print(f"# pd bench, corner {corner}, {temp:g} C, {vdd:g} V, {spice.view()}, {a.mhz:g} MHz")
    print(f"# load: up into a kit flip-flop D pin (sg13g2_dfrbp_1) and 10 fF wire in the block; "
          f"ck and d from unit output inverters into {WIRE_FF:g} fF")
    if seeds:
        print(f"# mismatch: {len(seeds)} samples, seeds {seeds[0]}..{seeds[-1]}")
        print(f"# sample offsets ps: " + " ".join(f"{o * 1e12:.2f}" for o in offsets))
    else:
        print("# mismatch: no samples run (--samples 0); the spread figures are not printed")
    print(f"edge_ps = {r['edge'] * 1e12:.1f}")
    print(f"offset_ps = {r['offset'] * 1e12:.3f}")
    print(f"hysteresis_ps = {r['hysteresis'] * 1e12:.3f}")
    for (c, t), (off, span) in zip(LOOP_CODES, loop_offsets):
        print(f"# loop edges: PD.ck from the receiver's driver, PD.d from a unit at ({c}, {t}) through U4's wire")
        print(f"loop_offset_t{t}_ps = {off * 1e12:.3f}")
        print(f"loop_band_t{t}_ps = {span * 1e12:.3f}")
    if loop_offsets:
        print(f"loop_band_ps = {max(span for _, span in loop_offsets) * 1e12:.3f}")
    if offsets:
        print(f"offset_mean_ps = {np.mean(offsets) * 1e12:.3f}")
        print(f"offset_sigma_ps = {sigma * 1e12:.3f}")
        print(f"offset_worst_ps = {wst * 1e12:.3f}")
    print(f"# resolve ps: up rising {r['settle'][LO] * 1e12:.1f}, "
          f"falling {r['settle'][HI] * 1e12:.1f}")
    print(f"resolve_skew_ps = {RESOLVE * 1e12:g}")
    print(f"resolve_ps = {resolve * 1e12:.1f}")
    print(f"power_uw = {r['power'] * 1e6:.1f}")
    print(f"sign_ok = {sign_ok}")
    print(f"hold_ok = {hold_ok}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    ok = (sign_ok and hold_ok
          and abs(r["offset"]) * 1e12 <= BUDGET["offset_ps"]
          and abs(wst) * 1e12 <= BUDGET["offset_ps"]
          and resolve * 1e12 <= BUDGET["resolve_ps"]
          and r["power"] * 1e6 <= BUDGET["power_uw"])
    print(f"budget_ok = {int(ok)}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, OSError, ValueError) as e:
        print(f"pd bench failed: {e}", file=sys.stderr)
        sys.exit(2)
