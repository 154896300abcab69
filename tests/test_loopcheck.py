# =============================================================================
# test_loopcheck.py  the loop bench's judges on edge lists with known answers
# =============================================================================
import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from ametap import fit, loopcheck, model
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


def test_count_leaves_the_divider_to_another_run():
    ref, line, clk0, clk90, _ = good_run()
    short = edges(1.5, 2, 8 * T)
    r = loopcheck.count_check(ref, line, clk0, clk90, short, period=T, start=7.0, stop=51.0, divided=False)
    assert r["ok"] == 1, r["reasons"]
    # the line's and clk90's counts still hold there
    r = loopcheck.count_check(ref, line + T, clk0, clk90, short, period=T, start=7.0, stop=51.0, divided=False)
    assert r["ok"] == 0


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
    assert loopcheck.sign_check([1.2, 1.19, 1.2], np.array([-5.0, -6.0]), 1.2, True)["ok"] == 1
    assert loopcheck.sign_check([0.0, 0.01, 0.0], np.array([4.5, 5.0]), 1.2, False)["ok"] == 1


def test_sign_fails_a_lower_code_one_ps_late_that_reads_late():
    # no band: a code 1 ps past the balance that reads late on every reading is no lower code
    r = loopcheck.sign_check([0.0] * 7, np.array([1.0] * 7), 1.2, True)
    assert r["ok"] == 0 and r["early"] is False and r["valid"] == 1


def test_sign_takes_the_majority_either_way():
    r = loopcheck.sign_check([1.2, 0.0, 1.2, 1.2, 0.0], np.array([-1.0] * 5), 1.2, True)
    assert r["ok"] == 1 and r["early"] is True
    r = loopcheck.sign_check([0.0, 1.2, 0.0, 0.0, 1.2], np.array([-1.0] * 5), 1.2, True)
    assert r["ok"] == 0 and r["early"] is False


def test_sign_fails_a_tie():
    r = loopcheck.sign_check([1.2, 0.0, 1.2, 0.0], np.array([0.5] * 4), 1.2, True)
    assert r["ok"] == 0 and r["valid"] == 0


def test_sign_fails_a_detector_offset():
    # the line is 30 ps late at the lower code and up still reads 1: the sign is the readings'
    r = loopcheck.sign_check([1.2, 1.2], np.array([30.0, 31.0]), 1.2, False)
    assert r["ok"] == 0 and r["early"] is True


def test_sign_fails_a_reading_between_rails():
    r = loopcheck.sign_check([1.2, 0.6, 1.2], np.array([-5.0, -5.0]), 1.2, True)
    assert r["ok"] == 0 and r["valid"] == 0


def test_sign_refuses_too_few_readings():
    with pytest.raises(CheckError):
        loopcheck.sign_check([1.2], np.array([-5.0]), 1.2, True)


# ---- start and pair ----
def test_start_is_two_fine_codes_short_on_the_same_coarse_code():
    assert loopcheck.settle_start((4, 8)) == (4, 6)
    assert loopcheck.settle_start((2, 2)) == (2, 0)


def test_start_under_t_2_is_two_steps_of_the_logic_below_across_the_handover():
    # before K is measured the logic's step down from (c, 0) lands on (c - 1, T_HAND)
    assert loopcheck.settle_start((8, 1)) == (7, loopcheck.T_HAND)
    assert loopcheck.settle_start((8, 0)) == (7, loopcheck.T_HAND - 1)
    assert loopcheck.settle_start((2, 1), twin_delay) == (1, 8)             # 18.4 below 21.8
    with pytest.raises(CheckError):
        loopcheck.settle_start((0, 1))
    # a coarse step under T_HAND fine steps would put the preset above the lower code
    with pytest.raises(CheckError):
        loopcheck.settle_start((2, 1), lambda x: x[0] * 6.0 + x[1])


