"""Crosstalk bench on synthetic edge responses"""

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import synthetic_lane as synthetic
from cosfex import blocks, lane, xtalk
from cosfex.codes import Codes
from cosfex.model import Link, ModelError, Parameters, _synthetic_step
from cosfex.spice import Corner, Run, SpiceError

UI = xtalk.UI
VDD = 0.7
LSB = VDD / 128
SWING = 0.34
RX_LOW = 0.36
TAU = 2e-12
MATCH = 10
BITS = 8192
INSTANT = xtalk.FIRST_BIT + 170e-12
GRID = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(1201)


def edge(times, delay=130e-12, tail=0.3):
    """A unit step with the channel's slow tail, and its slope."""
    shape = {"swing": 1.0, "channel_delay": delay, "edge_sigma": 14e-12, "tail": tail, "tail_tau": 120e-12}
    return _synthetic_step(times, shape)


def synthetic_bench(loaded_delay=0.0, tau=TAU, measured=(MATCH, MATCH)):
    """Responses of an ideal two-block bench and the canceller's own responses per code.

    Each neighbour's FEXT is -tau times the slope of the victim's edge without its slow tail, so
    that the tails of the loaded edges are those with the canceller off, and canceller code c adds
    c / MATCH of the opposite, so code MATCH cancels it. The bench measures the victim and the
    canceller at the measured codes, and the canceller's own tables are timed from a source ramp
    as much slower as the canceller bench's.
    """
    rise, _ = edge(GRID)
    _, slope = edge(GRID, tail=0.0)
    loaded, _ = edge(GRID, 130e-12 + loaded_delay)
    victim = {key: {"rise": blocks.settle(SWING * shape, SWING), "fall": blocks.settle(-SWING * shape, -SWING)}
              for key, shape in ((0, rise), ("loaded", loaded))}
    fext = {side: {"rise": blocks.settle(-tau * SWING * slope, 0.0), "fall": blocks.settle(tau * SWING * slope, 0.0)}
            for side in ("left", "right")}
    here = {side: {edge: -code / MATCH * fext[side][edge] for edge in ("rise", "fall")}
            for side, code in zip(("left", "right"), measured)}
    responses = xtalk.Responses(rx_low=RX_LOW, swing=SWING, victim=victim, fext=fext, cancel=here,
                                measured=measured, drift={})
    _, late = edge(GRID - xtalk.cancel_shift(), tail=0.0)
    cancel = {side: {str(code): {"rise": code / MATCH * tau * SWING * late,
                                 "fall": -code / MATCH * tau * SWING * late}
                     for code in range(-15, 16) if code}
              for side in ("left", "right")}
    parameters = SimpleNamespace(response_start=blocks.RESPONSE_START, response_step=blocks.RESPONSE_STEP,
                                 cancel=cancel, aperture=5e-12)
    return responses, parameters


def frame(responses, parameters, count=BITS):
    patterns = xtalk.margin_patterns(count + xtalk.HISTORY + xtalk.TAIL)
    last = patterns[0].size - xtalk.TAIL - 1
    instants, odd = xtalk.instants_between(INSTANT, xtalk.HISTORY, last, responses.centre)
    return patterns, xtalk.window(instants, odd, patterns[0], responses.centre, xtalk.HISTORY, last)


def eye(responses, parameters, patterns, window, code, toggling, quarter=0, h1_step=None):
    flat = xtalk.superpose(responses, parameters, patterns, [xtalk.Segment(0, code, code, toggling)], quarter)
    found = xtalk.grid_eye("eye", flat, window)
    if h1_step is None:
        return found
    return xtalk.grid_eye("eye", flat, window, h1=found.h1 + h1_step * LSB)


# superposition

def test_isolated_pulse_is_its_two_edges():
    responses, parameters = synthetic_bench()
    victim = np.zeros(64, dtype=np.int8)
    victim[10] = 1
    quiet = np.zeros(64, dtype=np.int8)
    flat = xtalk.superpose(responses, parameters, (victim, quiet, quiet), [xtalk.Segment(0, 0, 0, False)])
    times = xtalk.grid_origin() + xtalk.STEP * np.arange(flat.size)
    after = times - (xtalk.FIRST_BIT + 10 * UI)
    expected = (RX_LOW + np.interp(after, GRID, responses.victim[0]["rise"], left=0.0, right=SWING)
                + np.interp(after - UI, GRID, responses.victim[0]["fall"], left=0.0, right=-SWING))
    print(f"pulse peak {(flat.max() - RX_LOW) * 1e3:.2f} mV")
    assert np.allclose(flat, expected, atol=1e-9)


