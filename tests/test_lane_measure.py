"""Lane measurement on synthetic raw files"""

import dataclasses

import numpy as np
import pytest

import synthetic_lane as synthetic
from cosfex import lane
from cosfex.raw import RawError

LSB = synthetic.VDD / 128


def measured(tmp_path, variant=synthetic.Variant(), timing=synthetic.TIMING):
    raw = tmp_path / "lane.raw"
    stim = synthetic.lane_raw(raw, variant)
    print(f"measuring a synthetic lane with {variant}")
    return lane.measure(synthetic.VDD, timing, stim, raw)


def test_good_lane_passes_with_its_eye(tmp_path):
    result = measured(tmp_path)
    eye = result.eye
    print(f"latency {result.found.latency} (designed {result.designed}), eye {eye.height * 1e3:.2f} mV, "
          f"{eye.width:.3f} UI, margin {result.margin.worst * 1e3:.2f} mV, "
          f"{result.energy.pj_per_bit:.4f} pJ/bit")
    assert result.found.bit_errors == 0
    assert result.found.bits_compared == 8 * lane.COMPARE_WORDS
    assert result.found.latency == result.designed
    assert result.instants >= 255
    assert eye.height == pytest.approx(2 * synthetic.HALF_EYE, abs=0.5e-3)
    assert result.margin.worst == pytest.approx(synthetic.HALF_EYE, abs=0.5e-3)
    assert synthetic.FLAT < eye.width < 1.0 + 1e-6
    assert result.arrival.flight == pytest.approx(synthetic.FLIGHT, abs=1e-12)
    assert result.arrival.launch == pytest.approx(synthetic.TIMING.tx_launch, abs=1e-12)
    assert min(result.neighbour_errors.values()) > 80
    termination = 2 * synthetic.WCK_VOLTS ** 2 / synthetic.WCK_OHM
    # each source delivers VDD/2 through its load while high, half the time
    driver = 2 * synthetic.VDD * (synthetic.VDD / 2 / synthetic.WCK_SOURCE_OHM) / 2
    power = synthetic.VDD * sum(synthetic.CURRENTS.values()) + driver
    assert result.energy.pj_per_bit == pytest.approx(power * lane.UI * 1e12, rel=1e-3)
    assert result.energy.supply_pj["wck_driver"] / result.energy.bits == pytest.approx(
        driver * lane.UI * 1e12, rel=2e-3)
    assert result.wck_termination_pj / result.energy.bits == pytest.approx(termination * lane.UI * 1e12, rel=1e-3)
    assert result.energy.bits % 8 == 0
    assert result.thresholds["thr_lo"] == pytest.approx(synthetic.VREF - synthetic.TAP)
    assert result.margin.offset_even == pytest.approx(0.0, abs=0.1e-3)
    assert result.margin.offset_odd == pytest.approx(0.0, abs=0.1e-3)


@pytest.mark.parametrize("shift", [0.006, -0.004])
def test_phase_offsets_of_a_shifted_odd_phase(tmp_path, shift):
    # Bits at odd positions reach the ckob instants, so the shift lands on the odd phase alone
    result = measured(tmp_path, synthetic.Variant(odd_shift=shift))
    margin = result.margin
    print(f"offsets even {margin.offset_even * 1e3:+.2f}, odd {margin.offset_odd * 1e3:+.2f} mV")
    assert margin.offset_even == pytest.approx(0.0, abs=0.1e-3)
    assert margin.offset_odd == pytest.approx(shift, abs=0.1e-3)
    assert margin.offset_difference == pytest.approx(shift, abs=0.1e-3)
    assert result.eye.height_odd == pytest.approx(2 * synthetic.HALF_EYE, abs=0.5e-3)


@pytest.mark.parametrize("stream", ["left", "right"])
def test_neighbour_stream_fails(tmp_path, stream):
    with pytest.raises(lane.LaneError, match=f"{stream} neighbour"):
        measured(tmp_path, synthetic.Variant(q_stream=stream))


def test_port_swapped_lane_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="rx_in does not show the victim"):
        measured(tmp_path, synthetic.Variant(q_stream="left", rx_stream="left"))


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_output_fails(tmp_path, level):
    with pytest.raises(lane.LaneError, match="q3 stays"):
        measured(tmp_path, synthetic.Variant(stuck={3: level}))


def test_mid_rail_output_fails(tmp_path):
    with pytest.raises(lane.LaneError, match="q5 reads"):
        measured(tmp_path, synthetic.Variant(mid_rail=(5,)))


def test_misnamed_supply_fails(tmp_path):
    with pytest.raises(RawError, match=r"i\(vtx\)"):
        measured(tmp_path, synthetic.Variant(supply_names={"vtx": "vvtx"}))


def test_threshold_outside_the_eye_gives_a_negative_margin(tmp_path):
    # thr_lo 5 mV below the lowest zero after a zero
    shift = -(synthetic.HALF_EYE + 0.005)
    result = measured(tmp_path, synthetic.Variant(thr_lo_shift=shift))
    print(f"margin {result.margin.worst * 1e3:.2f} mV, even {result.margin.even * 1e3:.2f}, "
          f"odd {result.margin.odd * 1e3:.2f}")
    assert result.margin.worst == pytest.approx(-0.005, abs=0.5e-3)
    assert result.margin.even == pytest.approx(-0.005, abs=0.5e-3)
    assert result.found.bit_errors == 0


def test_eye_follows_the_aperture(tmp_path):
    # Sampling 25 ps after the bit centre puts each sample a third of the way down its ramp, where
    # the worst one (after a one, before a zero) and the worst zero (before a one) leave 2A/3.
    late = dataclasses.replace(synthetic.TIMING, aperture=synthetic.TIMING.aperture + 25e-12)
    result = measured(tmp_path, timing=late)
    expected = 2 * synthetic.HALF_EYE / 3
    print(f"eye {result.eye.height * 1e3:.2f} mV at a late aperture, {expected * 1e3:.2f} mV expected")
    assert result.eye.height == pytest.approx(expected, abs=0.5e-3)


def test_short_run_fails(tmp_path):
    raw = tmp_path / "lane.raw"
    stim = synthetic.lane_raw(raw)
    longer = dataclasses.replace(stim, stop=stim.stop + 1e-9)
    with pytest.raises(lane.LaneError, match="stopped"):
        lane.measure(synthetic.VDD, synthetic.TIMING, longer, raw)


def test_wrong_launch_fails(tmp_path):
    early = dataclasses.replace(synthetic.TIMING, tx_launch=synthetic.TIMING.tx_launch - 30e-12)
    raw = tmp_path / "lane.raw"
    stim = synthetic.lane_raw(raw)
    with pytest.raises(lane.LaneError, match="launches"):
        lane.measure(synthetic.VDD, early, stim, raw)


def test_designed_latency_window_is_one_word():
    stim = lane.stimulus(lane.WORDS, synthetic.TIMING)
    received = stim.victim[20:20 + 256]
    found, fits = lane.check_bits(stim, received, 13)
    assert found.latency == 20 and found.bit_errors == 0
    with pytest.raises((lane.LaneError, ValueError)):
        lane.check_bits(stim, received, 29)
    assert lane.check_bits(stim, received, 28)[0].latency == 20
    with pytest.raises(lane.LaneError, match="no full word"):
        lane.check_bits(stim, received, 5)
    print(f"neighbour fits {fits}")
    assert np.all(np.array(list(fits.values())) > 80)
