# =============================================================================
# test_spread.py  spread bench: lock point, detector balance, edges, codes
# =============================================================================
import importlib.util
import math

import numpy as np
import pytest

from ametap import model, spice

ROOT = spice.ROOT
_spec = importlib.util.spec_from_file_location("spread", ROOT / "benches" / "spread.py")
sp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sp)


# ---- synthetic inputs -----------------------------------------------------------
def row(D, P, slave=500.0, pair=-4.0):
    return dict(D=D, P=P, slave=slave, pair=pair, drv_edge=0.5)


def linear_table(step=60.0, lsb=6.0):
    """One unit: 200 + step c + lsb t, rise and fall, every code."""
    pts = {(c, t): (200 + step * c + lsb * t, 205 + step * c + lsb * t)
           for c in range(16) for t in range(17)}
    return model.Table(pts, source="test")


def ramp(edges, t_end, vdd=1.2, dt=10e-12, tr=50e-12):
    """Rising tanh edges at the given mid times, sampled every dt."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, 0.5 * vdd * (1 + np.tanh((t - e) / (tr / 2))) * (t < e + 0.8e-9))
    return t, v


# ---- lock point ------------------------------------------------------------------
def test_lock_point_interpolates_between_adjacent_fine_codes():
    rows = {(5, 0): row(1990.0, -8.0, slave=496.0), (5, 1): row(2010.0, -2.0, slave=502.0)}
    lock = sp.lock_point(rows, 2005.0)
    assert lock["c"] == 5
    assert lock["x"] == pytest.approx(0.75)
    assert lock["P"] == pytest.approx(-8.0 + 0.75 * 6.0)
    assert lock["slave"] == pytest.approx(496.0 + 0.75 * 6.0)
    assert lock["D"] == pytest.approx(2005.0)


def test_lock_point_picks_the_pair_that_brackets_the_target():
    rows = {(4, 9): row(1980.0, -10.0), (4, 10): row(2000.0, -4.0), (4, 11): row(2020.0, 2.0)}
    assert sp.lock_point(rows, 2010.0)["x"] == pytest.approx(10.5)
    assert sp.lock_point(rows, 1985.0)["x"] == pytest.approx(9.25)


def test_detector_balance_sets_the_lock_one_period_plus_the_offset():
    # up = 1 (d early) below +4 ps: the line must be 4 ps longer than a period
    tests = [(-3.0, True), (3.5, True), (4.5, False), (9.0, False)]
    s0, width = sp.offset_of(tests)
    assert s0 == pytest.approx(4.0)
    assert width == pytest.approx(1.0)
    rows = {(5, 0): row(1990.0, -8.0), (5, 1): row(2010.0, -2.0)}
    lock, s0, _ = sp.lock_from(rows, tests)
    assert lock["x"] == pytest.approx((2004.0 - 1990.0) / 20.0)     # 0.3 with the sign swapped
    assert lock["P"] == pytest.approx(-8.0 + 0.7 * 6.0)


def test_offset_takes_the_tests_in_any_order():
    a = [(4.5, False), (-3.0, True), (9.0, False), (3.5, True)]
    assert sp.offset_of(a) == sp.offset_of(list(reversed(a)))
    assert sp.offset_bracket(a) == (3.5, 4.5)


@pytest.mark.parametrize("tests", [[(1.0, True), (2.0, True)], [(1.0, False), (5.0, False)], []])
def test_offset_without_a_bracket_fails(tests):
    with pytest.raises(spice.SimError):
        sp.offset_of(tests)


def test_offset_reading_early_well_above_late_fails():
    with pytest.raises(spice.SimError):
        sp.offset_of([(6.0, True), (2.0, False)])


def test_master_sum_falling_with_the_code_fails():
    rows = {(5, 0): row(2010.0, -8.0), (5, 1): row(1990.0, -2.0)}
    with pytest.raises(spice.SimError):
        sp.lock_point(rows, 2000.0)


# ---- bracket extension --------------------------------------------------------------
def test_target_below_the_codes_extends_across_the_handover():
    table = linear_table()                 # a coarse step is 10 fine codes
    rows = {(5, 0): row(4 * table.rise(5, 0), 0.0), (5, 1): row(4 * table.rise(5, 1), 6.0)}
    target = 4 * table.rise(4, 7) + 4 * 0.5 * 6.0        # half-way between (4, 7) and (4, 8)
    with pytest.raises(sp.Outside) as e:
        sp.lock_point(rows, target)
    assert e.value.side == "below"
    assert sp.next_codes(rows, target, table) == [(4, 6), (4, 7), (4, 8)]


def test_target_above_the_codes_extends_on_the_same_coarse_code():
    table = linear_table()
    line = 12.0                            # this line runs 12 ps over four table units
    rows = {(5, t): row(4 * table.rise(5, t) + line, 0.0) for t in (0, 1)}
    target = 4 * table.rise(5, 3) + line + 4.0
    with pytest.raises(sp.Outside) as e:
        sp.lock_point(rows, target)
    assert e.value.side == "above"
    assert sp.next_codes(rows, target, table) == [(5, 3), (5, 4)]


def test_a_bracketed_target_needs_no_more_codes():
    table = linear_table()
    rows = {(5, t): row(4 * table.rise(5, t), 0.0) for t in (0, 1)}
    assert sp.next_codes(rows, 4 * table.rise(5, 0) + 10.0, table) == []


# ---- edges from waveforms -----------------------------------------------------------
def test_rising_reads_a_smooth_edge_between_samples():
    t, v = ramp([1.0037e-9], 2e-9)
    x = sp.rising(t, v, 0.6)
    assert len(x) == 1
    assert x[0] == pytest.approx(1.0037e-9, abs=0.05e-12)


def test_edge_times_pairs_each_source_edge_with_its_own_edge():
    starts = [0.5e-9, 2.5e-9, 4.5e-9]
    t, v = ramp([s + 0.3e-9 for s in starts], 6e-9)
    x = sp.edge_times(t, v, 1.2, starts, (100, 500), 3, "n")
    assert np.allclose(x - np.array(starts), 0.3e-9, atol=0.1e-12)


def test_a_missing_edge_fails():
    starts = [0.5e-9, 2.5e-9, 4.5e-9]
    t, v = ramp([s + 0.3e-9 for s in starts[:2]], 6e-9)
    with pytest.raises(spice.SimError):
        sp.edge_times(t, v, 1.2, starts, (100, 500), 3, "n")


def test_an_extra_edge_fails():
    starts = [0.5e-9, 2.5e-9, 4.5e-9]
    t, v = ramp([0.8e-9, 1.9e-9, 2.8e-9, 4.8e-9], 6e-9)      # a glitch at 1.9 ns
    with pytest.raises(spice.SimError):
        sp.edge_times(t, v, 1.2, starts, (100, 500), 3, "n")


def test_a_garbled_waveform_fails():
    starts = [0.5e-9]
    t, v = ramp([0.8e-9], 2e-9)
    v[50] = np.nan
    with pytest.raises(spice.SimError):
        sp.edge_times(t, v, 1.2, starts, (100, 500), 1, "n")


def test_a_run_without_its_waveform_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("")
    plan = dict(seq=[(5, 0), (5, 0)], e_nom=[0.8e-9, 2.8e-9, 4.8e-9], stops=[3.8e-9, 5.8e-9],
                words={}, tests=2)
    with pytest.raises(spice.SimError):
        sp.analyse(tmp_path, plan, 1.2)


def test_a_truncated_waveform_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("")
    (tmp_path / "wave.txt").write_text("time v(m4)\n0 0\n1e-9 0.3\n")
    plan = dict(seq=[(5, 0), (5, 0)], e_nom=[0.8e-9, 2.8e-9, 4.8e-9], stops=[3.8e-9, 5.8e-9],
                words={}, tests=2)
    with pytest.raises(spice.SimError):
        sp.analyse(tmp_path, plan, 1.2)


# ---- codes and repeats --------------------------------------------------------------
def test_repeated_codes_average_and_report_their_spread():
    edges = [dict(code=(5, 0), D=1990.0, P=-8.0), dict(code=(5, 1), D=2010.0, P=-2.0),
             dict(code=(5, 0), D=1991.0, P=-7.0)]
    rows = sp.mean_rows(edges)
    assert rows[(5, 0)]["D"] == pytest.approx(1990.5)
    assert rows[(5, 0)]["P"] == pytest.approx(-7.5)
    assert rows[(5, 0)]["repeat"] == pytest.approx(1.0)
    assert rows[(5, 0)]["n"] == 2 and rows[(5, 1)]["n"] == 1


def test_schedule_takes_single_fine_steps_only():
    assert sp.schedule([(5, 0), (5, 1), (5, 2), (5, 1)]) == [(5, 0), (5, 0), (5, 1), (5, 2), (5, 1)]
    with pytest.raises(ValueError):
        sp.schedule([(5, 0), (5, 2)])
    with pytest.raises(ValueError):
        sp.schedule([(5, 0), (4, 10)])


def test_walks_go_back_and_forth_by_single_fine_steps():
    assert sp.walk([(4, 8), (4, 9)], 4) == [(4, 8), (4, 9), (4, 8), (4, 9)]
    assert sp.walk([(4, 7), (4, 8), (4, 9)], 4) == [(4, 7), (4, 8), (4, 9), (4, 8)]
    assert sp.walk([(4, 9), (4, 7), (4, 8)], 2) == [(4, 7), (4, 8), (4, 9)]
    sp.schedule(sp.walk([(4, 7), (4, 8), (4, 9)], 9))


def test_one_run_walks_a_code_past_the_dither_each_way_and_ends_on_it():
    walk = sp.first_codes([(4, 7), (4, 6)])
    assert walk == [(4, 8), (4, 7), (4, 6), (4, 5), (4, 6), (4, 7)]
    seq = sp.schedule(walk)                       # single fine steps, the top held over the ramp
    assert seq[:2] == [(4, 8), (4, 8)]
    # test n reads U4 at the code of edge n - 1: the last three, which narrow the detector's
    # bracket, sit on the dither's codes or one code from them
    assert len(seq) == 7
    assert all(5 <= t <= 7 for _, t in seq[-3:])


def test_one_run_codes_stay_inside_the_fine_range():
    assert sp.first_codes([(4, 0), (4, 1)]) == [(4, 3), (4, 2), (4, 1), (4, 0), (4, 1), (4, 2)]
    assert sp.first_codes([(4, 16), (4, 15)]) == [(4, 16), (4, 15), (4, 14), (4, 13), (4, 14), (4, 15)]
    with pytest.raises(ValueError):
        sp.first_codes([(4, 16), (5, 2)])         # a dither across the handover


def test_deck_places_each_edge_a_predicted_sum_after_the_last():
    table = linear_table()
    seq = sp.schedule([(5, 0), (5, 1)])
    state = dict(early=None, late=None, guess=3.0, d0=2040.0, steps=[3.0, 24.0],
                 measured=[False, False])
    _, plan = sp.deck(seq, 7, table, state, 1.2, False, "test")
    gaps = np.diff(plan["e_nom"]) * 1e12
    assert gaps == pytest.approx([2037.0, 2040.0, 2064.0])
    assert plan["tests"] == 3 and len(plan["stops"]) == 3
    for u, pts in plan["words"].items():                  # one switch a unit, between edges 1 and 2
        assert len(pts) == 2 and plan["e_nom"][1] < pts[1][0] < plan["e_nom"][2] + 2e-9


def test_cut_unit_keeps_every_element_up_to_the_cut():
    text = sp.cut_unit_text(7)
    body = text.split(".subckt ametap_coarse_cut")[1].split(".ends")[0]
    devices = [l for l in body.splitlines()[1:] if l.strip()]
    assert len(devices) == 22 * 8            # 20 transistors and 2 wire capacitors an element
    assert not any(" r8 " in f" {l} " or " f9 " in f" {l} " for l in devices)
    assert ".subckt ametap_unit_cut in out " + " ".join(f"c{j}" for j in range(8)) in text


def test_code_outside_the_cut_unit_fails():
    with pytest.raises(ValueError):
        sp.thermo((7, 0), 7)
    assert sp.thermo((5, 2), 7) == [1] * 5 + [0] * 3 + [1, 1] + [0] * 14


def test_predicted_steps_use_measured_codes_and_the_first_edge():
    table = linear_table()
    seq = [(5, 0), (5, 0), (5, 1), (5, 2)]
    rows = {(5, 0): dict(D=1500.0), (5, 1): dict(D=1520.0)}
    d0, steps, measured = sp.predict(seq, rows, 3.0, table)
    assert measured == [True, True, False]
    assert d0 == pytest.approx(1497.0)
    assert steps[0] == pytest.approx(3.0)
    assert steps[1] == pytest.approx(20.0)
    # (5, 2) unmeasured: the nearest measured code moved by LINE_STEP of the table's step
    assert steps[2] == pytest.approx(sp.LINE_STEP * 4 * 6.0)
    d0, steps, measured = sp.predict(seq, {}, 3.0, table)
    assert d0 == pytest.approx(4 * table.rise(5, 0) + sp.LINE_PS - 3.0)
    assert steps[1] == pytest.approx(sp.LINE_STEP * 4 * 6.0)
    assert measured == [False, False, False]
    assert math.isfinite(d0)
