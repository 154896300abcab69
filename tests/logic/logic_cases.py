# ============================================================================
# logic_cases.py  logic bench cases: the RTL closed around the edge model
# ============================================================================
"""Self-checking cases of the control logic inside the edge model (cocotb, Icarus).

Each case runs on the corner tables tests/cases/model_table_<corner>.csv and
model_params_<corner>.json. A case fails on its first broken check; benches/logic.py lists it
as a miss by name.
"""
from __future__ import annotations

import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb

from ametap import model
from ametap.model import NF, UNITS, open_bench

CASES = Path(os.environ.get("AMETAP_LOGIC_CASES", Path(__file__).resolve().parent.parent / "cases"))
CORNERS = [c for c in os.environ.get("AMETAP_LOGIC_CORNERS", "tt,ss,ff").split(",") if c]
LOCK_LIMIT = 256          # divided cycles, reset release to lock (the specification)


# ----------------------------------------------------------------------------
# corner data and figures
# ----------------------------------------------------------------------------
def corner_data(corner: str, mhz: float = 500.0):
    """The corner's table on vdda at a rate (clamped to 400..600 MHz): the pin's table blended
    towards the lower supply's by the filter's drop there."""
    table = model.Table.from_csv(CASES / f"model_table_{corner}.csv")
    params = model.Params.from_file(CASES / f"model_params_{corner}.json")
    if params.supply_dv_mv:
        low = model.Table.from_csv(CASES / f"model_table_{corner}_low.csv")
        table = table.blend(low, params.drop_at(min(max(mhz, 400.0), 600.0)) / params.supply_dv_mv)
    return table, params


def common(row) -> tuple[int, int] | None:
    """The master code when all four units share it, else None (inside the K walk)."""
    m = row["masters"]
    return m[0] if all(x == m[0] for x in m) else None


def line_of(table, code) -> float:
    return table.line([code] * UNITS)


def slew(table) -> float:
    """Slowest tracking rate, ps of line delay a divided cycle: one common step every 3 cycles."""
    return min((line_of(table, (c, NF)) - line_of(table, (c, 0))) / NF for c in range(table.n_coarse)) / 3


def ramp(t0: float, p0: float, p1: float, rate: float):
    """Period moving from p0 towards p1 at rate ps of period a ps of time, then holding."""
    def period(t):
        p = p0 + math.copysign(rate, p1 - p0) * max(0.0, t - t0)
        return min(p, p1) if p1 >= p0 else max(p, p1)
    return period


def combined_step(a, b) -> int:
    """Direction of a common code change: +1 more delay commanded, -1 less."""
    return 1 if (b[0], b[1]) > (a[0], a[1]) else -1


async def locked(dut, corner: str, period_ps: float, seed: int = 1, **registers):
    """A bench from reset to lock at one period, then through the K walk; fails the case if
    lock takes over the limit or lands away from one period."""
    table, params = corner_data(corner, 1e6 / period_ps)
    b = await open_bench(dut, table, params, period_ps, seed=seed, **registers)
    await b.reset()
    ok = await b.until(lambda r: r["lock"] == 1, LOCK_LIMIT)
    assert ok, f"no lock within {LOCK_LIMIT} divided cycles at {period_ps:.0f} ps"
    row = b.rows[-1]
    code = common(row)
    assert code is not None, f"lock raised inside the K walk: {row['masters']}"
    tol = table.lock_window(code)
    assert abs(row["error"]) <= tol, \
        f"lock at line {row['line']:.0f} ps for a {period_ps:.0f} ps period (window {tol:.0f} ps)"
    b.lock_row = row
    b.walked = await b.settle()
    return b, table, params


def check_held(rows, what: str) -> None:
    first = rows[0]
    for r in rows[1:]:
        assert r["masters"] == first["masters"] and r["slave"] == first["slave"], \
            f"{what}: codes moved from {first['masters']} to {r['masters']} at cycle {r['cycle']}"


