"""Conditioned eye tests"""

import numpy as np
import pytest

from cosfex.eye import EyeError, conditioned_eye, plot_eye, threshold_margin
from cosfex.prbs import prbs7

UI = 62.5e-12
RAMP = 50e-12
ZERO = 0.35
VREF = 0.56
H1 = 0.04
STEP = 0.25e-12


def nrz(bits, one_even, one_odd, h1=H1, shift_even=0.0, shift_odd=0.0):
    """Piecewise-linear NRZ with a 1-UI ISI tap, ramps of RAMP centred on bit edges.

    Bit n is flat at its level plus h1 * (2 * b(n-1) - 1) over the middle
    UI - RAMP of its slot, so the tap is removed exactly there. Each phase's
    bits can be shifted as a whole.
    """
    previous = np.concatenate([[0], bits[:-1]])
    even = np.arange(bits.size) % 2 == 0
    ones = np.where(even, one_even, one_odd)
    levels = np.where(bits == 1, ones, ZERO) + h1 * (2 * previous - 1) + np.where(even, shift_even, shift_odd)
    starts = np.arange(bits.size) * UI
    time = np.column_stack([starts + RAMP / 2, starts + UI - RAMP / 2]).reshape(-1)
    return time, np.repeat(levels, 2)


def sampled(bits, one_even=0.70, one_odd=0.68, h1=H1, tap=H1, shift_even=0.0, shift_odd=0.0):
    time, volts = nrz(bits, one_even, one_odd, tap, shift_even, shift_odd)
    centres = (np.arange(bits.size) + 0.5) * UI
    kept = np.arange(2, bits.size - 2)
    even, odd = kept[kept % 2 == 0], kept[kept % 2 == 1]
    return dict(time=time, volts=volts, even_instants=centres[even], odd_instants=centres[odd],
                even_bits=bits[even], odd_bits=bits[odd], vref=VREF, h1=h1, ui=UI, step=STEP)


def expected_width(one):
    """Width in UI set by a one after a zero, crossing VREF on the ramp."""
    fraction = (VREF - ZERO) / (one - ZERO)
    return (UI - 2 * (fraction - 0.5) * RAMP) / UI


BITS = prbs7(512, seed=0x4B)


@pytest.mark.parametrize("one_even, one_odd", [(0.70, 0.68), (0.68, 0.70)])
def test_known_eye_worse_phase_taken(one_even, one_odd):
    eye = conditioned_eye(**sampled(BITS, one_even, one_odd))
    print(f"height {eye.height_even * 1e3:.2f}/{eye.height_odd * 1e3:.2f} mV, "
          f"width {eye.width_even:.4f}/{eye.width_odd:.4f} UI")
    assert eye.height_even == pytest.approx(one_even - ZERO, rel=0.01)
    assert eye.height_odd == pytest.approx(one_odd - ZERO, rel=0.01)
    assert eye.height == pytest.approx(0.33, rel=0.01)
    assert eye.width_even == pytest.approx(expected_width(one_even), abs=STEP / UI)
    assert eye.width_odd == pytest.approx(expected_width(one_odd), abs=STEP / UI)
    assert eye.width == pytest.approx(expected_width(0.68), abs=STEP / UI)
    assert eye.width == pytest.approx(0.7818, abs=STEP / UI)
    assert eye.centre_even == pytest.approx(0, abs=STEP)
    assert eye.even_samples.size == eye.even_bits.size == 253
    assert eye.odd_samples.size == eye.odd_bits.size == 254


def test_wrong_h1_or_swapped_clocks_change_answer():
    correct = conditioned_eye(**sampled(BITS))
    flipped = conditioned_eye(**(sampled(BITS) | {"h1": -H1}))
    none = conditioned_eye(**(sampled(BITS) | {"h1": 0.0}))
    print(f"height {correct.height * 1e3:.1f} mV, h1 none {none.height * 1e3:.1f} mV, "
          f"flipped {flipped.height * 1e3:.1f} mV")
    assert none.height == pytest.approx(0.33 - 2 * H1, rel=0.01)
    assert flipped.height == pytest.approx(0.33 - 4 * H1, rel=0.01)

    # Give each phase the other phase's instants
    case = sampled(BITS)
    case["even_instants"], case["odd_instants"] = case["odd_instants"], case["even_instants"]
    swapped = conditioned_eye(**case)
    assert swapped.height < 0 and swapped.width == 0


def test_closed_eye_negative_height_zero_width():
    case = sampled(BITS) | {"vref": 0.30}
    eye = conditioned_eye(**case)
    assert eye.height == pytest.approx(0.33, rel=0.01) and eye.width == 0
    eye = conditioned_eye(**sampled(BITS, tap=0.2, h1=0.0))
    assert eye.height == pytest.approx(0.33 - 0.4, rel=0.01) and eye.width == 0


def test_bad_inputs_raise():
    good = sampled(BITS)
    volts = good["volts"].copy()
    volts[300] = np.nan
    with pytest.raises(EyeError, match="NaN"):
        conditioned_eye(**(good | {"volts": volts}))
    with pytest.raises(EyeError, match="matching"):
        conditioned_eye(**(good | {"even_bits": good["even_bits"][:-1]}))
    with pytest.raises(EyeError, match="matching"):
        conditioned_eye(**(good | {"volts": good["volts"][:-1]}))
    with pytest.raises(EyeError, match="leave the waveform"):
        conditioned_eye(**(good | {"even_instants": good["even_instants"] + 4 * UI,
                                   "odd_instants": good["odd_instants"] + 4 * UI}))
    with pytest.raises(EyeError, match="alternate"):
        conditioned_eye(**(good | {"odd_instants": good["odd_instants"][:-3],
                                   "odd_bits": good["odd_bits"][:-3]}))
    with pytest.raises(EyeError, match="at least 200"):
        conditioned_eye(**(good | {"min_count": 200}))
    with pytest.raises(EyeError, match="other than 0 and 1"):
        conditioned_eye(**(good | {"even_bits": good["even_bits"] * 2}))


