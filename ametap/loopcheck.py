# =============================================================================
# loopcheck.py  judges of the loop bench: dither, edge count, sign
# =============================================================================
"""Measurements of the loop bench on edge times, each a pure function of its inputs.

Times are in ns, codes are (c, t). A judge returns its verdict and the reason; a waveform that is
missing a signal or too short raises CheckError, so that a check that can't run fails.

    count:  every reference edge r has exactly one line edge in (r + T/2, r + 3T/2], and the first
            line edge lands within T/2 of one period after the first reference edge;
            every clk0 edge e has exactly one clk90 edge in (e, e + T/2], with
            |clk90 - clk0 - T/4| < T/4; the divided clock is counted over two or more whole
            cycles, each holding exactly 8 reference edges.
    sign:   at a held code the majority of the detector's readings says on which side of its
            balance the line lies (up = 1, early); every reading is at a rail, and a tie decides
            nothing. The measured master phase phi = t(U4) - t(ref) - T is printed beside it.
    pair:   the transistors' dither is the settling run's when its lower code reads early and its
            upper code late; both late puts it one step of the logic lower, both early one higher.
    dither: the two codes the settled loop visits most, adjacent by one step of the logic
            ((c, t)-(c, t+1), or a handover pair), ordered by the line's delay; each code the
            dither visits weighs by its share of the divided cycles, the last visit (cut by the
            window's end) left out.
    start:  two steps of the logic below the model's lower dither code, as the logic takes them
            before K is measured: two fine codes short on its own coarse code, or where that
            code's fine code is under 2, across the handover, whose step down from (c, 0) lands
            on (c - 1, T_HAND); the settled pair is printed beside the model's and its handover
            twin (the pair on the next coarse code whose delays bracket the same point of the
            line), and lock does not depend on it.
    turn:   the transistors' turn is the first held code along the settling run's walk from the
            start of tracking that the reference run reads late; its phase removed is
            phi(turn) - phi(start) (reference run), its cycles those from the start of tracking
            to the settling run's first step off that code (settling run).
    model:  the model is accepted only where its line phase, line(c) - T, lies within
            MODEL_LINE_PS of the transistors' phi(c) at every held code; otherwise its
            agreement is not given. Lock never rests on the model's pair or line (review H4).
"""
from __future__ import annotations

from collections import Counter

import numpy as np

NF = 16
T_HAND = NF // 2        # the logic's handover target before K is measured (rtl/ametap_ctrl.sv)


class CheckError(RuntimeError):
    """A judge could not be formed from its input."""


# ---- dither ---------------------------------------------------------------------------------
def adjacent(a: tuple[int, int], b: tuple[int, int], k: int) -> bool:
    """One step of the logic moves between a and b: a fine step, or a handover, which leaves a fine
    end for the next coarse code at a target the logic sets (k is kept for the caller's report)."""
    (ca, ta), (cb, tb) = sorted([a, b])
    if ca == cb:
        return abs(ta - tb) == 1
    return cb == ca + 1 and (ta == NF or tb == 0)


def dither_pair(codes: list[tuple[int, int]], k: int, delay) -> dict:
    """The settled loop's dither from the codes it held at each divided-clock edge.

    delay(code) gives the line's delay at a code, to order the pair. A third code is accepted
    only when it is adjacent to the pair and holds at most a quarter of the readings.
    """
    if len(codes) < 4:
        raise CheckError(f"too few settled codes to name a dither: {codes}")
    counts = Counter(codes)
    if len(counts) < 2:
        raise CheckError(f"the loop held one code {codes[0]} and never dithered")
    (a, na), (b, nb) = counts.most_common(2)
    if not adjacent(a, b, k):
        raise CheckError(f"the two most frequent codes {a} and {b} are not one step apart (K = {k}): {dict(counts)}")
    rest = {c: n for c, n in counts.items() if c not in (a, b)}
    for code, n in rest.items():
        if not (adjacent(code, a, k) or adjacent(code, b, k)) or n > len(codes) / 4:
            raise CheckError(f"code {code} (x{n}) is not part of the dither {a}/{b}: {dict(counts)}")
    lower, upper = sorted([a, b], key=delay)
    if delay(lower) == delay(upper):
        raise CheckError(f"the dither codes {a} and {b} have the same delay")
    return {"lower": lower, "upper": upper, "n_lower": counts[lower], "n_upper": counts[upper],
            "others": rest, "histogram": dict(counts)}


