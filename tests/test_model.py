"""Link model on synthetic parameters"""

import json
import math

import numpy as np
import pytest

from cosfex.codes import SLICERS, Codes
from cosfex.model import Link, ModelError, Parameters, UI

SWING = 0.18
SIGMA = 14e-12
DELAY = 130e-12


def quiet_link(**overrides):
    """A noiseless link on the synthetic channel without its tail."""
    parameters = Parameters.synthetic(tail=0.0, **overrides)
    return parameters, Link(parameters, noise=0.0, jitter=0.0)


def zero_offsets():
    return {slicer: [0.0] * 63 for slicer in SLICERS}


def gauss_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def test_isolated_pulse_peaks_at_its_instant_and_height():
    print("launching a single one after 40 zeros")
    parameters, link = quiet_link()
    bits = np.zeros(120, dtype=np.uint8)
    bits[40] = 1
    link.launch(bits, np.zeros(120), np.zeros(120))
    start = parameters.tx_launch + 40 * UI
    times = start + np.arange(0, 400e-12, 0.1e-12)
    wave = link.waveform(times, Codes())

    # the pulse of a Gaussian edge is centred half a UI after the edge's middle
    above = times[wave - parameters.rx_low > SWING / 2]
    centre = (above[0] + above[-1]) / 2
    height = wave.max() - parameters.rx_low
    expected = SWING * (2 * gauss_cdf(UI / 2 / SIGMA) - 1)
    print(f"centre at {(centre - start) * 1e12:.2f} ps, height {height * 1e3:.2f} mV")
    assert centre - start == pytest.approx(DELAY + UI / 2, abs=0.2e-12)
    assert above[-1] - above[0] == pytest.approx(UI, abs=0.3e-12)
    assert height == pytest.approx(expected, rel=1e-3)
    assert wave[0] == pytest.approx(parameters.rx_low, abs=1e-6)


def test_isolated_pulse_is_sliced_at_the_instant_nearest_its_peak():
    parameters, link = quiet_link(offsets=zero_offsets())
    peak = parameters.tx_launch + 40 * UI + DELAY + UI / 2

    # pick the delay code that samples nearest the peak
    phases = [(peak - delay - parameters.aperture) % UI for delay in parameters.sampling_delay]
    code = int(np.argmin([min(phase, UI - phase) for phase in phases]))
    instant = round((peak - parameters.sampling_delay[code] - parameters.aperture) / UI)
    print(f"delay code {code}, pulse expected at instant {instant}")

    bits = np.zeros(200, dtype=np.uint8)
    bits[40] = 1
    link.launch(bits, np.zeros(200), np.zeros(200))
    middle = parameters.rx_low + 0.4 * SWING
    level = min(range(64), key=lambda n: abs(parameters.dac_levels[n] - middle))
    codes = Codes(delay=code, thr_hi=level, thr_lo=level, thr_err=level, force_hi=1)
    decisions = link.sample(instant + 20, codes)
    assert list(np.flatnonzero(decisions.data)) == [instant]
    assert decisions.instants[instant] == pytest.approx(peak, abs=0.8e-12)


def test_dfe_select_follows_the_previous_decision():
    print("hi slicer always 0, lo slicer always 1: the output must alternate from 1")
    _, link = quiet_link(offsets=zero_offsets())
    link.launch(np.zeros(300), np.zeros(300), np.zeros(300))
    codes = Codes(thr_hi=63, thr_lo=0)
    first = link.sample(7, codes)
    second = link.sample(6, codes)
    assert list(first.data) == [1, 0, 1, 0, 1, 0, 1]
    assert list(second.data) == [0, 1, 0, 1, 0, 1]


def test_force_routes_one_slicer():
    _, link = quiet_link(offsets=zero_offsets())
    link.launch(np.zeros(300), np.zeros(300), np.zeros(300))
    assert not link.sample(8, Codes(thr_hi=63, thr_lo=0, force_hi=1)).data.any()
    assert link.sample(8, Codes(thr_hi=63, thr_lo=0, force_lo=1)).data.all()


