"""Model and lane timing comparison"""

import importlib.util

import numpy as np
import pytest

from cosfex.spice import ROOT

spec = importlib.util.spec_from_file_location("lane_timing", ROOT / "tools" / "lane_timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)


def test_lag_fit_finds_a_known_shift_of_either_sign():
    times = np.arange(0.0, 2e-9, 0.25e-12)
    model = 0.5 + 0.1 * np.tanh(np.sin(times * 2 * np.pi / 250e-12) * 3)
    for shift in (2.5e-12, -1.5e-12):
        lane = np.interp(times - shift, times, model) + 0.002
        found, rms, offset = timing.lag_fit(times, lane, model)
        print(f"shift {shift * 1e12:+.2f} ps found {found * 1e12:+.2f} ps, offset {offset * 1e3:.2f} mV")
        assert found == pytest.approx(shift, abs=0.06e-12)
        assert offset == pytest.approx(0.002, abs=2e-4)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(Exception):
        timing.compare(tmp_path / "ss")