def dwell_shares(codes: list[tuple[int, int]]) -> dict:
    """Each code's share of the dither's divided cycles; the window's last visit, cut by its end,
    is left out."""
    runs = []
    for code in codes:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    whole = runs[:-1]
    if len({c for c, _ in whole}) < 2:
        raise CheckError(f"fewer than two codes with a whole visit in {codes}")
    total = sum(n for _, n in whole)
    shares: dict = {}
    for code, n in whole:
        shares[code] = shares.get(code, 0.0) + n / total
    return shares


# ---- start and pair -------------------------------------------------------------------------
def step_down(code: tuple[int, int]) -> tuple[int, int]:
    """One step of the logic down before K is measured: a fine step, or from (c, 0) the handover
    to (c - 1, T_HAND), the target t_dn holds from reset."""
    c, t = code
    if t > 0:
        return (c, t - 1)
    if c == 0:
        raise CheckError(f"no code one step of the logic below {code}")
    return (c - 1, T_HAND)


def settle_start(lower: tuple[int, int], delay=None) -> tuple[int, int]:
    """The settling run's preset: two steps of the logic below the model's lower dither code, two
    fine codes short on its coarse code, or across the handover where its fine code is under 2
    ((c, 1) gives (c - 1, T_HAND), (c, 0) gives (c - 1, T_HAND - 1)). delay(code), where given,
    must put the preset below the lower code, on the side the detector reads early."""
    start = step_down(step_down(tuple(lower)))
    if delay is not None and not delay(start) < delay(tuple(lower)):
        raise CheckError(f"the preset {start}, two steps of the logic below {tuple(lower)}, is no "
                         f"shorter than it ({delay(start):.1f} against {delay(tuple(lower)):.1f} ps)")
    return start


def same_pair(settled, model_pair, delay) -> bool:
    """The settled pair is the model's, or its handover twin: both codes on one neighbouring
    coarse code, the middle of their delays within half the model pair's step of its middle."""
    s, m = tuple(map(tuple, settled)), tuple(map(tuple, model_pair))
    if set(s) == set(m):
        return True
    cs, cm = {x[0] for x in s}, {x[0] for x in m}
    if len(cs) != 1 or len(cm) != 1 or abs(cs.pop() - cm.pop()) != 1:
        return False
    mid = lambda pair: sum(delay(x) for x in pair) / 2  # noqa: E731
    step = abs(delay(m[1]) - delay(m[0]))
    return abs(mid(s) - mid(m)) <= step / 2


def step_code(code: tuple[int, int], direction: int, delay, n_coarse: int = 16):
    """One step of the logic from code: a fine step, or at a fine end the code of the next coarse
    code whose delay lies nearest one fine step on (the handover's aim)."""
    c, t = code
    if 0 <= t + direction <= NF:
        return (c, t + direction)
    c2 = c + direction
    if not 0 <= c2 < n_coarse:
        raise CheckError(f"no code one step {'above' if direction > 0 else 'below'} {code}")
    lsb = (delay((c, NF)) - delay((c, 0))) / NF
    want = delay(code) + direction * lsb
    return min(((c2, k) for k in range(NF + 1)), key=lambda x: abs(delay(x) - want))


def pair_shift(lower_early: bool, upper_early: bool) -> int:
    """Where the transistors put the dither against the settling run's pair: 0 the same pair,
    -1 one step lower (both codes read late), +1 one step higher (both read early)."""
    if lower_early and not upper_early:
        return 0
    if not lower_early and not upper_early:
        return -1
    if lower_early and upper_early:
        return 1
    raise CheckError("the lower code reads late and the upper code early: the line is not monotonic")