def test_the_handover_target_is_the_logics():
    rtl = (Path(__file__).resolve().parent.parent / "rtl" / "ametap_ctrl.sv").read_text()
    nf = re.search(r"parameter int NF\s*=\s*(\d+)", rtl)
    hand = re.search(r"localparam logic \[CW-1:0\] T_HAND\s*=\s*CW'\(NF / (\d+)\);", rtl)
    assert nf and hand, "rtl/ametap_ctrl.sv no longer states NF and T_HAND as read here"
    assert loopcheck.NF == int(nf[1]) and loopcheck.T_HAND == int(nf[1]) // int(hand[1])
    # t_dn holds T_HAND from reset until the K walk sets it
    assert re.search(r"t_dn\s*<=\s*T_HAND;", rtl)


def linear_table(d0, step, lsb, n=16):
    """d(c, t) = d0 + step c + lsb t, rising and falling alike."""
    return model.Table({(c, t): (d0 + step * c + lsb * t,) * 2 for c in range(n) for t in range(model.NF + 1)})


def test_a_lower_code_at_t_1_starts_below_across_the_handover_and_settles_at_the_pair(tmp_path, monkeypatch):
    # 4 (294 + 40 c + 4 t) puts one period, 2000 ps, between (5, 1) at 1992 and (5, 2) at 2008
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = linear_table(294.0, 40.0, 4.0)
    p = model.Params(offset_ps=0.0, band_ps=0.0, resolve_ps=200.0, cq_ps=150.0, logic_cq_ps=250.0)
    rise = lambda x: table.rise(*x)  # noqa: E731
    reset = model.lock_from_reset(table, p, T)
    lower, upper = (tuple(x) for x in reset["dither"])
    assert (lower, upper) == ((5, 1), (5, 2))
    start = loopcheck.settle_start(lower, rise)
    assert start == (4, loopcheck.T_HAND)
    step = model.lock_search(table, p, T * 1000.0, preset=start, folder=tmp_path / "step")
    assert step["preset_kept"] and tuple(step["start"]) == start
    # its phase error: the line at (4, 8), 1944 ps, against one period
    assert step["start_error_ps"] == pytest.approx(table.line([start] * 4) - T * 1000.0) == -56.0
    assert loopcheck.same_pair(step["dither"], (lower, upper), rise)
    # the benches' rule finds the model's own start of tracking in its common codes
    codes = [tuple(row[1][0]) for row in step["trace"] if row[0] >= 0]
    assert loopcheck.track_start(codes, rise, start) == step["track_cycle"]


def test_a_dither_from_reset_under_t_2_starts_across_the_handover(tmp_path, monkeypatch):
    # the committed tt table at the pin's supply (no filter drop): the logic's own search dithers
    # at (5, 0)/(5, 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table, _, params = fit.read_tables("tt")
    r = model.lock_from_reset(table, params, 2.0)
    lower, upper = (tuple(x) for x in r["dither"])
    assert lower[1] < 2
    rise = lambda x: table.rise(*x)  # noqa: E731
    start = loopcheck.settle_start(lower, rise)
    assert start[0] == lower[0] - 1
    step = model.lock_search(table, params, 2000.0, preset=start, folder=tmp_path / "step")
    assert step["preset_kept"] and tuple(step["start"]) == start
    assert loopcheck.same_pair(step["dither"], (lower, upper), rise)
    assert loopcheck.same_pair((upper, lower), (lower, upper), rise)
    # a settled pair one code lower on its own coarse code, or on the coarse code below away
    # from the model's delay, is no lock at the logic's own point
    assert not loopcheck.same_pair(((lower[0], lower[1] - 1), lower), (lower, upper), rise)
    below = [(lower[0] - 1, k) for k in range(16)]
    far = [p for p in zip(below, below[1:]) if abs(rise(p[0]) - rise(lower)) > 2 * (rise(upper) - rise(lower))]
    assert far and not any(loopcheck.same_pair(p, (lower, upper), rise) for p in far)


