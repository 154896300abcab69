# =============================================================================
# test_loopcheck.py  the loop bench's judges on edge lists with known answers
# =============================================================================
import numpy as np
import pytest

from ametap import loopcheck
from ametap.loopcheck import CheckError

T = 2.0


def edges(first, n, period=T):
    return first + period * np.arange(n)


def good_run(n=26, line_delay=T, quarter=T / 4):
    ref = edges(1.0, n)
    line = ref + line_delay
    clk0 = ref + 0.3
    clk90 = clk0 + quarter
    div = edges(1.5, 4, 8 * T)
    return ref, line, clk0, clk90, div


# ---- count ----
def test_count_passes_a_clean_run():
    r = loopcheck.count_check(*good_run(), period=T, start=7.0, stop=51.0)
    assert r["ok"] == 1, r["reasons"]


def test_count_fails_a_two_period_line():
    ref, line, clk0, clk90, div = good_run(line_delay=2 * T)
    r = loopcheck.count_check(ref, line, clk0, clk90, div, period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0
    assert "first line edge" in r["reasons"][0]


def test_count_fails_an_early_clk90():
    ref, line, clk0, clk90, div = good_run()
    r = loopcheck.count_check(ref, line, clk0, clk90 - 0.6, div, period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0
    assert "clk90" in r["reasons"][0]


def test_count_fails_a_three_quarter_clk90():
    ref, line, clk0, clk90, div = good_run(quarter=0.75 * T)
    r = loopcheck.count_check(ref, line, clk0, clk90, div, period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0


def test_count_needs_two_divided_cycles():
    ref, line, clk0, clk90, _ = good_run()
    r = loopcheck.count_check(ref, line, clk0, clk90, edges(1.5, 2, 8 * T), period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0 and "two whole" in r["reasons"][0]


def test_count_fails_a_divide_by_seven():
    ref, line, clk0, clk90, _ = good_run()
    r = loopcheck.count_check(ref, line, clk0, clk90, edges(1.5, 4, 7 * T), period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0 and "divided cycle" in r["reasons"][0]


def test_count_fails_a_doubled_line_edge():
    ref, line, clk0, clk90, div = good_run()
    line = np.sort(np.concatenate([line, [line[8] + 0.2]]))
    r = loopcheck.count_check(ref, line, clk0, clk90, div, period=T, start=7.0, stop=51.0)
    assert r["ok"] == 0 and "2 line edges" in r["reasons"][0]


def test_count_refuses_a_missing_signal():
    ref, line, clk0, _, div = good_run()
    with pytest.raises(CheckError):
        loopcheck.count_check(ref, line, clk0, [], div, period=T, start=7.0, stop=51.0)


# ---- phase and sign ----
def test_master_phase_in_ps_with_its_sign():
    ref = edges(1.0, 6)
    phi = loopcheck.master_phase(ref, ref + T - 0.012, T, 1.0, 9.0)
    assert np.allclose(phi, -12.0)
    phi = loopcheck.master_phase(ref, ref + T + 0.007, T, 1.0, 9.0)
    assert np.allclose(phi, 7.0)


def test_sign_agrees_at_both_codes():
    assert loopcheck.sign_check([1.2, 1.19], np.array([-5.0, -6.0]), 1.2, True, 4.0)["ok"] == 1
    assert loopcheck.sign_check([0.0, 0.01], np.array([4.5, 5.0]), 1.2, False, 4.0)["ok"] == 1


def test_sign_inside_the_band_is_not_judged():
    assert loopcheck.sign_check([0.0, 0.0], np.array([-1.0, -1.5]), 1.2, True, 4.0)["ok"] == 1


def test_sign_fails_a_detector_offset():
    # the line is late at the lower code and up still reads 1
    r = loopcheck.sign_check([1.2, 1.2], np.array([30.0, 31.0]), 1.2, True, 4.0)
    assert r["ok"] == 0 and len(r["reasons"]) == 2
    # the line is late at the upper code and up reads 1
    assert loopcheck.sign_check([1.2, 1.2], np.array([40.0, 41.0]), 1.2, False, 4.0)["ok"] == 0
    # the line is early at the upper code
    assert loopcheck.sign_check([0.0, 0.0], np.array([-9.0, -9.0]), 1.2, False, 4.0)["ok"] == 0


def test_sign_fails_a_reading_between_rails():
    assert loopcheck.sign_check([1.2, 0.6], np.array([-5.0, -5.0]), 1.2, True, 4.0)["ok"] == 0


def test_sign_refuses_too_few_readings():
    with pytest.raises(CheckError):
        loopcheck.sign_check([1.2], np.array([-5.0]), 1.2, True, 4.0)


# ---- dither ----
def delay(code):
    return code[0] * 12.5 + code[1]


def test_dither_pair_orders_by_delay():
    codes = [(2, 5), (2, 6)] * 5 + [(2, 6)]
    d = loopcheck.dither_pair(codes, 12, delay)
    assert d["lower"] == (2, 5) and d["upper"] == (2, 6)
    assert (d["n_lower"], d["n_upper"]) == (5, 6)
    d = loopcheck.dither_pair(list(reversed(codes)), 12, delay)
    assert d["lower"] == (2, 5)


def test_dither_pair_across_a_handover():
    codes = [(2, 16), (3, 5)] * 4
    d = loopcheck.dither_pair(codes, 12, delay)
    assert {d["lower"], d["upper"]} == {(2, 16), (3, 5)}
    assert loopcheck.adjacent((2, 16), (3, 0), 12)
    assert loopcheck.adjacent((3, 0), (2, 9), 12)
    assert not loopcheck.adjacent((2, 15), (3, 5), 12)
    assert not loopcheck.adjacent((2, 16), (4, 0), 12)


def test_dither_pair_refuses_what_it_cannot_name():
    with pytest.raises(CheckError):
        loopcheck.dither_pair([(2, 5), (2, 8)] * 4, 12, delay)
    with pytest.raises(CheckError):
        loopcheck.dither_pair([(2, 5)] * 8, 12, delay)
    with pytest.raises(CheckError):
        loopcheck.dither_pair([(2, 5), (2, 6)] * 4 + [(4, 1)], 12, delay)
    with pytest.raises(CheckError):
        loopcheck.dither_pair([(2, 5)], 12, delay)


def test_dither_start_is_the_first_reversal():
    hist = [(1, 3), (1, 3), (1, 4), (1, 4), (1, 5), (1, 4), (1, 5)]
    assert loopcheck.dither_start(hist, 12) == 5
    hist = [(1, 16), (2, 4), (2, 3)]
    assert loopcheck.dither_start(hist, 12) == 2
    with pytest.raises(CheckError):
        loopcheck.dither_start([(1, 3), (1, 4), (1, 5)], 12)


def test_dwell_weight_from_whole_visits():
    lo, hi = (4, 10), (4, 11)
    codes = [lo] * 3 + [hi] * 3 + [lo] * 3 + [hi] * 1
    assert loopcheck.dwell_weight(codes, lo, hi) == pytest.approx(0.5)
    codes = [lo] * 6 + [hi] * 3 + [lo] * 6 + [hi] * 3 + [lo]
    assert loopcheck.dwell_weight(codes, lo, hi) == pytest.approx(6 / 9)
    assert loopcheck.dwell_weight(codes, hi, lo) == pytest.approx(3 / 9)
    with pytest.raises(CheckError):
        loopcheck.dwell_weight([lo] * 3 + [hi] * 2, lo, hi)