def track_start(history: list[tuple[int, int]], delay, preset=None) -> int:
    """Index of the first code of fine tracking in a history of common codes: after a preset, the
    return to it from a higher coarse code (the period check's search climbs first, and a preset at
    t = 0 lies on its path up); from reset, the first step to a shorter line (the search's flip)."""
    for i in range(1, len(history)):
        a, b = history[i - 1], history[i]
        if preset is not None:
            if b == tuple(preset) and a != b and a[0] > preset[0]:
                return i
        elif delay(b) < delay(a):
            return i
    raise CheckError(f"tracking never began: no {'return to the preset' if preset else 'flip'} in the history")


def dither_start(history: list[tuple[int, int]], k: int) -> int:
    """Index of the first reversal of the code's motion: the divided-clock edge at which the dither
    begins. history is the common master code at successive divided-clock edges."""
    last = 0
    for i in range(1, len(history)):
        a, b = history[i - 1], history[i]
        if a == b:
            continue
        step = _direction(a, b, k)
        if last and step != last:
            return i
        last = step
    raise CheckError("the code never reversed: no dither began")


def _direction(a, b, k) -> int:
    if a[0] == b[0]:
        return 1 if b[1] > a[1] else -1
    return 1 if b[0] > a[0] else -1


# ---- count ----------------------------------------------------------------------------------
def count_check(ref, line, clk0, clk90, div, period: float, start: float, stop: float,
                divided: bool = True) -> dict:
    """Edge counts over [start, stop]: see the module's equations. Rising edges, ns. A run too short
    for two divided cycles leaves the divider to another run (divided = False)."""
    ref, line, clk0, clk90, div = (np.asarray(x, float) for x in (ref, line, clk0, clk90, div))
    for name, x in (("reference", ref), ("line", line), ("clk0", clk0), ("clk90", clk90)):
        if len(x) < 4:
            raise CheckError(f"{name}: {len(x)} edges, too few to count")
    reasons = []
    if len(ref) == 0 or len(line) == 0:
        raise CheckError("no reference or line edge")
    first_ref, first_line = ref[0], line[line > ref[0]]
    if len(first_line) == 0 or abs(first_line[0] - first_ref - period) >= period / 2:
        reasons.append("the first line edge is not one period after the first reference edge")
    judged = ref[(ref >= start) & (ref <= stop - 1.5 * period)]
    if len(judged) < 4:
        raise CheckError(f"{len(judged)} reference edges in the judged window")
    for r in judged:
        n = int(np.sum((line > r + period / 2) & (line <= r + 1.5 * period)))
        if n != 1:
            reasons.append(f"{n} line edges one period after the reference edge at {r:.3f} ns")
            break
    zeros = clk0[(clk0 >= start) & (clk0 <= stop - period / 2)]
    for e in zeros:
        w = clk90[(clk90 > e) & (clk90 <= e + period / 2)]
        if len(w) != 1 or abs(w[0] - e - period / 4) >= period / 4:
            reasons.append(f"{len(w)} clk90 edges a quarter period after the clk0 edge at {e:.3f} ns")
            break
    d = div[(div >= start - 8 * period) & (div <= stop)]
    if not divided:
        pass
    elif len(d) < 3:
        reasons.append(f"{len(d)} divided-clock edges: fewer than two whole divided cycles")
    else:
        for a, b in zip(d[:-1], d[1:]):
            n = int(np.sum((ref > a) & (ref <= b)))
            if n != 8 or abs((b - a) / period - 8) > 0.08:
                reasons.append(f"a divided cycle of {n} reference edges ({(b - a) / period:.3f} T)")
                break
    return {"ok": int(not reasons), "reasons": reasons}


# ---- sign -----------------------------------------------------------------------------------
def master_phase(ref, line, period: float, start: float, stop: float) -> np.ndarray:
    """phi = t(U4) - t(ref) - T for each reference edge in [start, stop], ps."""
    ref, line = np.asarray(ref, float), np.asarray(line, float)
    out = []
    for r in ref[(ref >= start) & (ref <= stop)]:
        w = line[(line > r + period / 2) & (line <= r + 1.5 * period)]
        if len(w) != 1:
            raise CheckError(f"no single line edge one period after {r:.3f} ns")
        out.append((w[0] - r - period) * 1000.0)
    if not out:
        raise CheckError("no reference edge in the window")
    return np.array(out)