@pytest.mark.parametrize("quarter", [1, 2, 3])
def test_skew_delays_the_neighbours_by_quarters_of_a_ui(quarter):
    responses, parameters = synthetic_bench()
    quiet = np.zeros(64, dtype=np.int8)
    left = quiet.copy()
    left[10:20] = 1
    segments = [xtalk.Segment(0, 0, 0, True)]
    aligned = xtalk.superpose(responses, parameters, (quiet, left, quiet), segments) - RX_LOW
    late = xtalk.superpose(responses, parameters, (quiet, left, quiet), segments, quarter) - RX_LOW
    shift = quarter * xtalk.SUB // 4
    times = xtalk.STEP * np.arange(aligned.size)
    print(f"{quarter}/4 UI: FEXT minimum at {times[np.argmin(aligned)] * 1e12:.1f} and "
          f"{times[np.argmin(late)] * 1e12:.1f} ps")
    assert np.argmin(late) - np.argmin(aligned) == shift
    assert np.allclose(late[shift:], aligned[:-shift], atol=1e-12)


def test_canceller_code_removes_its_share_of_the_fext():
    responses, parameters = synthetic_bench()
    quiet = np.zeros(64, dtype=np.int8)
    left = quiet.copy()
    left[10:20] = 1
    peaks = {}
    for code in (0, 4, MATCH):
        flat = xtalk.superpose(responses, parameters, (quiet, left, quiet), [xtalk.Segment(0, code, 0, True)])
        peaks[code] = np.abs(flat - RX_LOW).max()
    print("FEXT peaks by code: " + ", ".join(f"{code} {value * 1e3:.3f} mV" for code, value in peaks.items()))
    assert peaks[4] == pytest.approx(0.6 * peaks[0], rel=0.02)
    assert peaks[MATCH] < 0.01 * peaks[0]


