"""Training harness measurements"""

import numpy as np
import pytest

from cosfex import train
from cosfex.codes import Codes
from cosfex.model import Parameters


def test_prbs31_first_bits_from_all_ones():
    # Worked by hand from b[n] = b[n-31] ^ b[n-28] with 31 ones before bit 0
    expected = "0" * 28 + "111" + "0" * 25 + "111111"
    bits = train.prbs31(len(expected))
    assert "".join(map(str, bits)) == expected


def test_prbs31_follows_its_recurrence_and_balances():
    bits = train.prbs31(200_000, 0x1234567)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    share = bits.mean()
    print(f"PRBS31 ones share over 200k bits: {share:.4f}")
    assert abs(share - 0.5) < 0.005


def test_prbs31_jump_matches_generation():
    window = 0x5A5A5A5
    for steps in (1, 31, 1000, 12345):
        assert train.prbs31_jump(window, steps) == train.window_after(
            np.concatenate([train.prbs31(0, window), train.prbs31(steps, window)])
            if steps >= 31 else _bits_with_window(window, steps))
    assert train.prbs31_jump(window, (1 << 31) - 1) == window
    assert train.prbs31_jump(train.prbs31_jump(window, 1 << 20), 1 << 20) == train.prbs31_jump(window, 1 << 21)


def _bits_with_window(window, steps):
    before = np.array([(window >> (30 - i)) & 1 for i in range(31)], dtype=np.uint8)
    return np.concatenate([before, train.prbs31(steps, window)])


def test_neighbours_are_far_from_the_victim_and_a_near_copy_is_caught():
    windows = train.neighbour_windows()
    victim = train.prbs31(20_000)
    for side in ("left", "right"):
        print(f"checking {side} against a victim from all ones")
        assert not train.nearest_overlap(victim, windows[side], train.SEED_DISTANCE)

    # a victim 1000 bits into the left stream must be found
    near = train.prbs31(21_000, windows["left"])[1000:]
    assert train.nearest_overlap(near, windows["left"], train.SEED_DISTANCE)


def test_overlap_edges_agree_with_the_scan():
    # A 20,000-bit run of the left neighbour's PRBS31 starting d bits after its window overlaps
    # the span of 2^20 bits from -(2^20 + 19,938) to 2^20 + 19,938
    windows = train.neighbour_windows()
    span = train.SEED_DISTANCE
    length = 20_000
    for offset, expected in ((-span - length + 57, False), (-span - length + 62, True), (0, True),
                             (span + length - 62, True), (span + length - 61, False)):
        start = train.prbs31_jump(windows["left"], offset % ((1 << 31) - 1))
        segment = train.prbs31(length, start)
        found = train.nearest_overlap(segment, windows["left"], span)
        print(f"run {offset} bits from the neighbour's window: overlap {found}")
        assert found == expected
        assert train._overlap_by_scan(segment, windows["left"], span) == expected


def test_overlap_of_a_segment_with_a_restart_is_scanned():
    # random bits, then a near copy of the neighbour: no single run of the sequence
    windows = train.neighbour_windows()
    rng = np.random.default_rng(3)
    near = train.prbs31(6_000, train.prbs31_jump(windows["right"], 5_000))
    segment = np.concatenate([rng.integers(0, 2, 4_000).astype(np.uint8), near])
    assert train.nearest_overlap(segment, windows["right"], train.SEED_DISTANCE)
    assert not train.nearest_overlap(rng.integers(0, 2, 10_000), windows["right"], train.SEED_DISTANCE)


def test_neighbour_word_leaves_with_the_victim_word_of_its_edge():
    words = train.word_bits([0x1234, 0xABCD], 16)
    tx = train.neighbour_tx_words(words)
    assert list(tx) == [0, 0, 0x34, 0x12, 0xCD, 0xAB]


def _received(tx_bits, latency, cycles, first=0):
    index = 16 * np.arange(first, first + cycles)[:, None] + np.arange(16)[None, :] - latency
    return tx_bits[index]