def sign_check(reads: list[float], phase_ps: np.ndarray, vdd: float, early: bool) -> dict:
    """The detector's readings at a held code: the majority decides the side of the balance.

    early: whether this code must lie on the early side (up = 1), as the start and the lower
    dither code do; the upper code and the correction's turn must read late. Every reading must
    be at a rail, and a tie decides nothing. phase_ps, the measured master phase, is reported.
    """
    if len(reads) < 2 or len(phase_ps) < 2:
        raise CheckError("too few detector readings at a held code")
    ups = [x > 0.8 * vdd for x in reads]
    downs = [x < 0.2 * vdd for x in reads]
    mean = float(np.mean(phase_ps))
    reasons = []
    if not all(u or d for u, d in zip(ups, downs)):
        reasons.append("a detector reading between the rails")
    n_up = sum(ups)
    if 2 * n_up == len(ups):
        reasons.append(f"the readings tie, {n_up} of {len(ups)} early")
    reads_early = 2 * n_up > len(ups)
    if reads_early != early:
        reasons.append(f"{n_up} of {len(ups)} readings early at {mean:+.1f} ps, where the code "
                       f"must read {'early' if early else 'late'}")
    valid = int(all(u or d for u, d in zip(ups, downs)) and 2 * n_up != len(ups))
    return {"ok": int(not reasons), "valid": valid, "phase_ps": mean, "up": ups,
            "early": reads_early, "reasons": reasons}


# ---- agreement ------------------------------------------------------------------------------
def agreement(model: dict, loop: dict) -> dict:
    """The model against the transistors on the correction from the start, each on its own turn.

    Each side gives turn (the code at which its line first turns back), removed_ps (the phase
    removed from the start to that code) and cycles (divided cycles from the start of tracking to
    the turn's reversal). The figure is the worse of the two relative differences, percent."""
    for side, x in (("model", model), ("loop", loop)):
        missing = [k for k in ("turn", "removed_ps", "cycles") if x.get(k) is None]
        if missing:
            raise CheckError(f"the {side}'s correction lacks {missing}")
    if loop["removed_ps"] == 0 or loop["cycles"] <= 0:
        raise CheckError(f"the transistors' correction is empty: {loop}")
    phase = abs(model["removed_ps"] - loop["removed_ps"]) / abs(loop["removed_ps"]) * 100.0
    cycles = abs(model["cycles"] - loop["cycles"]) / loop["cycles"] * 100.0
    return {"pct": max(phase, cycles), "phase_pct": phase, "cycles_pct": cycles,
            "turns_alike": int(tuple(model["turn"]) == tuple(loop["turn"]))}


# ---- verdicts of the two runs ---------------------------------------------------------------
# The model's line against the transistors' at a held code, ps of line: the plan accepts the
# model within about 4 ps (design review H4). At tt the committed model lies +0.55 to +2.20 ps
# from the transistors (loop bench by hand, schematic with ametap_fine extracted, 2026-12-24).
MODEL_LINE_PS = 4.0


def loop_correction(walk: list, held: dict, delay) -> dict:
    """The transistors' correction from the start of tracking (walk[0]) to their turn.

    walk: the settling run's common codes from the start of tracking, one a divided cycle.
    held: code -> the reference run's reading there (early, phase_ps). The turn is the first
    held code along the walk that reads late; past the walk's codes, held codes above them
    in order of delay (a neighbour held beyond the settling run's pair). Its cycles are those
    from the start of tracking to the settling run's first step off the turn."""
    walk = [tuple(c) for c in walk]
    if not walk:
        raise CheckError("no walk from the start of tracking")
    first = walk[0]
    if first not in held:
        raise CheckError(f"the start of tracking {first} was not held in the reference run")
    order = list(dict.fromkeys(walk))
    top = max(delay(c) for c in order)
    order += sorted((c for c in held if c not in order and delay(c) > top), key=delay)
    turn = next((c for c in order if c in held and not held[c]["early"]), None)
    if turn is None:
        raise CheckError(f"no held code along the walk reads late: {order}")
    if turn == first:
        raise CheckError(f"the start of tracking {first} reads late: no correction")
    if turn not in walk:
        raise CheckError(f"the transistors' turn {turn} lies beyond every code the settling run "
                         "reached: its cycles were not run")
    i = walk.index(turn)
    leave = next((j for j in range(i + 1, len(walk)) if walk[j] != turn), None)
    if leave is None:
        raise CheckError(f"the settling run never left the transistors' turn {turn}")
    return {"turn": turn, "removed_ps": held[turn]["phase_ps"] - held[first]["phase_ps"], "cycles": leave}


