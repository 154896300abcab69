# ============================================================================
# unitbench.py  delay unit between real units: delay table and figures
# ============================================================================
"""Rising and falling delay of one delay unit at each code, and the unit's figures.

    d_rise(c, t) = t(out rises) - t(in rises),  d_fall(c, t) = t(out falls) - t(in falls)

at 50 % vdd, in at the DUT's input pin, out at its output pin. Over the model's grid (every
coarse code at t = 0 and 16, every fine code at c = 0, 8 and 15), for each edge e:

    delay_min           = max_e d(0, 0)
    delay_max           = min_e d(15, 16)
    step0(c), step16(c) = d(c+1, 0) - d(c, 0),  d(c+1, 16) - d(c, 16)
    delay_max_less_step = delay_max - max_e step16(14)
    range(c)            = d(c, 16) - d(c, 0)
    range_steps         = min over c, e of range(c) / step0(c) and range(c+1) / step16(c)
    fine_overlap        = 100 (range_steps - 1)
    fine step(c, t)     = d(c, t+1) - d(c, t), signed, at c = 0, 8, 15
    fine_step_ratio     = max over c, e of (largest fine step) / (mean fine step)
    element0, fine_min  = max_e of in to fine input, fine input to fine output, at (0, 0)
    code_memory         = max_e |d(8, 8) second edge - d(8, 8) first edge after a fine step|
    jump_memory         = the same after each fine jump or coarse step into a fine sweep
    power               = vdd * Q / T, Q the DUT's supply charge over the repeat of (8, 8)

range(c) / step0(c) is the overlap at the upward handover (c, 16) -> (c+1, 16-K), and
range(c+1) / step16(c) the overlap at the downward one. The DUT is driven by a unit at (0, t)
and drives a unit at (0, 0) whose output carries one unit-input load, as in the master line; both
neighbours are the unit cut behind coarse element 1 (see neighbour_text).
"""
from __future__ import annotations

import math
import os
from pathlib import Path

from ametap import spice

N_C, N_T = 16, 16
FINE_CODES = (0, 8, 15)
POWER_CODE = (8, 8)
PARTS = 1                 # ngspice runs of one table, one after another, each on a run of codes
MAX_STEP_PS = 10          # delay benches: 10 ps or less (ametap interfaces, Simulation)
EDGE_PS = 40              # source edges, into the source inverter

# Slot-length guess (ps) of a code's delay, checked by the run: a short guess fails it.
GUESS = {"tt": (200, 65, 7), "ss": (290, 100, 10), "ff": (150, 48, 5)}
# Time from a code switch to the next input edge, ns: a coarse switch waits for the slow select
# fall (make-before-break), slowest when hot, which the run checks; a fine switch only for the
# code inverters.
SETTLE_FINE = 0.1


def settle_coarse(corner: str, temp: float) -> float:
    return (0.55 + 0.0015 * (temp + 40)) * (1.1 if corner == "ss" else 1.0)


# ---------------------------------------------------------------- codes
def grid() -> list[tuple[int, int]]:
    pts = {(c, t) for c in range(N_C) for t in (0, N_T)}
    pts |= {(c, t) for c in FINE_CODES for t in range(N_T + 1)}
    return sorted(pts)


def bits(c: int, t: int) -> list[int]:
    """Thermometer words c0..c15 then t0..t15: code c sets bits 0..c-1."""
    if not (0 <= c < N_C and 0 <= t <= N_T):
        raise ValueError(f"code ({c}, {t}) out of range")
    return [1 if j < c else 0 for j in range(N_C)] + [1 if i < t else 0 for i in range(N_T)]


