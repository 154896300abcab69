# =============================================================================
# test_datasheet.py  margins, worst figures and failing inputs of the datasheet
# =============================================================================
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from ametap import datasheet
from ametap.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
STAMP = 1798000000                              # report.json's time: 2026-12-23 04:26 UTC
SOURCES = ["signoff/ametap.toml", "signoff/ametap.limits.toml", "signoff/ametap_fine.toml",
           "signoff/ametap_fine.limits.toml", "rtl/ametap_ctrl.sv", "doc/interfaces.md",
           "ametap/loopbench.py", "ametap/unitbench.py"]

MAX_ROW = Row("delay_min_ss", "unit.delay_min_ps", unit="ps", max=395)
MIN_ROW = Row("delay_max_ff", "unit.delay_max_less_step_ps", unit="ps", min=625)
BAND    = Row("duty_corners", "duty.duty_pct", unit="%", min=47, max=53)


# ---- margins ---------------------------------------------------------------------------------
@pytest.mark.parametrize("row, value, answer", [
    (MAX_ROW, 350.0, 45.0),                     # below a max: inside
    (MAX_ROW, 400.0, -5.0),                     # above a max: outside
    (MIN_ROW, 650.0, 25.0),                     # above a min: inside
    (MIN_ROW, 600.0, -25.0),                    # below a min: outside
    (BAND, 52.5, 0.5),                          # nearer the max
    (BAND, 47.25, 0.25),                        # nearer the min
    (BAND, 46.0, -1.0),
    (BAND, 54.0, -1.0),
])
def test_margin_known_answers(row, value, answer):
    assert datasheet.margin(row, value) == pytest.approx(answer, abs=1e-12)


def test_margin_of_a_row_with_no_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.margin(Row("logic_power", "flow.logic_power_mw", stretch=True), 1.0)


@pytest.mark.parametrize("row, values, answer", [
    (MAX_ROW, [(300.0, "a"), (350.0, "b")], "b"),
    (MAX_ROW, [(350.0, "b"), (300.0, "a")], "b"),
    (MIN_ROW, [(700.0, "a"), (650.0, "b")], "b"),
    (MIN_ROW, [(650.0, "b"), (700.0, "a")], "b"),
    (BAND, [(48.0, "a"), (52.5, "b")], "b"),    # 0.5 from the max against 1.0 from the min
    (BAND, [(52.5, "b"), (48.0, "a")], "b"),
    (BAND, [(47.25, "a"), (52.5, "b")], "a"),   # 0.25 from the min against 0.5 from the max
    (BAND, [(52.5, "b"), (47.25, "a")], "a"),
])
def test_worst_is_the_least_margin_in_either_order(row, values, answer):
    assert datasheet.worst(row, values)[1] == answer


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst(MAX_ROW, [])


# ---- values.csv and report.json ----------------------------------------------------------------
ROWS = {"delay_min_ss": MAX_ROW, "duty_corners": BAND}
HEADER = "row,where,value,unit,netlist\n"


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "delay_min_ss,ss temp=-40,300.5,ps,schematic\nduty_corners,ff,52.5,%,layout\n")
    found = datasheet.read_values(path, ROWS)
    assert found == {"delay_min_ss": [(300.5, "ss temp=-40", "schematic")],
                     "duty_corners": [(52.5, "ff", "layout")]}


@pytest.mark.parametrize("line", [
    "delay_min_ss,ss,300.5,ps",                  # a field short
    "delay_min_ss,ss,300.5,ps,schematic,x",      # a field over
    "delay_min_ss,ss,about 300,ps,schematic",    # no number
    "delay_min_ss,ss,nan,ps,schematic",          # not finite
    "delay_min_ss,ss,,ps,schematic",             # empty
    "delay_min_ss,,300.5,ps,schematic",          # no corner
    "delay_max_ss,ss,300.5,ps,schematic",        # no such row
    "delay_min_ss,ss,300.5,ns,schematic",        # another unit
    "delay_min_ss,ss,300.5,ps,drawn",            # no such netlist
])
def test_a_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "duty_corners,ff,52.5,%,layout\n" + line + "\n")
    with pytest.raises(DatasheetError, match=r"values.csv:3"):
        datasheet.read_values(path, ROWS)


