# ============================================================================
# test_blockbench.py  measurement code of the rx, match, pd and div8 benches
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div8  # noqa: E402
import match  # noqa: E402
import pd  # noqa: E402
import rx  # noqa: E402
from ametap import spice  # noqa: E402

VDD = 1.2
STEP = 0.5e-12


# ----------------------------------------------------------------------------
# Waveforms with known edges
# ----------------------------------------------------------------------------
def clock(t, rises, falls, edge=40e-12, low=0.0, high=VDD, fall_edge=None):
    """Linear edges of 0-100 % width edge (fall_edge for the falling ones, if given), starting at
    each time in rises and falls."""
    v = np.full_like(t, low)
    events = sorted([(x, high) for x in rises] + [(x, low) for x in falls])
    level = low
    for when, to in events:
        width = fall_edge if (fall_edge and to == low) else edge
        ramp = (t >= when) & (t < when + width)
        v[ramp] = level + (to - level) * (t[ramp] - when) / width
        v[t >= when + width] = to
        level = to
    return v


def square(t, first, period, count, duty=0.5, delay=0.0, fall_extra=0.0, invert=False,
           edge=40e-12, fall_edge=None):
    rises = [first + k * period + delay for k in range(count)]
    falls = [first + k * period + duty * period + delay + fall_extra for k in range(count)]
    if invert:
        return clock(t, falls, rises, edge=edge, fall_edge=fall_edge)
    return clock(t, rises, falls, edge=edge, fall_edge=fall_edge)


# ----------------------------------------------------------------------------
# Phase detector
# ----------------------------------------------------------------------------
def search(true1, true0, steps=pd.STEPS, span=pd.SPAN, driver=0.0):
    """The deck's search against a detector with balance true1 after up = 1 and true0 after
    up = 0; driver is a skew the drivers add between source and pins."""
    lo1, hi1, lo0, hi0 = -span, span, -span, span
    out = []
    for k in range(steps):
        s1, s3 = 0.5 * (lo1 + hi1), 0.5 * (lo0 + hi0)
        p1, p3 = s1 + driver, s3 + driver
        u1 = VDD if p1 < true1 else 0.0
        u3 = VDD if p3 < true0 else 0.0
        out.append(f"pdstep {k} {s1:.6e} {s3:.6e} 2.0e-09 {2.0e-09 + p1:.6e} "
                   f"6.0e-09 {6.0e-09 + p3:.6e} {VDD} {u1} 0.0 {u3}")
        lo1, hi1 = (s1, hi1) if u1 else (lo1, s1)
        lo0, hi0 = (s3, hi0) if u3 else (lo0, s3)
    return "\n".join(["ngspice noise"] + out + ["more noise"])


def test_balance_finds_each_history_and_sign():
    after1, after0 = pd.balance(pd.read_steps(search(3.0e-12, 1.0e-12)), VDD)
    res = 2 * pd.SPAN / 2 ** pd.STEPS
    assert abs(after1 - 3.0e-12) <= res
    assert abs(after0 - 1.0e-12) <= res
    after1, after0 = pd.balance(pd.read_steps(search(-3.0e-12, -3.0e-12)), VDD)
    assert abs(after1 + 3.0e-12) <= res and abs(after0 + 3.0e-12) <= res


def test_balance_is_taken_at_the_pins():
    # the drivers delay d by 2 ps: the pins balance where the detector does, not the source
    after1, _ = pd.balance(pd.read_steps(search(1.0e-12, 1.0e-12, driver=2.0e-12)), VDD)
    assert abs(after1 - 1.0e-12) <= 2 * pd.SPAN / 2 ** pd.STEPS


def test_balance_outside_the_range_fails():
    with pytest.raises(spice.SimError):
        pd.balance(pd.read_steps(search(30e-12, 30e-12)), VDD)
    with pytest.raises(spice.SimError):
        pd.balance(pd.read_steps(search(-30e-12, 0.0)), VDD)


def test_history_cycles_must_set_up():
    log = search(1e-12, 1e-12).replace(f" {VDD} ", " 0.0 ", 1)
    with pytest.raises(spice.SimError):
        pd.balance(pd.read_steps(log), VDD)


def test_garbled_or_missing_steps_fail():
    log = search(1e-12, 1e-12)
    with pytest.raises(spice.SimError):
        pd.read_steps("\n".join(log.splitlines()[:-3]))
    with pytest.raises(spice.SimError):
        pd.read_steps(log.replace("pdstep 2 ", "pdstep 2 x ", 1))
    with pytest.raises(spice.SimError):
        pd.read_steps("no steps at all")


def test_worst_keeps_the_sign_in_either_order():
    assert pd.worst([3e-12, -5e-12, 1e-12]) == -5e-12
    assert pd.worst([-5e-12, 3e-12]) == -5e-12
    assert pd.worst([5e-12, -3e-12]) == 5e-12
    assert pd.worst([-3e-12, 5e-12]) == 5e-12
    with pytest.raises(ValueError):
        pd.worst([])


