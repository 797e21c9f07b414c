"""Bus banks on the victim pad"""

import re

from cosfex import bus, lane
from cosfex.codes import Codes


def bank(lines, name):
    found = [line for line in lines if line.startswith(f"X{name} ")]
    assert len(found) == 1
    return found[0].split()


def levels(lines, node):
    return {match.group(1): int(float(match.group(2)) > 0) for line in lines
            if (match := re.fullmatch(rf"V{node}_(\w+) {node}_\w+ 0 (\S+)", line))}


def test_each_bank_faces_the_victim_pad_with_that_pair_code():
    print("writing the banks at left +5, right -3")
    codes = Codes(cancel_left=5, cancel_right=-3)
    lines = bus.bank_lines("pad_rx", "left_far", "right_far", codes, 0.7)
    left, right = bank(lines, "bus_left"), bank(lines, "bus_right")
    assert left[1:4] == ["bus_left_beyond", "pad_rx", "bus_left_rx_in"]
    assert right[1:4] == ["pad_rx", "bus_right_beyond", "bus_right_rx_in"]
    assert "Rbus_left_s left_far bus_left_rx_in {330*res_scale}" in lines
    assert "Rbus_right_s right_far bus_right_rx_in {330*res_scale}" in lines

    # the side on the victim pad carries the victim's code of the same pair
    decoded = lane.lane_nodes(codes)
    for node, prefix in (("bus_left_r", "l"), ("bus_right_l", "r"), ("bus_left_l", "r"), ("bus_right_r", "l")):
        found = levels(lines, node)
        print(f"{node}: {found}")
        assert found["sign"] == decoded[f"{prefix}sign"] and found["sign_b"] == decoded[f"{prefix}signb"]
        for gate in ("gd", "gi", "gn"):
            for index in range(4):
                assert found[f"{gate}{index}"] == decoded[f"{prefix}{gate}{index}"]


def test_banks_draw_from_the_named_supply():
    print("writing the banks on supply vnb")
    lines = bus.bank_lines("pad_rx", "left_far", "right_far", Codes(), 0.7, supply="vnb")
    for name in ("bus_left", "bus_right"):
        assert bank(lines, name)[-3:] == ["vnb", "vss", "fext_canceller_core"]
