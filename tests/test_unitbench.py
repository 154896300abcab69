# ============================================================================
# test_unitbench.py  the unit bench's figures, slot order and power
# ============================================================================
import importlib.util
import math
import time
import tomllib

import pytest

from ametap import spice
from ametap import unitbench as ub

_spec = importlib.util.spec_from_file_location("unit_bench", spice.ROOT / "benches" / "unit.py")
unit_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(unit_bench)


def linear(rise0=300.0, fall0=310.0, step=60.0, lsb=5.0):
    """d(c, t) = d0 + step c + lsb t over the grid, rise and fall."""
    return {(c, t): (rise0 + step * c + lsb * t, fall0 + step * c + lsb * t) for (c, t) in ub.grid()}


def test_known_answer_of_a_linear_table():
    f = ub.figures(linear())
    assert f["delay_min_ps"] == pytest.approx(310.0)               # worse edge at (0, 0)
    assert f["delay_max_ps"] == pytest.approx(300.0 + 900 + 80)    # better edge at (15, 16)
    assert f["delay_max_less_step_ps"] == pytest.approx(1280.0 - 60.0)
    assert f["coarse_step_min_ps"] == pytest.approx(60.0)
    assert f["coarse_step_max_ps"] == pytest.approx(60.0)
    assert f["fine_range_min_ps"] == pytest.approx(80.0)
    assert f["fine_range_steps_min"] == pytest.approx(80.0 / 60.0)
    assert f["fine_overlap_pct"] == pytest.approx(100 * (80.0 / 60.0 - 1))
    assert f["fine_step_min_ps"] == pytest.approx(5.0)
    assert f["lsb_max_ps"] == pytest.approx(5.0)
    assert f["fine_step_ratio_max"] == pytest.approx(1.0)


def test_a_doubled_lsb_moves_range_and_overlap_by_its_factor():
    f = ub.figures(linear(lsb=10.0))
    assert f["fine_range_min_ps"] == pytest.approx(160.0)
    assert f["fine_overlap_pct"] == pytest.approx(100 * (160.0 / 60.0 - 1))


@pytest.mark.parametrize("edge", [0, 1])
def test_minimum_delay_takes_the_slower_edge_in_either_order(edge):
    d = linear(rise0=300.0, fall0=300.0)
    slow = list(d[(0, 0)])
    slow[edge] = 340.0
    d[(0, 0)] = tuple(slow)
    assert ub.figures(d)["delay_min_ps"] == pytest.approx(340.0)


@pytest.mark.parametrize("edge", [0, 1])
def test_a_negative_fine_step_is_found_on_either_edge(edge):
    d = linear()
    for c in ub.FINE_CODES:
        v = list(d[(c, 9)])
        v[edge] -= 7.0                       # step 8 -> 9 is 5 - 7 = -2, step 9 -> 10 is 12
        d[(c, 9)] = tuple(v)
    f = ub.figures(d)
    assert f["fine_step_min_ps"] == pytest.approx(-2.0)
    assert f["lsb_max_ps"] == pytest.approx(12.0)
    assert f["fine_step_ratio_max"] == pytest.approx(12.0 / 5.0)


@pytest.mark.parametrize("code", [3, 11])
def test_the_worst_coarse_step_and_overlap_are_found_at_any_code(code):
    d = linear()
    for (c, t), (r, fa) in list(d.items()):
        if c > code:
            d[(c, t)] = (r + 30.0, fa)       # rising step from code to code + 1 is 90 ps
    f = ub.figures(d)
    assert f["coarse_step_max_ps"] == pytest.approx(90.0)
    assert f["coarse_step_min_ps"] == pytest.approx(60.0)
    assert f["fine_range_steps_min"] == pytest.approx(80.0 / 90.0)


def test_downward_handover_uses_the_upper_code_range():
    d = linear()
    for t in range(ub.N_T + 1):
        if (15, t) in d:
            r, fa = d[(15, t)]
            d[(15, t)] = (r, fa + 40.0 * (1 - t / ub.N_T))   # c = 15 falling range 40 ps
    # upward at c = 14: 80 / 100; downward at c = 14: range(15) / step16(14) = 40 / 60
    assert ub.figures(d)["fine_range_steps_min"] == pytest.approx(40.0 / 60.0)


def test_a_missing_code_fails():
    d = linear()
    del d[(8, 7)]
    with pytest.raises(KeyError):
        ub.figures(d)


@pytest.mark.parametrize("bad", [(float("nan"), 300.0), (-1.0, 300.0), (300.0,), "300"])
def test_a_garbled_delay_fails(bad):
    d = linear()
    d[(4, 0)] = bad
    with pytest.raises((ValueError, TypeError)):
        ub.figures(d)


def test_thermometer_words():
    assert ub.bits(0, 0) == [0] * 32
    assert ub.bits(3, 16) == [1, 1, 1] + [0] * 13 + [1] * 16
    with pytest.raises(ValueError):
        ub.bits(16, 0)
    with pytest.raises(ValueError):
        ub.bits(0, 17)