def test_plot_writes_png(tmp_path):
    eye = conditioned_eye(**sampled(BITS))
    plot_eye(eye, tmp_path / "eye.png")
    data = (tmp_path / "eye.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 300_000


def margin_inputs(bits, one_even=0.70, one_odd=0.68, shift_even=0.0, shift_odd=0.0):
    values = sampled(bits, one_even, one_odd, shift_even=shift_even, shift_odd=shift_odd)
    return {key: values[key] for key in ("time", "volts", "even_instants", "odd_instants", "even_bits", "odd_bits")}


@pytest.mark.parametrize("one_even, one_odd", [(0.70, 0.68), (0.68, 0.70)])
def test_margin_about_thresholds_known_answer(one_even, one_odd):
    # Conditioned, a one sits at one_even or one_odd and a zero at ZERO, so the thresholds at
    # VREF +- H1 leave the ones one - VREF and the zeros VREF - ZERO.
    margin = threshold_margin(**margin_inputs(BITS, one_even, one_odd), thr_hi=VREF + H1, thr_lo=VREF - H1)
    print(f"margin even {margin.even * 1e3:.2f} mV, odd {margin.odd * 1e3:.2f} mV")
    assert margin.even == pytest.approx(min(one_even - VREF, VREF - ZERO), abs=1e-6)
    assert margin.odd == pytest.approx(min(one_odd - VREF, VREF - ZERO), abs=1e-6)
    assert margin.worst == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("shift_even, shift_odd", [(0.0, 0.006), (0.006, 0.0), (-0.003, 0.004)])
def test_phase_offsets_follow_a_shifted_phase(shift_even, shift_odd):
    # Thresholds about the middle of the unshifted eye, so each offset is its phase's shift
    middle = (0.70 + ZERO) / 2
    inputs = margin_inputs(BITS, 0.70, 0.70, shift_even, shift_odd)
    margin = threshold_margin(**inputs, thr_hi=middle + H1, thr_lo=middle - H1)
    print(f"offset even {margin.offset_even * 1e3:+.2f} mV, odd {margin.offset_odd * 1e3:+.2f} mV, "
          f"difference {margin.offset_difference * 1e3:+.2f} mV")
    assert margin.offset_even == pytest.approx(shift_even, abs=1e-6)
    assert margin.offset_odd == pytest.approx(shift_odd, abs=1e-6)
    assert margin.offset_difference == pytest.approx(shift_odd - shift_even, abs=1e-6)
    assert margin.worst == pytest.approx(0.70 - middle - max(abs(shift_even), abs(shift_odd)), abs=1e-6)


def test_phase_offset_of_an_unequal_eye():
    # Ones at 0.70 (even) and 0.68 (odd), zeros at ZERO, thresholds about VREF
    margin = threshold_margin(**margin_inputs(BITS), thr_hi=VREF + H1, thr_lo=VREF - H1)
    assert margin.offset_even == pytest.approx((0.70 + ZERO) / 2 - VREF, abs=1e-6)
    assert margin.offset_odd == pytest.approx((0.68 + ZERO) / 2 - VREF, abs=1e-6)
    assert margin.offset_difference == pytest.approx(-0.010, abs=1e-6)


def test_phase_without_zeros_fails():
    inputs = margin_inputs(BITS)
    inputs["odd_bits"] = np.ones_like(inputs["odd_bits"])
    with pytest.raises(EyeError, match="odd phase has"):
        threshold_margin(**inputs, thr_hi=VREF + H1, thr_lo=VREF - H1)


def test_threshold_outside_the_eye_gives_a_negative_margin():
    # thr_lo 10 mV below the zeros that follow a zero
    inputs = margin_inputs(BITS)
    margin = threshold_margin(**inputs, thr_hi=VREF + H1, thr_lo=ZERO - H1 - 0.010)
    assert margin.worst == pytest.approx(-0.010, abs=1e-6)

    # thr_hi above the ones that follow a one, given as a waveform
    high = np.full(inputs["time"].shape, 0.70 + H1 + 0.005)
    margin = threshold_margin(**inputs, thr_hi=high, thr_lo=VREF - H1)
    assert margin.even == pytest.approx(-0.005, abs=1e-6)
    assert margin.odd == pytest.approx(-0.025, abs=1e-6)


def test_margin_picks_the_threshold_by_the_previous_bit():
    # Swapping the thresholds must cost twice the tap on every sample
    inputs = margin_inputs(BITS)
    right = threshold_margin(**inputs, thr_hi=VREF + H1, thr_lo=VREF - H1)
    swapped = threshold_margin(**inputs, thr_hi=VREF - H1, thr_lo=VREF + H1)
    assert swapped.worst == pytest.approx(right.worst - 2 * H1, abs=1e-6)


@pytest.mark.parametrize("thr_hi", [np.nan, np.zeros(3)])
def test_margin_refuses_garbled_thresholds(thr_hi):
    with pytest.raises(EyeError):
        threshold_margin(**margin_inputs(BITS), thr_hi=thr_hi, thr_lo=VREF - H1)