def detector_run(skews, decisions, settle, runt=None):
    """ck, d and up of len(skews) cycles of pd.PERIOD; up reaches its rail settle after the
    later edge (a 10 ps ramp ending there); runt: a cycle where up dips half way and returns."""
    n = len(skews)
    t = np.arange(0.0, pd.START + n * pd.PERIOD, STEP)
    ck_r = [pd.START + k * pd.PERIOD for k in range(n)]
    d_r = [c + s for c, s in zip(ck_r, skews)]
    half = pd.PERIOD / 2
    vck = clock(t, ck_r, [c + half for c in ck_r], edge=2 * 20e-12)
    vd = clock(t, d_r, [c + half for c in d_r], edge=2 * 20e-12)
    # the 40 ps edge crosses vdd/2 20 ps after it starts
    up = np.zeros_like(t)
    level = 0.0
    for k in range(n):
        later = max(ck_r[k], d_r[k]) + 20e-12
        end = later + settle
        target = VDD if decisions[k] else 0.0
        ramp = (t >= end - 10e-12) & (t < end)
        up[ramp] = level + (target - level) * (t[ramp] - (end - 10e-12)) / 10e-12
        up[t >= end] = target
        level = target
    if runt is not None:
        mid = pd.START + runt * pd.PERIOD + 0.5 * pd.PERIOD
        dip = (t >= mid) & (t < mid + 50e-12)
        up[dip] = 0.5 * VDD
    return t, vck, vd, up


def test_check_run_reads_settling_and_decisions():
    skews = [25e-12, -2e-12, -25e-12, 2e-12]
    dec = [0, 1, 1, 0]
    r = pd.check_run(*detector_run(skews, dec, 150e-12), VDD, dec)
    assert r["dec"] == dec and all(r["match"]) and all(r["hold"])
    assert np.allclose(r["skew"], skews, atol=0.05e-12)
    # the 10 % band is entered 1 ps before the end of a 10 ps ramp to the rail; a repeated
    # decision settles at once
    assert np.allclose(r["settle"][[1, 3]], 150e-12 - 1e-12, atol=0.2e-12)
    assert np.allclose(r["settle"][[0, 2]], 0.0)


def test_check_run_sees_a_wrong_decision_a_runt_and_a_bounce():
    skews = [25e-12, -10e-12, -10e-12, 10e-12]
    r = pd.check_run(*detector_run(skews, [0, 0, 1, 0], 100e-12), VDD, [0, 1, 1, 0])
    assert r["match"] == [True, False, True, True]
    r = pd.check_run(*detector_run(skews, [0, 1, 1, 0], 100e-12, runt=2), VDD, [0, 1, 1, 0])
    assert r["hold"] == [True, True, False, True]
    # up reaches its rail, leaves the band and comes back: settled late, not held
    t, vck, vd, up = detector_run(skews, [0, 1, 1, 0], 100e-12)
    late = max(pd.START + pd.PERIOD, pd.START + pd.PERIOD + skews[1]) + 20e-12
    dip = (t >= late + 200e-12) & (t < late + 250e-12)
    up[dip] = 0.5 * VDD
    r = pd.check_run(t, vck, vd, up, VDD, [0, 1, 1, 0])
    assert r["hold"] == [True, False, True, True]
    assert r["settle"][1] == pytest.approx(250e-12, abs=1e-12)


def test_check_run_fails_on_a_missing_edge():
    t, vck, vd, up = detector_run([25e-12, -2e-12, -25e-12], [0, 1, 1], 100e-12)
    vd[t > pd.START + 2 * pd.PERIOD - 0.1e-9] = 0.0
    with pytest.raises(spice.SimError):
        pd.check_run(t, vck, vd, up, VDD, [0, 1, 1])


# ----------------------------------------------------------------------------
# Receiver
# ----------------------------------------------------------------------------
def receiver_run(rise_delay, fall_delay, extra=None, ob_delay=80e-12, edges=(40e-12, 40e-12),
                 unit_edges=(40e-12, 40e-12)):
    """Drivers with 0-100 % edges 'edges' (rise, fall), the unit's output 360 ps after o1 with
    'unit_edges'."""
    period = 1.0 / rx.F_TIMING
    t = np.arange(0.0, rx.START + rx.CYCLES * period, STEP)
    waves = {"in": square(t, rx.START, period, rx.CYCLES)}
    for o in rx.DRIVERS:
        late = (extra or {}).get(o, 0.0)
        waves[o] = square(t, rx.START, period, rx.CYCLES, delay=rise_delay + late,
                          fall_extra=fall_delay - rise_delay, edge=edges[0], fall_edge=edges[1])
    waves["ob"] = square(t, rx.START, period, rx.CYCLES, delay=ob_delay, invert=True)
    waves[rx.UNIT_OUT] = square(t, rx.START, period, rx.CYCLES, delay=rise_delay + 360e-12,
                                edge=unit_edges[0], fall_edge=unit_edges[1])
    return t, waves, period


