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
    sign:   at a held code the detector's reading agrees with the measured master phase
            phi = t(U4) - t(ref) - T (up = 1 exactly when phi < 0).
    dither: the two codes the settled loop visits most, adjacent by one step of the logic
            ((c, t)-(c, t+1), or a handover pair), ordered by the line's delay.
"""
from __future__ import annotations

from collections import Counter

import numpy as np

NF = 16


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


def dwell_weight(codes: list[tuple[int, int]], lower, upper) -> float:
    """Share of the dither spent at the lower code: the mean dwell of a whole visit to it over the
    sum of both codes' mean dwells. The window's last visit, cut by its end, is left out."""
    runs = []
    for code in codes:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    whole = runs[:-1]
    dwell = {}
    for code in (lower, upper):
        visits = [n for c, n in whole if c == code]
        if not visits:
            raise CheckError(f"no whole visit to the dither code {code} in {codes}")
        dwell[code] = sum(visits) / len(visits)
    return dwell[lower] / (dwell[lower] + dwell[upper])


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
def count_check(ref, line, clk0, clk90, div, period: float, start: float, stop: float) -> dict:
    """Edge counts over [start, stop]: see the module's equations. Rising edges, ns."""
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
    if len(d) < 3:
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


def sign_check(reads: list[float], phase_ps: np.ndarray, vdd: float, early: bool,
               band_ps: float) -> dict:
    """The detector's readings at a held code against the measured master phase.

    early: whether this is the dither's lower code, where the line must not be late by more than
    band_ps; the upper code must not be early by more than band_ps. Wherever the phase lies
    outside the band, every reading must say which edge came first (up = 1 when phi < 0).
    """
    if len(reads) < 2 or len(phase_ps) < 2:
        raise CheckError("too few detector readings at a held code")
    ups = [x > 0.8 * vdd for x in reads]
    downs = [x < 0.2 * vdd for x in reads]
    mean = float(np.mean(phase_ps))
    reasons = []
    if not all(u or d for u, d in zip(ups, downs)):
        reasons.append("a detector reading between the rails")
    if early and mean > band_ps:
        reasons.append(f"the lower code is {mean:+.1f} ps late")
    if not early and mean < -band_ps:
        reasons.append(f"the upper code is {mean:+.1f} ps early")
    if mean < -band_ps and not all(ups):
        reasons.append(f"the line is {mean:+.1f} ps early and up reads {ups}")
    if mean > band_ps and not all(downs):
        reasons.append(f"the line is {mean:+.1f} ps late and up reads {ups}")
    return {"ok": int(not reasons), "phase_ps": mean, "up": ups, "reasons": reasons}