def test_the_ss_loop_starts_across_the_handover_and_settles_at_the_pair(tmp_path, monkeypatch):
    # the committed ss table on vdda at 500 MHz, as the loop benches read it: the model from reset
    # dithers at (2, 1)/(2, 2), and `make loop CORNER=ss` starts from (1, 8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table, params = fit.read_cases("ss", 500.0)
    rise = lambda x: table.rise(*x)  # noqa: E731
    reset = model.lock_from_reset(table, params, 2.0)
    lower, upper = (tuple(x) for x in reset["dither"])
    assert lower[1] < 2, f"the ss dither {lower}/{upper} no longer lies under t = 2"
    start = loopcheck.settle_start(lower, rise)
    assert start == (lower[0] - 1, loopcheck.T_HAND - 1 + lower[1])
    step = model.lock_search(table, params, 2000.0, preset=start, folder=tmp_path / "step")
    assert step["preset_kept"] and tuple(step["start"]) == start and step["start_error_ps"] < 0
    assert loopcheck.same_pair(step["dither"], (lower, upper), rise)


def twin_delay(code):
    # a coarse step of 10.4 fine steps of 1 ps
    return code[0] * 10.4 + code[1]


def test_settled_pair_is_the_model_pair_or_its_twin():
    model_pair = ((8, 1), (8, 2))                                               # 84.2, 85.2
    assert loopcheck.same_pair(((8, 2), (8, 1)), model_pair, twin_delay)
    assert loopcheck.same_pair(((7, 11), (7, 12)), model_pair, twin_delay)      # 83.8, 84.8
    # a pair one step off on either coarse code, or across a handover, is not
    assert not loopcheck.same_pair(((8, 2), (8, 3)), model_pair, twin_delay)
    assert not loopcheck.same_pair(((7, 12), (7, 13)), model_pair, twin_delay)  # 84.8, 85.8
    assert not loopcheck.same_pair(((7, 10), (7, 11)), model_pair, twin_delay)  # 82.8, 83.8
    assert not loopcheck.same_pair(((9, 0), (8, 10)), model_pair, twin_delay)


def test_step_code_within_and_across_the_fine_range():
    assert loopcheck.step_code((4, 9), -1, twin_delay) == (4, 8)
    assert loopcheck.step_code((4, 9), 1, twin_delay) == (4, 10)
    # (4, 16) is 57.6 and one step on 58.6: on coarse code 5, (5, 7) at 59.0 against (5, 6) at 58.0
    assert loopcheck.step_code((4, 16), 1, twin_delay) == (5, 7)
    # (5, 0) is 52.0 and one step back 51.0: (4, 9) at 50.6 against (4, 10) at 51.6
    assert loopcheck.step_code((5, 0), -1, twin_delay) == (4, 9)
    with pytest.raises(CheckError):
        loopcheck.step_code((0, 0), -1, twin_delay)


def test_pair_shift_from_the_two_readings():
    assert loopcheck.pair_shift(True, False) == 0
    assert loopcheck.pair_shift(False, False) == -1
    assert loopcheck.pair_shift(True, True) == 1
    with pytest.raises(CheckError):
        loopcheck.pair_shift(False, True)


def test_track_start_after_a_preset_and_from_reset():
    hist = [(0, 0), (1, 0), (2, 0), (3, 0), (2, 1), (2, 2), (2, 3), (2, 2)]
    assert loopcheck.track_start(hist, twin_delay, (2, 1)) == 4
    hist = [(0, 0), (0, 0), (1, 0), (2, 0), (3, 0), (2, 0), (2, 1), (2, 2)]
    assert loopcheck.track_start(hist, twin_delay, None) == 5
    # a preset at t = 0 lies on the check's own path up: tracking starts on the return from above
    hist = [(0, 0), (1, 0), (2, 0), (3, 0), (2, 0), (2, 1)]
    assert loopcheck.track_start(hist, twin_delay, (2, 0)) == 4
    with pytest.raises(CheckError):
        loopcheck.track_start([(0, 0), (1, 0), (2, 0)], twin_delay, None)