def test_slot_order_of_the_grid():
    seq = ub.order(ub.grid(), repeat=ub.POWER_CODE)
    measured = [p for p, role in seq if role == "m"]
    assert sorted(measured) == ub.grid()
    assert [p for p, role in seq if role == "r"] == [ub.POWER_CODE]
    for (a, _), (b, role) in zip(seq, seq[1:]):
        assert abs(a[0] - b[0]) <= 1, (a, b)
        if role == "m" and abs(a[1] - b[1]) > 1:
            pytest.fail(f"measured {b} right after a fine jump from {a}")
    # a snake: far fewer bridges than coarse codes
    assert sum(1 for _, role in seq if role == "b") <= 5


def test_slot_order_walks_a_coarse_gap():
    seq = ub.order([(0, 0), (4, 0)])
    assert [p for p, _ in seq] == [(0, 0), (1, 0), (2, 0), (3, 0), (4, 0)]
    assert [role for _, role in seq] == ["m", "b", "b", "b", "m"]


def test_parts_cover_the_sequence_and_keep_a_repeat_with_its_code():
    seq = ub.order(ub.grid(), repeat=ub.POWER_CODE)
    for n in (1, 2, 3, 5):
        parts = ub._parts(seq, n)
        assert sum(parts, []) == seq
        assert all(p[0][1] != "r" for p in parts)


def test_power_arithmetic_and_garbled_charge():
    assert ub.power_uw(100e-15, 1.2, 2.0) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        ub.power_uw(float("nan"), 1.2, 2.0)
    with pytest.raises(ValueError):
        ub.power_uw(-1e-15, 1.2, 2.0)


# ---- runs ----------------------------------------------------------------------------
def test_a_table_runs_one_ngspice_at_a_time(monkeypatch, tmp_path):
    active, most, calls = [0], [0], []

    def fake(slots, folder, corner, temp, period_ns, drop=0.0):
        active[0] += 1
        most[0] = max(most[0], active[0])
        time.sleep(0.02)
        calls.append(folder.name)
        active[0] -= 1
        return ({p: (100.0 + p[1], 101.0 + p[1]) for p, role in slots if role == "m"},
                {"polarity_ok": 1, "repeat": {}, "first": []})
    monkeypatch.setattr(ub, "_run_part", fake)
    monkeypatch.setattr(ub, "PARTS", 3)
    pts = [(0, t) for t in range(6)]
    table, _ = ub._table(pts, tmp_path, "tt", 27.0, 2.0)
    assert most[0] == 1
    assert calls == ["part0", "part1", "part2"]
    assert sorted(table) == pts


def test_ends_run_only_the_asked_codes_each_after_a_steady_edge(monkeypatch, tmp_path):
    seen = []

    def fake(points, folder, corner, temp, period_ns, repeat=None, drop=0.0):
        seen.append((tuple(points), folder.name, drop))
        return {p: (300.0 + 60 * p[0], 310.0 + 61 * p[0]) for p in points}, {"polarity_ok": 1}
    monkeypatch.setattr(ub, "_table", fake)
    f = ub.measure_ends(folder=tmp_path, drop_min=0.030, drop_max=0.020, ends=("min",))
    assert seen == [(((0, 0),), "min", 0.030)]
    assert f == {"unit.delay_min_ps": 310.0, "unit.polarity_ok": 1}
    seen.clear()
    f = ub.measure_ends(folder=tmp_path, drop_min=0.030, drop_max=0.020, ends=("max",))
    assert seen == [(((15, 16),), "max", 0.020), (((14, 16),), "max1", 0.020)]
    assert f["unit.delay_max_ps"] == pytest.approx(1200.0)
    assert f["unit.delay_max_less_step_ps"] == pytest.approx(1200.0 - 61.0)
    assert "unit.delay_min_ps" not in f
    with pytest.raises(ValueError):
        ub.measure_ends(folder=tmp_path, ends=("mid",))


def test_delay_ends_follow_the_rows_of_the_limits():
    """Every row on a delay figure is judged at temperature entries only, so a plain corner
    run needs none of them, and each entry runs the codes of its corner's rows."""
    limits = tomllib.loads((spice.ROOT / "signoff" / "ametap.limits.toml").read_text())
    end_of = {"unit.delay_min_ps": "min", "unit.delay_max_ps": "max",
              "unit.delay_max_less_step_ps": "max"}
    want: dict = {}
    for row in limits["spec"]:
        if row["figure"] in end_of:
            assert "temp" in row.get("at", {}), row["name"]
            for corner in row["corners"]:
                want.setdefault(corner, set()).add(end_of[row["figure"]])
    assert want
    assert {c: set(e) for c, e in unit_bench.DELAY_ENDS.items()} == want
