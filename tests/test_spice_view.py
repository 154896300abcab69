# =============================================================================
# test_spice_view.py  which netlist a bench simulates
# =============================================================================
import subprocess

import pytest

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


def test_by_hand_a_missing_extraction_stops_the_netlist(tmp_path, monkeypatch):
    # a tree without build/extracted: never the drawn leaf's schematic in its place (G5)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path / "extracted")
    for compose in (spice.netlist, lambda: spice.netlist(parents=False), spice.view):
        with pytest.raises(spice.SimError, match=r"ametap_fine\.spice is missing.*`make extract` builds it"):
            compose()


def test_by_hand_the_extraction_is_included_and_named(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    (tmp_path / "ametap_fine.spice").write_text(EXTRACTED)
    lines = spice.netlist(parents=False).splitlines()
    assert f".include {tmp_path / 'ametap_fine.spice'}" in lines
    assert f".include {spice.BLOCKS / 'ametap_fine.sp'}" not in lines
    assert f".include {spice.BLOCKS / 'ametap_coarse.sp'}" in lines
    assert spice.view() == "schematic with ametap_fine extracted"


@pytest.mark.parametrize("target", ["loop", "loop-two-run", "fit", "model", "pytest"])
def test_the_loop_fit_and_model_targets_extract_first(target):
    # every command of the target as make would run it from nothing (-B): the extraction first
    p = subprocess.run(["make", "-nB", "-C", str(spice.ROOT), target, "CORNER=ss"],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    lines = [ln for ln in p.stdout.splitlines() if not ln.startswith("make")]
    command = ["extract", "signoff/ametap_fine.toml", "ametap_fine"]
    extract = [i for i, ln in enumerate(lines) if ln.split()[1:4] == command]
    assert extract, f"make {target} does not extract ametap_fine:\n{p.stdout}"
    assert extract[0] < len(lines) - 1 and "extract" not in lines[-1], p.stdout
