"""Seeded slicer mismatch"""

from pathlib import Path

import numpy as np
import pytest

from cosfex import mismatch

CASE = Path(__file__).parent / "cases" / "slicer_two_devices.sp"
SLICER = Path(__file__).resolve().parent.parent / "analog" / "slicer.sp"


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


def test_draw_follows_the_header_not_the_file(tmp_path):
    print("drawing for the two devices moved into child subcircuits in reverse order")
    moved = tmp_path / "moved.sp"
    moved.write_text("* Moved devices\n"
                     ".subckt slicer in thr q vdd vss dv_ina=0 dv_tail=0\n"
                     "Xbias thr tail vss bias dv_tail={dv_tail}\n"
                     "Xpair in q tail vss pair dv_ina={dv_ina}\n"
                     ".ends slicer\n"
                     ".subckt bias thr tail vss dv_tail=0\n"
                     "Ntail tail thr vss vss nmos_lvt l=20n\n+ nfin=16 delvtrand={dv_tail}\n"
                     ".ends bias\n"
                     ".subckt pair in q tail vss dv_ina=0\n"
                     "Nina q in tail vss nmos_lvt l=20n nfin=4 delvtrand={dv_ina}\n"
                     ".ends pair\n")
    assert mismatch.slicer_devices(moved) == [("ina", 4), ("tail", 16)]
    assert mismatch.draw(moved, 11) == mismatch.draw(CASE, 11)
    assert mismatch.child_instances(moved) == {"tail": "xbias", "ina": "xpair"}


def test_slicer_draw_is_the_one_before_the_split():
    # Typed from the draw of the single-level slicer cell, where Nina sat eighth in the file.
    print("drawing the lane at seed 11 from the slicer cell")
    draws = mismatch.draw(SLICER, 11)
    assert draws["ehi"]["ina"] == -0.0003760916904791831
    assert draws["err"]["calinvn"] == -0.031715065209134335
    assert len(draws["ehi"]) == 71


def test_slicer_devices_sit_in_the_decode_or_the_core():
    places = mismatch.child_instances(SLICER)
    assert places["ina"] == "xcore" and places["ta4"] == "xcore"
    assert places["calinvn"] == "xcodes" and places["enb4d"] == "xcodes"
    assert sorted(places) == sorted(suffix for suffix, _ in mismatch.slicer_devices(SLICER))


@pytest.mark.parametrize("header, devices", [
    ("dv_ina=0 dv_tail=0 dv_spare=0", "Nina q in tail vss nmos_lvt nfin=4\nNtail tail thr vss vss nmos_lvt nfin=16"),
    ("dv_ina=0", "Nina q in tail vss nmos_lvt nfin=4\nNtail tail thr vss vss nmos_lvt nfin=16"),
    ("dv_ina=0", "Nina q in tail vss nmos_lvt nfin=4\nNina q in tail vss nmos_lvt nfin=4"),
    ("", ""),
])
def test_devices_and_parameters_must_pair(tmp_path, header, devices):
    netlist = tmp_path / "unpaired.sp"
    netlist.write_text(f"* Unpaired\n.subckt slicer in thr q vdd vss {header}\n{devices}\n.ends slicer\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.slicer_devices(netlist)