def order(points, repeat=None) -> list[tuple[tuple[int, int], str]]:
    """The slots of one table: (code, role), role 'm' measured, 'b' bridge, 'r' repeat.

    A snake over the codes: up the coarse codes at t = 0 (each fine sweep taken on the way, so
    the lane changes there), then down at t = 16. Successive slots differ by one coarse step at
    most (bridge slots walk a longer way); after a fine jump of more than one code a bridge slot
    gives the unit one edge at the new code before it is measured, because many legs switched
    at once leave a first-edge error of a few ps; so does the entry into a fine sweep after a
    coarse step, whose newly active gates leave one of about 1 ps, so that every fine step is
    taken between steady edges. repeat: a code measured twice in a row.
    """
    pts = sorted(set(points))
    if not pts:
        raise spice.SimError("no codes to simulate")
    for p in pts:
        bits(*p)
    by_c: dict[int, set[int]] = {}
    for c, t in pts:
        by_c.setdefault(c, set()).add(t)
    done, meas, lane = set(), [], 0
    for c in sorted(by_c):
        ts = by_c[c]
        if any(0 < t < N_T for t in ts):
            run = sorted(ts, reverse=lane != 0)
            meas += [(c, t) for t in run]
            done |= {(c, t) for t in run}
            lane = run[-1]
        elif lane in ts:
            meas.append((c, lane))
            done.add((c, lane))
    for c in sorted(by_c, reverse=True):
        for t in sorted((t for t in by_c[c] if (c, t) not in done), key=lambda t: abs(t - lane)):
            meas.append((c, t))
            done.add((c, t))
            lane = t
    sweep = {c for c, ts in by_c.items() if any(0 < t < N_T for t in ts)}
    seq, prev = [], meas[0]
    for p in meas:
        c, t = prev
        while abs(p[0] - c) > 1:
            c += 1 if p[0] > c else -1
            seq.append(((c, t), "b"))
        if abs(p[1] - t) > 1 or (p[0] != c and p[0] in sweep):
            seq.append((p, "b"))
        seq.append((p, "m"))
        if p == repeat:
            seq.append((p, "r"))
        prev = p
    return seq


def _parts(seq, n):
    """Contiguous runs of about equal length, never cut before a repeat."""
    n = max(1, min(n, sum(1 for _, role in seq if role == "m")))
    cuts = [0]
    for k in range(1, n):
        i = round(k * len(seq) / n)
        while i < len(seq) and seq[i][1] == "r":
            i += 1
        if cuts[-1] < i < len(seq):
            cuts.append(i)
    cuts.append(len(seq))
    return [seq[a:b] for a, b in zip(cuts, cuts[1:])]


# ---------------------------------------------------------------- neighbours at code 0
# The driver and the next unit hold coarse code 0, where coarse elements 2 to 15 never move:
# f2 and r2 rest high and nothing behind them switches. They are simulated as the unit itself
# cut behind element 1 (its forward and turn-back NANDs stay, as the load on f1), with r2 tied
# high; this keeps every node that moves and about halves the deck's transistors
# (doc/notes/unit-bench-neighbours-cut.md).
C0_NODES = {"in", "out", "c0", "c1", "vdd", "vss", "f1", "f2", "r1", "r2"}
C0_NODES |= {f"{n}{j}" for j in (0, 1) for n in ("s", "b", "nf", "nb", "nr", "ns", "sa", "sd")}
C0_DEVICES = 44           # elements 0 and 1, 20 transistors each, and their 4 wire capacitors

# The retimer's coarse clock input (blocks/ametap_retime.sp), the load on a unit's ckc: the
# slave's drives the retimer, every master unit's a copy of these devices, with the coarse
# enable latched low (en_lc = 0) and the pulse nets held high, as between loads.
CKC_INPUT = ("XPKC", "XNKC", "XPKF", "XNKF", "XPKB", "XNKB", "XPQ1", "XNQ1", "XNQ2", "XPJ1", "XNJ1", "XNJ2")


