"""Training searches on the link model"""

from dataclasses import replace

import numpy as np
import pytest

from cosfex import train
from cosfex.codes import SLICERS, Codes
from cosfex.model import Link, Parameters

READS = 15


def trim_search(link, slicer, reads=READS):
    """The logic's trim search: sign from the output at code 0 in cal mode, then five bits of
    magnitude kept while the output stays the same, each output a majority of reads samples."""
    force = {"ehi": {"force_hi": 1}, "ohi": {"force_hi": 1}, "elo": {"force_lo": 1},
             "olo": {"force_lo": 1}, "err": {}}[slicer]
    parity = 1 if slicer[0] == "o" else 0

    def output(code):
        codes = Codes(cal=1, **force).with_trim(**{slicer: code})
        first = link.next_instant
        decisions = link.sample(2 * reads + 1, codes)
        index = first + np.arange(2 * reads + 1)
        values = decisions.error if slicer == "err" else decisions.data
        chosen = values[index % 2 == parity][:reads]
        return int(chosen.sum() * 2 > reads)

    q0 = output(0)
    sign = 1 if q0 else -1
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        if output(sign * trial) == q0:
            magnitude = trial
    return sign * magnitude


def offset_table(untrimmed, up, down, bend=0.0):
    """Offset at each trim code -31..31: its own step a code on each sign, slightly bent."""
    codes = np.arange(-31, 32)
    steps = np.where(codes > 0, up * codes, down * codes)
    return list(untrimmed + steps + bend * codes * np.abs(codes))


def search_link(offsets):
    parameters = Parameters.synthetic(offsets=offsets)
    link = Link(parameters, seed=7)
    count = 20_000
    link.launch(np.zeros(count), np.zeros(count), np.zeros(count))
    return parameters, link


def test_trim_search_converges_on_a_known_offset_table():
    offsets = {"ehi": offset_table(41.0e-3, 3.3e-3, 2.6e-3, 8e-6),
               "elo": offset_table(-17.5e-3, 2.9e-3, 3.6e-3),
               "ohi": offset_table(-63.0e-3, 3.1e-3, 3.1e-3, -5e-6),
               "olo": offset_table(5.2e-3, 4.0e-3, 2.2e-3),
               "err": offset_table(-0.8e-3, 3.0e-3, 3.0e-3)}
    parameters, link = search_link(offsets)
    for slicer in SLICERS:
        table = np.abs(np.asarray(offsets[slicer]))
        best = int(np.argmin(table)) - 31
        found = trim_search(link, slicer)
        residual = parameters.offset(slicer, found)
        print(f"{slicer}: untrimmed {offsets[slicer][31] * 1e3:+.1f} mV, trimmed to {found:+d} "
              f"(best {best:+d}), residual {residual * 1e3:+.2f} mV")
        assert abs(found - best) <= 1
        assert abs(residual) < 4.5e-3


def test_reversed_trim_sign_walks_to_a_rail():
    # a trim that moves the trip point the wrong way, as in the reversed-sign netlist slip
    offsets = {slicer: offset_table(value, -3.1e-3, -3.1e-3)
               for slicer, value in zip(SLICERS, (21e-3, -14e-3, 9e-3, -30e-3, 12e-3))}
    _, link = search_link(offsets)
    found = {slicer: trim_search(link, slicer) for slicer in SLICERS}
    print(f"reversed trim sign: {found}")
    assert all(abs(code) == 31 for code in found.values())


# canceller gain trained by the logic on the model

@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    parameters, source = train.corner_parameters("tt")
    print(f"canceller response from {source}")
    folder = tmp_path_factory.mktemp("train")
    result = train.train(parameters, wakes=[], name="canceller_tt", simulator=train.Simulator(folder))
    print(f"trained in {result.train_us:.3f} us, codes {train.describe(result.codes)}, "
          f"{result.cpu_seconds:.1f} CPU s")
    return parameters, result


# Listed miss: on the typical block-run parameters of the merged lane (dummy slicer, range bit),
# training ends the right gain at +4 and the tallest model eye at the trained delay is at +2
# (130.0 against 128.2 mV); the gains follow the correlation at their lag and the adjacent lag
# alike, which balances above the tallest eye on a nearly flat eye.
RIGHT_MISS = pytest.mark.xfail(strict=True, reason="right gain trained +4 against the tallest eye at +2 on "
                               "the typical block-run parameters")


@pytest.mark.parametrize("side", ["left", pytest.param("right", marks=RIGHT_MISS)])
def test_trained_canceller_gain_within_one_code_of_the_best(trained, side):
    parameters, result = trained
    assert result.reached, result.failures
    link = train.eye_link(parameters)
    best, heights = train.best_cancel(link, result.codes, side)
    code = getattr(result.codes, f"cancel_{side}")
    print(f"{side}: trained {code:+d}, tallest eye at {best} ({max(heights.values()) * 1e3:.1f} mV), "
          f"{heights[code] * 1e3:.1f} mV at the trained code")
    assert min(abs(code - value) for value in best) <= 1
