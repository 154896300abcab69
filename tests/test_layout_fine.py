"""Tests of the fine interpolator's layout script (layout/ametap_fine.py): what it reads from the
schematic, what it refuses, and that every port is labelled on metal."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ametap_fine as fine_layout  # noqa: E402

SCHEMATIC = ROOT / "blocks" / "ametap_fine.sp"


def test_reads_every_device_of_the_schematic():
    devices = fine_layout.read_devices(SCHEMATIC)
    lines = [ln for ln in SCHEMATIC.read_text().splitlines() if re.match(r"^X\w+\s", ln)]
    assert len(devices) == len(lines)
    for ln in lines:
        name, d, g, s, b, model, w, l, ng = ln.split()[:9]
        dev = devices[name]
        assert (dev["d"], dev["g"], dev["s"], dev["model"]) == (d, g, s, model)
        assert (dev["w"], dev["l"], dev["ng"]) == (float(w[2:-1]), float(l[2:-1]), int(ng[3:]))


def test_refuses_a_narrow_finger_off_the_10nm_grid(tmp_path):
    sp = tmp_path / "one.sp"
    sp.write_text("XN1 d g s vss sg13_lv_nmos w=0.155u l=0.13u ng=1\n")
    with pytest.raises(SystemExit, match="multiple of 10 nm"):
        fine_layout.read_devices(sp)


def test_keeps_a_narrow_finger_on_the_10nm_grid(tmp_path):
    sp = tmp_path / "one.sp"
    sp.write_text("XN1 d g s vss sg13_lv_nmos w=0.16u l=0.13u ng=1\n")
    assert fine_layout.read_devices(sp)["XN1"]["w"] == pytest.approx(0.16)


def test_refuses_a_schematic_with_no_devices(tmp_path):
    sp = tmp_path / "garbled.sp"
    sp.write_text(".subckt ametap_fine in out\nXN1 d g s vss nfet w=1 l=1\n.ends\n")
    with pytest.raises(SystemExit, match="no sg13_lv devices"):
        fine_layout.read_devices(sp)


def test_refuses_several_fingers(tmp_path):
    sp = tmp_path / "fingers.sp"
    sp.write_text("XN1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=2\n")
    with pytest.raises(SystemExit, match="ng=2"):
        fine_layout.read_devices(sp)


def test_every_port_is_labelled_on_a_metal_pin():
    cell = fine_layout.draw(fine_layout.read_devices(SCHEMATIC))
    subckt = re.search(r"^\.subckt\s+ametap_fine\s+(.*)$", SCHEMATIC.read_text(), re.M)
    ports = subckt.group(1).split()
    labels = {lb.text: lb for lb in cell.labels}
    assert sorted(labels) == sorted(ports)
    pins = {pin: cell.get_polygons(layer=pin[0], datatype=pin[1])
            for pin in fine_layout.PIN.values()}
    for text, lb in labels.items():
        metal = next(m for m, t in fine_layout.TEXT.items() if (lb.layer, lb.texttype) == t)
        x, y = lb.origin
        assert any(p.contain((x, y)) for p in pins[fine_layout.PIN[metal]]), text
