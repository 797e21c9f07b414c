"""Crosstalk bench on synthetic edge responses"""

import math
from dataclasses import replace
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
    victim.update({side: dict(victim["loaded"]) for side in ("left", "right")})
    fext = {side: {"rise": blocks.settle(-tau * SWING * slope, 0.0), "fall": blocks.settle(tau * SWING * slope, 0.0)}
            for side in ("left", "right")}
    here = {side: {edge: -code / MATCH * fext[side][edge] for edge in ("rise", "fall")}
            for side, code in zip(("left", "right"), measured)}
    pulse = {(kind, bits): np.zeros(GRID.size) for kind in ("high", "low") for bits in range(1, xtalk.PULSES + 1)}
    nothing = {side: {direction: np.zeros(GRID.size) for direction in ("rise", "fall")} for side in ("left", "right")}
    responses = xtalk.Responses(rx_low=RX_LOW, swing=SWING, victim=victim, fext=fext, cancel=here, pulse=pulse,
                                high=nothing, high_cancel={side: dict(tables) for side, tables in nothing.items()},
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


def full_runs(responses, parameters, codes, disturbance=0.0):
    """Each check run's waveforms made from its superposition, with the trained run's zeros raised."""
    runs = {}
    for name, (bits, _, _, segments) in xtalk.check_plans(VDD, codes, xtalk.margin_patterns(
            3 * xtalk.SEGMENT + xtalk.TAIL)).items():
        flat = xtalk.superpose(responses, parameters, bits, segments)
        time = xtalk.grid_origin() + xtalk.STEP * np.arange(flat.size)
        slot = np.floor((time - xtalk.FIRST_BIT - responses.centre) / UI + 0.5).astype(int)
        slot = np.clip(slot, 0, bits[0].size - 1)
        raised = (name == "trained") & (bits[0][slot] == 0)
        runs[f"check_{name}"] = (time, {"v(rx_in)": flat + disturbance * raised})
    return runs


@pytest.mark.parametrize("disturbance, fails", [(0.0, False), (2e-3, True)])
def test_check_run_fails_when_the_superposition_misses(tmp_path, monkeypatch, disturbance, fails):
    responses, parameters = synthetic_bench()
    codes = Codes(cancel_left=7, cancel_right=7)
    runs = full_runs(responses, parameters, codes, disturbance)
    monkeypatch.setattr(xtalk, "simulate", lambda corner, name, *arguments, **options: (*runs[name], 1.0))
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


def bump(centre, height, width=60e-12):
    return height * np.exp(-0.5 * ((GRID - centre) / width) ** 2)


def edge_bench():
    """Synthetic responses with a victim pulse and a high neighbour that each add a known bump."""
    responses, _ = synthetic_bench()
    for kind, sign in (("high", 1.0), ("low", -1.0)):
        for bits in range(1, xtalk.PULSES + 1):
            responses.pulse[(kind, bits)] = blocks.settle(bump(250e-12 + bits * UI, sign * 2e-3), 0.0)
    for side, height in (("left", 1e-3), ("right", -0.6e-3)):
        for direction, sign in (("rise", 1.0), ("fall", -1.0)):
            responses.victim[side][direction] = (responses.victim["loaded"][direction]
                                                 + blocks.settle(bump(300e-12, sign * height), 0.0))
            responses.high[side][direction] = bump(120e-12, -sign * height, 20e-12)
            responses.high_cancel[side][direction] = bump(140e-12, 0.5 * sign * height, 20e-12)
    return responses


def edge_waveforms(responses=None):
    """Both edge runs' waveforms from synthetic responses, by run."""
    responses = responses or edge_bench()
    runs = {}
    for name, events in xtalk.EDGE_RUNS.items():
        _, stop = xtalk.edge_plan(VDD, events)
        time = np.arange(0.0, stop, 0.5e-12)
        rx_in = np.full(time.shape, RX_LOW)
        starts = xtalk.edge_events(events)
        for event, line, high, _ in events:
            direction = "rise" if high else "fall"
            tables = []
            if line == "victim":
                kind = event.split("_")[0]
                key = 0 if name == "off" else "loaded"
                if kind in ("leftvictim", "rightvictim"):
                    key = kind[:-len("victim")]
                tables.append(responses.victim[key][direction])
                if kind[:-1] in ("high", "low") and direction == ("rise" if kind.startswith("high") else "fall"):
                    tables.append(responses.pulse[(kind[:-1], int(kind[-1]))])
            else:
                tables.append(responses.fext[line][direction])
                if name == "on":
                    tables.append(responses.cancel[line][direction])
                if event.startswith(f"high{line}"):
                    tables.append(responses.high[line][direction])
                    if name == "on":
                        tables.append(responses.high_cancel[line][direction])
            for table in tables:
                rx_in += np.interp(time - starts[event], GRID, table, left=0.0, right=table[-1])
        runs[name] = (time, {"v(rx_in)": rx_in, "v(pad_rx)": rx_in})
    return runs, stop


def test_edge_runs_give_back_their_responses():
    responses = edge_bench()
    runs, _ = edge_waveforms(responses)
    found = xtalk.edge_responses(runs, (MATCH, MATCH))
    print(f"swing {found.swing * 1e3:.2f} mV, low {found.rx_low * 1e3:.2f} mV, centre {found.centre * 1e12:.1f} ps")
    assert found.swing == pytest.approx(SWING, abs=0.1e-3)
    assert found.rx_low == pytest.approx(RX_LOW, abs=0.1e-3)

    # the long edges over their whole tables
    long = 1000
    for direction in ("rise", "fall"):
        for key in (0, "loaded"):
            assert np.allclose(found.victim[key][direction][:long], responses.victim[key][direction][:long],
                               atol=0.2e-3)
        for side in ("left", "right"):
            assert np.allclose(found.fext[side][direction][:long], responses.fext[side][direction][:long], atol=0.2e-3)
            assert np.allclose(found.cancel[side][direction][:long], responses.cancel[side][direction][:long],
                               atol=0.2e-3)

    # the bumps of a high neighbour, with their signs, and of every pulse
    window = int(round(xtalk.CONDITIONAL / blocks.RESPONSE_STEP))
    for side in ("left", "right"):
        for direction in ("rise", "fall"):
            gained = found.victim[side][direction][:window] - found.victim["loaded"][direction][:window]
            expected = responses.victim[side][direction][:window] - responses.victim["loaded"][direction][:window]
            print(f"{side} high, {direction}: {gained[np.argmax(np.abs(gained))] * 1e3:+.3f} mV, expected "
                  f"{expected[np.argmax(np.abs(expected))] * 1e3:+.3f}")
            assert np.allclose(gained, expected, atol=0.1e-3)
    for key, table in found.pulse.items():
        assert np.allclose(table, responses.pulse[key][:table.size], atol=0.1e-3), key
    for side in ("left", "right"):
        for direction in ("rise", "fall"):
            for name in ("high", "high_cancel"):
                gained = getattr(found, name)[side][direction]
                expected = getattr(responses, name)[side][direction][:gained.size]
                assert gained.size == int(round((xtalk.EDGE_GAIN - blocks.RESPONSE_START) / blocks.RESPONSE_STEP)) + 1
                assert np.allclose(gained, expected, atol=0.1e-3), (name, side, direction)


def test_edge_run_without_a_swing_fails():
    runs, _ = edge_waveforms()
    time, vectors = runs["off"]
    vectors["v(rx_in)"] = np.full(time.shape, RX_LOW)
    with pytest.raises(xtalk.XtalkError, match="swings"):
        xtalk.edge_responses(runs, (MATCH, MATCH))


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    runs, stop = edge_waveforms()
    time, vectors = runs["on"]
    keep = time < 0.8 * stop
    fake_run(monkeypatch, tmp_path, time[keep], {name: value[keep] for name, value in vectors.items()})
    with pytest.raises(xtalk.XtalkError, match="stopped"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", stop, report=print)


def test_run_without_a_vector_fails(tmp_path, monkeypatch):
    runs, stop = edge_waveforms()
    time, vectors = runs["on"]
    del vectors["v(rx_in)"]
    fake_run(monkeypatch, tmp_path, time, vectors)
    with pytest.raises(xtalk.XtalkError, match="rx_in"):
        xtalk.simulate(corner(tmp_path), "edges", "* deck", stop, report=print)


def test_run_with_a_garbled_value_fails(tmp_path, monkeypatch):
    runs, stop = edge_waveforms()
    time, vectors = runs["on"]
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


def test_check_decks(tmp_path):
    codes = Codes(thr_hi=39, thr_lo=29, thr_err=59, cancel_left=6, cancel_right=-3)
    patterns = xtalk.margin_patterns(3 * xtalk.SEGMENT + xtalk.TAIL)
    plans = xtalk.check_plans(VDD, codes, patterns)
    assert list(plans) == ["off", "trained"]

    # every line from its own PRBS31, the neighbours still in the quiet segment, the trained run
    # on the bits after the off run's segments
    for name, first, quiet in (("off", 0, xtalk.SEGMENT), ("trained", 2 * xtalk.SEGMENT, 0)):
        bits, levels, schedule, segments = plans[name]
        text = xtalk.deck(corner(tmp_path), codes, levels, schedule, 20e-9, f"check {name}")
        for source, line, sent in zip(("victim", "left", "right"), patterns, bits):
            assert np.array_equal(sent, line[first:first + sent.size])
            points = source_points(text, source)
            ramps = [moment for moment, _ in points[1:-1:2]]
            start = quiet if source != "victim" else 0
            changes = np.flatnonzero(np.diff(np.concatenate([[0], np.where(np.arange(sent.size) >= start, sent, 0)])))
            assert ramps == pytest.approx(list(xtalk.FIRST_BIT + changes * UI), abs=1e-15)

        # the canceller holds its codes through each run
        left, right = (0, 0) if name == "off" else (6, -3)
        assert schedule == [(0.0, left, right)]
        levels_at = lane.lane_nodes(replace(codes, cancel_left=left, cancel_right=right))
        for port in ("lgd1", "lgd2", "rsign", "rgi0", "rgn1"):
            assert re.search(rf"^Vc_{port} {port} 0 {VDD * levels_at[port]}$", text, re.M), port
    assert [segment.first for segment in plans["off"][3]] == [0, xtalk.SEGMENT]
    assert plans["trained"][1]["victim"] and len(plans["trained"][3]) == 1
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


def test_edge_plans_hold_each_level_for_its_table():
    for name, events in xtalk.EDGE_RUNS.items():
        levels, stop = xtalk.edge_plan(VDD, events)
        starts = xtalk.edge_events(events)
        for line in ("victim", "left", "right"):
            mine = [event for event in events if event[1] == line]
            assert [moment for moment, _ in levels[line][1::2]] == [starts[event[0]] for event in mine]
            assert [level for _, level in levels[line][2::2]] == [VDD * event[2] for event in mine]
        assert stop == pytest.approx(starts[events[-1][0]] + events[-1][3])

        # every long edge is followed by nothing for its whole table
        order = list(starts)
        for event, _, _, rest in events:
            if rest == xtalk.DWELL:
                assert rest >= xtalk.LONG - blocks.RESPONSE_START - 1e-15
    assert xtalk.measured_codes(Codes(cancel_left=4, cancel_right=0)) == (4, 0)
    assert xtalk.measured_codes(Codes()) == (xtalk.FULL, xtalk.FULL)


def test_pulse_trains_mark_each_short_pulse_at_its_first_edge():
    bits = np.array([0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 1], dtype=np.int8)
    trains = xtalk.pulse_trains(bits)
    found = {key: list(np.flatnonzero(train)) for key, train in trains.items() if train.any()}
    print(found)
    assert found == {("high", 1): [1], ("low", 2): [2], ("high", 3): [4], ("low", 1): [19]}


def test_held_level_and_share():
    bits = np.array([1, 1, 0, 1], dtype=np.int8)
    assert list(xtalk.held_level(bits, 0)) == [0.5, 1.0, 0.5, 0.5]
    assert list(xtalk.held_level(bits, 2)) == [0.0, 1.0, 1.0, 0.0]
    assert xtalk.held_share("left", 10, 5) == 2.0
    assert xtalk.held_share("left", 3, 6) == 0.5
    assert xtalk.held_share("left", -3, 6) == 0.0 and xtalk.held_share("left", 3, -6) == 0.0
    assert xtalk.held_share("left", 0, 6) == 0.0 and xtalk.held_share("left", 6, 0) == 0.0


def test_pulse_and_high_neighbour_add_their_bumps():
    responses = edge_bench()
    _, parameters = synthetic_bench()
    victim = np.zeros(64, dtype=np.int8)
    victim[10:12] = 1
    victim[30:40] = 1
    left = np.zeros(64, dtype=np.int8)
    left[25:50] = 1
    quiet = np.zeros(64, dtype=np.int8)
    segments = [xtalk.Segment(0, MATCH, MATCH, True)]
    plain = xtalk.Responses(**{**vars(responses), "pulse": {key: np.zeros(1) for key in responses.pulse},
                               "victim": {**responses.victim, "left": responses.victim["loaded"],
                                          "right": responses.victim["loaded"]}})
    with_bumps = xtalk.superpose(responses, parameters, (victim, left, quiet), segments)
    without = xtalk.superpose(plain, parameters, (victim, left, quiet), segments)
    times = xtalk.grid_origin() + xtalk.STEP * np.arange(with_bumps.size)
    added = with_bumps - without
    pulse = np.interp(times - xtalk.FIRST_BIT - 10 * UI, GRID, responses.pulse[("high", 2)], left=0.0, right=0.0)
    held = sum(np.interp(times - xtalk.FIRST_BIT - bit * UI, GRID, responses.victim["left"][direction]
                         - responses.victim["loaded"][direction], left=0.0, right=0.0)
               for bit, direction in ((30, "rise"), (40, "fall")))
    print(f"added {added.min() * 1e3:+.3f} to {added.max() * 1e3:+.3f} mV")
    assert np.allclose(added, pulse + held, atol=1e-9)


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


def test_neighbour_edge_on_a_high_victim_adds_its_gain():
    responses = edge_bench()
    _, parameters = synthetic_bench()
    victim = np.zeros(64, dtype=np.int8)
    victim[5:40] = 1
    left = np.zeros(64, dtype=np.int8)
    left[20:30] = 1
    quiet = np.zeros(64, dtype=np.int8)
    added = {}
    for code in (0, MATCH):
        segments = [xtalk.Segment(0, code, 0, True)]
        alone = xtalk.superpose(responses, parameters, (quiet, left, quiet), segments)
        victim_only = xtalk.superpose(responses, parameters, (victim, quiet, quiet), segments)
        both = xtalk.superpose(responses, parameters, (victim, left, quiet), segments)
        added[code] = both - alone - victim_only + RX_LOW
    times = xtalk.grid_origin() + xtalk.STEP * np.arange(added[0].size)
    for code, scale in ((0, 0.0), (MATCH, 1.0)):
        expected = sum(np.interp(times - xtalk.FIRST_BIT - bit * UI, GRID, responses.high["left"][direction]
                                 + scale * responses.high_cancel["left"][direction], left=0.0, right=0.0)
                       for bit, direction in ((20, "rise"), (30, "fall")))
        print(f"code {code}: added {added[code].min() * 1e3:+.3f} to {added[code].max() * 1e3:+.3f} mV")
        assert np.allclose(added[code], expected, atol=1e-9)
    assert list(xtalk.victim_level(np.array([1, 0, 1]), 0)) == [0.5, 0.5, 0.5]
    assert list(xtalk.victim_level(np.array([1, 0, 1]), 1)) == [1.0, 0.0, 1.0]
