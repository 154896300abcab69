# =============================================================================
# test_flow.py  the flow bench's report readers
# =============================================================================
"""Tests of the flow bench's report readers (benches/flow.py) on reports written in
tests/cases/flow/, each with a known answer; no flow runs here."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name: str) -> str:
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------- slack
def test_slack_reads_max_and_min_with_their_signs():
    assert flow.read_slack(text("slack_slow.txt")) == (-1.2807, 0.2029)
    assert flow.read_slack(text("slack_fast.txt")) == (1.5464, 0.0548)


@pytest.mark.parametrize("name", ["slack_inf.txt", "slack_no_min.txt", "slack_garbled.txt",
                                  "slack_twice.txt"])
def test_slack_without_a_clean_pair_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text(name))


def test_slack_of_an_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack("")


# ----------------------------------------------------------------------------- worst corner
def test_worst_setup_is_the_slow_corner_in_either_order():
    slow_max, _ = flow.read_slack(text("slack_slow.txt"))
    fast_max, _ = flow.read_slack(text("slack_fast.txt"))
    assert flow.worst({"slow": slow_max, "fast": fast_max}) == (-1.2807, "slow")
    assert flow.worst({"fast": fast_max, "slow": slow_max}) == (-1.2807, "slow")


def test_worst_hold_is_the_fast_corner_in_either_order():
    _, slow_min = flow.read_slack(text("slack_slow.txt"))
    _, fast_min = flow.read_slack(text("slack_fast.txt"))
    assert flow.worst({"slow": slow_min, "fast": fast_min}) == (0.0548, "fast")
    assert flow.worst({"fast": fast_min, "slow": slow_min}) == (0.0548, "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# ----------------------------------------------------------------------------- power
def test_power_is_the_total_in_milliwatts():
    assert flow.read_power_mw(text("power_typ.json")) == pytest.approx(5.9635, abs=1e-9)


@pytest.mark.parametrize("name", ["power_truncated.json", "power_no_total.json", "power_zero.json"])
def test_power_without_a_positive_total_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_power_mw(text(name))


# ----------------------------------------------------------------------------- violations
def test_violations_sum_each_named_count_once():
    total, lines = flow.violations(CASES / "counts")
    assert total == 3 + 2 + 1 + 0 + 40
    assert lines == ["detailedroute__route__drc_errors 3",
                     "detailedroute__antenna__violating__nets 2",
                     "finish__timing__drv__max_slew 1",
                     "finish__timing__drv__max_cap 0",
                     "finish__timing__drv__max_fanout 40"]


@pytest.mark.parametrize("folder", ["counts_missing", "counts_fraction", "counts_garbled",
                                    "no_such_folder"])
def test_violations_with_a_missing_or_bad_count_fail(folder):
    with pytest.raises(flow.FlowError):
        flow.violations(CASES / folder)


@pytest.mark.parametrize("value", [-1, 2.5, True, "0", None])
def test_a_count_must_be_a_whole_number_not_below_zero(value):
    with pytest.raises(flow.FlowError):
        flow.read_count({"k": value}, "k")


# ----------------------------------------------------------------------------- areas
def test_areas_are_read_from_the_final_report():
    final = flow.read_metrics(CASES / "area" / "6_report.json")
    assert {name: flow.read_area(final, key) for name, key in flow.AREAS} == \
        {"die_area_um2": 283024.4, "cell_area_um2": 101256.8}


def test_the_count_report_holds_no_area():
    final = flow.read_metrics(CASES / "counts" / "6_report.json")
    with pytest.raises(flow.FlowError, match="finish__design__die__area"):
        flow.read_area(final, "finish__design__die__area")


@pytest.mark.parametrize("value", [0, -5.0, float("nan"), float("inf"), True, "283024.4", None])
def test_an_area_must_be_a_number_above_zero(value):
    with pytest.raises(flow.FlowError):
        flow.read_area({"k": value}, "k")


# ----------------------------------------------------------------------------- make variables
def test_make_variables_are_read_by_name():
    found = flow.read_make_vars(text("make_vars.txt"), ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found == {
        "RESULTS_DIR": "/srv/example/runs/flow/results/ihp-sg13g2/ametap_ctrl/base",
        "SLOW_LIB_FILES": "/srv/example/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/"
                          "sg13g2_stdcell_slow_1p08V_125C.lib"}


@pytest.mark.parametrize("name", ["FAST_LIB_FILES", "TYP_LIB_FILES"])
def test_an_empty_or_absent_make_variable_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_make_vars(text("make_vars.txt"), ["RESULTS_DIR", name])


# ----------------------------------------------------------------------------- klayout drc
def test_drc_counts_local_rules_and_leaves_chip_density_out():
    count, by_rule = flow.read_drc(text("drc_mixed.lyrdb"), text("drc_mixed.log"))
    assert count == 3
    assert by_rule == {"M2.b": 2, "V1.b": 1, "M1.j/k": 1}


def test_drc_of_density_rules_alone_counts_nothing():
    count, by_rule = flow.read_drc(text("drc_density.lyrdb"), text("drc_density.log"))
    assert count == 0
    assert sum(by_rule.values()) == 3


@pytest.mark.parametrize("lyrdb, log", [("drc_mixed.lyrdb", "drc_mixed_miscounted.log"),
                                        ("drc_mixed.lyrdb", "drc_no_count.log"),
                                        ("drc_truncated.lyrdb", "drc_mixed.log"),
                                        ("drc_no_items.lyrdb", "drc_density.log")])
def test_drc_that_cannot_be_read_or_disagrees_with_its_log_fails(lyrdb, log):
    with pytest.raises(flow.FlowError):
        flow.read_drc(text(lyrdb), text(log))


# ----------------------------------------------------------------------------- klayout lvs
def test_lvs_that_matches_counts_nothing():
    count, compared, mismatched = flow.read_lvs(CASES / "lvs_match.lvsdb", CASES / "lvs_match.log",
                                                "ametap_ctrl")
    assert count == 0
    assert compared == {"circuits": 2, "nets": 9, "pins": 7, "devices": 2, "instances": 2,
                        "warnings": 1}
    assert sum(mismatched.values()) == 0


def test_lvs_mismatch_counts_each_pair_and_the_circuit():
    count, _, mismatched = flow.read_lvs(CASES / "lvs_mismatch.lvsdb", CASES / "lvs_mismatch.log",
                                         "ametap_ctrl")
    assert count == 5
    assert mismatched == {"circuits": 1, "nets": 3, "pins": 0, "devices": 0, "instances": 1}


@pytest.mark.parametrize("lvsdb, log", [("lvs_mismatch.lvsdb", "lvs_match.log"),
                                        ("lvs_match.lvsdb", "lvs_mismatch.log"),
                                        ("lvs_match.lvsdb", "lvs_no_verdict.log"),
                                        ("lvs_truncated.lvsdb", "lvs_match.log"),
                                        ("lvs_no_xref.lvsdb", "lvs_match.log"),
                                        ("lvs_bad_status.lvsdb", "lvs_match.log"),
                                        ("lvs_other_top.lvsdb", "lvs_match.log"),
                                        ("no_such.lvsdb", "lvs_match.log"),
                                        ("lvs_match.lvsdb", "no_such.log")])
def test_lvs_that_cannot_be_read_or_disagrees_with_its_log_fails(lvsdb, log):
    with pytest.raises(flow.FlowError):
        flow.read_lvs(CASES / lvsdb, CASES / log, "ametap_ctrl")
