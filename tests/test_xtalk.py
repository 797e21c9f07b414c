"""Crosstalk bench measurement on synthetic waveforms"""

import re
from pathlib import Path

import numpy as np
import pytest

import synthetic_lane as synthetic
from cosfex import lane, xtalk
from cosfex.codes import Codes
from cosfex.spice import Corner, Run, SpiceError

UI = xtalk.UI
VDD = synthetic.VDD
VREF = synthetic.VREF
HALF_EYE = synthetic.HALF_EYE
TAP = synthetic.TAP
FLIGHT = 180e-12
APERTURE = 5e-12
FLAT = 0.02
EDGE = 8e-12


def waveforms(crosstalk=0.0, early=0.0, bits=xtalk.BITS, stream="victim", flipped=()):
    """Time and vectors of a run whose rx_in holds each bit's level over the middle of its UI.

    The level is VREF + HALF_EYE*s_n + TAP*s_(n-1) + crosstalk*l_n with s and l the victim's and
    the left neighbour's symbols, so the DFE-conditioned eye is 2*(HALF_EYE - crosstalk) high at
    the eye centre. The bits in flipped sit far on the wrong side of every other level. The slicer
    clocks put each effective instant early ahead of a centre.
    """
    victim, left, _ = xtalk.patterns(bits)
    shown = {"victim": victim, "left": left}[stream].astype(float)
    time = np.arange(0.0, xtalk.FIRST_BIT + FLIGHT + (bits + 4) * UI, 0.5e-12)
    index = np.arange(bits)
    centres = xtalk.FIRST_BIT + FLIGHT + (index + 0.5) * UI
    symbols = 2 * shown - 1
    previous = np.concatenate([[-1.0], symbols[:-1]])
    levels = VREF + HALF_EYE * symbols + TAP * previous + crosstalk * (2.0 * left - 1)
    flipped = list(flipped)
    levels[flipped] = VREF - 1.5 * HALF_EYE * symbols[flipped]
    vectors = {"v(rx_in)": synthetic.bit_waveform(time, shown, centres, levels, FLAT)}

    edges = xtalk.FIRST_BIT + FLIGHT + (2 * np.arange(-2, bits // 2 + 2) + 0.5) * UI - early - APERTURE
    edges = edges[edges > 20e-12]
    moments = np.column_stack([edges, edges + UI]).reshape(-1)
    vectors["v(cko)"] = synthetic.steps(time, moments, np.tile([VDD, 0.0], edges.size), EDGE, 0.0)
    vectors["v(ckob)"] = VDD - vectors["v(cko)"]
    vectors["v(thr_hi)"] = np.full(time.shape, VREF + TAP)
    vectors["v(thr_lo)"] = np.full(time.shape, VREF - TAP)
    return time, vectors


def measured(name="quiet", **options):
    time, vectors = waveforms(**options)
    result = xtalk.measure(name, time, vectors, xtalk.patterns()[0], VDD, APERTURE)
    print(f"{name} {options}: {result.height * 1e3:.2f} mV at {result.phase * 1e12:+.2f} ps "
          f"over {result.instants} UI")
    return result


# eye height and phase

@pytest.mark.parametrize("early", [-12e-12, 0.0, 9e-12])
def test_known_eye_is_measured_at_its_centre(early):
    result = measured(early=early)
    assert result.height == pytest.approx(2 * HALF_EYE, abs=0.3e-3)
    assert result.phase == pytest.approx(early, abs=0.6e-12)
    assert result.centre == pytest.approx(early, abs=0.6e-12)
    assert result.instants > 2 * lane.PRBS7_PERIOD


@pytest.mark.parametrize("crosstalk", [0.010, 0.025])
def test_crosstalk_lowers_the_eye_by_twice_its_amplitude(crosstalk):
    result = measured("off_aligned", crosstalk=crosstalk, early=4e-12)
    assert result.height == pytest.approx(2 * (HALF_EYE - crosstalk), abs=0.3e-3)
    assert result.phase == pytest.approx(4e-12, abs=0.6e-12)


def test_ratio_of_known_eyes():
    heights = {"quiet": measured().height}
    for label, trained, off in (("aligned", 0.010, 0.030), ("late", 0.006, 0.024)):
        heights[f"trained_{label}"] = measured(f"trained_{label}", crosstalk=trained).height
        heights[f"off_{label}"] = measured(f"off_{label}", crosstalk=off).height
    worst, ratios = xtalk.worst_ratio(heights)
    print(f"ratios {ratios}")
    assert ratios["aligned"] == pytest.approx(1 / 3, abs=0.01)
    assert ratios["late"] == pytest.approx(1 / 4, abs=0.01)
    assert worst == ratios["aligned"]


def test_closed_eye_fails():
    with pytest.raises(xtalk.XtalkError, match="closed"):
        measured("off_late", crosstalk=0.010, flipped=(100, 250, 400))


def test_neighbour_pattern_at_rx_in_fails():
    with pytest.raises(xtalk.XtalkError, match="does not show the victim"):
        measured(stream="left")


def test_short_run_fails():
    time, vectors = waveforms(bits=200)
    with pytest.raises(xtalk.XtalkError, match="instants"):
        xtalk.measure("quiet", time, vectors, xtalk.patterns(200)[0], VDD, APERTURE)


# ratio and phase choice

def test_ratio_formula():
    assert xtalk.loss_ratio(0.100, 0.090, 0.060) == pytest.approx(0.25)
    assert xtalk.loss_ratio(0.100, 0.050, 0.080) == pytest.approx(2.5)


@pytest.mark.parametrize("off", [0.100, 0.110])
def test_non_positive_denominator_fails(off):
    with pytest.raises(xtalk.XtalkError, match="no lower than the quiet"):
        xtalk.loss_ratio(0.100, 0.095, off)


@pytest.mark.parametrize("worse", ["aligned", "late"])
def test_worse_skew_is_taken_in_either_order(worse):
    heights = {"quiet": 0.100, "trained_aligned": 0.090, "off_aligned": 0.060,
               "trained_late": 0.090, "off_late": 0.060}
    heights[f"trained_{worse}"] = 0.080
    value, ratios = xtalk.worst_ratio(heights)
    assert value == pytest.approx(0.5)
    assert ratios[worse] == pytest.approx(0.5)
    assert min(ratios.values()) == pytest.approx(0.25)


@pytest.mark.parametrize("swap", [False, True])
def test_both_phases_share_the_best_offset(swap):
    offsets = np.arange(-10, 11) * 1e-12
    even = 0.08 - 2e9 * np.abs(offsets - 4e-12)
    odd = 0.08 - 2e9 * np.abs(offsets + 2e-12)
    if swap:
        even, odd = odd, even
    offset, height = xtalk.best_offset(offsets, even, odd, -10e-12, 10e-12)
    assert offset == pytest.approx(1e-12)
    assert height == pytest.approx(0.08 - 2e9 * 3e-12)


def test_best_offset_stays_inside_its_range():
    offsets = np.arange(-10, 11) * 1e-12
    rising = 0.05 + 1e9 * offsets
    offset, _ = xtalk.best_offset(offsets, rising, rising, -10e-12, 3e-12)
    assert offset == pytest.approx(3e-12)
    with pytest.raises(xtalk.XtalkError):
        xtalk.best_offset(offsets, rising, rising, 20e-12, 30e-12)


# runs and decks

def corner(tmp_path):
    return Corner(name="tt", process="tt", vdd=VDD, temp=25.0, res_scale=1.0, cap_scale=1.0, wire_scale=1.0,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def fake_run(monkeypatch, tmp_path, vectors):
    time = vectors.pop("time")
    raw = tmp_path / "fake.raw"
    synthetic.write_raw(raw, time, vectors)

    def run_spice(folder, name, text, raw=None, report=print):
        return Run(folder=Path(folder), log="", cpu_seconds=1.0, raw=tmp_path / "fake.raw")
    monkeypatch.setattr(xtalk, "run_spice", run_spice)


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    time, vectors = waveforms()
    keep = time < 0.8 * time[-1]
    fake_run(monkeypatch, tmp_path, {"time": time[keep], **{name: value[keep] for name, value in vectors.items()}})
    setup = xtalk.setups(Codes())[0]
    with pytest.raises(xtalk.XtalkError, match="stopped"):
        xtalk.simulate(corner(tmp_path), Codes(), setup, 0.1e-9, time[-1], report=print)


def test_run_without_a_vector_fails(tmp_path, monkeypatch):
    time, vectors = waveforms()
    del vectors["v(ckob)"]
    fake_run(monkeypatch, tmp_path, {"time": time, **vectors})
    setup = xtalk.setups(Codes())[0]
    with pytest.raises(xtalk.XtalkError, match="ckob"):
        xtalk.simulate(corner(tmp_path), Codes(), setup, 0.1e-9, time[-1], report=print)


def test_run_with_a_garbled_value_fails(tmp_path, monkeypatch):
    time, vectors = waveforms()
    vectors["v(rx_in)"][1000] = np.nan
    fake_run(monkeypatch, tmp_path, {"time": time, **vectors})
    setup = xtalk.setups(Codes())[0]
    with pytest.raises(xtalk.XtalkError, match="not finite"):
        xtalk.simulate(corner(tmp_path), Codes(), setup, 0.1e-9, time[-1], report=print)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def run_spice(folder, name, text, raw=None, report=print):
        raise SpiceError("ngspice failed on xtalk.sp (exit 1): timestep too small")
    monkeypatch.setattr(xtalk, "run_spice", run_spice)
    with pytest.raises(SpiceError, match="timestep"):
        xtalk.simulate(corner(tmp_path), Codes(), xtalk.setups(Codes())[1], 0.1e-9, 40e-9, report=print)


def first_ramp(text, source):
    pairs = re.search(rf"^B{source} \S+ 0 V=pwl\(time, ([^)]*)\)", text, re.M).group(1).split(", ")
    times = [float(pair.split(",")[0].rstrip("p")) * 1e-12 for pair in pairs]
    # the last point only holds the final level
    times = times[:-1]
    return times[1] if len(times) > 1 else None


def test_decks_of_the_five_runs(tmp_path):
    codes = Codes(thr_hi=39, thr_lo=29, thr_err=59, cancel_left=6, cancel_right=-3)
    runs = {setup.name: setup for setup in xtalk.setups(codes)}
    assert tuple(runs) == xtalk.RUNS
    texts = {name: xtalk.deck(corner(tmp_path), codes, setup, 0.1e-9, 40e-9) for name, setup in runs.items()}

    # neighbours quiet, aligned or half a UI late, against the victim's first edge
    victim, left, right = xtalk.patterns()
    assert first_ramp(texts["quiet"], "left") is None and first_ramp(texts["quiet"], "right") is None
    for name in ("trained_aligned", "off_aligned", "trained_late", "off_late"):
        late = UI / 2 if name.endswith("late") else 0.0
        for source, bits in (("victim", victim), ("left", left), ("right", right)):
            first = int(np.flatnonzero(bits)[0])
            expected = xtalk.FIRST_BIT + first * UI - lane.PAD_LAG - lane.LINE_EDGE / 2
            expected += late if source != "victim" else 0.0
            assert first_ramp(texts[name], source) == pytest.approx(expected, abs=1e-15)

    # canceller codes, sign first
    def level(text, node):
        return float(re.search(rf"^Vc_{node} {node} 0 (\S+)$", text, re.M).group(1))
    for name in ("trained_aligned", "trained_late"):
        assert [level(texts[name], node) for node in ("lsign", "l0", "l1", "l2", "l3")] == [0, 0, VDD, VDD, 0]
        assert [level(texts[name], node) for node in ("rsign", "r0", "r1", "r2", "r3")] == [VDD, VDD, VDD, 0, 0]
    for name in ("quiet", "off_aligned", "off_late"):
        assert all(level(texts[name], node) == 0 for node in ("lsign", "l0", "l1", "l2", "l3",
                                                               "rsign", "r0", "r1", "r2", "r3"))
    assert level(texts["quiet"], "hi0") == VDD and level(texts["quiet"], "hi1") == VDD

    # the receiver's own R_s, five slicers, the DACs and dfe_select
    text = texts["off_late"]
    assert re.search(r"^Rs pad_rx rx_in \{330\*res_scale\}", text, re.M)
    assert len(re.findall(r"^X(ehi|elo|ohi|olo|err) rx_in ", text, re.M)) == 5
    assert len(re.findall(r"^Xdac_\w+ .* ref_dac$", text, re.M)) == 3
    assert "dfe_select" in text and "fext_canceller" in text and "Xtermination pad_rx" in text
    assert "transmitter" not in text


def test_patterns_are_the_lanes():
    victim, left, right = xtalk.patterns()
    stim = lane.stimulus(xtalk.BITS // 8, lane.Timing(tx_launch=0.0, aperture=0.0))
    assert victim.size == xtalk.BITS >= 508
    assert np.array_equal(victim, stim.victim) and np.array_equal(left, stim.left)
    assert np.array_equal(right, stim.right)
