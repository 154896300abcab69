# =============================================================================
# test_supply.py  the supply filter alone and its netlist reading
# =============================================================================
import pytest

from ametap import supply

ARCH_H10_SS = 0.75          # architecture, supply filter: |H(10 MHz)| at ss
ARCH_AREA_MM2 = 0.06


def test_spice_numbers_with_units():
    assert supply.spice_value("20u") == pytest.approx(20e-6)
    assert supply.spice_value("1.5U") == pytest.approx(1.5e-6)
    assert supply.spice_value("10meg") == pytest.approx(1e7)
    with pytest.raises(ValueError):
        supply.spice_value("abc")


def test_bank_area_counts_only_gates_on_vdda():
    text = ("XC1 vss vdda vss vss sg13_lv_nmos w=10u l=5u ng=2 m=3  $ on vdda\n"
            "XC2 vss vdd  vss vss sg13_lv_nmos w=10u l=5u ng=2 m=3  $ on the pin: not decoupling\n")
    assert supply.bank_area_mm2(text) == pytest.approx(3 * 50e-6)


def test_the_filter_meets_its_budgets_at_ss(tmp_path):
    f = supply.filter_figures(tmp_path, "ss")
    assert f["h10"] <= ARCH_H10_SS, f"the filter passes {f['h10']:.3f} of the ripple at 10 MHz at ss: {f}"
    assert f["area_mm2"] <= ARCH_AREA_MM2, f
    # first order: |H| falls with frequency; the kit's ~12 fF/um2 of gate and ~1.5 of MIM
    assert f["h1"] > f["h10"] > f["h100"]
    gate, mim = f["area_mm2"] * 1e6, f["mim_mm2"] * 1e6
    assert 10.0 * gate + 1.0 * mim < f["c_pf"] * 1e3 < 15.0 * gate + 2.0 * mim


def test_mim_area_counts_every_cap_cmim():
    text = ("XM  vdda vss cap_cmim w=25u l=25u m=4   $ over the bank\n"
            "XM2 vdda vss cap_cmim w=10u l=20u      $ beside it\n"
            "XC  vss  vdda vss vss sg13_lv_nmos w=10u l=5u ng=2 m=3\n")
    assert supply.mim_area_mm2(text) == pytest.approx(4 * 625e-6 + 200e-6)