def test_values_without_their_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("duty_corners,ff,52.5,%,layout\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, ROWS)


@pytest.mark.parametrize("cut", ["verdict", "checks.spec", "checks.spec.items", "inputs"])
def test_a_report_without_a_section_fails(tmp_path, cut):
    report = json.loads((CASE / "run" / "ametap" / "report.json").read_text())
    parts = cut.split(".")
    holder = report
    for part in parts[:-1]:
        holder = holder[part]
    del holder[parts[-1]]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=re.escape(f"'{cut}'")):
        datasheet.read_report(path)


# ---- constants of the RTL ------------------------------------------------------------------------
@pytest.mark.parametrize("expression, answer", [
    ("3'd7", 7), ("4'b1010", 10), ("8'hFf", 255), ("'d12", 12), ("16'b0000_0001", 1),
    ("CW'(NF - 1)", 15), ("NF / 3 + 2'd1", 6), ("4'(NC) * 2", 32),
])
def test_rtl_constants_known_answers(expression, answer):
    assert datasheet.evaluate(expression, {"NF": 16, "NC": 16, "CW": 4}) == answer


@pytest.mark.parametrize("expression", ["NF >> 1", "{2{1'b1}}", "3'dx", "4'b102"])
def test_an_rtl_constant_that_cannot_be_read_fails(expression):
    with pytest.raises(DatasheetError, match="not read"):
        datasheet.evaluate(expression, {"NF": 16})


def test_an_rtl_constant_of_an_unknown_name_fails():
    with pytest.raises(DatasheetError, match="LOL_RUN"):
        datasheet.evaluate("LOL_RUN + 1", {"NF": 16})


# ---- pins and area -------------------------------------------------------------------------------
def test_pin_loads_known_answer():
    loads = datasheet.pin_loads(datasheet.read_subckts([CASE / "pins.sp"]), "tiny_top")
    assert loads["a"]["gate_n"] + loads["a"]["gate_p"] == pytest.approx(7.0)
    assert loads["a"]["gate_p"] == pytest.approx(5.0)
    assert loads["a"]["wire_ff"] == pytest.approx(3.0)
    assert loads["y"]["drain_n"] + loads["y"]["drain_p"] == pytest.approx(3.0)
    assert loads["y"]["gate_n"] + loads["y"]["gate_p"] == 0.0
    assert loads["y"]["wire_ff"] == pytest.approx(4.0)
    assert loads["s"]["drain_n"] == pytest.approx(0.6)


def test_pin_loads_of_an_unknown_block_fail(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt top a vss\nX1 a b vss nothing_known\n.ends top\n")
    with pytest.raises(DatasheetError, match="nothing_known"):
        datasheet.pin_loads(datasheet.read_subckts([path]), "top")


def write_gds(path: Path, width: float, height: float) -> None:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("ametap_fine")
    cell.add(gdstk.rectangle((0, 0), (width, height), layer=8))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def test_area_known_answer(tmp_path):
    write_gds(tmp_path / "a.gds", 30.1, 9.66)
    width, height, _ = datasheet.drawn_area(tmp_path / "a.gds")
    assert (width, height) == (pytest.approx(30.1), pytest.approx(9.66))


def test_area_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make layout"):
        datasheet.drawn_area(tmp_path / "none.gds")


# ---- the whole datasheet from a small run ------------------------------------------------------
def project(tmp_path: Path) -> Path:
    """A project at one commit: the sources the datasheet reads, the case's run and pending list,
    a drawn block of 20 x 10 um."""
    root = tmp_path / "project"
    for name in SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    shutil.copytree(ROOT / "blocks", root / "blocks")
    shutil.copytree(ROOT / "doc" / "plots", root / "doc" / "plots", ignore=shutil.ignore_patterns("*.py"))
    shutil.copy(CASE / "pending", root / "signoff" / "pending")
    shutil.copytree(CASE / "records", root / "doc" / "records")
    shutil.copytree(CASE / "run", root / "build" / "signoff")
    write_gds(root / "build" / "gds" / "ametap_fine.gds", 20.0, 10.0)
    fine = root / "build" / "signoff" / "ametap_fine" / "report.json"
    report = json.loads(fine.read_text())
    data = (root / "build" / "gds" / "ametap_fine.gds").read_bytes()
    report["inputs"] = {"build/gds/ametap_fine.gds": hashlib.sha256(data).hexdigest()}
    fine.write_text(json.dumps(report))
    for name in ("ametap", "ametap_fine"):
        os.utime(root / "build" / "signoff" / name / "report.json", (STAMP, STAMP))
    git = ["git", "-C", str(root), "-c", "user.name=ametap", "-c", "user.email=ametap@invalid"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "signoff", "rtl", "doc", "ametap", "blocks"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "case"], check=True)
    return root