def test_latency_found_and_errors_counted():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 4000).astype(np.uint8)
    rx = _received(sent, 37, 100, first=10)
    assert train.find_latency(rx, 10, sent) == (37, 0)

    # one flipped bit shows in its own word only
    rx[20, 5] ^= 1
    errors = train.mismatches(rx, 10, sent, 37)
    assert errors[20] == 1 and errors.sum() == 1
    assert train.find_latency(rx, 10, sent) == (37, 1)

    # the better of two alignments wins in either order of search
    mixed = _received(sent, 37, 100, first=10)
    mixed[:40] = _received(sent, 21, 40, first=10)
    latency, errors = train.find_latency(mixed, 10, sent)
    assert latency == 37 and errors > 0
    mixed = _received(sent, 21, 100, first=10)
    mixed[:40] = _received(sent, 37, 40, first=10)
    assert train.find_latency(mixed, 10, sent)[0] == 21


def test_words_with_no_sent_bits_count_as_errors():
    sent = np.zeros(64, dtype=np.uint8)
    rx = np.zeros((6, 16), dtype=np.uint8)
    assert list(train.mismatches(rx, 0, sent, 0)) == [0, 0, 0, 0, 16, 16]
    with pytest.raises(train.TrainError):
        train.find_latency(np.zeros((0, 16)), 0, sent)


def test_clean_from():
    assert train.clean_from([1, 0, 0], [1, 1, 1]) == 1
    assert train.clean_from([0, 0, 0], [1, 1, 1]) == 0
    assert train.clean_from([0, 0, 2], [1, 1, 1]) is None
    assert train.clean_from([0, 0, 0], [1, 0, 1]) == 2
    assert train.clean_from([], []) is None


def test_code_bus_fields_and_signs():
    fields = {"driver_pd_code": 17, "driver_pu_code": 21, "termination_code": 3, "thr_hi": 40, "thr_lo": 22, "thr_err": 55, "delay_code": 9,
              "cancel_left": 0x07, "cancel_right": 0x13, "trim_ehi": 0x25, "trim_elo": 0x05,
              "trim_ohi": 0x3F, "trim_olo": 0x00, "trim_err": 0x20, "cal": 1, "force_hi": 0,
              "force_lo": 1, "cancel_range": 1}
    value, shift = 0, 0
    for name, width in train.CODE_FIELDS:
        value |= fields[name] << shift
        shift += width
    assert shift == 83
    codes = train.codes_from_bus(value)
    assert (codes.driver_pd, codes.driver_pu, codes.termination) == (17, 21, 3)
    assert (codes.thr_hi, codes.thr_lo, codes.thr_err, codes.delay) == (40, 22, 55, 9)
    assert (codes.cancel_left, codes.cancel_right) == (7, -3)
    assert codes.trim == {"ehi": 5, "elo": -5, "ohi": 31, "olo": 0, "err": 0}
    assert (codes.cal, codes.force_hi, codes.force_lo, codes.cancel_range) == (1, 0, 1, 1)
    assert train.codes_from_flat(train.flat_codes(codes)) == codes


# judging a run from its records

RELEASE = train.RESET_WORDS


def _run(latency=53, trained_at=400, cycles=1200, wakes=(), rx_source=None, train_words=300,
         status=0x0001):
    """Records of a made-up run: the logic trains at trained_at and sends the victim's bits back."""
    rng = np.random.default_rng(5)
    tx = {side: rng.integers(0, 256, 2 * cycles + 2).astype(np.uint8) for side in ("victim", "left", "right")}
    sent = train.word_bits(tx[rx_source or "victim"], 8).reshape(-1)
    rx = _received(np.concatenate([sent, np.zeros(64, np.uint8)]), latency, cycles)
    rx[:trained_at - 50] = rng.integers(0, 2, rx[:trained_at - 50].shape)
    words = rx.astype(np.int64) @ (1 << np.arange(16))
    trained = (np.arange(cycles) >= trained_at).astype(np.int64)
    observed = words | 1 << 16 | trained << 17 | 1 << 22
    records = {"cycles": np.arange(cycles), "observed": observed,
               **{f"tx_{side}": words_ for side, words_ in tx.items()}}
    marks = {"release_cycle": RELEASE, "train_end_cycle": trained_at, "confirm_end_cycle": 700,
             "train_words": train_words, "end_cycle": cycles - 1, "unknown": {},
             "codes": [[0, train.flat_codes(Codes())]], "wakes": list(wakes)}
    case = {"bound_us": 30.0, "wakes": list(wakes)}
    return case, marks, records