# ----------------------------------------------------------------------------
# cold start, lock at one period
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=[400, 500, 600])
async def cold_start(dut, corner, mhz):
    """Lock from reset within 256 divided cycles, at one period, and never at two."""
    period = 1e6 / mhz
    b, table, _ = await locked(dut, corner, period, seed=mhz)
    n = b.cycles_since_release(b.lock_row)
    dut._log.info(f"{corner} {mhz} MHz: lock after {n} cycles at {b.lock_row['masters'][0]}, "
                  f"K walk {'ended' if b.walked else 'not seen'}, K = {b.rows[-1]['k_bin']}")
    assert b.walked, "no K walk after the first lock"
    await b.cycles(64)
    for r in b.rows[-64:]:
        assert abs(r["error"]) < period / 4, f"line at {r['line']:.0f} ps, period {period:.0f} ps"
        assert r["lock"] == 1 and r["lol"] == 0, f"lock {r['lock']} lol {r['lol']} at cycle {r['cycle']}"
    assert all(r["line"] < 1.5 * period for r in b.rows), "the search passed 1.5 periods"


# ----------------------------------------------------------------------------
# measured K
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=[400, 500, 600])
async def k_measured(dut, corner, mhz):
    """The logic's K equals the table's coarse step over its fine step at the lock code."""
    b, table, _ = await locked(dut, corner, 1e6 / mhz, seed=11 + mhz)
    assert b.walked, "no K walk after the first lock"
    row = b.lock_row
    c, t = row["c_m_bin"], row["t_m_bin"]
    row = b.rows[-1]
    k_true = table.true_k(c, t)
    k = row["k_bin"]
    dut._log.info(f"{corner} {mhz} MHz: K = {k}, table K = {k_true:.2f} at ({c}, {t})")
    assert abs(k - k_true) <= 1.5, f"K = {k} against {k_true:.2f} at ({c}, {t})"


# ----------------------------------------------------------------------------
# calibration that cannot succeed
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def cal_no_flip(dut, corner):
    """A period beyond the whole line: the search never flips; cal_fail, codes held."""
    table, params = corner_data(corner)
    top = line_of(table, (table.n_coarse - 1, NF))
    b = await open_bench(dut, table, params, 1.25 * top, seed=5)
    await b.reset()
    ok = await b.until(lambda r: r["cal_fail"] == 1, 8 + 4 * (table.n_coarse + NF) + 16)
    assert ok, "cal_fail not raised after the search and the fine sweep"
    await b.cycles(32)
    tail = b.rows[-33:]
    check_held(tail, "after cal_fail")
    assert all(r["lock"] == 0 and r["cal_fail"] == 1 for r in tail), "lock raised or cal_fail dropped"
    assert common(tail[0]) == (table.n_coarse - 1, NF), f"held at {tail[0]['masters']}, not the top"


# ----------------------------------------------------------------------------
# combined code at either end
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, end=["top", "bottom"])
async def saturate(dut, corner, end):
    """The period leaves the line's range while tracking: cal_fail at the end code, codes held."""
    b, table, _ = await locked(dut, corner, 2500.0 if end == "top" else 1667.0, seed=7)
    top = line_of(table, (table.n_coarse - 1, NF))
    bottom = line_of(table, (0, 0))
    target = 1.1 * top if end == "top" else bottom / 1.1
    rate = 0.3 * slew(table) / (8 * b.loop.period_at(b.now))
    b.loop.set_period(ramp(b.now, b.rows[-1]["period"], target, rate))
    span = abs(target - b.rows[-1]["period"])
    ok = await b.until(lambda r: r["cal_fail"] == 1, int(3 * span / (0.3 * slew(table))) + 200)
    assert ok, f"cal_fail not raised with the period at {b.rows[-1]['period']:.0f} ps"
    await b.cycles(32)
    tail = b.rows[-33:]
    check_held(tail, "after cal_fail")
    want = (table.n_coarse - 1, NF) if end == "top" else (0, 0)
    assert common(tail[0]) == want, f"cal_fail at {tail[0]['masters']}, not at {want}"
    assert all(r["lock"] == 0 for r in tail), "lock stayed up with cal_fail"


