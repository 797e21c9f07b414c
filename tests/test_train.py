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