def generate(root: Path, capsys, *more: str) -> tuple[int, str, str]:
    out = root / "doc" / "datasheet.md"
    code = datasheet.main([str(root / "build" / "signoff"), "--out", str(out), *more])
    text = out.read_text() if out.exists() else ""
    return code, text, capsys.readouterr().err


def result(text: str, row: str) -> list[str]:
    """The cells of a row's line in the results tables."""
    lines = [[cell.strip() for cell in line.strip("|").split(" | ")]
             for line in text.splitlines() if line.startswith(f"| {row} ")]
    lines = [cells for cells in lines if len(cells) == 9]
    assert len(lines) == 1, f"{row}: {len(lines)} lines"
    return lines[0]


def test_datasheet_of_the_case_run(tmp_path, capsys):
    root = project(tmp_path)
    code, text, err = generate(root, capsys)
    assert code == 0, err
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    assert f"| ametap | {commit} | 2026-12-23 04:26 UTC | 1.6c | SIGNOFF FAIL |" in text
    # row, limit, worst, where, margin, values, from, status
    assert result(text, "delay_min_ss")[2:] == ["<= 395 ps", "350", "ss, 125 C", "+45", "2: 300 to 350",
                                                 "schematic, ametap_fine extracted", "met"]
    assert result(text, "delay_max_ff")[2:7] == [">= 625 ps", "650", "ff, 125 C", "+25", "2: 650 to 700"]
    assert result(text, "fine_overlap")[3:6] + result(text, "fine_overlap")[-1:] == ["15", "ff", "-5", "missed"]
    assert result(text, "supply_ripple")[5] == "-10"
    assert result(text, "supply_ripple")[-1] == "missed, pending"
    assert result(text, "duty_corners")[3:6] == ["52.5", "ff", "+0.5"]
    assert result(text, "duty_mismatch")[3:6] == ["47.25", "ff, sample 1", "+0.25"]
    assert result(text, "lock_time")[-2] == "model"
    assert result(text, "logic_bench")[-2] == "RTL"
    assert result(text, "fine_monotonic_drawn")[3:] == ["3", "ff", "+3", "3: 3 to 5.7", "extracted layout", "met"]
    assert result(text, "lock_tt")[3] == "" and result(text, "lock_tt")[-1] == "no figure"
    assert result(text, "random_jitter (stretch)")[-1] == "no figure, pending"
    assert "| lock_tt | 1 of 1 runs gave no value: at tt, the command of bench loop exited with 1 |" in text
    assert "| fine_overlap | 15 % (at least 20) at ff; 3 values from 15 to 72.5, 1 outside |" in text
    assert not_built(text) == []
    # the routed logic from the flow bench's rows and log, the filter bank from the model bench's
    assert result(text, "flow_setup")[-2:] == ["routed logic", "met"]
    assert "the logic is placed and routed by the flow bench in the run of ametap (section 4.4)" in text
    assert "The flow bench routes it (section 4.4); the run gives no load on its pins." in text
    assert "### 4.4 The routed logic" in text
    assert "| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | 0.7071 ns | " \
           "flow_setup | met |" in text
    assert "| LVS mismatches of the routed logic, the platform's KLayout deck | 0 | flow_lvs | met, pending |" in text
    assert "| area of the die | 283024.4 um2 (0.2830 mm2) | none | printed |" in text
    assert "| area of the standard cells | 101256.8 um2 (0.1013 mm2) | none | printed |" in text
    assert "measures die 283024.4 um2 (0.2830 mm2), standard cells 101256.8 um2 (0.1013 mm2)" in text
    assert "0.0575 mm2 of gate area" in text and "at tt, ss, ff" in text
    assert "typical Liberty corner, 5.7114 mW, in the row logic_power" in text
    assert "The other leaf blocks (ametap_rx, ametap_coarse, ametap_pd, ametap_div8, ametap_obuf, " \
           "ametap_retime)" in text
    assert "| retime_budget | architecture budget: the word settles late at ss |" in text
    assert "20.00 x 10.00 um, 200.0 um2" in text
    assert "| tt | no figure (the loop bench printed none) | 190.0 uW |" in text
    assert "| ss | 0.840 mW | 167.3 uW |" in text
    assert "![tuning](plots/tuning.png)" in text
    # the code-step sweep's records: ss within its LSB and the duty row, tt with an extra edge,
    # a falling edge past its LSB and a duty under the row
    assert "### 4.3 Slave code steps" in text
    assert "| ss | 400, 600 | 2 | 1, 2 | 0 | 0.60 ps (0.07 LSB) | 2.10 ps (0.21 LSB) | 49.00 to 51.00 % | met |" in text
    assert "| tt | 500 | 1 | 4 | 1 | 0.30 ps (0.05 LSB) | 7.00 ps (1.17 LSB) | 46.50 to 50.20 % | missed |" in text
    assert "ss at abc1234 on 2026-12-24 (schematic with ametap_fine extracted)" in text