def test_training_time_from_the_logic_confirmed_by_the_words():
    case, marks, records = _run()
    result = train.analyse("made_up", case, marks, records, "tt")
    print(result.failures)
    assert result.reached and not result.failures
    assert result.train_us == pytest.approx((400 - RELEASE) * 1e-3)
    assert result.latency_bits == 53


def test_trained_flag_on_wrong_data_fails():
    case, marks, records = _run()
    records["observed"] = records["observed"] ^ 0x0100
    result = train.analyse("made_up", case, marks, records, "tt")
    assert not result.reached and result.train_us == 30.0
    assert any("bit errors" in failure for failure in result.failures)


def test_a_neighbour_stream_fails_the_run():
    for side in ("left", "right"):
        case, marks, records = _run(rx_source=side)
        result = train.analyse("made_up", case, marks, records, "tt")
        assert any(f"{side} neighbour" in failure for failure in result.failures)


def test_wake_judged_at_the_kept_latency():
    wake = {"divider_phase": 1, "restart_ps": 250, "idle_entered": True, "idle_cycle": 700,
            "wake_cycle": 800, "end_cycle": 1100, "train_words": 25, "status": 0x0041}
    case, marks, records = _run(wakes=[wake])

    # words lost after the wake command until cycle 830
    observed = records["observed"]
    observed[800:830] &= ~0xFFFF
    result = train.analyse("made_up", case, marks, records, "tt")
    assert result.wakes[0].reached and result.wakes[0].data_words == 30
    assert result.wake_words == 30

    # the same words two bits late never count
    case, marks, records = _run(wakes=[wake])
    late = _run(latency=55)[2]["observed"]
    records["observed"][800:] = late[800:]
    result = train.analyse("made_up", case, marks, records, "tt")
    assert not result.wakes[0].reached and result.wake_words == train.WAKE_BOUND_WORDS
    assert "55 bits, not the kept 53" in result.wakes[0].note

    # the logic's own count sets the figure when it is the later one
    case, marks, records = _run(wakes=[dict(wake, train_words=44)])
    assert train.analyse("made_up", case, marks, records, "tt").wake_words == 44
    for status in (0x0061, 0x00C1, 0x0049, 0x0051, 0x0001):
        case, marks, records = _run(wakes=[dict(wake, status=status)])
        assert not train.analyse("made_up", case, marks, records, "tt").wakes[0].reached
    case, marks, records = _run(wakes=[dict(wake, status=0x0040)])
    result = train.analyse("made_up", case, marks, records, "tt")
    assert result.wakes[0].reached and "trained is clear" in result.wakes[0].note


def test_code_written_in_idle_judged_by_status_and_words():
    wake = {"divider_phase": 0, "restart_ps": 0, "idle_entered": True, "idle_cycle": 700,
            "wake_cycle": 800, "end_cycle": 1100, "train_words": 25, "status": 0x0400,
            "trained_before": 1}
    case, marks, records = _run()
    case["idle_writes"] = [[[train.DELAY_REGISTER, 20]]]
    marks["idle_writes"] = [wake]

    # rx_valid clear after the wake and training reported as needed
    records["observed"][800:] &= ~(1 << 16)
    result = train.analyse("made_up", case, marks, records, "tt")
    print(result.idle_writes)
    assert result.idle_writes[0]["problems"] == []

    # a wake that reports success, or valid words with errors, or no report, each fail
    for status in (0x0441, 0x0000):
        marks["idle_writes"] = [dict(wake, status=status)]
        problems = train.analyse("made_up", case, marks, records, "tt").idle_writes[0]["problems"]
        assert problems, f"STATUS 0x{status:04x} passed"
    marks["idle_writes"] = [wake]
    records["observed"][900:910] |= 1 << 16
    records["observed"][905] ^= 0x0010
    problems = train.analyse("made_up", case, marks, records, "tt").idle_writes[0]["problems"]
    assert any("1 valid words with bit errors" in problem for problem in problems)
    assert any("rx_valid rose for 10 words" in problem for problem in problems)

    # a write case that never ran, or ran untrained, fails
    marks["idle_writes"] = []
    assert any("idle-write cases did not run" in failure
               for failure in train.analyse("made_up", case, marks, records, "tt").failures)
    marks["idle_writes"] = [dict(wake, trained_before=0)]
    problems = train.analyse("made_up", case, marks, records, "tt").idle_writes[0]["problems"]
    assert "the lane was not trained before the write" in problems