def ckc_load(node: str, tag: str, vdd: str = "vdd", vss: str = "0") -> list[str]:
    """A copy of the retimer's coarse clock input on node (a unit's ckc); tag keeps its inner
    nets and device names apart from another copy's."""
    text = (spice.BLOCKS / "ametap_retime.sp").read_text()
    fixed = {"ckc": node, "en_lc": vss, "pbc": vdd, "pac": vdd, "vdd": vdd, "vss": vss}
    found = {}
    for line in text.splitlines():
        f = line.split("$")[0].split()
        if len(f) >= 6 and f[0].upper() in CKC_INPUT:
            nodes = [fixed.get(n, f"{n}_{tag}") for n in f[1:5]]
            found[f[0].upper()] = " ".join([f"XK{tag}{f[0][1:]}"] + nodes + f[5:])
    if set(found) != set(CKC_INPUT):
        raise spice.SimError(f"ametap_retime: coarse clock input devices {sorted(set(CKC_INPUT) - set(found))} missing")
    return [found[k] for k in CKC_INPUT]


def _statements(text: str, subckt: str) -> tuple[list[str], list[str]]:
    """The header's ports and the statements of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, ports, inside = [], None, False
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1].lower() == subckt:
            ports, inside = tok[2:], True
        elif inside and tok[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise spice.SimError(f"subcircuit {subckt} not found")


def neighbour_text() -> str:
    """ametap_unit_c0 (in out c0 c1 t0..t15 vdd vss): the unit cut behind coarse element 1, its
    ckc on a copy of the retimer's coarse clock input, as a master unit's."""
    src = os.environ.get("SIGNOFF_NETLIST") or str(spice.BLOCKS / "ametap_coarse.sp")
    _, body = _statements(Path(src).read_text(), "ametap_coarse")
    kept = []
    for st in body:
        tok = st.split()
        n = 4 if tok[0][0] in "Xx" else 2
        nodes = [x.lower() for x in tok[1:1 + n]]
        mapped = ["vdd" if x == "r2" else x for x in nodes]
        if all(x in C0_NODES for x in nodes) and not set(mapped) <= {"vdd", "vss"}:
            kept.append(" ".join([tok[0]] + mapped + tok[1 + n:]))
    if len(kept) != C0_DEVICES:
        raise spice.SimError(f"cutting ametap_coarse behind element 1 kept {len(kept)} devices, "
                             f"{C0_DEVICES} expected: its element nets are not those this bench knows")
    ports, unit = _statements((spice.BLOCKS / "ametap_unit.sp").read_text(), "ametap_unit")
    out = [".subckt ametap_coarse_c0 in out c0 c1 vdd vss"] + kept + [".ends ametap_coarse_c0",
           ".subckt ametap_unit_c0 in out c0 c1 " + " ".join(f"t{i}" for i in range(N_T)) + " vdd vss"]
    for st in unit:
        tok = st.split()
        if tok[-1] == "ametap_coarse":
            st = " ".join(tok[:3] + ["c0", "c1", "vdd", "vss", "ametap_coarse_c0"])
        out.append(st)
    out += ckc_load("ckc", "n", vdd="vdd", vss="vss")          # as a master unit's
    out.append(".ends ametap_unit_c0")
    if ports[:3] != ["in", "out", "ckc"]:
        raise spice.SimError(f"ametap_unit ports {ports[:3]} are not in, out, ckc")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- deck
def _deck(slots, corner, temp, period_ns, drop=0.0):
    """slots[0] is the preamble; every slot is one rising and one falling input edge. drop: the
    units' supply below the pin, V (the filter's drop on vdda); code bits and source stay at the pin."""
    vdd = spice.vdd_of(corner)
    name = corner or spice.corner_name()
    tj = spice.temp_of(corner) if temp is None else temp
    cold = tj < 0
    g0, gc, gt = GUESS.get(name, GUESS["ss"])
    k = 0.85 if (cold and name == "ss") else 1.0
    half = period_ns * 1e-9 / 2
    drv_lo = 0.75 * k * g0 * 1e-12         # source inverter and the driver unit at (0, t),
    drv_hi = 1.3 * k * (g0 + 40) * 1e-12   # bounds of its delay at t = 0
    seq = [code for code, _ in slots]
    # Slot j: the source falls at s + 0.1 ns, the DUT's input rises about drv later and falls half
    # a period after. The code switch sw sits after the DUT's slowest guessed output fall, and the
    # next input edge comes a settling time after sw.
    # The rising delay depends on how long the input was low, by up to 3 ps per ns at (15, 16)
    # (doc/notes/unit-bench-low-time.md), so these slot lengths are part of the table: changing
    # GUESS, the settling times or the period floor moves it.
    starts, sws, s = [], [], 0.0
    for j, (c, t) in enumerate(seq):
        guess = k * (g0 + gc * c + gt * t) * 1e-12
        sw = s + 0.1e-9 + drv_hi + 1.3 * k * gt * t * 1e-12 + half + 1.2 * guess + 0.05e-9
        starts.append(s)
        sws.append(sw)
        nxt = seq[j + 1] if j + 1 < len(seq) else (c, t)
        settle = (settle_coarse(name, tj) if nxt[0] != c else SETTLE_FINE) * 1e-9
        s = max(s + 2 * half, sw + settle - 0.1e-9 - drv_lo)
    ends = starts[1:] + [sws[-1] + 0.1e-9]
    edge = EDGE_PS * 1e-12
    src = [f"0 {vdd}"]
    for s in starts:
        src += [f"{s + 0.1e-9:.5e} {vdd}", f"{s + 0.1e-9 + edge:.5e} 0",
                f"{s + 0.1e-9 + half:.5e} 0", f"{s + 0.1e-9 + half + edge:.5e} {vdd}"]
    # The driver's fine code moves the DUT's delay by up to 17 ps (doc/notes/unit-bench-neighbours.md):
    # the driver takes the DUT's fine code, as the unit ahead does in the master line, where every
    # unit holds one code; its coarse code stays 0. No other DUT is in the deck.
    low = " ".join(["vss"] * (2 + N_T))
    driver = " ".join(["vss"] * 2 + [f"bt{i}" for i in range(N_T)])
    names = [f"c{j}" for j in range(N_C)] + [f"t{i}" for i in range(N_T)]
    lines = [f"* unit delay table, {len(slots) - 1} slots", spice.header(corner, temp).rstrip(),
             spice.netlist(parents=False).rstrip(), f".include {spice.BLOCKS / 'ametap_unit.sp'}",
             neighbour_text().rstrip(),
             # With the neighbours cut, the operating point at (15, 16), ss -40 C failed ("timestep
             # too small" at the source inverter); a 1e13 ohm shunt on every node, 0.1 pA a volt,
             # lets it converge (1e15 did until the wider return NAND 0) and moves no delay at
             # ss -40 C (0, 0) by 1 fs (doc/notes/unit-bench-op-ss-cold.md).
             ".option chgtol=1e-15 method=trap rshunt=1e13",
             f"Vdd      vdd   0     {{vdd-{drop:.5f}}}", f"Vdut     vddu  0     {{vdd-{drop:.5f}}}", "Vss      vss   0     0",
             "Va       a     0     pwl(" + " ".join(src) + ")",
             "* source inverter: a receiver driver, the unit's output inverter",
             "XPS      s     a     vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=2",
             "XNS      s     a     vss   vss  sg13_lv_nmos w=1u l=0.13u ng=2",
             "Cws      s     vss   4f",
             "* driver: a unit at (0, t), its output carrying the DUT and the hop's wire",
             f"XD       s     i     {driver} vdd vss ametap_unit_c0",
             "Cwi      i     vss   4f  $ unit-to-unit hop, as in the analog top"]
    # Code bits: slot j's value holds from the switch at the end of slot j-1.
    for n_idx, bit in enumerate(names):
        vals = [bits(*p)[n_idx] for p in seq]
        pts = [f"0 {vals[0] * vdd}"]
        for j in range(1, len(seq)):
            if vals[j] != vals[j - 1]:
                pts += [f"{sws[j - 1]:.5e} {vals[j - 1] * vdd}",
                        f"{sws[j - 1] + 50e-12:.5e} {vals[j] * vdd}"]
        lines.append(f"Vb{bit:<6} b{bit:<4} 0     pwl(" + " ".join(pts) + ")")
    lines += ["* unit under test on its own supply",
              "XU       i     o     cku   " + " ".join(f"b{n}" for n in names) + " vddu vss ametap_unit",
              "Cwo      o     vss   4f  $ unit-to-unit hop",
              "* the unit's coarse clock into a copy of the retimer's coarse clock input, on the neighbours' supply",
              *ckc_load("cku", "u", vdd="vdd", vss="vss"),
              "* next unit at (0, 0), its output into one unit-input load and the hop's wire",
              f"XN       o     z     {low} vdd vss ametap_unit_c0",
              "Cwz      z     vss   4f",
              "XPLa     zf    z     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPLb     zf    vdd   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNLa     zf    z     zn    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNLb     zn    vdd   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XPMa     zb    z     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XPMb     zb    vss   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=2",
              "XNMa     zb    z     zm    vss  sg13_lv_nmos w=1.6u l=0.13u ng=2",
              "XNMb     zm    vss   vss   vss  sg13_lv_nmos w=1.6u l=0.13u ng=2"]
    vh = (vdd - drop) / 2
    keep = ["i", "o", "xu.r", "xu.y", "vdut#branch"] + [f"xu.xc.s{e}" for e in range(N_C - 1)]
    ctl = [".control", "save " + " ".join(keep), f"tran 10p {ends[-1]:.5e} 0 {MAX_STEP_PS}p"]
    for j in range(1, len(seq)):
        s = sws[j - 1]                     # the previous slot's edges are out by its switch
        ctl += [f"meas tran ir{j} when v(i)={vh} rise=1 td={s:.5e}",
                f"meas tran if{j} when v(i)={vh} fall=1 td={s:.5e}",
                f"meas tran or{j} when v(o)={vh} rise=1 td={s:.5e}",
                f"meas tran of{j} when v(o)={vh} fall=1 td={s:.5e}"]
        if seq[j][0] != seq[j - 1][0]:
            # the changed element's select at the earliest time the next edge can reach it
            e = min(seq[j][0], seq[j - 1][0])
            ctl.append(f"meas tran sel{j} find v(xu.xc.s{e}) at={starts[j] + 0.1e-9 + drv_lo:.5e}")
        if slots[j][1] == "r":
            ctl.append(f"meas tran q{j} integ i(Vdut) from={s:.5e} to={sws[j]:.5e}")
        if slots[j] == ((0, 0), "m"):
            # the minimum path's parts: element 0 (in to the fine input), the fine stage
            ctl += [f"meas tran er{j} when v(xu.r)={vh} rise=1 td={s:.5e}",
                    f"meas tran ef{j} when v(xu.r)={vh} fall=1 td={s:.5e}",
                    f"meas tran yf{j} when v(xu.y)={vh} fall=1 td={s:.5e}",
                    f"meas tran yr{j} when v(xu.y)={vh} rise=1 td={s:.5e}"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", seq, sws


def _run_part(slots, folder, corner, temp, period_ns, drop=0.0):
    deck, seq, sws = _deck(slots, corner, temp, period_ns, drop)
    n = len(seq)
    expect = [f"{x}{j}" for j in range(1, n) for x in ("ir", "if", "or", "of")]
    expect += [f"sel{j}" for j in range(1, n) if seq[j][0] != seq[j - 1][0]]
    expect += [f"q{j}" for j in range(1, n) if slots[j][1] == "r"]
    expect += [f"{x}{j}" for j in range(1, n) if slots[j] == ((0, 0), "m")
               for x in ("er", "ef", "yf", "yr")]
    v = spice.run(deck, folder, expect=expect)
    vdd = spice.vdd_of(corner)
    out, extra = {}, {"polarity_ok": 1, "repeat": {}, "first": []}
    for j in range(1, n):
        if f"sel{j}" in v:
            want = 0.0 if seq[j][0] > seq[j - 1][0] else vdd
            if abs(v[f"sel{j}"] - want) > 0.1 * vdd:
                raise spice.SimError(f"code {seq[j]}: coarse select not settled before the edge "
                                     f"({v[f'sel{j}']:.3f} V) in {folder}")
        ir, if_, or_, of = (v[f"{x}{j}"] for x in ("ir", "if", "or", "of"))
        # polarity: the first output crossing after the input rises must be a rise
        if not or_ < of:
            extra["polarity_ok"] = 0
        if not (sws[j - 1] < ir < if_ < sws[j] and ir < or_ < sws[j] and if_ < of < sws[j]):
            raise spice.SimError(f"code {seq[j]}: edges out of their slot in {folder} (in "
                                 f"{ir:.4e}/{if_:.4e}, out {or_:.4e}/{of:.4e}, switch {sws[j]:.4e})")
        d = ((or_ - ir) * 1e12, (of - if_) * 1e12)
        role = slots[j][1]
        if role == "m":
            out[seq[j]] = d
            if slots[j - 1] == (seq[j], "b"):
                extra["first"].append((seq[j], first, d))
        elif role == "r":
            extra["repeat"][seq[j]] = d
            extra["charge"] = -v[f"q{j}"]
        first = d
        if f"er{j}" in v:
            extra["element0_ps"] = max((v[f"er{j}"] - ir) * 1e12, (v[f"ef{j}"] - if_) * 1e12)
            extra["fine_min_ps"] = max((v[f"yf{j}"] - v[f"er{j}"]) * 1e12,
                                       (v[f"yr{j}"] - v[f"ef{j}"]) * 1e12)
    return out, extra


def _table(points, folder, corner, temp, period_ns, repeat=None, drop=0.0):
    seq = order(points, repeat)
    parts = _parts(seq, PARTS)
    folder = Path(folder)
    # one ngspice at a time: sign-off runs other benches beside this one
    res = [_run_part([(p[0][0], "p")] + p, folder / f"part{k}", corner, temp, period_ns, drop)
           for k, p in enumerate(parts)]
    table, extra = {}, {"polarity_ok": 1, "repeat": {}, "first": []}
    for t, e in res:
        table.update(t)
        for key in ("charge", "element0_ps", "fine_min_ps"):
            if key in e:
                extra[key] = e[key]
        extra["repeat"].update(e["repeat"])
        extra["first"] += e["first"]
        extra["polarity_ok"] = min(extra["polarity_ok"], e["polarity_ok"])
    for p in set(points):
        d = table.get(p)
        if d is None or not all(math.isfinite(x) and x > 0 for x in d):
            raise spice.SimError(f"no valid delay for code {p} in {folder}")
    return table, extra


def delay_table(points, folder, corner=None, temp=None, period_ns=2.0, drop=0.0) -> dict:
    """(c, t) -> (d_rise_ps, d_fall_ps) of the DUT between real units (schematic), the units
    drop volts below the pin."""
    return _table(points, folder, corner, temp, period_ns, drop=drop)[0]


def leads(points, codes, history=1, parts=None) -> dict:
    """For each of codes, the slots that bring delay_table(points)'s runs to its measured slot:
    that slot and the history slots ahead of it (no further back than its run's preamble), the
    first of them the preamble, the others bridges. A code the table does not measure is an error."""
    seq = order(points)
    where = {}
    for run in _parts(seq, PARTS if parts is None else parts):
        slots = [(run[0][0], "p")] + run
        for j, (code, role) in enumerate(slots):
            if role == "m":
                where[code] = slots[max(0, j - history):j + 1]
    out = {}
    for code in codes:
        if code not in where:
            raise spice.SimError(f"code {code} is not measured by the table over these points")
        lead = where[code]
        out[code] = [(lead[0][0], "p")] + [(p, "b") for p, _ in lead[1:-1]] + [(code, "m")]
    return out


def delays_as_in_table(points, codes, folder, corner=None, temp=None, period_ns=2.0, drop=0.0,
                       history=1, parts=None) -> dict:
    """(c, t) -> (d_rise_ps, d_fall_ps) at each of codes, as delay_table(points) times it: one short
    run a code, one at a time, on the slots that lead to it there (leads), so that its input's
    low time before each edge is the table's (doc/notes/unit-bench-low-time.md). With one slot
    ahead or two, five codes at tt came within 0.07 ps of the table's own
    (doc/notes/model-supply-bend.md)."""
    out = {}
    for k, (code, slots) in enumerate(leads(points, codes, history, parts).items()):
        d, _ = _run_part(slots, Path(folder) / f"code{k}", corner, temp, period_ns, drop)
        got = d.get(code)
        if got is None or not all(math.isfinite(x) and x > 0 for x in got):
            raise spice.SimError(f"no valid delay for code {code} in {folder}")
        out[code] = got
    return out


# ---------------------------------------------------------------- figures
def fine_steps(table: dict) -> list[tuple[int, int, float, float]]:
    """Signed fine steps (c, t, rise, fall) = d(c, t+1) - d(c, t) at c = 0, 8, 15."""
    rows = []
    for c in FINE_CODES:
        for t in range(N_T):
            a, b = _get(table, c, t), _get(table, c, t + 1)
            rows.append((c, t, b[0] - a[0], b[1] - a[1]))
    return rows


def _get(table, c, t):
    try:
        d = table[(c, t)]
    except KeyError:
        raise KeyError(f"code ({c}, {t}) missing from the delay table") from None
    if len(d) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in d):
        raise ValueError(f"code ({c}, {t}): not a pair of positive delays: {d!r}")
    return d


def figures(table: dict) -> dict:
    """The unit's delay figures from a table over the grid (the module's equations)."""
    d = {(c, t): _get(table, c, t) for (c, t) in grid()}
    step0 = {(c, e): d[(c + 1, 0)][e] - d[(c, 0)][e] for c in range(N_C - 1) for e in (0, 1)}
    step16 = {(c, e): d[(c + 1, N_T)][e] - d[(c, N_T)][e] for c in range(N_C - 1) for e in (0, 1)}
    steps = list(step0.values()) + list(step16.values())
    rng = {(c, e): d[(c, N_T)][e] - d[(c, 0)][e] for c in range(N_C) for e in (0, 1)}
    ratios = []
    for c in range(N_C - 1):
        for e in (0, 1):
            for r, s in ((rng[(c, e)], step0[(c, e)]), (rng[(c + 1, e)], step16[(c, e)])):
                ratios.append(r / s if s > 0 else -math.inf)
    fs = fine_steps(d)
    step_vals = [x for row in fs for x in row[2:]]
    spread = []
    for c in FINE_CODES:
        for e in (0, 1):
            vals = [row[2 + e] for row in fs if row[0] == c]
            mean = sum(vals) / len(vals)
            spread.append(max(vals) / mean if mean > 0 else math.inf)
    dmax = min(d[(N_C - 1, N_T)])
    range_steps = min(ratios)
    return {
        "delay_min_ps": max(d[(0, 0)]),
        "delay_max_ps": dmax,
        "delay_max_less_step_ps": dmax - max(step16[(N_C - 2, e)] for e in (0, 1)),
        "coarse_step_min_ps": min(steps),
        "coarse_step_max_ps": max(steps),
        "fine_range_min_ps": min(rng.values()),
        "fine_range_steps_min": range_steps,
        "fine_overlap_pct": 100 * (range_steps - 1),
        "fine_step_min_ps": min(step_vals),
        "lsb_max_ps": max(step_vals),
        "fine_step_ratio_max": max(spread),
    }


def power_uw(charge: float, vdd: float, period_ns: float) -> float:
    """vdd * Q / T in uW, Q the supply charge of one period (C)."""
    if not (charge > 0 and vdd > 0 and period_ns > 0):
        raise ValueError(f"power from charge {charge}, vdd {vdd}, period {period_ns} ns")
    return charge * vdd / (period_ns * 1e-9) * 1e6


def measure(corner=None, temp=None, folder=None, period_ns=2.0, drop=0.0) -> dict:
    """The unit's figures at a corner from one table over the grid (schematic), the units drop
    volts below the pin."""
    tag = f"unit_{corner or spice.corner_name()}" + ("" if temp is None else f"_{temp:g}C")
    folder = Path(folder) if folder else spice.workdir(tag)
    table, extra = _table(grid(), folder, corner, temp, period_ns, repeat=POWER_CODE, drop=drop)
    if "charge" not in extra or POWER_CODE not in extra["repeat"]:
        raise spice.SimError("power measure missing")
    fig = {f"unit.{k}": v for k, v in figures(table).items()}
    if "element0_ps" not in extra:
        raise spice.SimError("minimum-path measures missing")
    fig["unit.element0_ps"] = extra["element0_ps"]
    fig["unit.fine_min_ps"] = extra["fine_min_ps"]
    # first edge after a code change against a steady one: after one fine step (the repeat),
    # after a fine jump or a coarse step (a bridge slot before a measured one)
    again = extra["repeat"][POWER_CODE]
    fig["unit.code_memory_ps"] = max(abs(a - b) for a, b in zip(again, table[POWER_CODE]))
    fig["unit.jump_memory_ps"] = max((abs(a - b) for _, f, d in extra["first"]
                                      for a, b in zip(f, d)), default=0.0)
    fig["unit.power_uw"] = power_uw(extra["charge"], spice.vdd_of(corner) - drop, period_ns)
    fig["unit.polarity_ok"] = extra["polarity_ok"]
    fig["_table"] = table
    fig["_fine_steps"] = fine_steps(table)
    return fig


def measure_ends(corner=None, temp=None, folder=None, period_ns=2.0, drop_min=0.0,
                 drop_max=0.0, ends=("min", "max")) -> dict:
    """The delay rows' figures alone: d(0, 0) ('min' in ends) and the top two coarse codes at
    t = 16 ('max'), each code in a short deck of its own after a steady edge at that code (no
    walk between the ends), one deck after the other; the units drop_min volts below the pin for
    d(0, 0), drop_max for the top codes."""
    folder = Path(folder) if folder else spice.workdir(f"unit_ends_{corner or spice.corner_name()}")
    if not ends or set(ends) - {"min", "max"}:
        raise ValueError(f"ends {ends!r}: 'min', 'max' or both")
    codes = [((0, 0), "min", drop_min)] if "min" in ends else []
    if "max" in ends:
        codes += [((N_C - 1, N_T), "max", drop_max), ((N_C - 2, N_T), "max1", drop_max)]
    d, polarity = {}, 1
    for code, name, drop in codes:
        t, e = _table([code], folder / name, corner, temp, period_ns, drop=drop)
        d.update(t)
        polarity = min(polarity, e["polarity_ok"])
    fig = {}
    if "min" in ends:
        fig["unit.delay_min_ps"] = max(_get(d, 0, 0))
    if "max" in ends:
        dmax = min(_get(d, N_C - 1, N_T))
        step = max(_get(d, N_C - 1, N_T)[k] - _get(d, N_C - 2, N_T)[k] for k in (0, 1))
        fig["unit.delay_max_ps"] = dmax
        fig["unit.delay_max_less_step_ps"] = dmax - step
    fig["unit.polarity_ok"] = polarity
    return fig

