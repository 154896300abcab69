# =============================================================================
# test_spice_view.py  which netlist a bench simulates
# =============================================================================
from ametap import spice

SCHEMATIC = """.subckt ametap_fine in out vdd vss
XPW out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ametap_fine
"""
EXTRACTED = """* ametap_fine, extracted by Magic
.subckt ametap_fine in out vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
C0 out vss 1.2f
.ends
"""
OTHER = """.subckt ametap_coarse in out vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
.ends
""" + SCHEMATIC


def test_an_extraction_is_told_from_a_schematic():
    assert spice.is_extracted(EXTRACTED, "ametap_fine")
    assert not spice.is_extracted(SCHEMATIC, "ametap_fine")


def test_another_cell_extracted_does_not_count():
    assert not spice.is_extracted(OTHER, "ametap_fine")


def test_a_missing_cell_is_not_extracted():
    assert not spice.is_extracted(SCHEMATIC, "ametap_obuf")


def test_the_view_under_signoff_follows_its_netlist(tmp_path, monkeypatch):
    for text, expected in ((SCHEMATIC, "schematic"),
                           (EXTRACTED, "schematic with ametap_fine extracted")):
        f = tmp_path / "cells.spice"
        f.write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(f))
        assert spice.view() == expected