# ----------------------------------------------------------------------------
# handovers on a slow period ramp
# ----------------------------------------------------------------------------
def steps_of(rows):
    """(direction, old, new, delay change) of every common code change, K walk excluded."""
    out = []
    for a, b in zip(rows, rows[1:]):
        ca, cb = common(a), common(b)
        if ca is not None and cb is not None and ca != cb:
            out.append((combined_step(ca, cb), ca, cb, b["line"] - a["line"]))
    return out


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def handovers(dut, corner):
    """16 handovers each way on a slow triangular period ramp; the delay moves the commanded
    way at every step."""
    b, table, _ = await locked(dut, corner, 2000.0, seed=13)
    c0 = b.rows[-1]["c_m_bin"]
    lo_c = max(1, min(c0 - 2, table.n_coarse - 6))
    lo, hi = line_of(table, (lo_c, 8)), line_of(table, (lo_c + 4, 8))
    rate = 0.3 * slew(table) / (8 * 2000.0)
    start = len(b.rows)
    ups = downs = 0
    for leg in range(16):
        if ups >= 16 and downs >= 16:
            break
        target = hi if leg % 2 == 0 else lo
        b.loop.set_period(ramp(b.now, b.loop.period_at(b.now), target, rate))
        span = abs(target - b.loop.period_at(b.now))
        await b.cycles(int(span / (0.3 * slew(table))) + 60)
        moves = steps_of(b.rows[start:])
        ups = sum(1 for d, a, c, _ in moves if d > 0 and c[0] != a[0])
        downs = sum(1 for d, a, c, _ in moves if d < 0 and c[0] != a[0])
    moves = steps_of(b.rows[start:])
    wrong = [(a, c, round(dd, 2)) for d, a, c, dd in moves if d * dd <= 0]
    dut._log.info(f"{corner}: {ups} handovers up, {downs} down, {len(moves)} steps")
    assert not wrong, f"delay moved against the command at {wrong[:4]}"
    assert ups >= 16 and downs >= 16, f"only {ups} handovers up and {downs} down"
    assert all(r["lol"] == 0 for r in b.rows[start:]), "lol raised on a slow ramp"


# ----------------------------------------------------------------------------
# presets
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def preset_400_at_600(dut, corner):
    """Codes stored at 400 MHz and preset at 600 MHz are rejected; lock at one period."""
    b, table, params = await locked(dut, corner, 2500.0, seed=17)
    c, t = b.rows[-1]["c_m_bin"], b.rows[-1]["t_m_bin"]
    b2, _, _ = await locked(dut, corner, 1e6 / 600, seed=19, preset=1, c_init=c, t_init=t)
    outcome = model.preset_outcome(b2, (c, t))
    assert outcome == "rejected", f"preset ({c}, {t}) at 600 MHz: {outcome}"
    assert b2.cycles_since_release(b2.lock_row) <= LOCK_LIMIT


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def preset_flip_at_c_init(dut, corner):
    """A preset whose short search first flips at c_init itself is rejected: the preset then lies
    at or beyond 1.5 T at the present period (design review C4), whatever its fine code."""
    table, params = corner_data(corner, 600.0)
    period = 1e6 / 600
    c_flip = next(c for c in range(table.n_coarse) if table.line([(c, 0)] * 4) >= period + params.offset_ps)
    preset = (c_flip, 12)
    b2, _, _ = await locked(dut, corner, period, seed=37, preset=1, c_init=preset[0], t_init=preset[1])
    outcome = model.preset_outcome(b2, preset)
    assert outcome == "rejected", f"preset {preset} at 600 MHz, first flip at c = {c_flip}: {outcome}"
    assert b2.cycles_since_release(b2.lock_row) <= LOCK_LIMIT


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def preset_kept(dut, corner):
    """Codes two fine codes short of lock at the same period are kept after the check."""
    b, table, params = await locked(dut, corner, 2000.0, seed=23)
    c, t = b.rows[-1]["c_m_bin"], b.rows[-1]["t_m_bin"]
    start = (c, t - 2) if t >= 2 or c == 0 else (c - 1, NF - 2 + t)
    start = (start[0], max(start[1], 0))
    b2, _, _ = await locked(dut, corner, 2000.0, seed=29, preset=1, c_init=start[0], t_init=start[1])
    outcome = model.preset_outcome(b2, start)
    assert outcome == "kept", f"preset {start} at the same period: {outcome}"