def test_error_slicer_decides_on_even_instants_only():
    _, link = quiet_link(offsets=zero_offsets())
    link.launch(np.zeros(300), np.zeros(300), np.zeros(300))
    error = link.sample(8, Codes(thr_err=0)).error
    assert list(error) == [1, 0] * 4


def test_cal_mode_returns_the_offset_sign():
    parameters, link = quiet_link()
    link.launch(np.zeros(300), np.zeros(300), np.zeros(300))

    # untrimmed ehi is +21.3 mV and 3.1 mV a code, so -7 is the first code below zero
    for trim, expected in ((0, 0), (-6, 0), (-7, 1), (-31, 1)):
        offset = parameters.offset("ehi", trim)
        data = link.sample(2, Codes(cal=1, force_hi=1).with_trim(ehi=trim)).data
        print(f"ehi trim {trim}: offset {offset * 1e3:+.1f} mV, output {data[0]}")
        assert data[0] == expected

    # err is -9.8 mV untrimmed
    assert link.sample(2, Codes(cal=1)).error[0] == 1
    assert link.sample(2, Codes(cal=1).with_trim(err=4)).error[0] == 0


def test_noise_is_one_millivolt_rms():
    print("cal mode with a +1 mV offset: a 1 mV rms noise flips 15.9% of decisions")
    offsets = zero_offsets()
    offsets["ehi"] = [1e-3] * 63
    parameters = Parameters.synthetic(offsets=offsets)
    link = Link(parameters, seed=3, jitter=0.0)
    link.launch(np.zeros(20000), np.zeros(20000), np.zeros(20000))
    data = link.sample(19000, Codes(cal=1, force_hi=1)).data
    ones = data[0::2].mean()
    print(f"fraction of ones {ones:.4f}")
    assert ones == pytest.approx(1 - gauss_cdf(1.0), abs=0.012)


def test_jitter_is_half_a_picosecond_rms():
    parameters = Parameters.synthetic()
    link = Link(parameters, seed=4)
    link.launch(np.zeros(5000), np.zeros(5000), np.zeros(5000))
    codes = Codes(delay=10)
    decisions = link.sample(4000, codes)
    nominal, _ = link.instant_times(0, 4000, codes)
    spread = np.std(decisions.instants - nominal)
    print(f"jitter {spread * 1e12:.3f} ps rms")
    assert spread == pytest.approx(0.5e-12, rel=0.06)


def test_seed_repeats_the_noise():
    parameters = Parameters.synthetic()
    runs = []
    for seed in (5, 5, 6):
        link = Link(parameters, seed=seed)
        rng = np.random.default_rng(0)
        bits = [rng.integers(0, 2, 2000) for _ in range(3)]
        link.launch(*bits)
        decisions = link.sample(1500, Codes(delay=20, thr_hi=38, thr_lo=30, thr_err=40))
        runs.append(np.concatenate([decisions.data, decisions.error, decisions.instants]))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_matching_canceller_code_removes_the_fext():
    print("victim quiet, neighbours random: code 7 cancels the synthetic FEXT exactly")
    parameters, link = quiet_link()
    rng = np.random.default_rng(2)
    link.launch(np.zeros(400), rng.integers(0, 2, 400), rng.integers(0, 2, 400))
    times = parameters.tx_launch + np.arange(30 * UI, 300 * UI, 1e-12)
    crosstalk = link.waveform(times, Codes()) - parameters.rx_low
    cancelled = link.waveform(times, Codes(cancel_left=7, cancel_right=7)) - parameters.rx_low
    doubled = link.waveform(times, Codes(cancel_left=-7, cancel_right=-7)) - parameters.rx_low
    print(f"peak FEXT {np.abs(crosstalk).max() * 1e3:.2f} mV, cancelled {np.abs(cancelled).max() * 1e3:.4f} mV")
    assert np.abs(crosstalk).max() > 10e-3
    assert np.abs(cancelled).max() < 1e-6
    assert np.allclose(doubled, 2 * crosstalk, atol=1e-9)

    # inductive coupling: a rising neighbour pulls the victim down first
    left_only = Link(parameters, noise=0.0, jitter=0.0)
    step = np.r_[np.zeros(50), np.ones(50)].astype(np.uint8)
    left_only.launch(np.zeros(100), step, np.zeros(100))
    edge = left_only.waveform(parameters.tx_launch + 50 * UI + np.arange(0, 300e-12, 1e-12), Codes())
    assert edge.min() < parameters.rx_low - 5e-3
    assert edge.max() < parameters.rx_low + 1e-6