# ---- the routed logic and the filter bank: what the run shows, and nothing else -----------------
def not_built(text: str) -> list[str]:
    """The sentences and table cells of a text that call a part not built."""
    parts = re.split(r"(?<=[.;:])\s+|\s*\|\s*", text)
    return [part for part in parts if re.search(r"\bnot\s+(?:yet\s+)?built\b", part)]


@pytest.mark.parametrize("text, found", [
    ("The logic is RTL: its synthesis and layout flow are not built, so its pin loads are not known.",
     ["its synthesis and layout flow are not built, so its pin loads are not known."]),
    ("| flow_setup | the logic's flow is not built |", ["the logic's flow is not built"]),
    ("The flow bench routes it (section 4.4); the run gives no load on its pins.", []),
])
def test_a_sentence_calling_a_part_not_built_is_found(text, found):
    assert not_built(text) == found


FLOW_ROWS = ("flow_setup", "flow_hold", "flow_violations", "flow_lvs", "logic_power")
FLOW_FAILED = "1 of 1 runs gave no value: at tt, the command of bench flow exited with 2"


def without_flow(root: Path) -> None:
    """The case run as if the flow bench had stopped: its rows with no figure, its log gone."""
    run = root / "build" / "signoff" / "ametap"
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if line.split(",")[0] not in FLOW_ROWS))
    rows, _, _ = datasheet.read_rows(root / "signoff" / "ametap.toml")
    about = {row.about for row in rows if row.name in FLOW_ROWS}
    table = run / "spec" / "table.md"
    lines = []
    for line in table.read_text().splitlines():
        cells = line.split(" | ")
        if cells[0].lstrip("| ") in about:
            line = " | ".join(cells[:2] + [""] * 5) + " | not measured |"
        lines.append(line)
    table.write_text("\n".join(lines) + "\n")
    path = run / "report.json"
    report = json.loads(path.read_text())
    for name in FLOW_ROWS:
        report["figures"].pop(f"spec.{name}")
    for item in report["checks"]["spec"]["items"]:
        if item["name"] in FLOW_ROWS:
            item.update(status="error", text=FLOW_FAILED)
    notes = report["checks"]["spec"]["notes"]
    report["checks"]["spec"]["notes"] = [f"stretch row logic_power, not measured: {FLOW_FAILED}"
                                         if n.startswith("stretch row logic_power") else n for n in notes]
    path.write_text(json.dumps(report))
    os.utime(path, (STAMP, STAMP))
    shutil.rmtree(run / "spec" / "flow")


def test_a_run_without_the_flow_says_its_figures_are_not_in_it(tmp_path, capsys):
    root = project(tmp_path)
    without_flow(root)
    code, text, err = generate(root, capsys)
    assert code == 0, err
    assert not_built(text) == []
    assert result(text, "flow_setup")[-1] == "no figure"
    assert "the run of ametap holds no figure of the logic's flow (section 4.4)" in text
    assert f"its rows give these reasons: flow_lvs: {FLOW_FAILED}; flow_setup: {FLOW_FAILED}" in text
    assert "The logic's area is not in the run" in text
    assert f"The logic's power is not in the run of ametap: its row logic_power has no figure ({FLOW_FAILED})" in text
    assert "0.0575 mm2 of gate area" in text