# ---- agreement ----
def test_agreement_is_the_worse_of_phase_and_cycles():
    a = loopcheck.agreement({"turn": (2, 3), "removed_ps": 130.1, "cycles": 10},
                            {"turn": (2, 4), "removed_ps": 172.2, "cycles": 12})
    assert a["phase_pct"] == pytest.approx(24.45, abs=0.01)
    assert a["cycles_pct"] == pytest.approx(16.67, abs=0.01)
    assert a["pct"] == pytest.approx(a["phase_pct"]) and a["turns_alike"] == 0
    b = loopcheck.agreement({"turn": (2, 4), "removed_ps": 172.2, "cycles": 18},
                            {"turn": (2, 4), "removed_ps": 172.2, "cycles": 12})
    assert b["pct"] == pytest.approx(50.0) and b["turns_alike"] == 1


# The transistors' corrections recorded by the loop bench (its correction.json, copied with the run
# that made it); the model runs here from the same start on the committed table and parameters.
CASES = Path(__file__).resolve().parent / "cases"
RECORDS = {c: CASES / f"loop_correction_{c}.json" for c in ("ss", "ff")}


def model_correction(record: Path, extra_offset_ps: float, folder) -> dict:
    rec = json.loads(record.read_text())
    table, params = fit.read_cases(rec["corner"])
    params = dataclasses.replace(params, offset_ps=params.offset_ps + extra_offset_ps)
    start = tuple(rec["start"]) if rec["start"] else None
    r = model.lock_search(table, params, 2000.0, preset=start, folder=folder)
    return {"turn": r["turn_code"], "removed_ps": r["turn_removed_ps"],
            "cycles": r["dither_cycle"] - r["track_cycle"]}


BLIND_20 = ("listed miss: on the loop bench's records of the filter with the MIM beside the bank (153bf80, "
            "2026-12-25) the model with its detector 20 ps off turns where the transistors do, agreement 3.2 % at ss "
            "and 2.0 % at ff; the "
            "check sees a balance error only where it moves the turn code (signoff/pending)")


@pytest.mark.parametrize("corner", [pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=BLIND_20)),
                                    pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason=BLIND_20))])
def test_agreement_fails_a_model_whose_detector_sits_20_ps_off(tmp_path, corner):
    rec = json.loads(RECORDS[corner].read_text())
    a = loopcheck.agreement(model_correction(RECORDS[corner], 20.0, tmp_path), rec["loop"])
    assert a["pct"] > 20.0, a


@pytest.mark.parametrize("corner", ["ss", "ff", "tt"])
def test_agreement_of_the_fitted_model_with_the_recorded_transistors(tmp_path, corner):
    record = RECORDS.get(corner, CASES / f"loop_correction_{corner}.json")
    rec = json.loads(record.read_text())
    side = model_correction(record, 0.0, tmp_path)
    # the record is of the committed model: the same turn, phase and cycles
    assert list(side["turn"]) == list(rec["model"]["turn"])
    assert side["removed_ps"] == pytest.approx(rec["model"]["removed_ps"], abs=0.01)
    assert side["cycles"] == rec["model"]["cycles"]
    assert loopcheck.agreement(side, rec["loop"])["pct"] <= 20.0


# ---- the recorded tt run: lock, the transistors' turn and the model, judged by the bench's code ----
# The loop bench records its two runs' facts (correction.json's run: the settling run's walk,
# shares, pair and line; the reference run's reading and phase at each held code); the model is run
# here from the same start on the table and parameters given, and loopcheck.judge gives the verdicts
# as the bench does. The settling run itself is not run again.
RECORD_TT = CASES / "loop_correction_tt.json"