def test_records_with_a_gap_fail():
    case, marks, records = _run()
    records["cycles"] = np.delete(records["cycles"], 10)
    records["observed"] = np.delete(records["observed"], 10)
    with pytest.raises(train.TrainError):
        train.analyse("made_up", case, marks, records, "tt")


def test_seed_check_on_the_bench_count():
    marks = {"release_cycle": RELEASE, "train_cycle": 20}
    windows = train.neighbour_windows()

    # a victim that starts from all ones at TRAIN passes
    cycles = 3000
    victim = np.zeros(16 * cycles, dtype=np.uint8)
    victim[16 * 20:] = train.prbs31(16 * (cycles - 20))
    records = {"tx_victim": victim.reshape(-1, 8) @ (1 << np.arange(8))}
    assert train.seed_failures("made_up", marks, records) == []

    # a victim that repeats the left neighbour's bits 700 bits late fails
    left = train.prbs31(16 * cycles, windows["left"])
    victim = np.zeros(16 * cycles, dtype=np.uint8)
    victim[16 + 700:] = left[:16 * cycles - 16 - 700]
    records = {"tx_victim": victim.reshape(-1, 8) @ (1 << np.arange(8))}
    failures = train.seed_failures("made_up", marks, records)
    print(failures)
    assert len(failures) == 2 and all("left" in failure for failure in failures)


def test_adapt_judged_by_its_status_and_the_words_after_it():
    case, marks, records = _run()
    case["adapt_bound_us"] = 20.0
    entry = {"h1": 0, "start_cycle": 800, "ended": True, "end_cycle": 900, "confirm_end_cycle": 1028,
             "train_words": 90, "status": 0x0001}
    marks["codes"].append([850, train.flat_codes(Codes(thr_hi=40, thr_lo=30))])
    marks["adapts"] = [entry]
    result = train.analyse("made_up", case, marks, records, "tt")
    adapt = result.adapts[0]
    assert adapt.reached and adapt.codes.thr_hi == 40 and adapt.words == 90
    assert result.codes.thr_hi == 32

    for change in ({"status": 0x0009}, {"status": 0x0011}, {"ended": False}):
        marks["adapts"] = [dict(entry, **change)]
        assert not train.analyse("made_up", case, marks, records, "tt").adapts[0].reached
    marks["adapts"] = [entry]
    records["observed"][950] ^= 0x0004
    assert "1 bit errors" in train.analyse("made_up", case, marks, records, "tt").adapts[0].note


def test_lag_register():
    assert train.lag_pair(0x00) == (0, 0)
    assert train.lag_pair(0x3C) == (-4, 3)
    assert train.lag_pair(0xF1) == (1, -1)


def test_reset_test_counts_each_unknown_output_bit(tmp_path):
    # trim_olo (6 bits), tx_d[3:0] and timeout stay unknown in this stand-in
    logic = train.ROOT / "tests" / "cases" / "logic_unknown"
    simulator = train.Simulator(tmp_path, logic)
    parameters = train.write_parameters(tmp_path, "reset", Parameters.synthetic())
    marks, _, _ = simulator.run("reset_case", train.make_case("reset", parameters, wakes=[]))
    print(f"unknown bits by bus: {marks['unknown_bits']}")
    assert marks["unknown_bits"] == {"observe": 4 + 1, "codes": 6, "rdata": 0}


def test_missing_logic_fails(tmp_path):
    with pytest.raises(train.TrainError):
        train.Simulator(tmp_path, tmp_path / "nowhere").build()