@pytest.mark.parametrize("cut, said", [
    (("die_area_um2", "cell_area_um2"), "(section 4.4), printed no die_area_um2 or cell_area_um2."),
    (("cell_area_um2",), "measures die 283024.4 um2 (0.2830 mm2), by the flow's final report; its "
                         "cell_area_um2 is not in the run, as the flow bench printed none."),
])
def test_a_flow_log_without_its_areas_says_they_are_not_in_the_run(tmp_path, capsys, cut, said):
    root = project(tmp_path)
    log = root / "build" / "signoff" / "ametap" / "spec" / "flow" / "tt" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(cut)))
    code, text, err = generate(root, capsys)
    assert code == 0, err
    assert f"| area of the standard cells | not in the run: the flow bench printed no cell_area_um2 | none | " \
           "printed |" in text
    assert said in text


def test_a_flow_log_unlike_its_row_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    log = root / "build" / "signoff" / "ametap" / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("hold_slack_ns = 0.0525", "hold_slack_ns = 0.0625"))
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "hold_slack_ns" in err and "flow_hold" in err


def test_a_missing_flow_log_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    shutil.rmtree(root / "build" / "signoff" / "ametap" / "spec" / "flow")
    code, _, err = generate(root, capsys)
    assert code == 1 and "flow/tt/command.log" in err


def test_pending_that_calls_a_measured_row_not_built_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    pending = root / "signoff" / "pending"
    pending.write_text(pending.read_text() + "ametap:spec:flow_setup   the logic's flow is not built\n")
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "flow_setup" in err and "not built" in err


def test_filter_areas_unlike_at_two_corners_stop_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    log = root / "build" / "signoff" / "ametap" / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("filter_area_mm2 = 0.0575", "filter_area_mm2 = 0.0600"))
    code, _, err = generate(root, capsys)
    assert code == 1 and "filter_area_mm2" in err


@pytest.mark.parametrize("line, said", [
    ("filter_area_mm2 = 0.0575", "its bank's area is not in the run: the model bench of ametap printed no filter_area_mm2"),
    ("filter_mim_mm2 = 0.2594", "Its MIM's area is not in the run: the model bench of ametap printed no filter_mim_mm2"),
])
def test_a_run_without_a_filter_area_says_it_is_not_in_it(tmp_path, capsys, line, said):
    root = project(tmp_path)
    for log in (root / "build" / "signoff" / "ametap" / "spec" / "model").glob("*/command.log"):
        log.write_text(log.read_text().replace(line + "\n", ""))
    code, text, err = generate(root, capsys)
    assert code == 0, err
    assert said in text


def test_the_filter_s_mim_area_is_given_beside_its_bank(tmp_path, capsys):
    root = project(tmp_path)
    code, text, err = generate(root, capsys)
    assert code == 0, err
    assert "Its cap_cmim have 0.2594 mm2 of MIM" in text


def test_missing_code_step_records_stop_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    shutil.rmtree(root / "doc" / "records")
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "code-step sweep record" in err


def test_the_ripple_crossings_are_judged_against_the_row(tmp_path, capsys):
    root = project(tmp_path)
    code, text, err = generate(root, capsys)
    assert code == 0, err
    assert "| ss | bcs | 1.14 V | -40 C | (2, 3) | 31.50 ps | 6.00 / 17.00 / 8.50 ps | 13.00 mV | missed |" in text
    assert "| tt | typ | 1.26 V | 125 C | (4, 7) | 14.50 ps | 2.50 / 9.00 / 3.00 ps | 12.50 mV | met |" in text
    assert "The worst is 31.50 ps at ss, 1.14 V, -40 C, passives bcs, against the row's 30 ps." in text


def test_a_missing_ripple_crossings_record_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    (root / "doc" / "records" / "ripple_crossings.json").unlink()
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "make ripple-crossings" in err


def test_a_report_without_its_spec_section_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "ametap" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "'checks.spec'" in err


def test_a_garbled_values_line_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "ametap" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[4] = "delay_max_ff,ff temp=125,six hundred,ps,schematic"
    path.write_text("\n".join(lines) + "\n")
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert "values.csv:5" in err


def test_a_worst_unlike_the_report_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "ametap" / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.delay_min_ss"] = 300.0
    path.write_text(json.dumps(report))
    code, _, err = generate(root, capsys)
    assert code == 1 and "delay_min_ss" in err


def test_a_missing_configuration_run_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    shutil.rmtree(root / "build" / "signoff" / "ametap_fine")
    code, _, err = generate(root, capsys)
    assert code == 1 and "did not reach" in err


def test_an_input_unlike_the_commit_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "build" / "signoff" / "ametap" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {"rtl/ametap_ctrl.sv": "0" * 64}
    path.write_text(json.dumps(report))
    code, _, err = generate(root, capsys)
    assert code == 1 and "rtl/ametap_ctrl.sv" in err