# ----------------------------------------------------------------------------
# reset and loss of lock
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def reset_mid_lock(dut, corner):
    """rst_n asserted mid-cycle while locked: every output cleared at once; lock again."""
    b, table, params = await locked(dut, corner, 2000.0, seed=31)
    await b.cycles(10)
    mark = len(b.after_actions)
    await b.reset(low_cycles=2, phase=0.61)
    _, out = b.after_actions[mark]
    assert all(m == (0, 0) for m in out["masters"]) and out["slave"] == (0, 0), \
        f"codes not cleared by rst_n: {out['masters']} {out['slave']}"
    assert all(out[f] == 0 for f in model.FLAGS), f"flags not cleared: {[out[f] for f in model.FLAGS]}"
    ok = await b.until(lambda r: r["lock"] == 1, LOCK_LIMIT)
    assert ok, "no lock after the reset"
    assert abs(b.rows[-1]["error"]) <= table.lock_window(common(b.rows[-1]) or (0, 0))


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def period_step_lol(dut, corner):
    """A period step while locked raises lol, which stays until run falls."""
    b, table, params = await locked(dut, corner, 2000.0, seed=37)
    await b.cycles(16)
    b.loop.set_period(2000.0 * 1.15)
    ok = await b.until(lambda r: r["lol"] == 1, 120)
    assert ok, "lol not raised after a 15 % period step"
    assert b.rows[-1]["lock"] == 0, "lock stayed up with lol"
    ok = await b.until(lambda r: r["lock"] == 1, LOCK_LIMIT)
    assert ok, "no lock at the new period"
    assert abs(b.rows[-1]["error"]) <= table.lock_window(common(b.rows[-1]) or (0, 0))
    assert b.rows[-1]["lol"] == 1, "lol dropped without run falling"
    b.write(run=0)
    await b.cycles(8)
    b.write(run=1)
    await b.cycles(8)
    assert b.rows[-1]["lol"] == 0, "lol not cleared by run"


# ----------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------
def slave_by_master(rows, master):
    """The slave word of each row two rows after one that held the master at master: the slave's
    target is registered, so the word follows the master's code two divided cycles late."""
    return [r["slave"] for before, r in zip(rows, rows[2:]) if common(before) == master]


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def trim_sweep(dut, corner):
    """Trim written mid-lock from -16 to +15: at one master code the slave's delay rises with
    every trim code, carrying across the fine ends."""
    b, table, params = await locked(dut, corner, 2000.0, seed=41)
    dut._log.info(f"{corner}: lock at {b.lock_row['masters'][0]}, K = {b.rows[-1]['k_bin']}, "
                  f"table K = {table.true_k(*b.lock_row['masters'][0]):.2f}")
    assert b.walked, "no K walk after the first lock: the trim cannot carry"
    b.write(trim=(-16) & 31)
    await b.cycles(40)
    seen = {}
    for tv in range(-16, 16):
        b.write(trim=tv & 31)
        await b.cycles(12)
        seen[tv] = b.rows[-6:]
    counts: dict = {}
    for rows in seen.values():
        for r in rows:
            if common(r) is not None:
                counts[common(r)] = counts.get(common(r), 0) + 1
    master = max(counts, key=counts.get)
    delays = []
    for tv, rows in seen.items():
        codes = set(slave_by_master(rows, master))
        assert len(codes) <= 1, f"trim {tv}: slave codes {codes} at one master code"
        if codes:
            code = codes.pop()
            delays.append((tv, table.rise(*code), code))
    assert len(delays) >= 24, f"master at {master} in only {len(delays)} of 32 trim codes"
    falls = [(a, b2) for a, b2 in zip(delays, delays[1:]) if b2[1] < a[1]]
    assert not falls, "slave delay falls with trim: " + "; ".join(
        f"trim {a[0]} {a[2]} {a[1]:.2f} ps -> {b2[0]} {b2[2]} {b2[1]:.2f} ps" for a, b2 in falls[:3])
    assert delays[-1][1] > delays[0][1], "trim does not move the slave"
    # K is measured by now, so the trim carries and saturates only at the combined code's ends
    for rows in seen.values():
        for r in rows:
            if r["trim_sat"]:
                assert r["slave"] in ((0, 0), (table.n_coarse - 1, NF)), \
                    f"trim_sat away from the combined code's ends at {r['slave']}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def trim_across_handover(dut, corner):
    """With trim +8 the master hands over on a slow ramp; the slave moves its way every time."""
    b, table, params = await locked(dut, corner, 2000.0, seed=43)
    b.write(trim=8)
    await b.cycles(24)
    c0 = b.rows[-1]["c_m_bin"]
    target = line_of(table, (min(c0 + 2, table.n_coarse - 1), 8))
    rate = 0.3 * slew(table) / (8 * 2000.0)
    start = len(b.rows)
    b.loop.set_period(ramp(b.now, b.loop.period_at(b.now), target, rate))
    await b.cycles(int(abs(target - 2000.0) / (0.3 * slew(table))) + 60)
    rows = b.rows[start:]
    dut._log.info(f"ramp to {target:.0f} ps: codes {common(rows[0])} -> {common(rows[-1])}, "
                  f"period {rows[-1]['period']:.0f} ps")
    hand = 0
    # the slave's step two rows after the master's (its target is registered)
    for a, r, sa, sr in zip(rows, rows[1:], rows[2:], rows[3:]):
        ca, cb = common(a), common(r)
        if ca is None or cb is None or ca == cb:
            continue
        hand += ca[0] != cb[0]
        d = table.rise(*sr["slave"]) - table.rise(*sa["slave"])
        assert d * combined_step(ca, cb) >= 0, \
            f"slave {sa['slave']} -> {sr['slave']} against the master's step {ca} -> {cb}"
    assert hand >= 2, f"only {hand} master handovers on the ramp"
    offsets = {table.rise(*r["slave"]) > table.rise(*common(r)) for r in rows[-24:] if common(r)}
    assert offsets == {True}, "the slave is not later than the master with trim +8"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, end=["bottom", "top"])