def test_sampling_reach_of_a_canceller_shaped_like_its_crosstalk():
    # On the synthetic channel code c adds c/7 of the FEXT with the opposite sign at every
    # instant, so code 15 nulls 15/7 of the nominal coupling at every phase, as the whole-waveform
    # fit also gives.
    parameters = Parameters.synthetic()
    reach = train.sampling_reach(parameters, 20, bits=1024)
    print(f"synthetic reach {reach.low:.4f} to {reach.high:.4f} over delay codes {reach.codes}, "
          f"full scale {parameters.canceller_full_scale():.4f}")
    assert reach.codes == list(range(16, 25))
    assert reach.low == pytest.approx(15 / 7, rel=1e-6)
    assert reach.high == pytest.approx(15 / 7, rel=1e-6)
    assert parameters.canceller_full_scale() == pytest.approx(15 / 7, rel=1e-6)


def test_sampling_reach_spans_the_phase_on_the_typical_block_runs():
    parameters = Parameters.from_json(train.CASES / "model_tt.json")
    reach = train.sampling_reach(parameters, 43, bits=1024)
    print(f"typical reach {reach.low:.3f} to {reach.high:.3f} over delay codes {reach.codes}")
    assert reach.codes[0] < 43 < reach.codes[-1]
    assert 1.0 < reach.low < reach.high


def test_a_listed_miss_is_printed_and_a_listed_pass_counts(capsys):
    tally = train._Tally()
    assert tally.listed("case_a", ["overrange was not raised"], "line", "reason") is True
    assert tally.listed("case_b", [], "line", "reason") is False
    out = capsys.readouterr().out
    assert "MISS case_a (listed: reason)" in out and "FAIL case_b" in out


def _case_of_train(tmp_path, monkeypatch, **arguments):
    seen = {}

    class Stopped(Exception):
        pass

    def run(self, testcase, case):
        seen.update(case)
        raise Stopped

    monkeypatch.setattr(train.Simulator, "run", run)
    parameters = Parameters.synthetic("ss")
    parameters.driver_pd_code, parameters.driver_pu_code, parameters.termination_code = 23, 26, 27
    with pytest.raises(Stopped):
        train.train(parameters, simulator=train.Simulator(tmp_path), **arguments)
    return seen


def test_training_starts_from_the_calibrated_driver_and_termination_codes(tmp_path, monkeypatch):
    print("the harness writes the codes of the impedance calibration to DRIVER before TRAIN")
    case = _case_of_train(tmp_path, monkeypatch, h1_preset=5)
    assert case["writes"] == [[train.DRIVER_REGISTER, 23 | 26 << 5 | 27 << 10], [train.H1_PRESET, 5]]
    assert case["delay_words"] == 0


def test_train_can_be_held_back_by_whole_words(tmp_path, monkeypatch):
    early = _case_of_train(tmp_path, monkeypatch)
    late = _case_of_train(tmp_path, monkeypatch, delay_words=13)
    print(f"TRAIN 13 words later: {late['max_words'] - early['max_words']} more words of neighbour data")
    assert late["delay_words"] == 13
    assert late["max_words"] == early["max_words"] + 13


def test_phase_at_a_time_reads_the_phase_records():
    result = train.TrainResult(
        name="x", corner="ff", codes=None, train_us=0.0, reached=False, logic_train_us=None,
        train_words=None, lags=None, data_clean_us=None, latency_bits=None, wake_words=0, wakes=[],
        adapts=[], status={}, flag_us={}, trace={}, failures=[], sim_us=0.0,
        phases=[(-0.05, 12), (0.0, 0), (0.5, 1), (0.6, 2), (2.0, 0)])
    assert result.phase_at(-0.1) is None
    assert train.PHASES[result.phase_at(0.55)] == "reset"
    assert train.PHASES[result.phase_at(1.99)] == "trim"
    assert train.PHASES[result.phase_at(5.0)] == "ready"


# post-cursor and eye centre from the model