def test_a_layout_unlike_the_run_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    write_gds(root / "build" / "gds" / "ametap_fine.gds", 21.0, 10.0)
    code, _, err = generate(root, capsys)
    assert code == 1 and "ametap_fine.gds" in err


def test_a_missing_bench_log_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    (root / "build" / "signoff" / "ametap" / "spec" / "unit" / "ss" / "command.log").unlink()
    code, _, err = generate(root, capsys)
    assert code == 1 and "unit/ss/command.log" in err


def test_a_plot_with_no_sentence_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    shutil.copy(root / "doc" / "plots" / "tuning.png", root / "doc" / "plots" / "unknown.png")
    code, _, err = generate(root, capsys)
    assert code == 1 and "unknown.png" in err


def test_a_changed_flag_condition_stops_the_datasheet(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "rtl" / "ametap_ctrl.sv"
    path.write_text(path.read_text().replace("turns >= LOCK_REV", "turns > LOCK_REV"))
    code, _, err = generate(root, capsys)
    assert code == 1 and "LOCK_REV" in err


def test_a_configuration_taken_from_another_folder(tmp_path, capsys):
    root = project(tmp_path)
    other = tmp_path / "elsewhere"
    shutil.copytree(root, other)
    shutil.rmtree(root / "build" / "signoff" / "ametap_fine")
    folder = other / "build" / "signoff" / "ametap_fine"
    code, text, err = generate(root, capsys, "--run", f"ametap_fine={folder}")
    assert code == 0, err
    commit = subprocess.run(["git", "-C", str(other), "rev-parse", "--short=7", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    assert f"| ametap_fine | {commit} | 2026-12-23 04:26 UTC | 1.6c |" in text
    assert str(tmp_path) not in text


# ---- no path of the machine ---------------------------------------------------------------------
ABSOLUTE = re.compile(r"(?:^|[\s(\[|`'\"=,;<])/[\w.~-]+")            # any word opening with a slash


@pytest.mark.parametrize("elsewhere", [False, True])
def test_the_datasheet_holds_no_absolute_path(tmp_path, capsys, elsewhere):
    root = project(tmp_path)
    more = []
    if elsewhere:
        other = tmp_path / "elsewhere"
        shutil.copytree(root, other)
        shutil.rmtree(root / "build" / "signoff" / "ametap_fine")
        more = ["--run", f"ametap_fine={other / 'build' / 'signoff' / 'ametap_fine'}"]
    code, text, err = generate(root, capsys, *more)
    assert code == 0, err
    assert str(tmp_path) not in text
    found = [(n, m[0]) for n, line in enumerate(text.splitlines(), start=1) for m in ABSOLUTE.finditer(line)]
    assert found == []
    assert "| configuration | commit | date | signoff | verdict |" in text


@pytest.mark.parametrize("line, path", [
    ("see /srv/example/build/signoff/ametap/spec/loop/tt/command.log",
     "/srv/example/build/signoff/ametap/spec/loop/tt/command.log"),
    ("(SIGNOFF_DIR=/srv/example/run)", "/srv/example/run"),
    ("`/srv/x`", "/srv/x"),
])
def test_an_absolute_path_in_the_text_stops_the_datasheet(tmp_path, capsys, line, path):
    root = project(tmp_path)
    report_path = root / "build" / "signoff" / "ametap" / "report.json"
    report = json.loads(report_path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "lock_tt":
            item["text"] += f", {line}"
    report_path.write_text(json.dumps(report))
    os.utime(report_path, (STAMP, STAMP))
    code, text, err = generate(root, capsys)
    assert code == 1 and text == ""
    assert f"holds the absolute path {path}" in err


@pytest.mark.parametrize("text", ["ss/ff, 1/8 of clk_in, uW/MHz", "plots/tuning.png",
                                  "https://example.org/a/b", "a / b"])
def test_relative_paths_and_ratios_are_no_absolute_path(text):
    assert datasheet.ABSOLUTE_PATH.search(text) is None
    datasheet.no_paths(text)


@pytest.mark.parametrize("entry", ["ametap_coarse=x", "ametap_fine", "=x"])
def test_a_wrong_run_option_stops_the_datasheet(tmp_path, capsys, entry):
    root = project(tmp_path)
    code, _, err = generate(root, capsys, "--run", entry)
    assert code == 1 and "--run" in err