async def trim_ends(dut, corner, end):
    """Lock near an end of the combined code; trim past it raises trim_sat at that end, and
    trim 0 drops it."""
    table, _ = corner_data(corner)
    code = (0, 6) if end == "bottom" else (table.n_coarse - 1, 10)
    b, table, params = await locked(dut, corner, line_of(table, code), seed=47)
    b.write(trim=(-16 & 31) if end == "bottom" else 15)
    await b.cycles(48)
    want = (0, 0) if end == "bottom" else (table.n_coarse - 1, NF)
    tail = b.rows[-8:]
    assert all(r["trim_sat"] == 1 for r in tail), "trim_sat not raised at the end"
    assert all(r["slave"] == want for r in tail), f"slave at {tail[-1]['slave']}, not {want}"
    b.write(trim=0)
    await b.cycles(48)
    assert b.rows[-1]["trim_sat"] == 0, "trim_sat stayed up at trim 0"


# ----------------------------------------------------------------------------
# the walks under disturbance: K and the handover targets (design review E7, F1, F2)
# ----------------------------------------------------------------------------
RATES = [400, 500, 600]
WALK_PARTS = [f"{m}{p}" for m in ("k", "up", "dn") for p in ("a1", "b1", "a2", "b2", "a3")]
S_KMEAS, MEAS = 4, {"k": 0, "up": 1, "dn": 2}
BAL_HALF = 4               # decisions summed when a line step lands: the middle of a balance


def internal(dut) -> tuple[int, int, int, int]:
    """The logic's state, measurement, balance and decisions summed (white box)."""
    return (int(dut.st.value), int(dut.meas.value), int(dut.phase.value), int(dut.dec_count.value))


def walks_done(dut) -> bool:
    return bool(int(dut.k_done.value) and int(dut.up_done.value) and int(dut.dn_done.value))


def landing_lsb(table, code, up: bool) -> float:
    """One unit's fine step at a handover's landing code, towards the code it left."""
    c, t = code
    return table.rise(c, t) - table.rise(c, t - 1) if up else table.rise(c, t + 1) - table.rise(c, t)


def handover_moves(rows, table):
    """(up, old, new, move in LSB) of every common coarse-code change: the line after less before,
    over four units' fine step at the landing code."""
    out = []
    for a, b in zip(rows, rows[1:]):
        ca, cb = common(a), common(b)
        if ca is None or cb is None or ca[0] == cb[0]:
            continue
        up = cb[0] > ca[0]
        move = (line_of(table, cb) - line_of(table, ca)) / (UNITS * landing_lsb(table, cb, up))
        out.append((up, ca, cb, move if up else -move))
    return out


async def run_until(dut, b, condition, limit: int) -> bool:
    """b.until, noting the common code each K measurement starts from (b.k_start)."""
    for _ in range(limit):
        st, meas, phase, _ = internal(dut)
        if st == S_KMEAS and meas == MEAS["k"] and phase == 7:
            b.k_start = (b.rows[-1]["c_m_bin"], b.rows[-1]["t_m_bin"])
        if condition(b.rows[-1]):
            return True
        await b.cycles(1)
    return False


async def walk_k(dut, b, table, limit: int = 900):
    """Run until the logic has ended its K measurement; the common code its last try started
    from."""
    ok = await run_until(dut, b, lambda r: int(dut.k_done.value) == 1, limit)
    assert getattr(b, "k_start", None) is not None, "no K walk"
    assert ok, f"the K walk did not end within {limit} divided cycles"
    return b.k_start