def _two_step(fraction=0.25, tail_ui=1.0, **overrides):
    """Synthetic parameters whose victim edge reaches (1 - fraction) of its swing at 130 ps and
    the rest tail_ui later, so its pulse has a main cursor of (1 - fraction) and a first
    post-cursor of fraction times the swing, in 0/1 bits."""
    from dataclasses import replace

    parameters = Parameters.synthetic("tt", **overrides)
    times = parameters.response_start + parameters.response_step * np.arange(len(parameters.victim_rise))
    swing = parameters.swing
    edge = 130e-12
    rise = swing * ((1 - fraction) * (times >= edge) + fraction * (times >= edge + tail_ui * parameters.ui))
    return replace(parameters, victim_rise=list(rise), victim_fall=list(-rise), fext=_no_fext(parameters))


def _no_fext(parameters):
    return {side: {edge: [0.0, 0.0] for edge in ("rise", "fall")} for side in ("left", "right")}


def test_cursors_of_a_two_step_edge():
    parameters = _two_step(0.25)
    link = train.eye_link(parameters)
    codes = Codes(thr_hi=36, thr_lo=28, delay=10)
    cursors = train.cursors(link, codes)
    swing = parameters.swing
    print(f"cursors {np.round(cursors * 1e3, 2)} mV, swing {swing * 1e3:.1f} mV")
    assert cursors[0] == pytest.approx(0.75 * swing / 2, abs=2e-4)
    assert cursors[1] == pytest.approx(0.25 * swing / 2, abs=2e-4)
    assert abs(cursors[2]) < 2e-4 and abs(cursors[3]) < 2e-4
    step = train.dac_step(parameters, 32)
    assert train.post_cursor_codes(link, codes) == pytest.approx(0.25 * swing / 2 / step, abs=0.05)

    # a tail two UI after the edge moves to the second post-cursor
    cursors = train.cursors(train.eye_link(_two_step(0.25, tail_ui=2.0)), codes)
    assert abs(cursors[1]) < 2e-4
    assert cursors[2] == pytest.approx(0.25 * swing / 2, abs=2e-4)


def _triangle():
    """Synthetic parameters with an edge that ramps over exactly one UI from 130 ps, so the pulse
    is a triangle whose peak is the tallest conditioned eye."""
    from dataclasses import replace

    parameters = Parameters.synthetic("tt")
    times = parameters.response_start + parameters.response_step * np.arange(len(parameters.victim_rise))
    rise = parameters.swing * np.clip((times - 130e-12) / parameters.ui, 0.0, 1.0)
    return replace(parameters, victim_rise=list(rise), victim_fall=list(-rise), fext=_no_fext(parameters))


def test_eye_centre_at_the_pulse_peak_and_its_copy():
    # The peak, 192.5 ps after a bit's launch, lies under an instant at delay code 4.69 (250 ps
    # + 1.6 ps a code, 5 ps aperture, 1.32 ns launch: 60 + 1.6 c = 5 modulo 62.5 ps), and
    # again 39.06 codes later.
    parameters = _triangle()
    near_copy = train.centring_check(parameters, Codes(thr_hi=32, thr_lo=32, delay=43))
    print(f"from delay 43: tallest at {near_copy.centre}, h1 {near_copy.h1}, post-cursor "
          f"{near_copy.post_cursor:.2f}")
    assert near_copy.centre == [44] and not near_copy.problems
    assert train.centring_check(parameters, Codes(thr_hi=32, thr_lo=32, delay=4)).centre == [5]

    # two codes early, or an h1 of 4 codes on a pulse without a post-cursor, each fail
    assert train.centring_check(parameters, Codes(thr_hi=32, thr_lo=32, delay=42)).problems
    problems = train.centring_check(parameters, Codes(thr_hi=36, thr_lo=28, delay=44)).problems
    assert len(problems) == 1 and "post-cursor" in problems[0]


