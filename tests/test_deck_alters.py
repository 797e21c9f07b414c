"""Mismatch alters of the generated decks against their devices"""

import re

import pytest

from cosfex import blocks, lane, netlist, xtalk
from cosfex.codes import Codes
from cosfex.spice import Corner

ALTER = re.compile(r"^alter @n\.(\S+)\[delvtrand\]=", re.M)


def device_paths(text, cells):
    """Every transistor path (lower case, without the n. prefix) below the deck's own instances."""
    found = set()

    def walk(name, path):
        for element in cells[name].elements:
            if element.channel:
                found.add(f"{path}.{element.name.lower()}")
            elif element.name[0].upper() == "X" and element.model in cells:
                walk(element.model, f"{path}.{element.name.lower()}")

    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line[:1] in "Xx":
            model = [word for word in line.split() if "=" not in word][-1].lower()
            if model in cells:
                walk(model, line.split()[0].lower())
    return found


def missing_devices(text):
    cells = netlist.project()
    paths = ALTER.findall(text)
    print(f"{len(paths)} alters in the deck")
    assert paths
    devices = device_paths(text, cells)
    return [path for path in paths if path not in devices]


def corner(tmp_path):
    return Corner(name="tt", process="tt", vdd=0.7, temp=27, res_scale=1.0, cap_scale=1.0, wire_scale=1.0,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


CODES = Codes(thr_hi=39, thr_lo=25, thr_err=59, delay=45, cancel_left=4, cancel_right=3, cancel_range=1,
              trim={"ehi": -10, "elo": -4, "ohi": -2, "olo": 0, "err": 2})


def test_lane_deck_alters_reach_the_slicer_cores(tmp_path):
    timing = lane.Timing(tx_launch=520e-12, aperture=5e-12)
    text = lane.deck(corner(tmp_path), CODES, timing, lane.stimulus(8, timing))
    assert not missing_devices(text)


def test_crosstalk_deck_alters_reach_the_whole_slicers(tmp_path):
    patterns = xtalk.margin_patterns(3 * xtalk.SEGMENT + xtalk.TAIL)
    _, levels, schedule, _ = xtalk.check_plans(0.7, CODES, patterns)["off"]
    text = xtalk.deck(corner(tmp_path), CODES, levels, schedule, 20e-9, "check off")
    assert not missing_devices(text)


@pytest.mark.parametrize("whole", [True, False])
def test_block_run_alters_follow_the_slicers_they_hold(whole):
    cell = "slicer" if whole else "slicer_core"
    slicers = "\n".join(f"X{name} a b c {cell}" for name in ("ehi", "elo", "ohi", "olo", "err", "dummy"))
    kept = None if whole else lane.core_devices()
    text = slicers + "\n" + "\n".join(blocks.run_control("run", 1e-9, ["v(a)"], kept=kept))
    assert not missing_devices(text)
    assert len(ALTER.findall(text)) == 6 * (71 if whole else len(lane.core_devices()))


def test_a_stale_alter_path_is_found():
    text = "Xehi a b c slicer\nalter @n.xehi.nina[delvtrand]=1e-3\nalter @n.xehi.xcore.nina[delvtrand]=1e-3\n"
    assert missing_devices(text) == ["xehi.nina"]


def test_deck_paths_reach_through_parents():
    found = device_paths("Xlane a b lane_core", netlist.project())
    print(f"{len(found)} transistors in lane_core")
    assert "xlane.xrx.xehi.nina" in found and "xlane.xtx.xdriver.nin1_p" in found
    assert not any(".xcodes." in path for path in found if path.startswith("xlane.xrx.xehi"))