def check_k(dut, b, table, start, what: str) -> None:
    row = b.rows[-1]
    k_true = table.true_k(*start)
    dut._log.info(f"{what}: K = {row['k_bin']} (valid {row['k_valid']}, retries {row['k_retries']}), "
                  f"table {k_true:.2f} at {start}")
    assert row["k_valid"] == 1, f"K not measured: k_bin {row['k_bin']}, retries {row['k_retries']}"
    assert abs(row["k_bin"] - k_true) <= 1, f"K = {row['k_bin']} against {k_true:.2f} at {start}"


async def walk_all(dut, b, limit: int = 1500) -> None:
    ok = await b.until(lambda r: walks_done(dut) and int(dut.st.value) != S_KMEAS, limit)
    assert ok, f"the walks did not end within {limit} divided cycles"


async def exercise_handovers(dut, b, table, ways=("up", "dn")) -> list:
    """Drive the period across one handover each way from the present code (the up one into
    c + 1, the down one back into c; a down one alone into c - 1), at 0.3 of the slowest
    tracking rate; returns the rows."""
    c = b.rows[-1]["c_m_bin"]
    c = min(max(c, 1), table.n_coarse - 2)
    per = b.loop.period_at(b.now)
    rate = 0.3 * slew(table) / (8 * per)
    start = len(b.rows)
    legs = []
    if "up" in ways:
        legs.append(line_of(table, (c, NF)) + 0.5 * (line_of(table, (c + 1, 12)) - line_of(table, (c, NF))))
    if "dn" in ways and "up" in ways:
        legs.append(line_of(table, (c, 4)))             # back from c + 1
    elif "dn" in ways:
        legs.append(line_of(table, (c, 0)) - 0.5 * (line_of(table, (c, 0)) - line_of(table, (c - 1, 4))))
    for target in legs:
        now = b.loop.period_at(b.now)
        b.loop.set_period(ramp(b.now, now, target, rate))
        await b.cycles(int(abs(target - now) / (0.3 * slew(table))) + 40)
    return b.rows[start:]


def check_handovers(dut, rows, table, ways, what: str) -> None:
    moves = handover_moves(rows, table)
    dut._log.info(f"{what}: handovers " + ", ".join(f"{a}->{c} {m:+.2f}" for _, a, c, m in moves))
    for way in ways:
        assert any(u == (way == "up") for u, _, _, _ in moves), f"no handover {way}"
    bad = [(a, c, round(m, 2)) for _, a, c, m in moves if not 0.5 <= m <= 1.5]
    assert not bad, f"handovers outside 0.5 to 1.5 LSB the commanded way: {bad[:4]}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=RATES)
async def ramp_mid_walk(dut, corner, mhz):
    """The period ramps by 1 ps a divided cycle from the middle of the K walk until the walks
    end: K within 1 of the table's local ratio, and every handover on the measured targets
    moves 0.5 to 1.5 LSB the commanded way."""
    table, params = corner_data(corner, mhz)
    period = 1e6 / mhz
    b = await open_bench(dut, table, params, period, seed=101 + mhz)
    await b.reset()
    assert await run_until(dut, b, lambda r: r["lock"] == 1, LOCK_LIMIT), "no lock"
    ok = await run_until(dut, b, lambda r: internal(dut)[:3] == (S_KMEAS, MEAS["k"], 2), 200)
    assert ok, "the K walk did not reach its middle balance"
    b.loop.set_period(ramp(b.now, period, 2 * period, 1.0 / (8 * period)))
    k_start = await walk_k(dut, b, table)
    check_k(dut, b, table, k_start, f"{corner} {mhz} MHz ramp")
    await walk_all(dut, b)
    b.loop.set_period(b.loop.period_at(b.now))
    rows = await exercise_handovers(dut, b, table)
    check_handovers(dut, rows, table, ("up", "dn"), f"{corner} {mhz} MHz ramp")


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=RATES, part=WALK_PARTS)
async def line_step(dut, corner, mhz, part):
    """A line-delay step of 1 % in the middle of one balance of the walk (+1 % or -1 %, by
    rate and part): K within 1 of the table's local ratio; a step in a trial, its handover
    0.5 to 1.5 LSB the commanded way."""
    table, params = corner_data(corner, mhz)
    period = 1e6 / mhz
    index = WALK_PARTS.index(part)
    scale = 1.01 if (index + RATES.index(mhz)) % 2 == 0 else 0.99
    meas = MEAS[part[:-2]]
    phase = {"a1": 0, "b1": 1, "a2": 2, "b2": 3, "a3": 4}[part[-2:]]
    b = await open_bench(dut, table, params, period, seed=211 + 7 * index + mhz)
    await b.reset()
    assert await run_until(dut, b, lambda r: r["lock"] == 1, LOCK_LIMIT), "no lock"
    hit = lambda r: internal(dut) == (S_KMEAS, meas, phase, BAL_HALF)
    ok = await run_until(dut, b, hit, 1200)
    assert ok, f"the walk never reached the middle of {part}"
    b.loop.set_scale(scale)
    if meas == MEAS["k"]:
        k_start = await walk_k(dut, b, table)
        check_k(dut, b, table, k_start, f"{corner} {mhz} MHz step {scale:.2f} in {part}")
        return
    await walk_all(dut, b)
    way = part[:-2]
    rows = await exercise_handovers(dut, b, table, ways=(way,))
    check_handovers(dut, rows, table, (way,), f"{corner} {mhz} MHz step {scale:.2f} in {part}")


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=RATES)
async def detector_band(dut, corner, mhz):
    """The detector's band at 8 ps: K within 1 of the table's local ratio, and a handover each
    way 0.5 to 1.5 LSB the commanded way."""
    table, params = corner_data(corner, mhz)
    params = replace(params, band_ps=8.0)
    b = await open_bench(dut, table, params, 1e6 / mhz, seed=307 + mhz)
    await b.reset()
    assert await run_until(dut, b, lambda r: r["lock"] == 1, LOCK_LIMIT), "no lock"
    k_start = await walk_k(dut, b, table)
    check_k(dut, b, table, k_start, f"{corner} {mhz} MHz band 8 ps")
    await walk_all(dut, b)
    rows = await exercise_handovers(dut, b, table)
    check_handovers(dut, rows, table, ("up", "dn"), f"{corner} {mhz} MHz band 8 ps")