def test_more_victim_loss_at_8_ghz():
    parameters = Parameters.synthetic("tt")
    for loss_db in (4, 6):
        lossy = train.lossier(parameters, loss_db)
        assert lossy.victim_rise[-1] == parameters.victim_rise[-1]
        assert lossy.fext == parameters.fext and lossy.cancel == parameters.cancel
        ratios = []
        for before, after in ((parameters.victim_rise, lossy.victim_rise),
                              (parameters.victim_fall, lossy.victim_fall)):
            impulse = [np.diff(np.asarray(values)) for values in (before, after)]
            size = 1 << 16
            frequency = np.fft.rfftfreq(size, parameters.response_step)
            index = int(np.argmin(np.abs(frequency - 8e9)))
            spectra = [np.fft.rfft(values, size) for values in impulse]
            ratios.append(20 * np.log10(abs(spectra[1][index]) / abs(spectra[0][index])))
        print(f"{loss_db} dB asked: {ratios[0]:.3f} dB on the rise, {ratios[1]:.3f} dB on the fall")
        assert ratios == pytest.approx([-loss_db, -loss_db], abs=0.05)
    for loss_db in (0, -3, float("nan")):
        with pytest.raises(train.TrainError):
            train.lossier(parameters, loss_db)


# the bench's synthesis case

def _logic_copy(tmp_path, patch=None, script=None):
    copy = tmp_path / "logic"
    copy.mkdir()
    for source in train.LOGIC.glob("*.sv"):
        text = source.read_text()
        (copy / source.name).write_text(patch(source.name, text) if patch else text)
    (copy / "synth.ys").write_text(script if script is not None else (train.LOGIC / "synth.ys").read_text())
    return copy


def test_synthesis_case_passes_the_design(tmp_path):
    print("the bench's synthesis case on the design")
    assert train.synthesis(tmp_path, _logic_copy(tmp_path)) is None
    assert "synth " not in (tmp_path / "elaborate.ys").read_text()


def test_synthesis_case_fails_a_latch(tmp_path):
    def latch(name, text):
        if name != "cosfex_align.sv":
            return text
        text = text.replace("    always_ff @(posedge clk",
                            "    logic held;\n    always_latch if (position[0]) held = data_in[0];\n\n"
                            "    always_ff @(posedge clk", 1)
        return text.replace("data_out  <= data_now;", "data_out  <= data_now ^ {15'd0, held};")
    problem = train.synthesis(tmp_path, _logic_copy(tmp_path, latch))
    print(f"planted latch: {problem}")
    assert problem is not None and "yosys exited" in problem
    assert "Assertion failed" in (tmp_path / "yosys.log").read_text()


def test_synthesis_case_fails_without_its_script_or_synth_step(tmp_path):
    logic = _logic_copy(tmp_path, script="read_slang logic/cosfex_align.sv\nstat\n")
    problem = train.synthesis(tmp_path, logic)
    print(f"no synth step: {problem}")
    assert problem is not None and "0 synth steps" in problem
    (logic / "synth.ys").unlink()
    assert "no synthesis script" in train.synthesis(tmp_path, logic)


def test_cases_on_one_process_match_fresh_runs(tmp_path):
    print("a short case run alone and after other cases on the same process")
    parameters = train.write_parameters(tmp_path, "short", Parameters.synthetic())
    short = train.make_case("short", parameters, wakes=[], bound_us=0.3)
    broken = train.make_case("broken", tmp_path / "missing.json", wakes=[], bound_us=0.3)
    simulator = train.Simulator(tmp_path / "sim")
    alone = simulator.run_many([dict(short)])
    batch = simulator.run_many([broken, dict(short, seed=2), dict(short)])
    assert isinstance(batch[0], train.TrainError) and "missing.json" in str(batch[0])
    for outcome in alone + batch[1:]:
        assert not isinstance(outcome, train.TrainError), outcome
    first, reseeded, last = alone[0][1], batch[1][1], batch[2][1]
    print(f"{len(first['cycles'])} cycles recorded; the last case's cycles start at {last['cycles'][0]}")
    for key in ("cycles", "observed", "tx_victim", "tx_left", "tx_right"):
        assert np.array_equal(first[key], last[key]), key
    assert not np.array_equal(first["observed"], reseeded["observed"])
    assert alone[0][0]["framings"] == batch[2][0]["framings"]
    assert alone[0][0]["codes"] == batch[2][0]["codes"]