def test_receiver_delay_duty_and_skew():
    t, w, per = receiver_run(70e-12, 60e-12, extra={"o3": 2e-12})
    m = rx.measure(t, w, VDD, per)
    assert m["delay"] == pytest.approx(72e-12, abs=0.1e-12)
    assert m["delay_rise"] == pytest.approx(70.5e-12, abs=0.1e-12)
    assert m["delay_fall"] == pytest.approx(60.5e-12, abs=0.1e-12)
    # high time shorter by 10 ps of a 1.667 ns period: -0.6 %
    assert m["duty_shift"] == pytest.approx(-100 * 10e-12 / per, abs=0.01)
    assert m["skew"] == pytest.approx(2e-12, abs=0.05e-12)
    assert m["ob_delay"] == pytest.approx(80e-12, abs=0.1e-12)


def test_receiver_duty_sign_and_worst_in_either_order():
    t, w, per = receiver_run(60e-12, 70e-12)
    assert rx.measure(t, w, VDD, per)["duty_shift"] == pytest.approx(100 * 10e-12 / per, abs=0.01)
    for first, last, worst in ((-4e-12, 6e-12, 6e-12), (6e-12, -4e-12, 6e-12),
                               (-6e-12, 4e-12, -6e-12), (4e-12, -6e-12, -6e-12)):
        t, w, per = receiver_run(60e-12, 60e-12)
        w["o1"] = square(t, rx.START, per, rx.CYCLES, delay=60e-12, fall_extra=first)
        w["o4"] = square(t, rx.START, per, rx.CYCLES, delay=60e-12, fall_extra=last)
        m = rx.measure(t, w, VDD, per)
        assert m["duty_shift"] == pytest.approx(100 * worst / per, abs=0.01)


def test_receiver_inverted_driver_shows_as_half_a_period():
    t, w, per = receiver_run(70e-12, 70e-12)
    w["o2"] = square(t, rx.START, per, rx.CYCLES, delay=70e-12, invert=True)
    assert rx.measure(t, w, VDD, per)["delay"] > per / 2 - 0.1e-9


def test_receiver_edges_beside_the_unit():
    # 0-100 % ramps: 20-80 % is 0.6 of them
    t, w, per = receiver_run(70e-12, 70e-12, edges=(60e-12, 90e-12), unit_edges=(85e-12, 95e-12))
    m = rx.measure(t, w, VDD, per)
    assert m["edge_rise"] == pytest.approx(36e-12, abs=0.1e-12)
    assert m["edge_fall"] == pytest.approx(54e-12, abs=0.1e-12)
    assert m["unit_edge_rise"] == pytest.approx(51e-12, abs=0.1e-12)
    assert m["unit_edge_fall"] == pytest.approx(57e-12, abs=0.1e-12)
    assert m["edge_difference"] == pytest.approx(15e-12, abs=0.1e-12)


def test_receiver_edge_difference_worst_in_either_order():
    for rise1, fall4, worst in ((75e-12, 100e-12, 6e-12), (80e-12, 105e-12, 6e-12)):
        t, w, per = receiver_run(70e-12, 70e-12, edges=(85e-12, 95e-12), unit_edges=(85e-12, 95e-12))
        w["o1"] = square(t, rx.START, per, rx.CYCLES, delay=70e-12, edge=rise1, fall_edge=95e-12)
        w["o4"] = square(t, rx.START, per, rx.CYCLES, delay=70e-12, edge=85e-12, fall_edge=fall4)
        assert rx.measure(t, w, VDD, per)["edge_difference"] == pytest.approx(worst, abs=0.1e-12)