# ----------------------------------------------------------------------------
# the slave's own code (design review E2, F4)
# ----------------------------------------------------------------------------
TRIMS = list(range(-15, 16))
TRIM_SETTLE = 40           # divided cycles for the applied trim and the slave to reach a new trim
LOCK_HOLD = 200            # divided cycles of lock watched at each trim


def slave_target(cm: int, tm: int, tr: int, tu: int, td: int, kv: int,
                 c_max: int) -> tuple[int, int]:
    """The master's code plus the trim, carried by the handovers' rule once K is measured and
    clamped at the fine ends before: the code the slave follows (rtl/ametap_ctrl.sv slave_code)."""
    x, c = tm + tr, cm
    for _ in range(4):
        if kv and x > NF and c < c_max:
            x, c = x - (NF + 1) + tu, c + 1
    for _ in range(4):
        if kv and x < 0 and c > 0:
            x, c = x + 1 + td, c - 1
    return c, min(max(x, 0), NF)


def signed5(v: int) -> int:
    return v - 32 if v >= 16 else v


def white_box(dut) -> tuple[int, int, int, int]:
    """The handover targets, K's validity and the applied trim (white box)."""
    return (int(dut.t_up.value), int(dut.t_dn.value), int(dut.k_valid.value),
            signed5(int(dut.trim_applied.value)))


def fine_lsb(table, code) -> float:
    c, _ = code
    return (table.rise(c, NF) - table.rise(c, 0)) / NF


def slave_error_lsb(table, row, before, box, n_coarse: int) -> float:
    """The slave's delay against its target, from the master and trim two cycles earlier (the
    target is registered before the slave takes it), in the slave's own mean fine step."""
    master = common(before)
    tu, td, kv, tr = box
    want = slave_target(master[0], master[1], tr, tu, td, kv, n_coarse - 1)
    return (table.rise(*row["slave"]) - table.rise(*want)) / fine_lsb(table, row["slave"])


