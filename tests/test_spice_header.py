# =============================================================================
# test_spice_header.py  the passives of signoff's 'at' in a bench header
# =============================================================================
import pytest

from ametap import spice

# ---- signoff's header at ss, -40 C, passives = bcs ----------------------------
HEADER = """* ss passives=bcs temp=-40.0 vdd=1.14
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp -40.0
.param vdd=1.14
.param passives=bcs
"""


def test_the_passives_move_and_the_transistors_stay():
    text = spice.passives_header(HEADER, "bcs")
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs" in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in text
    assert "_wcs" not in text
    assert ".param passives" not in text
    assert ".param vdd=1.14" in text and ".temp -40.0" in text


def test_a_header_without_its_passives_sections_stops_the_bench():
    with pytest.raises(spice.SimError):
        spice.passives_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""), "bcs")


def test_under_signoff_the_bench_header_takes_the_passives(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_PASSIVES", "bcs")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    text = spice.header()
    assert "res_bcs" in text and "cap_bcs" in text and ".include" not in text


def test_by_hand_the_passives_move_the_run_s_own_corner_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_PASSIVES", "bcs")
    assert "res_bcs" in spice.header() and "mos_ss" in spice.header()
    assert "res_bcs" in spice.header("ff") and "res_typ" in spice.header("tt")


def test_an_unknown_passives_corner_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_PASSIVES", "xcs")
    with pytest.raises(ValueError):
        spice.header()
