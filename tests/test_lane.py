"""Lane bench stimulus and codes"""

import numpy as np
import pytest

from cosfex import lane


def test_signed_code_is_sign_and_magnitude():
    print("checking sign and magnitude bits")
    assert lane.signed_bits(5, 4) == [0, 1, 0, 1, 0]
    assert lane.signed_bits(-5, 4) == [1, 1, 0, 1, 0]
    with pytest.raises(lane.LaneError):
        lane.signed_bits(16, 4)
    with pytest.raises(lane.LaneError):
        lane.code_bits(64, 6)


def test_thresholds_are_reference_plus_and_minus_tap():
    codes = {"driver": {"code": 16}, "rx": {"vref": 32, "h1": 5, "dlev": 20, "delay": 40},
             "canceller": {"left": -3, "right": 4},
             "trim": {"ehi": 6, "elo": -6, "ohi": 0, "olo": 0, "err": 0}}
    nodes = lane.code_nodes(codes)
    assert (nodes["ehi_ts"], nodes["ehi_t1"], nodes["ehi_t2"]) == (1, 1, 1)
    assert (nodes["elo_ts"], nodes["elo_t1"], nodes["elo_t2"]) == (0, 1, 1)
    value = lambda prefix: sum(nodes[f"{prefix}{bit}"] << bit for bit in range(6))
    assert value("hi") == 37
    assert value("lo") == 27
    assert value("er") == 57
    assert value("dl") == 40
    assert (nodes["lsign"], nodes["l0"], nodes["l1"]) == (1, 1, 1)
    assert (nodes["rsign"], nodes["r2"]) == (0, 1)
    codes["rx"]["dlev"] = 40
    with pytest.raises(lane.LaneError):
        lane.code_nodes(codes)


def test_bit_stream_edges_are_at_bit_boundaries():
    points = lane.pwl_bits(np.array([0, 1, 1, 0]), 1e-9, 62.5e-12, 10e-12, 0.0, 0.7)
    assert points[0] == (0.0, 0.0)
    assert points[1:] == [(1.0625e-9, 0.0), (pytest.approx(1.0725e-9), 0.7),
                          (1.1875e-9, 0.7), (pytest.approx(1.1975e-9), 0.0)]


def test_eye_window_ends_with_the_last_bit_at_the_pad():
    codes = {"timing": {"tx_launch_ps": 500.0}}
    stim = lane.stimulus(codes, 36)
    start, stop = lane.eye_window(stim, 500e-12)
    assert stop == pytest.approx(lane.FIRST_WORD + 500e-12 + 36 * 500e-12 - 1e-9)
    assert start < stop
    assert stim.victim.size == 288
    assert not np.array_equal(stim.left[:288], stim.victim)


def test_missing_code_file_fails():
    with pytest.raises(lane.LaneError):
        lane.load_codes("nokit_corner")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.LaneError):
        lane.corner_from_environment()