STEPS_FILE = "slave_steps_{corner}_{mhz}.json"   # in the simulation's folder, for benches/slave_steps.py


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mhz=RATES)
async def slave_steps_in_lock(dut, corner, mhz):
    """Every trim from -15 to +15 and back down to -15, 200 divided cycles of lock at each: the
    slave takes no coarse step in lock (one at most where the master's own coarse code moved),
    its delay stays within 1.5 LSB of the master's code plus the trim, and at trim 0 it is the
    master's code. Every coarse step the slave takes on a trim change is written down."""
    b, table, params = await locked(dut, corner, 1e6 / mhz, seed=401 + mhz)
    assert b.walked, "no K walk after the first lock: the trim cannot carry"
    b.write(trim=(-15) & 31)
    await b.cycles(2 * TRIM_SETTLE)
    streams, worst, steps = [], (0.0, None), []
    sweep = [*TRIMS, *reversed(TRIMS[:-1])]
    for prev, tv in zip([-15, *sweep], sweep):
        n0 = len(b.rows)
        b.write(trim=tv & 31)
        await b.cycles(TRIM_SETTLE)
        boxes = []
        for _ in range(LOCK_HOLD):
            boxes.append(white_box(dut))
            await b.cycles(1)
        for k in range(n0, len(b.rows)):
            a, r = b.rows[k - 1], b.rows[k]
            if r["slave"][0] != a["slave"][0]:
                steps.append(dict(trim_from=prev, trim_to=tv, cycles_after=k - n0 + 1,
                                  master=common(a), old=list(a["slave"]), new=list(r["slave"])))
        rows = b.rows[-LOCK_HOLD - 1:]
        assert all(r["lock"] == 1 for r in rows), f"trim {tv}: lock fell"
        slave_moves = sum(1 for a, r in zip(rows, rows[1:]) if r["slave"][0] != a["slave"][0])
        master_moves = sum(1 for a, r in zip(rows, rows[1:])
                           if common(a) and common(r) and common(a)[0] != common(r)[0])
        if slave_moves > min(master_moves, 1):
            streams.append((tv, slave_moves, master_moves))
        if tv == 0:
            twins = [(common(a), r["slave"]) for a, r in zip(rows, rows[2:])
                     if common(a) is not None and tuple(r["slave"]) != tuple(common(a))]
            assert not twins, f"trim 0 after {prev}: the slave is not the master's code: {twins[:4]}"
        for before, r, box in zip(rows, rows[2:], boxes):
            if common(before) is None or box[3] != tv:
                continue
            e = slave_error_lsb(table, r, before, box, table.n_coarse)
            if abs(e) > abs(worst[0]):
                worst = (e, (tv, common(before), r["slave"]))
    Path(STEPS_FILE.format(corner=corner, mhz=mhz)).write_text(json.dumps(dict(
        corner=corner, mhz=mhz, n_coarse=table.n_coarse, steps=steps), indent=1) + "\n")
    dut._log.info(f"{corner} {mhz} MHz: slave coarse steps in lock {streams or 'none'}; "
                  f"{len(steps)} on trim changes; worst error {worst[0]:+.2f} LSB at "
                  f"(trim, master, slave) {worst[1]}")
    assert not streams, f"slave coarse steps in lock at (trim, slave, master): {streams[:6]}"
    assert abs(worst[0]) <= 1.5, f"slave {worst[0]:+.2f} LSB from the master plus trim at {worst[1]}"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, start=["reset", "preset"])
async def lock_slave_at_target(dut, corner, start):
    """400 MHz, trim +9, from reset and from a kept preset: lock rises only with the slave
    within 1 LSB of its target, the master's code plus the trim (design review F4)."""
    period = 2500.0
    registers = dict(trim=9)
    if start == "preset":
        b0, _, _ = await locked(dut, corner, period, seed=503)
        c, t = b0.rows[-1]["c_m_bin"], b0.rows[-1]["t_m_bin"]
        registers.update(preset=1, c_init=c, t_init=t)
    table, params = corner_data(corner, 400.0)
    b = await open_bench(dut, table, params, period, seed=509, **registers)
    await b.reset()
    boxes = []
    for _ in range(LOCK_LIMIT):
        boxes.append(white_box(dut))
        await b.cycles(1)
        if b.rows[-1]["lock"] == 1:
            break
    assert b.rows[-1]["lock"] == 1, f"no lock within {LOCK_LIMIT} divided cycles"
    if start == "preset":
        assert model.preset_outcome(b, (c, t)) == "kept", "the preset was not kept"
    row, before = b.rows[-1], b.rows[-3]
    assert common(before) is not None, f"lock raised inside a walk: {before['masters']}"
    e = slave_error_lsb(table, row, before, boxes[-2], table.n_coarse)
    dut._log.info(f"{corner} 400 MHz from {start}: lock after {b.cycles_since_release(row)} cycles, "
                  f"master {common(before)}, slave {row['slave']}, {e:+.2f} LSB from its target")
    assert abs(e) <= 1.0, f"lock with the slave {e:+.2f} LSB from its target"