def model_line(held: dict, line_phase) -> dict:
    """The model's line phase line_phase(code), ps, against the transistors' at every held code."""
    rows = {c: (line_phase(c), h["phase_ps"], line_phase(c) - h["phase_ps"]) for c, h in held.items()}
    off = {c: r for c, r in rows.items() if abs(r[2]) > MODEL_LINE_PS}
    reasons = [f"the model's line at {c} is {r[2]:+.2f} ps from the transistors' ({r[0]:+.2f} against "
               f"{r[1]:+.2f} ps), past {MODEL_LINE_PS:.1f} ps" for c, r in off.items()]
    return {"ok": int(not off), "rows": rows, "reasons": reasons}


def judge(run: dict, model_side: dict, line_phase, delay) -> dict:
    """Lock, the transistors' correction, the model's line and the agreement, from the facts of the
    two runs as the loop bench records them (run) and the model's: its correction from the same
    start (model_side) and its line phase at a code (line_phase). delay orders codes. Lock is
    judged from the runs alone; model_ok says whether the agreement may be given.

    run holds: settle (locked, walk, shares [[c, t, share]], pair, phase_ps, lag_ok),
    ref (count_ok, held [{code, early, valid, phase_ps}]), pair (the transistors'), lsb_ps."""
    st, ref = run["settle"], run["ref"]
    held = {tuple(h["code"]): h for h in ref["held"]}
    lower, upper = (tuple(c) for c in run["pair"])
    lsb = run["lsb_ps"]
    reasons = []
    if not st["locked"]:
        reasons.append("the settling run did not lock and hold")
    if not st["lag_ok"]:
        reasons.append("the settling run's d_cosim lag is out of its bound or measured on too few edges")
    if not ref["count_ok"]:
        reasons.append("the reference run's edge count failed")
    # every held code reads on its side of the transistors' pair: the start and the codes below
    # early, the turn and the codes above late, each by a clear majority at the rails
    wrong = [c for c, h in held.items() if not h["valid"] or bool(h["early"]) != (delay(c) <= delay(lower))]
    if wrong:
        reasons.append(f"read on the wrong side of the pair {lower}/{upper} or undecided: {wrong}")
    near = all(-4 * lsb <= held[c]["phase_ps"] <= 4 * lsb for c in (lower, upper))
    if not near:
        reasons.append(f"the master lies more than 4 LSB ({4 * lsb:.1f} ps) from one period at the pair")
    # the settling run's line against the transistors' at its own codes, weighed by its dwell
    shares = {(c, t): x for c, t, x in st["shares"]}
    s_lower, s_upper = (tuple(c) for c in st["pair"])
    w = shares[s_lower] / (shares[s_lower] + shares[s_upper])
    ref_phase = w * held[s_lower]["phase_ps"] + (1 - w) * held[s_upper]["phase_ps"]
    agree = abs(st["phase_ps"] - ref_phase) <= lsb
    if not agree:
        reasons.append(f"the settling run's line {st['phase_ps']:+.2f} ps and the transistors' {ref_phase:+.2f} ps "
                       f"part by more than an LSB ({lsb:.2f} ps)")
    line = model_line(held, line_phase)
    loop_side = loop_correction(st["walk"], held, delay)
    return {"locked": int(not reasons), "reasons": reasons, "wrong": wrong, "near": int(near),
            "agree": int(agree), "ref_phase_ps": ref_phase, "model_line": line, "loop_side": loop_side,
            "agreement": agreement(model_side, loop_side), "model_ok": line["ok"]}