def judge_tt(folder, table=None, params=None):
    rec = json.loads(RECORD_TT.read_text())
    t0, p0 = fit.read_cases("tt")
    table, params = table or t0, params or p0
    start = tuple(rec["start"]) if rec["start"] else None
    r = model.lock_search(table, params, 2000.0, preset=start, folder=folder)
    side = {"turn": r["turn_code"], "removed_ps": r["turn_removed_ps"],
            "cycles": r["dither_cycle"] - r["track_cycle"]}
    verdict = loopcheck.judge(rec["run"], side, lambda c: table.line([c] * 4) - 2000.0, lambda c: table.rise(*c))
    return rec, verdict


def shifted(table, ps):
    return model.Table({k: (dr + ps, df + ps) for k, (dr, df) in table.points.items()},
                       source=f"{table.source}; every delay {ps:+.3f} ps")


def test_the_recorded_tt_run_locks_and_the_committed_model_agrees(tmp_path):
    rec, v = judge_tt(tmp_path)
    assert v["locked"] == 1, v["reasons"]
    assert list(v["loop_side"]["turn"]) == list(rec["loop"]["turn"])
    assert v["loop_side"]["cycles"] == rec["loop"]["cycles"]
    assert v["model_ok"] == 1 and v["agreement"]["pct"] <= 20.0, (
        f"model_agreement: the committed tt model misses the recorded transistors: {v['agreement']}, "
        f"{v['model_line']['reasons']}")


@pytest.mark.parametrize("ps", [1.5, -1.5])
def test_lock_does_not_rest_on_the_model_a_tt_table_1_5_ps_a_unit_off_still_locks(tmp_path, ps):
    table, _ = fit.read_cases("tt")
    _, v = judge_tt(tmp_path, table=shifted(table, ps))
    assert v["locked"] == 1, v["reasons"]


@pytest.mark.parametrize("ps", [1.5, -1.5])
def test_a_tt_table_1_5_ps_of_line_off_still_agrees(tmp_path, ps):
    table, _ = fit.read_cases("tt")
    _, v = judge_tt(tmp_path, table=shifted(table, ps / model.UNITS))
    assert v["locked"] == 1, v["reasons"]
    assert v["model_ok"] == 1, v["model_line"]["reasons"]
    assert v["agreement"]["pct"] <= 20.0, v["agreement"]


@pytest.mark.xfail(strict=True, reason="1.5 ps a unit is 6 ps of line, past the 4 ps of line within which the "
                                       "model is accepted; the committed tt model lies -2.20 to +1.31 ps of line "
                                       "from the recorded transistors, so either sign leaves a held code past 4 ps")
@pytest.mark.parametrize("ps", [1.5, -1.5])
def test_a_tt_table_1_5_ps_a_unit_off_still_agrees(tmp_path, ps):
    table, _ = fit.read_cases("tt")
    _, v = judge_tt(tmp_path, table=shifted(table, ps))
    assert v["model_ok"] == 1, v["model_line"]["reasons"]
    assert v["agreement"]["pct"] <= 20.0, v["agreement"]


@pytest.mark.xfail(strict=True, reason="listed miss: in the tt record of the filter with the MIM beside the bank the "
                                       "transistors read (4, 5) at -25.6 ps of line and (4, 6) at +2.6 ps, so a balance 10 "
                                       "ps (up to 20 ps) earlier leaves the model's turn at (4, 6); 10 ps later fails at "
                                       "38.9 % "
                                       "(signoff/pending, fault model_detector_offset_recorded)")
def test_a_tt_model_whose_detector_sits_10_ps_early_fails_model_agreement(tmp_path):
    table, params = fit.read_cases("tt")
    rec, v = judge_tt(tmp_path, params=dataclasses.replace(params, offset_ps=params.offset_ps - 10.0))
    # the transistors and the design are those of the record: lock stands, the model turns early
    assert v["locked"] == 1, v["reasons"]
    assert tuple(v["loop_side"]["turn"]) == tuple(rec["loop"]["turn"])
    assert v["agreement"]["turns_alike"] == 0
    assert v["agreement"]["pct"] > 20.0, v["agreement"]


