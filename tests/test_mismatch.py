"""Seeded slicer mismatch"""

from pathlib import Path

import numpy as np
import pytest

from cosfex import mismatch

CASE = Path(__file__).parent / "cases" / "slicer_two_devices.sp"


def test_devices_and_fins_are_read_in_order():
    print("reading the two-device slicer")
    assert mismatch.slicer_devices(CASE) == [("ina", 4), ("tail", 16)]


def test_sigma_follows_the_fin_count():
    print("drawing 2000 lanes of five slicers")
    draws = [mismatch.draw(CASE, seed) for seed in range(400)]
    ina = np.array([lane[slicer]["ina"] for lane in draws for slicer in lane])
    tail = np.array([lane[slicer]["tail"] for lane in draws for slicer in lane])
    assert ina.std() == pytest.approx(0.030 / 2, rel=0.05)
    assert tail.std() == pytest.approx(0.030 / 4, rel=0.05)


def test_same_seed_same_draw_and_slicers_differ():
    first, again, other = mismatch.draw(CASE, 11), mismatch.draw(CASE, 11), mismatch.draw(CASE, 12)
    assert first == again
    assert first != other
    assert first["ehi"] != first["elo"]


def test_alter_lines_name_every_device():
    lines = mismatch.alter_lines({"ehi": {"ina": 0.0125}}, "xlane.xrx")
    assert lines == ["alter @n.xlane.xrx.xehi.nina[delvtrand]=1.250000e-02"]


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing\n.subckt slicer a b\n.ends\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.slicer_devices(empty)
    with pytest.raises(FileNotFoundError):
        mismatch.slicer_devices(tmp_path / "missing.sp")