def test_canceller_load_moves_the_victim_to_its_loaded_edges():
    responses, parameters = synthetic_bench(loaded_delay=10e-12)
    victim = np.zeros(64, dtype=np.int8)
    victim[10:30] = 1
    quiet = np.zeros(64, dtype=np.int8)
    crossing = {}
    for code in (0, MATCH // 2, MATCH):
        flat = xtalk.superpose(responses, parameters, (victim, quiet, quiet), [xtalk.Segment(0, code, code, False)])
        times = xtalk.grid_origin() + xtalk.STEP * np.arange(flat.size)
        crossing[code] = times[np.flatnonzero(flat > RX_LOW + SWING / 2)[0]]
    print("half-swing crossings " + ", ".join(f"{value * 1e12:.2f}" for value in crossing.values()) + " ps")
    assert crossing[MATCH] - crossing[0] == pytest.approx(10e-12, abs=1.5 * xtalk.STEP)
    assert crossing[MATCH // 2] - crossing[0] == pytest.approx(5e-12, abs=3 * xtalk.STEP)
    assert xtalk.load_of(5, -4) == pytest.approx(0.3)


def test_an_edge_takes_the_tables_of_its_own_segment():
    responses, parameters = synthetic_bench()
    quiet = np.zeros(96, dtype=np.int8)
    left = quiet.copy()
    left[20:30] = 1
    left[70:80] = 1
    segments = [xtalk.Segment(0, 0, 0, False), xtalk.Segment(15, 0, 0, True), xtalk.Segment(50, MATCH, 0, True)]
    flat = xtalk.superpose(responses, parameters, (quiet, left, quiet), segments) - RX_LOW
    split = int((50 * UI) / xtalk.STEP) + xtalk.PRE
    print(f"FEXT peak {np.abs(flat[:split]).max() * 1e3:.2f} mV off, {np.abs(flat[split:]).max() * 1e3:.3f} mV "
          "cancelled")
    assert np.abs(flat[:split]).max() > 10e-3
    assert np.abs(flat[split:]).max() < 0.1e-3

    # a neighbour that does not toggle holds low
    held = [xtalk.Segment(0, 0, 0, False)]
    assert np.allclose(xtalk.superpose(responses, parameters, (quiet, left, quiet), held), RX_LOW)


# eyes and ratios

@pytest.mark.parametrize("h1_step", [None, -1, 1])
def test_known_residual_ratio_is_recovered(h1_step):
    responses, parameters = synthetic_bench()
    patterns, window = frame(responses, parameters)
    quiet = eye(responses, parameters, patterns, window, 0, False, h1_step=h1_step)
    off = eye(responses, parameters, patterns, window, 0, True, 2, h1_step=h1_step)
    trained = eye(responses, parameters, patterns, window, 7, True, 2, h1_step=h1_step)
    ratio = xtalk.loss_ratio(quiet.height, trained.height, off.height)
    print(f"h1 step {h1_step}: quiet {quiet.height * 1e3:.2f}, off {off.height * 1e3:.2f}, trained "
          f"{trained.height * 1e3:.2f} mV, h1 {quiet.h1 * 1e3:.2f} mV, ratio {ratio:.3f}")
    assert quiet.height - off.height > 10e-3
    assert ratio == pytest.approx(0.3, abs=0.05)


def test_least_squares_h1_is_the_first_post_cursor():
    responses, parameters = synthetic_bench()
    patterns, window = frame(responses, parameters, xtalk.BITS)
    found = eye(responses, parameters, patterns, window, 0, False)
    _, middle = xtalk.bits_seen(window.instants, responses.centre)
    instant = responses.centre - middle + found.offset
    rise = responses.victim[0]["rise"]
    cursor = (np.interp(instant + UI, GRID, rise) - np.interp(instant, GRID, rise)) / 2
    print(f"least-squares h1 {found.h1 * 1e3:.2f} mV, first post-cursor {cursor * 1e3:.2f} mV at "
          f"{instant * 1e12:.1f} ps")
    assert found.h1 == pytest.approx(cursor, abs=1.5e-3)


def test_eye_height_of_a_known_opening():
    odd = np.tile([False, True], 64)
    bits = np.tile([1, 0, 0, 1], 32)
    previous = np.roll(bits, 1)
    offsets = np.arange(-2, 3)
    shape = 1 - 0.1 * np.abs(offsets)[:, None]
    volts = (0.5 + 0.05 * (2 * bits - 1) * shape + 0.01 * (2 * previous - 1)) + 0.002 * odd
    found = xtalk.open_eye("known", volts, bits, previous, odd, offsets)
    print(f"height {found.height * 1e3:.2f} mV at {found.offset * 1e12:.2f} ps, h1 {found.h1 * 1e3:.2f} mV")
    assert found.height == pytest.approx(0.1, abs=1e-9)
    assert found.h1 == pytest.approx(0.01, abs=1e-9)
    assert found.offset == 0.0

    # a phase that sees only ones cannot give a height
    with pytest.raises(xtalk.XtalkError, match="no ones or no zeros"):
        xtalk.open_eye("one-sided", volts, np.where(odd, 1, bits), previous, odd, offsets)


def test_closed_eye_fails():
    odd = np.tile([False, True], 32)
    bits = np.tile([1, 0, 0, 1], 16)
    volts = 0.5 + 0.01 * np.random.default_rng(3).standard_normal((5, 64))
    with pytest.raises(xtalk.XtalkError, match="closed"):
        xtalk.open_eye("closed", volts, bits, np.roll(bits, 1), odd, np.arange(5))


def test_ratio_formula():
    assert xtalk.loss_ratio(0.150, 0.140, 0.130) == pytest.approx(0.5)
    assert xtalk.loss_ratio(0.150, 0.145, 0.130) == pytest.approx(0.25)


@pytest.mark.parametrize("off", [0.150, 0.151])
def test_non_positive_off_loss_fails(off):
    with pytest.raises(xtalk.XtalkError, match="no lower"):
        xtalk.loss_ratio(0.150, 0.140, off)


@pytest.mark.parametrize("ratios, worst", [({0: 0.21, 1: 0.44, 2: 0.30, 3: 0.12}, 1),
                                           ({0: 0.44, 1: 0.21, 2: 0.30, 3: 0.12}, 0),
                                           ({0: 0.12, 1: 0.30, 2: 0.21, 3: 0.44}, 3),
                                           ({0: 0.44, 1: 0.30, 2: 0.21, 3: 0.12}, 0)])
def test_worst_skew_is_picked_in_either_order(ratios, worst):
    assert xtalk.worst_skew(ratios) == worst


def test_no_skew_fails():
    with pytest.raises(xtalk.XtalkError, match="no skew"):
        xtalk.worst_skew({})


# the check against a full run

def test_agreeing_check_passes_and_each_miss_fails():
    full = {"quiet": 0.150, "off": 0.130, "trained": 0.140}
    differences, beyond = xtalk.compare(dict(full), full)
    assert not beyond and all(value == 0 for value in differences.values())

    # one height 1.5 mV off
    _, beyond = xtalk.compare({**full, "trained": 0.1415}, full)
    assert set(beyond) == {"trained_height", "trained_loss"}

    # heights within 1 mV whose loss is not
    _, beyond = xtalk.compare({**full, "quiet": 0.1507, "off": 0.1293}, full)
    print(f"losses beyond: {beyond}")
    assert set(beyond) == {"off_loss"}


def test_check_without_an_eye_fails():
    with pytest.raises(xtalk.XtalkError, match="trained"):
        xtalk.compare({"quiet": 0.15, "off": 0.13}, {"quiet": 0.15, "off": 0.13, "trained": 0.14})


def full_run(responses, parameters, codes, disturbance=0.0):
    """A check run's waveforms made from the superposition, with the trained segment's zeros raised."""
    count = 3 * xtalk.SEGMENT + xtalk.TAIL
    patterns = xtalk.margin_patterns(count)
    _, _, segments = xtalk.check_plan(VDD, codes, patterns)
    flat = xtalk.superpose(responses, parameters, patterns, segments)
    time = xtalk.grid_origin() + xtalk.STEP * np.arange(flat.size)
    slot = np.floor((time - xtalk.FIRST_BIT - responses.centre) / UI + 0.5).astype(int)
    raised = (slot >= 2 * xtalk.SEGMENT) & (slot < count) & (patterns[0][np.clip(slot, 0, count - 1)] == 0)
    vectors = {"v(rx_in)": flat + disturbance * raised}
    return time, vectors


@pytest.mark.parametrize("disturbance, fails", [(0.0, False), (2e-3, True)])
def test_check_run_fails_when_the_superposition_misses(tmp_path, monkeypatch, disturbance, fails):
    responses, parameters = synthetic_bench()
    codes = Codes(cancel_left=7, cancel_right=7)
    time, vectors = full_run(responses, parameters, codes, disturbance)
    monkeypatch.setattr(xtalk, "simulate", lambda *arguments, **options: (time, vectors, 1.0))
    differences, beyond, _, _ = xtalk.check_run(corner(tmp_path), parameters, codes, responses, INSTANT,
                                                report=print)
    assert bool(beyond) == fails
    if fails:
        assert "trained_height" in beyond and differences["trained_height"] == pytest.approx(2e-3, abs=0.3e-3)


# runs and decks

def corner(tmp_path):
    return Corner(name="tt", process="tt", vdd=VDD, temp=27, res_scale=1.0, cap_scale=1.0, wire_scale=1.0,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def fake_run(monkeypatch, tmp_path, time, vectors):
    raw = tmp_path / "fake.raw"
    synthetic.write_raw(raw, time, vectors)

    def run_spice(folder, name, text, raw=None, report=print):
        return Run(folder=Path(folder), log="", cpu_seconds=1.0, raw=tmp_path / "fake.raw")
    monkeypatch.setattr(xtalk, "run_spice", run_spice)


def edge_waveforms():
    """An edge run's waveforms from the synthetic responses."""
    responses, _ = synthetic_bench()
    levels, _, stop = xtalk.edge_plan(VDD, Codes(cancel_left=MATCH, cancel_right=MATCH))
    time = np.arange(0.0, stop, 0.5e-12)
    rx_in = np.full(time.shape, RX_LOW)
    for name, moment in xtalk.edge_events().items():
        line, direction = name.split("_")
        if line in ("victim", "loaded"):
            table = responses.victim[0][direction]
        elif line.endswith("loaded"):
            side = line[:-len("loaded")]
            table = responses.fext[side][direction] + responses.cancel[side][direction]
        else:
            table = responses.fext[line][direction]
        rx_in += np.interp(time - moment, GRID, table, left=0.0, right=table[-1])
    return time, {"v(rx_in)": rx_in, "v(pad_rx)": rx_in}, stop


def test_edge_run_gives_back_its_responses():
    responses, _ = synthetic_bench()
    time, vectors, _ = edge_waveforms()
    found = xtalk.edge_responses(time, vectors, (MATCH, MATCH))
    print(f"swing {found.swing * 1e3:.2f} mV, low {found.rx_low * 1e3:.2f} mV, centre {found.centre * 1e12:.1f} ps")
    assert found.swing == pytest.approx(SWING, abs=0.1e-3)
    assert found.rx_low == pytest.approx(RX_LOW, abs=0.1e-3)

    # the long edges over their whole tables, the loaded ones over their windows
    long, short = 1000, xtalk.SHORT_INDEX
    for direction in ("rise", "fall"):
        assert np.allclose(found.victim[0][direction][:long], responses.victim[0][direction][:long], atol=0.2e-3)
        assert np.allclose(found.victim["loaded"][direction][:short], responses.victim["loaded"][direction][:short],
                           atol=0.2e-3)
        for side in ("left", "right"):
            assert np.allclose(found.fext[side][direction][:long], responses.fext[side][direction][:long], atol=0.2e-3)
            assert np.allclose(found.cancel[side][direction][:short], responses.cancel[side][direction][:short],
                               atol=0.2e-3)


def test_edge_run_without_a_swing_fails():
    time, vectors, _ = edge_waveforms()
    vectors["v(rx_in)"] = np.full(time.shape, RX_LOW)
    with pytest.raises(xtalk.XtalkError, match="swings"):
        xtalk.edge_responses(time, vectors, (MATCH, MATCH))


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    time, vectors, stop = edge_waveforms()
    keep = time < 0.8 * stop
    fake_run(monkeypatch, tmp_path, time[keep], {name: value[keep] for name, value in vectors.items()})
    with pytest.raises(xtalk.XtalkError, match="stopped"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", stop, report=print)


def test_run_without_a_vector_fails(tmp_path, monkeypatch):
    time, vectors, stop = edge_waveforms()
    del vectors["v(rx_in)"]
    fake_run(monkeypatch, tmp_path, time, vectors)
    with pytest.raises(xtalk.XtalkError, match="rx_in"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", stop, report=print)


def test_run_with_a_garbled_value_fails(tmp_path, monkeypatch):
    time, vectors, stop = edge_waveforms()
    vectors["v(rx_in)"][1000] = np.nan
    fake_run(monkeypatch, tmp_path, time, vectors)
    with pytest.raises(xtalk.XtalkError, match="not finite"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", stop, report=print)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def run_spice(folder, name, text, raw=None, report=print):
        raise SpiceError("ngspice failed on xtalk.sp (exit 1): timestep too small")
    monkeypatch.setattr(xtalk, "run_spice", run_spice)
    with pytest.raises(SpiceError, match="timestep"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", 6e-9, report=print)


@pytest.mark.parametrize("code", [7, -7])
def test_missing_canceller_code_fails(code):
    responses, parameters = synthetic_bench()
    del parameters.cancel["left"][str(code)]
    with pytest.raises(xtalk.XtalkError, match=f"left code {code}"):
        xtalk.neighbour_tables(responses, parameters, "left", code)


def test_code_gain_scales_the_full_code_response():
    _, parameters = synthetic_bench()
    for code in (1, 5, 7, 15):
        assert xtalk.code_gain(parameters, "right", code) == pytest.approx(code / xtalk.FULL)


def source_points(text, source):
    pairs = re.search(rf"^B{source} \S+ 0 V=pwl\(time, ([^)]*)\)", text, re.M).group(1).split(", ")
    return [(float(pair.split(",")[0].rstrip("p")) * 1e-12, float(pair.split(",")[1])) for pair in pairs]


def test_check_deck(tmp_path):
    codes = Codes(thr_hi=39, thr_lo=29, thr_err=59, cancel_left=6, cancel_right=-3)
    patterns = xtalk.margin_patterns(3 * xtalk.SEGMENT + xtalk.TAIL)
    levels, schedule, segments = xtalk.check_plan(VDD, codes, patterns)
    text = xtalk.deck(corner(tmp_path), codes, levels, schedule, 20e-9, "check")

    # every line from its own PRBS31, the neighbours still in the quiet segment
    for source, bits in zip(("victim", "left", "right"), patterns):
        points = source_points(text, source)
        ramps = [moment for moment, _ in points[1:-1:2]]
        start = xtalk.SEGMENT if source != "victim" else 0
        changes = np.flatnonzero(np.diff(np.concatenate([[0], np.where(np.arange(bits.size) >= start, bits, 0)])))
        assert ramps == pytest.approx(list(xtalk.FIRST_BIT + changes * UI), abs=1e-15)

    # canceller gates step once, into the trained codes, and the rest hold
    step = xtalk.FIRST_BIT + 2 * xtalk.SEGMENT * UI
    assert [segment.first for segment in segments] == [0, xtalk.SEGMENT, 2 * xtalk.SEGMENT]
    assert schedule == [(0.0, 0, 0), (step, 6, -3)]
    trained = lane.lane_nodes(codes)
    for port in ("lgd1", "lgd2", "rsign", "rgi0", "rgn1"):
        points = source_points(text, f"c_{port}")
        assert points[-1][1] == pytest.approx(VDD * trained[port])
        moments = [moment for moment, _ in points if moment < 1e-6]
        assert moments == pytest.approx([0.0, step, step + xtalk.CODE_EDGE], abs=1e-15)
    assert re.search(r"^Vc_hib0 hib0 0 0$", text, re.M) and re.search(r"^Vc_hib1 hib1 0 0$", text, re.M)

    # the receiver's input network, slicers and dfe_select, and no transmitter
    assert re.search(r"^Rs pad_rx rx_in \{330\*res_scale\}", text, re.M)
    assert len(re.findall(r"^X(ehi|elo|ohi|olo|err) rx_in ", text, re.M)) == 5
    assert len(re.findall(r"^Xdac_\w+ .* ref_dac_core$", text, re.M)) == 3
    assert "dfe_select" in text and "fext_canceller_core" in text and "termination_core" in text
    assert "transmitter" not in text

    # the bus's two other banks on the victim pad, each into its own dummy rx_in behind R_s
    assert len(re.findall(r"^Xbus_(left|right) .* fext_canceller_core$", text, re.M)) == 2
    assert re.search(r"^Rbus_left_s left_far bus_left_rx_in ", text, re.M)
    assert re.search(r"^Xbus_left \S+ pad_rx bus_left_rx_in ", text, re.M)


def test_edge_plan_steps_the_canceller_before_the_loaded_edges():
    levels, schedule, stop = xtalk.edge_plan(VDD, Codes(cancel_left=4, cancel_right=0))
    events = xtalk.edge_events()
    assert schedule[1][1:] == (4, 0)
    assert xtalk.edge_plan(VDD, Codes())[1][1][1:] == (xtalk.FULL, xtalk.FULL)
    assert events["victim_fall"] + blocks.RESPONSE_START + xtalk.LONG < schedule[1][0]
    assert schedule[1][0] + xtalk.WINDOW <= events["loaded_rise"]
    assert events["victim_fall"] - events["victim_rise"] >= xtalk.LONG - blocks.RESPONSE_START - 1e-15
    assert stop >= events["loaded_fall"] + xtalk.SHORT
    assert [moment for moment, _ in levels["left"][1::2]] == [events[name] for name in
                                                               ("left_rise", "left_fall", "leftloaded_rise", "leftloaded_fall")]


# the model's neighbour skew

def test_model_skew_of_one_ui_is_a_one_bit_shift():
    parameters = Parameters.synthetic()
    rng = np.random.default_rng(5)
    victim, left, right = (rng.integers(0, 2, 400) for _ in range(3))
    late = Link(parameters, noise=0.0, jitter=0.0, skew=parameters.ui)
    late.launch(victim, left, right)
    shifted = Link(parameters, noise=0.0, jitter=0.0)
    shifted.launch(victim, np.concatenate([[0], left[:-1]]), np.concatenate([[0], right[:-1]]))
    times = parameters.tx_launch + np.arange(40, 360) * parameters.ui + 7e-12
    codes = Codes(cancel_left=3, cancel_right=-2)
    difference = np.abs(late.waveform(times, codes) - shifted.waveform(times, codes)).max()
    print(f"largest difference {difference * 1e3:.6f} mV")
    assert difference < 1e-9


def test_model_skew_moves_only_the_neighbours():
    parameters = Parameters.synthetic()
    victim = np.zeros(200, dtype=int)
    victim[50:60] = 1
    quiet = np.zeros(200, dtype=int)
    times = parameters.tx_launch + np.arange(20, 180) * parameters.ui + 3e-12
    waves = []
    for skew in (0.0, parameters.ui / 2):
        link = Link(parameters, noise=0.0, jitter=0.0, skew=skew)
        link.launch(victim, quiet, quiet)
        waves.append(link.waveform(times, Codes()))
    assert np.array_equal(waves[0], waves[1])


@pytest.mark.parametrize("skew", [-1e-12, float("nan")])
def test_model_refuses_a_bad_skew(skew):
    with pytest.raises(ModelError, match="skew"):
        Link(Parameters.synthetic(), skew=skew)


def test_measured_code_is_exact_where_the_canceller_tables_disagree():
    responses, parameters = synthetic_bench(measured=(5, 6))
    for side in ("left", "right"):
        for code in parameters.cancel[side]:
            for edge in ("rise", "fall"):
                parameters.cancel[side][code][edge] = 0.7 * parameters.cancel[side][code][edge]
    for side, code in (("left", 5), ("right", 6)):
        tables = xtalk.neighbour_tables(responses, parameters, side, code)
        expected = xtalk.fine_table(responses.fext[side]["rise"] + responses.cancel[side]["rise"])
        assert np.allclose(tables["rise"], expected, atol=1e-12)
        assert np.allclose(xtalk.neighbour_tables(responses, parameters, side, 0)["fall"],
                           xtalk.fine_table(responses.fext[side]["fall"]), atol=1e-12)

    # another code follows the measured one by its gain
    other = xtalk.neighbour_tables(responses, parameters, "left", 10)["rise"] - xtalk.fine_table(
        responses.fext["left"]["rise"])
    print(f"code 10 adds {other.max() * 1e3:.2f} mV, code 5 {xtalk.fine_table(responses.cancel['left']['rise']).max() * 1e3:.2f} mV")
    assert other.max() == pytest.approx(2 * xtalk.fine_table(responses.cancel["left"]["rise"]).max(), rel=1e-6)


@pytest.mark.parametrize("left, right, toggling, quarter", [(0, 0, False, 0), (7, 7, True, 2), (3, 9, True, 1),
                                                            (12, 0, False, 3)])
def test_pattern_parts_add_up_to_the_superposition(left, right, toggling, quarter):
    responses, parameters = synthetic_bench(loaded_delay=6e-12)
    patterns = xtalk.margin_patterns(512)
    whole = xtalk.superpose(responses, parameters, patterns, [xtalk.Segment(0, left, right, toggling)], quarter)
    parts = xtalk.Pattern(responses, parameters, patterns).wave(left, right, toggling, quarter)
    assert np.allclose(parts, whole, atol=1e-12)


def test_converging_step_shrinks_its_offset_with_the_long_tail():
    times = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(1481)
    long = 0.34 * (1 - np.exp(-np.clip(times - 100e-12, 0, None) / 200e-12))
    long[-1] = 0.34
    short = long[:606] + 1e-3
    table = xtalk.converging(short, long, 0.34)
    remaining = 0.34 - long[605]
    for index in (700, 900, 1200):
        expected = long[index] + 1e-3 * (0.34 - long[index]) / remaining
        print(f"{times[index] * 1e12:.0f} ps: {table[index] * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
        assert table[index] == pytest.approx(expected, abs=0.02e-3)
    assert table[-1] == 0.34
    assert np.array_equal(table[:400], short[:400])