# ---- the transistors' turn and the model's line, on cases written here ----
def held_at(early_codes, late_codes):
    h = {c: {"early": 1, "phase_ps": twin_delay(c) - 100.0} for c in early_codes}
    h.update({c: {"early": 0, "phase_ps": twin_delay(c) - 100.0} for c in late_codes})
    return h


def test_the_loops_turn_is_the_first_held_code_along_the_walk_read_late():
    walk = [(8, 1), (8, 1), (8, 2), (8, 3), (8, 3), (8, 4), (8, 3), (8, 4)]
    # the settling run turned at (8, 4); the transistors read (8, 3) late, and (8, 2) is not held
    side = loopcheck.loop_correction(walk, held_at([(8, 1)], [(8, 3), (8, 4)]), twin_delay)
    assert side["turn"] == (8, 3) and side["removed_ps"] == pytest.approx(2.0)
    # the cycles run to the settling run's first step off that code
    assert side["cycles"] == 5
    side = loopcheck.loop_correction(walk, held_at([(8, 1), (8, 3)], [(8, 4)]), twin_delay)
    assert side["turn"] == (8, 4) and side["cycles"] == 6


def test_the_loops_turn_refuses_what_no_run_measured():
    walk = [(8, 1), (8, 2), (8, 3), (8, 2), (8, 3)]
    # a neighbour held above the walk is the turn, but the settling run never reached it
    with pytest.raises(CheckError):
        loopcheck.loop_correction(walk, held_at([(8, 1), (8, 2), (8, 3)], [(8, 4)]), twin_delay)
    with pytest.raises(CheckError):
        loopcheck.loop_correction(walk, held_at([], [(8, 1), (8, 3)]), twin_delay)
    with pytest.raises(CheckError):
        loopcheck.loop_correction(walk, held_at([(8, 1), (8, 3)], []), twin_delay)
    with pytest.raises(CheckError):
        loopcheck.loop_correction(walk, held_at([(8, 2)], [(8, 3)]), twin_delay)


def test_the_model_line_is_judged_at_every_held_code():
    held = held_at([(4, 4), (4, 6)], [(4, 7)])
    ok = loopcheck.model_line(held, lambda c: twin_delay(c) - 100.0 + 3.9)
    assert ok["ok"] == 1 and not ok["reasons"]
    bad = loopcheck.model_line(held, lambda c: twin_delay(c) - 100.0 + (4.1 if c == (4, 4) else 0.0))
    assert bad["ok"] == 0 and len(bad["reasons"]) == 1 and "(4, 4)" in bad["reasons"][0]


def test_agreement_refuses_a_missing_or_empty_side():
    with pytest.raises(CheckError):
        loopcheck.agreement({"turn": (2, 3), "removed_ps": None, "cycles": 10},
                            {"turn": (2, 4), "removed_ps": 172.2, "cycles": 12})
    with pytest.raises(CheckError):
        loopcheck.agreement({"turn": (2, 3), "removed_ps": 10.0, "cycles": 10},
                            {"turn": (2, 4), "removed_ps": 0.0, "cycles": 12})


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


def test_dwell_shares_over_every_visited_code():
    lo, hi, up = (4, 10), (4, 11), (4, 12)
    codes = [lo] * 3 + [hi] * 3 + [lo] * 3 + [hi] * 1
    assert loopcheck.dwell_shares(codes) == pytest.approx({lo: 6 / 9, hi: 3 / 9})
    codes = [lo] * 4 + [hi] * 2 + [up] + [hi] * 2 + [lo] * 1 + [hi] * 5
    shares = loopcheck.dwell_shares(codes)
    assert shares == pytest.approx({lo: 5 / 10, hi: 4 / 10, up: 1 / 10})
    with pytest.raises(CheckError):
        loopcheck.dwell_shares([lo] * 3 + [hi] * 2)