def test_coupling_scales_the_fext_only():
    parameters = Parameters.synthetic(tail=0.0)
    rng = np.random.default_rng(8)
    bits = [np.zeros(300), rng.integers(0, 2, 300), rng.integers(0, 2, 300)]
    times = parameters.tx_launch + np.arange(30 * UI, 250 * UI, 2e-12)
    waves = []
    for coupling in (1.0, 2.0):
        link = Link(parameters, noise=0.0, jitter=0.0, coupling=coupling)
        link.launch(*bits)
        waves.append(link.waveform(times, Codes(cancel_left=7, cancel_right=7)) - parameters.rx_low)
    assert np.abs(waves[0]).max() < 1e-6
    assert np.abs(waves[1]).max() > 10e-3


def test_canceller_full_scale():
    parameters = Parameters.synthetic()
    assert parameters.canceller_full_scale() == pytest.approx(15 / 7, rel=1e-6)
    weaker = Parameters.synthetic()
    weaker.cancel["right"]["15"] = {edge: list(0.5 * np.asarray(values))
                                    for edge, values in weaker.cancel["right"]["15"].items()}
    assert weaker.canceller_full_scale() == pytest.approx(15 / 14, rel=1e-6)


def test_instants_beyond_the_launched_bits_fail():
    _, link = quiet_link()
    link.launch(np.zeros(64), np.zeros(64), np.zeros(64))
    with pytest.raises(ModelError):
        link.sample(200, Codes())
    with pytest.raises(ModelError):
        link.waveform([1e-6], Codes())


def test_bad_launches_fail():
    _, link = quiet_link()
    with pytest.raises(ModelError):
        link.launch(np.zeros(8), np.zeros(8), np.zeros(9))
    with pytest.raises(ModelError):
        link.launch(np.full(8, 2), np.zeros(8), np.zeros(8))
    with pytest.raises(ModelError):
        link.sample(4, {"delay": 3})


def test_trim_search_converges_on_a_known_offset_table():
    print("the trim search of the logic, run in cal mode against the model with its noise")
    parameters = Parameters.synthetic()
    link = Link(parameters, seed=9)
    link.launch(np.zeros(40000), np.zeros(40000), np.zeros(40000))

    def output(slicer, code):
        force = {"ehi": {"force_hi": 1}, "ohi": {"force_hi": 1}, "elo": {"force_lo": 1},
                 "olo": {"force_lo": 1}, "err": {}}[slicer]
        decisions = link.sample(32, Codes(cal=1, **force).with_trim(**{slicer: code}))
        phase = 0 if slicer.startswith("e") else 1
        values = decisions.error if slicer == "err" else decisions.data
        start = phase if link.next_instant % 2 == 0 else 1 - phase
        return int(values[start::2].mean() > 0.5)

    for slicer in SLICERS:
        first = output(slicer, 0)
        sign, magnitude = (1 if first else -1), 0
        for bit in range(4, -1, -1):
            trial = magnitude | (1 << bit)
            if output(slicer, sign * trial) == first:
                magnitude = trial
        code = sign * magnitude
        residual = parameters.offset(slicer, code)
        print(f"{slicer}: code {code:+d}, residual {residual * 1e3:+.2f} mV")
        assert abs(residual) < 3.1e-3 + 1e-3


