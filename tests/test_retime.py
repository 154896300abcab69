"""Tests of the retimer benches' measurement code (benches/retime.py, benches/retime_sweep.py) on
waveforms and tables written here, each with a known answer."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import retime as rb  # noqa: E402
import retime_sweep as sw  # noqa: E402

VDD = 1.2


def clock(edges, t_end, dt=0.002, tr=0.05, start=0.0):
    """A wave of linear 0-100 % ramps of tr ns; edges: (time, level) with level 0..1 of vdd."""
    t = np.arange(0.0, t_end, dt)
    v = np.full_like(t, start * VDD)
    level = start * VDD
    for e, to in sorted(edges):
        seg = (t >= e) & (t < e + tr)
        v[seg] = level + (to * VDD - level) * (t[seg] - e) / tr
        v[t >= e + tr] = to * VDD
        level = to * VDD
    return t, v


def square(period, n, t0=0.5, duty=0.5):
    return [(t0 + k * period, 1) for k in range(n)] + [(t0 + k * period + duty * period, 0) for k in range(n)]


# ----------------------------------------------------------------------------- clock events
def test_clean_clock_has_one_rise_and_one_fall_a_period():
    t, v = clock(square(2.0, 5), 11.0)
    ev = sw.clock_events(t, v, VDD)
    assert np.allclose(ev["rises"], 0.5 + 2.0 * np.arange(5) + 0.025, atol=0.003)
    assert np.allclose(ev["falls"], 1.5 + 2.0 * np.arange(5) + 0.025, atol=0.003)
    assert len(ev["runts"]) == 0
    c = sw.window_counts(ev["rises"], ev["falls"], 0.0 + 2.0 * np.arange(5), 2.0)
    assert c["extra"] == 0 and c["missing"] == 0


def test_extra_full_pulse_is_counted():
    edges = square(2.0, 5) + [(5.0, 0), (5.2, 1)]        # a full low pulse inside period 2's high
    t, v = clock(edges, 11.0)
    ev = sw.clock_events(t, v, VDD)
    c = sw.window_counts(ev["rises"], ev["falls"], 2.0 * np.arange(5), 2.0)
    assert c["extra"] == 2 and c["missing"] == 0
    assert c["bad"] == [(4.0, 2, 2)]


def test_runt_is_counted_and_is_not_an_edge():
    edges = square(2.0, 5) + [(6.0, 0.6), (6.1, 0.0)]     # rises to 60 % in period 3's low phase
    t, v = clock(edges, 11.0)
    ev = sw.clock_events(t, v, VDD)
    assert len(ev["runts"]) == 1 and abs(ev["runts"][0] - 6.0417) < 0.005
    c = sw.window_counts(ev["rises"], ev["falls"], 2.0 * np.arange(5), 2.0)
    assert c["extra"] == 0 and c["missing"] == 0


def test_small_bump_under_half_swing_is_no_runt():
    edges = square(2.0, 5) + [(6.0, 0.4), (6.1, 0.0)]
    t, v = clock(edges, 11.0)
    assert len(sw.clock_events(t, v, VDD)["runts"]) == 0


def test_runt_down_from_high_is_counted():
    edges = square(2.0, 5) + [(4.9, 0.3), (5.0, 1.0)]     # dips to 30 % inside a high phase
    t, v = clock(edges, 11.0)
    assert len(sw.clock_events(t, v, VDD)["runts"]) == 1


def test_missing_edge_is_counted():
    edges = [e for e in square(2.0, 5) if abs(e[0] - 4.5) > 1e-9 and abs(e[0] - 5.5) > 1e-9]
    t, v = clock(edges, 11.0)                            # period 2 has neither edge
    ev = sw.clock_events(t, v, VDD)
    c = sw.window_counts(ev["rises"], ev["falls"], 2.0 * np.arange(5), 2.0)
    assert c["missing"] == 2 and c["extra"] == 0


def test_garbled_wave_fails():
    t, v = clock(square(2.0, 3), 7.0)
    with pytest.raises(ValueError):
        sw.clock_events(t[::-1], v, VDD)
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(ValueError):
        sw.clock_events(t, v2, VDD)
    with pytest.raises(ValueError):
        sw.clock_events(t, v[:-1], VDD)
    with pytest.raises(ValueError):
        sw.window_counts([1.0], [2.0], [], 2.0)


# ----------------------------------------------------------------------------- displacement
def test_displacement_of_a_half_changed_edge():
    refs = 2.0 * np.arange(8)
    delays = np.array([0.500, 0.500, 0.500, 0.560, 0.504, 0.504, 0.504, 0.504])
    times = refs + delays
    x, d_old, d_new = sw.displacement(delays, times, t_old_end=6.0, t_new_start=8.0, t_span=(0.0, 16.0))
    assert d_old == pytest.approx(0.5) and d_new == pytest.approx(0.504)
    assert x == pytest.approx(0.056)                      # the edge at 0.560 against the new word


def test_displacement_is_the_same_in_either_order_of_words():
    refs = 2.0 * np.arange(8)
    a = np.array([0.504, 0.504, 0.504, 0.440, 0.500, 0.500, 0.500, 0.500])
    x, d_old, d_new = sw.displacement(a, refs + a, 6.0, 8.0, (0.0, 16.0))
    assert (d_old, d_new) == (pytest.approx(0.504), pytest.approx(0.5))
    assert x == pytest.approx(0.060)


def test_displacement_needs_both_words():
    refs = 2.0 * np.arange(4)
    d = np.full(4, 0.5)
    with pytest.raises(ValueError):
        sw.displacement(d, refs + d, t_old_end=0.0, t_new_start=2.0, t_span=(0.0, 8.0))
    with pytest.raises(ValueError):
        sw.displacement(d, refs[:3], 4.0, 4.0, (0.0, 8.0))


def test_edge_delays_pick_the_window_of_each_reference():
    refs = np.array([0.0, 2.0, 4.0])
    edges = np.array([0.7, 2.9, 4.7])                     # the second one is 0.2 ns late
    d = sw.edge_delays(edges, refs, 2.0, 0.7)
    assert np.allclose(d, [0.7, 0.9, 0.7])
    d2 = sw.edge_delays(np.array([0.7, 4.7]), refs, 2.0, 0.7)
    assert np.isnan(d2[1]) and d2[0] == pytest.approx(0.7)


# ----------------------------------------------------------------------------- settle
def test_settle_is_last_pin_after_the_capture_edge():
    s90 = clock(square(1.6667, 6, t0=0.3), 10.0)
    t = s90[0]
    pins = {"cq0": clock([(1.99, 1)], 10.0)[1], "tq3": clock([(2.20, 1)], 10.0)[1],
            "cq1": clock([(2.05, 0)], 10.0, start=1.0)[1]}
    s = rb.settle_of(t, s90[1], pins, VDD, 1.0, 3.5, 1.6667)
    assert s["edge"] == pytest.approx(0.3 + 1.6667 + 0.025, abs=0.003)
    assert s["last"] == pytest.approx(2.225, abs=0.003) and s["last_pin"] == "tq3"
    assert s["settle"] == pytest.approx(2.225 - 1.9917, abs=0.004)
    assert s["one_edge"]
    rev = dict(reversed(list(pins.items())))
    assert rb.settle_of(t, s90[1], rev, VDD, 1.0, 3.5, 1.6667)["settle"] == pytest.approx(s["settle"])


def test_settle_over_two_edges_is_flagged():
    s90 = clock(square(1.6667, 6, t0=0.3), 10.0)
    pins = {"cq0": clock([(2.0, 1)], 10.0)[1], "cq1": clock([(3.9, 1)], 10.0)[1]}
    assert not rb.settle_of(s90[0], s90[1], pins, VDD, 1.0, 5.0, 1.6667)["one_edge"]


def test_settle_fails_without_a_move_or_an_edge():
    s90 = clock(square(1.6667, 6, t0=0.3), 10.0)
    still = {"cq0": np.zeros_like(s90[0])}
    with pytest.raises(ValueError):
        rb.settle_of(s90[0], s90[1], still, VDD, 1.0, 5.0, 1.6667)
    early = {"cq0": clock([(0.1, 1)], 10.0)[1]}
    with pytest.raises(ValueError):
        rb.settle_of(s90[0], s90[1], early, VDD, 0.0, 5.0, 1.6667)


# ----------------------------------------------------------------------------- codes
TABLE = {(0, 0): 300.0, (0, 16): 428.0, (1, 0): 396.0, (1, 16): 524.0,
         (2, 0): 492.0, (2, 16): 620.0, (3, 0): 588.0, (3, 16): 716.0}


def test_lock_code_follows_the_logic_search():
    (c, t), k, lsb = rb.lock_code(TABLE, 1666.7)          # T/4 = 416.7 ps; 4 d(2, 0) >= T first
    assert (c, t) == (1, 3)                               # 396 + 3 x 8 = 420
    assert k == 12 and lsb == pytest.approx(8.0)


def test_lock_code_hands_over_past_the_fine_range():
    tab = dict(TABLE)
    tab[(1, 16)] = 410.0                                  # fine range too short to reach T/4
    (c, t), k, lsb = rb.lock_code(tab, 1666.7)
    assert c == 2 and t >= 0


def test_lock_code_fails_on_a_missing_or_bad_code():
    tab = dict(TABLE)
    del tab[(1, 16)]
    with pytest.raises(ValueError):
        rb.lock_code(tab, 1666.7)
    tab = dict(TABLE)
    tab[(1, 0)] = float("nan")
    with pytest.raises(ValueError):
        rb.lock_code(tab, 1666.7)
    with pytest.raises(ValueError):
        rb.lock_code(TABLE, 4000.0)                       # no code reads late: lock outside the sweep


def test_trim_carries_by_k():
    assert rb.add_fine((1, 3), 15, 12) == (2, 6)
    assert rb.add_fine((1, 3), -15, 12) == (0, 0)         # saturates at the shortest code
    assert rb.add_fine((2, 3), -15, 12) == (1, 0)
    assert rb.add_fine((2, 10), -4, 12) == (2, 6)


def steps_file(tmp_path, runs):
    path = tmp_path / "slave_steps.json"
    path.write_text(json.dumps({"runs": [
        {"corner": c, "mhz": m, "steps": [{"old": list(o), "new": list(n)} for o, n in steps]}
        for c, m, steps in runs]}))
    return path


def test_logic_steps_are_the_distinct_coarse_steps_in_order(tmp_path):
    path = steps_file(tmp_path, [("ss", 600, [((0, 10), (1, 2)), ((1, 16), (2, 7)), ((0, 10), (1, 2))])])
    assert sw.logic_steps("ss", 600, path) == [((0, 10), (1, 2)), ((1, 16), (2, 7))]
    assert sw.element(((1, 16), (2, 7))) == 2 and sw.element(((1, 0), (0, 8))) == 1
    with pytest.raises(ValueError):
        sw.logic_steps("tt", 600, path)                      # no run at that corner and rate
    bad = steps_file(tmp_path, [("ss", 600, [((0, 10), (2, 2))])])
    with pytest.raises(ValueError):
        sw.logic_steps("ss", 600, bad)                       # two coarse codes at once


def test_short_plan_holds_an_odd_and_the_highest_element(tmp_path):
    path = steps_file(tmp_path, [("ss", 600, [((1, 16), (2, 7)), ((0, 10), (1, 2)), ((2, 4), (1, 13))])])
    pairs = [c["pair"] for c in sw.plan(["ss"], True, path)]
    assert pairs == [((0, 10), (1, 2)), ((1, 16), (2, 7))]
    even = steps_file(tmp_path, [("ss", 600, [((1, 16), (2, 7))])])
    with pytest.raises(ValueError):
        sw.plan(["ss"], True, even)


def test_word_is_thermometer_and_checks_its_range():
    w = rb.word((2, 3))
    assert w[:16] == [1, 1] + [0] * 14 and w[16:] == [1, 1, 1] + [0] * 13
    with pytest.raises(ValueError):
        rb.word((16, 0))


# ----------------------------------------------------------------------------- one sweep case
def sweep_case(shift_ns, late_word=False):
    """Waves of one sweep transient: s90 0.4 ns after each source edge, clk90 0.8 ns after, the
    word at the pins 0.25 ns after the third s90 edge after each toggle, and the falling clk90
    edge after each capture moved by shift_ns."""
    pair, phases = ((1, 14), (2, 2)), [0.1, 0.5]
    per = rb.PER_NS
    _deck, events, stop = sw.sweep_deck("tt", VDD, pair, phases, per)
    refs = sw.T_CLK + per * np.arange(int(stop / per) + 2)
    s90_r = refs + 0.4
    caps = [s90_r[s90_r > w][2] for w, _ in events]
    sq = [(r, 1) for r in s90_r] + [(r + per / 2, 0) for r in s90_r]
    t, s90 = clock([e for e in sq if e[0] < stop], stop, dt=0.002)
    ck = []
    for r in refs + 0.8:
        fall = r + per / 2
        if any(abs(fall - (c + per / 2 + 0.4)) < 0.05 for c in caps[1:]):
            fall += shift_ns
        ck += [(r, 1), (fall, 0)]
    _, clk90 = clock([e for e in ck if e[0] < stop], stop, dt=0.002)
    v = {"v(s90)": s90, "v(clk90)": clk90}
    words = [rb.word((0, 0))] + [rb.word(code) for _, code in events]
    for i, p in enumerate(rb.PINS):
        steps = [(c + 0.25, words[j + 1][i]) for j, c in enumerate(caps)]
        if late_word and i == 1:                     # cq1: the coarse bit that steps
            steps = steps[:-1]
        _, v[f"v({p})"] = clock(steps, stop, dt=0.002, start=words[0][i])
    return t, v, events, stop


def test_sweep_case_reads_a_moved_falling_edge_in_ps():
    t, v, events, stop = sweep_case(0.05)
    r = sw.judge_case(t, v, VDD, events, stop, lsb=8.0, per=rb.PER_NS)
    assert r["extra"] == 0 and r["missing"] == 0 and r["runts"] == 0 and not r["load_fails"]
    assert r["displacement_fall_ps"] == pytest.approx(50.0, abs=2.0)
    assert r["displacement_rise_ps"] < 1.0
    assert r["displacement_lsb"] == pytest.approx(50.0 / 8.0, abs=0.3)


def test_sweep_case_reads_an_early_falling_edge_and_a_clean_one():
    t, v, events, stop = sweep_case(-0.03)
    assert sw.judge_case(t, v, VDD, events, stop, lsb=8.0, per=rb.PER_NS)["displacement_fall_ps"] == pytest.approx(30.0, abs=2.0)
    t, v, events, stop = sweep_case(0.0)
    r = sw.judge_case(t, v, VDD, events, stop, lsb=8.0, per=rb.PER_NS)
    assert r["displacement_ps"] < 1.0


def test_sweep_case_reports_a_word_that_did_not_load():
    t, v, events, stop = sweep_case(0.0, late_word=True)
    r = sw.judge_case(t, v, VDD, events, stop, lsb=8.0, per=rb.PER_NS)
    assert r["load_fails"]