def test_receiver_missing_input_fails(tmp_path):
    t, w, per = receiver_run(70e-12, 70e-12)
    del w["o4"]
    with pytest.raises(ValueError):
        rx.measure(t, w, VDD, per)
    t, w, per = receiver_run(70e-12, 70e-12)
    w[rx.UNIT_OUT] = np.zeros_like(t)
    with pytest.raises(ValueError):
        rx.measure(t, w, VDD, per)
    bad = tmp_path / "wave.txt"
    bad.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(ValueError):
        rx.read_waves(bad)
    with pytest.raises(ValueError):
        rx.read_waves(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Master line match
# ----------------------------------------------------------------------------
def line_run(rise=None, fall=None):
    """Measures of a match run in seconds: every unit 362/364 ps, buffers 224 ps, edges 50/55 ps,
    with the given delays (ps) in place."""
    d = {p: (362.0, 364.0) for p in ("u1", "u2", "u3", "u4", "us")}
    d.update(ob90=(224.0, 224.0), ob0=(224.0, 224.0))
    values = {}
    for p, (r, f) in d.items():
        values[f"d_{p}_r"] = (rise or {}).get(p, r) * 1e-12
        values[f"d_{p}_f"] = (fall or {}).get(p, f) * 1e-12
    for n in match.EDGES:
        values[f"e_{n}_r"], values[f"e_{n}_f"] = 50e-12, 55e-12
    return values


def test_match_known_answer():
    fig = match.summarize(line_run(rise=dict(u1=357.0, us=357.5, ob90=224.5),
                                   fall=dict(u1=370.0, ob0=225.0)))
    assert fig["u1_offset_rise_ps"] == pytest.approx(-5.0)
    assert fig["u1_offset_fall_ps"] == pytest.approx(6.0)
    assert fig["mismatch_max_ps"] == pytest.approx(6.0)
    # US against the master line's mean, then the buffer pair
    assert fig["slave_rise_ps"] == pytest.approx(357.5 - (357.0 + 3 * 362.0) / 4)
    assert fig["pair_rise_ps"] == pytest.approx(0.5)
    assert fig["quarter_rise_ps"] == pytest.approx(-3.25 + 0.5)
    assert fig["slave_fall_ps"] == pytest.approx(364.0 - (370.0 + 3 * 364.0) / 4)
    assert fig["pair_fall_ps"] == pytest.approx(-1.0)
    assert fig["edge_u1_in_rise_ps"] == pytest.approx(50.0)
    assert fig["edge_clk0_in_fall_ps"] == pytest.approx(55.0)


def test_match_worst_in_either_order():
    # worst of rise and fall, either way round
    for rise_u1, fall_u1 in ((360.0, 369.0), (357.0, 366.0)):
        fig = match.summarize(line_run(rise=dict(u1=rise_u1), fall=dict(u1=fall_u1)))
        assert fig["mismatch_max_ps"] == pytest.approx(5.0)
    # a unit of U2..U4 away from the others: its own offset from their mean
    for odd in ("u2", "u4"):
        fig = match.summarize(line_run(rise={odd: 368.0}))
        assert fig["mismatch_rise_ps"] == pytest.approx(4.0)
        assert fig["u1_offset_rise_ps"] == pytest.approx(-2.0)


def test_match_missing_or_garbled_measure_fails():
    values = line_run()
    del values["d_u3_f"]
    with pytest.raises(ValueError):
        match.summarize(values)
    for bad in (float("nan"), -1e-12, 0.0):
        values = line_run()
        values["e_clk90_in_r"] = bad
        with pytest.raises(ValueError):
            match.summarize(values)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
def divider_run(ratio=8, cq=100e-12, periods=6, swing=VDD):
    period = 1.0 / 500e6
    t = np.arange(0.0, (periods * ratio + 2) * period, 2 * STEP)
    n = periods * ratio + 1
    ckb = square(t, 0.1e-9, period, n)
    edges = [0.1e-9 + k * period + 20e-12 for k in range(n)]   # vdd/2 of each ckb rise
    toggles = edges[ratio // 2 - 1::ratio // 2]
    q = clock(t, [e + cq - 20e-12 for e in toggles[0::2]],
              [e + cq - 20e-12 for e in toggles[1::2]], high=swing)
    return t, ckb, q, period


def test_divider_ratio_and_clock_to_q():
    t, ckb, q, per = divider_run()
    m = div8.measure(t, ckb, q, VDD, per, 0.0)
    assert np.allclose(m["ratios"], 8.0, atol=1e-3)
    assert div8.divides(m)
    assert np.allclose(m["cq_rise"], 100e-12, atol=0.2e-12)
    assert np.allclose(m["cq_fall"], 100e-12, atol=0.2e-12)


def test_divider_wrong_ratio_or_swing_fails():
    t, ckb, q, per = divider_run(ratio=4)
    m = div8.measure(t, ckb, q, VDD, per, 0.0)
    assert np.allclose(m["ratios"], 4.0, atol=1e-3) and not div8.divides(m)
    t, ckb, q, per = divider_run(ratio=16, periods=3)
    assert not div8.divides(div8.measure(t, ckb, q, VDD, per, 0.0))
    t, ckb, q, per = divider_run(swing=0.8 * VDD)
    assert not div8.divides(div8.measure(t, ckb, q, VDD, per, 0.0))


def test_divider_without_output_or_clock_fails():
    t, ckb, q, per = divider_run()
    assert not div8.divides(div8.measure(t, ckb, np.zeros_like(q), VDD, per, 0.0))
    with pytest.raises(ValueError):
        div8.measure(t, np.zeros_like(ckb), q, VDD, per, 0.0)