def test_json_round_trip(tmp_path):
    parameters = Parameters.synthetic(corner="ss")
    path = tmp_path / "model_ss.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again == parameters
    assert json.loads(path.read_text())["generated_by"].startswith("cosfex.model")


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(ModelError):
        Parameters.from_json(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": ")
    with pytest.raises(ModelError):
        Parameters.from_json(garbled)

    data = json.loads(json.dumps(Parameters.synthetic().__dict__))
    del data["aperture"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.from_json(missing)

    data = json.loads(json.dumps(Parameters.synthetic().__dict__))
    data["generated_by"] = ""
    unnamed = tmp_path / "unnamed.json"
    unnamed.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.from_json(unnamed)

    data = json.loads(json.dumps(Parameters.synthetic().__dict__))
    data["offsets"]["ehi"] = data["offsets"]["ehi"][:40]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.from_json(short)


def test_unequal_edge_finals_fail():
    parameters = Parameters.synthetic()
    fall = list(parameters.victim_fall)
    fall[-1] *= 0.98
    with pytest.raises(ModelError):
        Parameters.synthetic(victim_fall=fall)
    fext = {side: dict(values) for side, values in parameters.fext.items()}
    fext["left"]["rise"] = list(fext["left"]["rise"][:-1]) + [2e-3]
    with pytest.raises(ModelError):
        Parameters.synthetic(fext=fext)


# canceller load on the victim's edges

def step_delay(link, parameters, codes):
    """Elmore delay of an isolated rise at rx_in, its time-weighted settling area over its swing."""
    bits = np.zeros(80, dtype=np.uint8)
    bits[30:] = 1
    link.launch(bits, np.zeros(80), np.zeros(80))
    start = parameters.tx_launch + 30 * UI
    times = start + np.arange(-20e-12, 600e-12, 0.1e-12)
    wave = link.waveform(times, codes) - parameters.rx_low
    return float(np.sum(parameters.swing - wave) * 0.1e-12 / parameters.swing)


def test_canceller_load_delays_the_victim_by_each_side_own_load():
    print("left loads 0.6 ps a code, right 1.1 ps a code, on a 7 ps rx_in pole")
    load = {"left": [0.6e-12 * abs(code) for code in range(-15, 16)],
            "right": [1.1e-12 * abs(code) for code in range(-15, 16)]}
    parameters = Parameters.synthetic(tail=0.0, rx_pole=7e-12, cancel_load=load)
    base = step_delay(Link(parameters, noise=0.0, jitter=0.0), parameters, Codes())
    for left, right in ((4, 0), (0, 4), (-3, 5)):
        link = Link(parameters, noise=0.0, jitter=0.0)
        added = step_delay(link, parameters, Codes(cancel_left=left, cancel_right=right)) - base
        expected = 0.6e-12 * abs(left) + 1.1e-12 * abs(right)
        print(f"codes {left}/{right}: {added * 1e12:.3f} ps against {expected * 1e12:.3f} ps")
        assert added == pytest.approx(expected, rel=0.02)

    # the edges still settle at their swing
    link = Link(parameters, noise=0.0, jitter=0.0)
    assert link._victim_tables(Codes(cancel_left=15, cancel_right=15))[0][-1] == parameters.swing


def test_parameters_without_a_load_keep_the_edges(tmp_path):
    parameters = Parameters.synthetic()
    data = json.loads(json.dumps({key: value for key, value in parameters.__dict__.items()
                                  if key not in ("rx_pole", "cancel_load")}))
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    old = Parameters.from_json(path)
    link = Link(old, noise=0.0, jitter=0.0)
    assert link._victim_tables(Codes(cancel_left=7, cancel_right=7)) is link.victim


def test_garbled_canceller_load_fails():
    good = [0.5e-12 * abs(code) for code in range(-15, 16)]
    for load, pole in (({"left": good}, 7e-12), ({"left": good[:30], "right": good}, 7e-12),
                       ({"left": [-value for value in good], "right": good}, 7e-12),
                       ({"left": good, "right": good}, 0.0)):
        with pytest.raises(ModelError):
            Parameters.synthetic(rx_pole=pole, cancel_load=load)
