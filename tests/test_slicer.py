"""Slicer bench"""

import numpy as np
import pytest

from cosfex import mismatch, slicer, spice

LSB = 2e-3


def run_control(tmp_path, body):
    """Run control lines in ngspice on a one-resistor circuit and return the log."""
    deck = f"* control only\nvone one 0 1\nrone one 0 1k\n.control\nop\n{body}\n.endc\n.end\n"
    return spice.run(tmp_path, "control", deck, report=None).log


def search_on(tmp_path, offsets, undecided=()):
    """Trim code and the codes tried, for a slicer whose cal-mode offset at code c is offsets[c + 31].

    In cal mode both inputs are equal, so the slicer decides 1 exactly when its offset is negative.
    At the codes in undecided it does not regenerate, and its latch reads as the table says.
    """
    lines = ["let table = vector(63)", "let ties = vector(63)", "let swing = 0.02"]
    lines += [f"let table[{index}] = {int(value < 0)}" for index, value in enumerate(offsets)]
    lines += [f"let ties[{index}] = {int(index - 31 in undecided)}" for index in range(63)]
    decide = ('let decision = table[code + 31]\nlet decided = 1 - ties[code + 31]\n'
              'echo "tried = $&code"')
    log = run_control(tmp_path, "\n".join(lines) + "\n" + slicer.search_block(decide)
                      + '\necho "trim_code = $&trim"')
    tried = [int(float(line.split("=")[1])) for line in log.splitlines() if line.startswith("tried =")]
    return int(spice.measures(log, ["trim_code"])["trim_code"]), tried


def linear(start):
    """Offsets of codes -31..31 on a slicer with a 2 mV trim step; positive codes raise them."""
    return start + np.arange(-31, 32) * LSB


def test_search_finds_the_last_code_before_the_output_flips(tmp_path):
    print("running the trim search on a table with a 7.3 mV offset")
    code, tried = search_on(tmp_path, linear(7.3e-3))
    assert tried == [0, -16, -8, -4, -2, -3]
    assert code == -3


def test_search_for_a_negative_offset_goes_positive(tmp_path):
    code, tried = search_on(tmp_path, linear(-12.9e-3))
    assert tried == [0, 16, 8, 4, 6, 7]
    assert code == 6


@pytest.mark.parametrize("start, expected", [(0.5e-3, 0), (-0.5e-3, 0), (-80e-3, 31), (80e-3, -31)])
def test_search_ends_at_zero_or_a_rail(tmp_path, start, expected):
    code, _ = search_on(tmp_path, linear(start))
    assert code == expected


def test_search_follows_the_logic_on_a_table_that_is_not_monotonic(tmp_path):
    # a bump at code -6 keeps the output low there, so the search keeps -6 although -5 is lower
    offsets = linear(9e-3)
    offsets[-6 + 31] = 0.5e-3
    code, tried = search_on(tmp_path, offsets)
    assert tried == [0, -16, -8, -4, -6, -7]
    assert code == -6


def bisect_on(tmp_path, true_offset, low, high, widenings=6, band=0.0):
    """Offset the bisection finds on a slicer that decides 1 above true_offset, and its decisions.

    The stub takes rx_in as the pad level itself (gain 1, no intercept) against a zero threshold.
    It does not regenerate within band (V) of its offset.
    """
    decide = ("let difference = level\nlet decision = level gt true_offset\n"
              "let decided = abs(level - true_offset) gt band\nlet swing = 0.02\n"
              "let decisions = decisions + 1")
    body = "\n".join([f"let true_offset = {true_offset}", f"let band = {band}",
                      "let threshold = 0", "let intercept = 0",
                      "let gain = 1", "let decisions = 0", "let code = 0",
                      f"let low = {low}", f"let high = {high}",
                      slicer.offset_block(decide, widenings=widenings),
                      'echo "found = $&offset"', 'echo "decisions = $&decisions"'])
    values = spice.measures(run_control(tmp_path, body), ["found", "decisions"])
    return values["found"], values["decisions"]


@pytest.mark.parametrize("true_offset", [3.21e-3, -2.7e-3, 0.0])
def test_bisection_finds_an_offset_inside_its_bracket(tmp_path, true_offset):
    found, decisions = bisect_on(tmp_path, true_offset, -4e-3, 4e-3)
    assert found == pytest.approx(true_offset, abs=0.1e-3)
    assert decisions <= 7


@pytest.mark.parametrize("true_offset", [-9.3e-3, 14.6e-3])
def test_bisection_widens_past_a_wrong_bracket(tmp_path, true_offset):
    found, _ = bisect_on(tmp_path, true_offset, -4e-3, 4e-3)
    assert found == pytest.approx(true_offset, abs=0.1e-3)


def test_bisection_that_never_brackets_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no offset found"):
        bisect_on(tmp_path, 0.5, -4e-3, 4e-3, widenings=2)


@pytest.mark.parametrize("true_offset", [0.0, -4e-3, 4e-3, 2e-3 + 1e-7])
def test_bisection_takes_a_tie_as_the_trip_point(tmp_path, true_offset):
    # the first target, either end and a later target each fall within 1 uV of the offset
    print(f"bisecting a slicer that ties within 1 uV of {true_offset * 1e3:+.4f} mV")
    found, decisions = bisect_on(tmp_path, true_offset, -4e-3, 4e-3, band=1e-6)
    assert found == pytest.approx(true_offset, abs=0.1e-3)
    assert decisions <= 12


def test_bisection_of_a_slicer_that_never_regenerates_fails(tmp_path):
    print("bisecting a slicer that never regenerates")
    with pytest.raises(spice.SpiceError, match=f"{slicer.NO_DECISION}, so the slicer has no offset"):
        bisect_on(tmp_path, 1e-3, -4e-3, 4e-3, band=1.0)


def test_search_keeps_the_latch_at_a_tie(tmp_path):
    code, tried = search_on(tmp_path, linear(7.3e-3), undecided=(-4,))
    assert tried == [0, -16, -8, -4, -2, -3]
    assert code == -3


def test_search_of_a_slicer_that_never_regenerates_fails(tmp_path):
    print("running the trim search on a slicer that never regenerates")
    with pytest.raises(spice.SpiceError, match=f"{slicer.NO_DECISION}, so the slicer cannot be trimmed"):
        search_on(tmp_path, linear(7.3e-3), undecided=tuple(range(-31, 32)))


def guided_on(tmp_path, truth):
    """Offsets and decision count of the guided search on a stub slicer whose offset at code c
    is truth[c]."""
    lines = ["let truth = vector(63)"]
    lines += [f"let truth[{code + 31}] = {value:.6e}" for code, value in truth.items()]
    decide = ("let difference = level\nlet decision = level gt truth[code + 31]\n"
              "let decided = 1\nlet swing = 0.02\nlet decisions = decisions + 1")
    body = "\n".join(lines + ["let threshold = 0", "let intercept = 0", "let gain = 1", "let decisions = 0",
                              slicer.guided_body(decide), 'echo "decisions = $&decisions"'])
    codes = (0, *slicer.TABLE_CODES)
    values = spice.measures(run_control(tmp_path, body), [f"offset_code_{code}" for code in codes] + ["decisions"])
    return {code: values[f"offset_code_{code}"] for code in codes}, values["decisions"]


def guide_shifts(scale_plus, scale_minus):
    units = (1, 2, 4, 8, 16, 31)
    return {sign * unit: sign * unit * slicer.GUIDE[sign][index] * (scale_plus if sign > 0 else scale_minus)
            for sign in (1, -1) for index, unit in enumerate(units)}


def test_guided_search_measures_every_code_near_its_guide(tmp_path):
    print("running the guided search on a slicer 8% weaker than its guide, with 0.2 mV of spread")
    shifts = guide_shifts(0.92, 0.95)
    spread = dict(zip(slicer.TABLE_CODES, (0.2, -0.2, 0.1, 0.2, -0.2, 0.2, 0.0, -0.1, 0.2, -0.2, 0.0, 0.1)))
    truth = {code: 6.3e-3 + shifts[code] + spread[code] * 1e-3 for code in slicer.TABLE_CODES}
    truth[0] = 6.3e-3
    found, decisions = guided_on(tmp_path, truth)
    for code, value in found.items():
        assert value == pytest.approx(truth[code], abs=0.1e-3), code
    print(f"{decisions:.0f} decisions")
    assert decisions <= 60


def test_guided_search_widens_past_a_wrong_guide(tmp_path):
    shifts = guide_shifts(1.2, 0.8)
    truth = {code: -4.1e-3 + shifts[code] for code in slicer.TABLE_CODES}
    truth[0] = -4.1e-3
    truth[4] += 1.7e-3
    truth[-31] -= 3e-3
    found, _ = guided_on(tmp_path, truth)
    for code, value in found.items():
        assert value == pytest.approx(truth[code], abs=0.1e-3), code


def shifts_of(per_unit):
    """Shifts at TABLE_CODES for a trim whose shift per unit capacitor is per_unit(count)."""
    return {code: np.sign(code) * abs(code) * per_unit(abs(code)) for code in slicer.TABLE_CODES}


def test_table_of_a_linear_trim_is_linear():
    table = slicer.shift_table(shifts_of(lambda count: LSB))
    assert table == pytest.approx(np.arange(-31, 32) * LSB)


def test_table_interpolates_the_shift_per_unit():
    # 2.6 mV a unit at 1 unit falling to 2.1 mV at 31, linear in the count between 16 and 31
    per_unit = {1: 2.6e-3, 2: 2.5e-3, 4: 2.45e-3, 8: 2.4e-3, 16: 2.3e-3, 31: 2.1e-3}
    table = slicer.shift_table(shifts_of(per_unit.get))
    assert table[31 + 21] == pytest.approx(21 * (2.3e-3 - 0.2e-3 * 5 / 15))
    assert table[31 - 12] == pytest.approx(-12 * 2.35e-3)
    assert table[31] == 0
    assert table[31 + 16] == pytest.approx(16 * 2.3e-3)


def test_table_keeps_each_side_apart():
    shifts = {code: (3e-3 if code > 0 else 1e-3) * code for code in slicer.TABLE_CODES}
    table = slicer.shift_table(shifts)
    assert table[31 + 5] == pytest.approx(15e-3)
    assert table[31 - 5] == pytest.approx(-5e-3)


def test_table_without_a_code_fails():
    shifts = shifts_of(lambda count: LSB)
    del shifts[-16]
    with pytest.raises(slicer.SlicerError):
        slicer.shift_table(shifts)


def test_bit_sum_adds_the_bits_of_its_own_side():
    shifts = {code: float(code) for code in slicer.TABLE_CODES}
    shifts[-4] = -100.0
    assert slicer.bit_sum(shifts, 21) == 21
    assert slicer.bit_sum(shifts, -21) == -117


def draw(residual, untrimmed, rise=25e-12, fall=26e-12):
    return {"trim_code": 0, "residual_offset": residual, "untrimmed_offset": untrimmed,
            "resolve_rise": rise, "resolve_fall": fall, "overdrive_rise": 0.01,
            "overdrive_fall": -0.01, "decisions": 17}


def nominal():
    offsets = {0: 1e-3}
    offsets.update({code: 1e-3 + code * LSB for code in (*slicer.TABLE_CODES, *slicer.CHECK_CODES)})
    return offsets


def test_summary_known_answers():
    draws = [draw(1e-3, 10e-3), draw(-3e-3, -10e-3, rise=31e-12), draw(2e-3, 0.0)]
    figures = slicer.summary(draws, nominal(), (5e-12, 6e-12))
    assert figures["offset_residual_mv"] == pytest.approx(3.0)
    assert figures["samples"] == 3
    assert figures["resolve_ps"] == pytest.approx(31.0)
    assert figures["offset_sigma_mv"] == pytest.approx(10.0)
    assert figures["trim_lsb_mv"] == pytest.approx(2.0)
    assert figures["trim_range_mv"] == pytest.approx(62.0)
    assert figures["trim_range_sigma"] == pytest.approx(6.2)
    assert figures["table_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["additivity_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["aperture_offset_ps"] == pytest.approx(5.5)


def test_summary_worst_in_either_order():
    first = [draw(-6e-3, 1e-3, fall=40e-12), draw(5e-3, 2e-3, rise=30e-12)]
    for draws in (first, first[::-1]):
        figures = slicer.summary(draws, nominal(), (5e-12, 5e-12))
        assert figures["offset_residual_mv"] == pytest.approx(6.0)
        assert figures["resolve_ps"] == pytest.approx(40.0)


def test_summary_range_is_the_shorter_side():
    offsets = nominal()
    offsets[-31] = 1e-3 - 40e-3
    figures = slicer.summary([draw(0.0, 5e-3), draw(0.0, -5e-3)], offsets, (0.0, 0.0))
    assert figures["trim_range_mv"] == pytest.approx(40.0)
    assert figures["additivity_error_mv"] > 20


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_summary_rejects_a_figure_that_is_not_a_number(bad):
    with pytest.raises(slicer.SlicerError):
        slicer.summary([draw(bad, 0.0), draw(0.0, 1e-3)], nominal(), (0.0, 0.0))


def test_summary_rejects_no_draws_a_missing_code_and_a_negative_time():
    with pytest.raises(slicer.SlicerError):
        slicer.summary([], nominal(), (0.0, 0.0))
    offsets = nominal()
    del offsets[21]
    with pytest.raises(slicer.SlicerError):
        slicer.summary([draw(0.0, 1e-3), draw(0.0, 2e-3)], offsets, (0.0, 0.0))
    with pytest.raises(slicer.SlicerError):
        slicer.summary([draw(0.0, 1e-3, rise=-1e-12), draw(0.0, 2e-3)], nominal(), (0.0, 0.0))


def test_series_resistor_is_read_from_the_receiver(tmp_path):
    receiver = tmp_path / "receiver.sp"
    receiver.write_text("* receiver\nRs pad rx_in {300*res_scale} $ ESD\n")
    assert slicer.series_resistor(receiver) == "{300*res_scale}"
    receiver.write_text("* receiver\nRt pad vdd 40\n")
    with pytest.raises(slicer.SlicerError):
        slicer.series_resistor(receiver)
    assert slicer.series_resistor().startswith("{")


LOG = """trim_code = -8
residual_offset = 0.0004
resolve_rise = 2.6e-11
resolve_fall = 2.8E-11
resolve_bound = 0
overdrive_rise = 0.00999
overdrive_fall = -0.01002
untrimmed_offset = 0.0202
level_shift = 0.0021
step_shift = -8e-05
decisions = 17
"""


def test_draw_body_prints_every_draw_figure():
    body = slicer.draw_body(np.zeros(63)) + slicer.control(
        spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, "h", "n", "f"),
        slicer.Network(0.5, 3000, 3e-13, 0.5, 0.35), "")
    for name in slicer.DRAW_FIGURES:
        assert f'echo "{name} = $&' in body, name


def test_control_alters_each_device_in_its_child():
    print("writing the alter lines of one lane draw")
    draw = mismatch.draw(slicer.SLICER, slicer.LANE_SEED, slicers=("dut",))["dut"]
    text = slicer.control(spice.Corner("tt", "tt", 0.7, 25, 1, 1, 1, "h", "n", "f"),
                          slicer.Network(0.5, 3000, 3e-13, 0.5, 0.35), "", draw)
    alters = [line for line in text.splitlines() if line.startswith("alter @n.")]
    assert len(alters) == len(draw) == 71
    assert f"alter @n.xdut.xcore.nina[delvtrand]={draw['ina']:.6e}" in alters
    assert f"alter @n.xdut.xcodes.nena0n[delvtrand]={draw['ena0n']:.6e}" in alters
    assert sum(".xcodes." in line for line in alters) == 34


def test_bench_probes_reach_into_the_core():
    blocks = slicer.evaluation_block() + slicer.resolve_block()
    assert "v(xdut.xcore.oa)" in blocks and "v(xdut.xcore.ob)" in blocks
    assert "v(xdut.oa)" not in blocks and "v(xdut.ob)" not in blocks


def test_draw_values_are_read_from_the_log():
    values = slicer.draw_values(LOG, 11)
    assert values["trim_code"] == -8
    assert values["resolve_fall"] == pytest.approx(28e-12)
    assert values["untrimmed_offset"] == pytest.approx(20.2e-3)


@pytest.mark.parametrize("change", [
    ("overdrive_rise = 0.00999", "overdrive_rise = 0.0091"),
    ("overdrive_fall = -0.01002", "overdrive_fall = 0.01002"),
    ("trim_code = -8", "trim_code = -8.5"),
    ("trim_code = -8", "trim_code = 40"),
    ("resolve_rise = 2.6e-11\n", ""),
    ("resolve_bound = 0", "resolve_bound = 0.5"),
    ("untrimmed_offset = 0.0202", "untrimmed_offset = nan"),
])
def test_draw_values_reject_a_garbled_log(change):
    with pytest.raises((slicer.SlicerError, spice.SpiceError)):
        slicer.draw_values(LOG.replace(*change), 11)


def resolve_on(tmp_path, q_wave, oa_wave, ob_wave):
    """resolve_rise, resolve_fall and resolve_bound of resolve_block on a stub whose q, oa and ob
    follow the given PWL points, with the clock crossing VDD/2 at 150 and 275 ps (rising) and
    212.5 and 337.5 ps (falling). rx_in is the pad source itself against thr at 0.5 V. oa and ob
    sit one level down, in xdut.xcore, as in the slicer cell."""
    deck = f"""* resolve stub
.subckt core vdd
voa oa 0 pwl({oa_wave})
vob ob 0 pwl({ob_wave})
.ends
.subckt cell vdd
xcore vdd core
.ends
xdut vdd cell
vdd vdd 0 0.7
vclk clk 0 pulse(0 0.7 20p 10p 10p 52.5p 125p)
vq q 0 pwl({q_wave})
vqb qb 0 0
vthr thr 0 0.5
vpad pad_dc 0 dc 0.5
vstep rx_in pad_dc pulse(0 0 {slicer.STEP_UP:g} 10p 10p {slicer.STEP_WIDTH:g} 1n)
vcal cal 0 0
vtsign tsign 0 0
{chr(10).join(f"vt{bit} t{bit} 0 0" for bit in range(slicer.BITS))}
rload rx_in 0 1k
.control
let supply = 0.7
let half = 0.35
let threshold = 0.5
let gain = 1
let intercept = 0
let offset = 0
let code = 0
let level_shift = 0
let step_shift = 0
{slicer.resolve_block()}
echo "resolve_rise = $&resolve_rise"
echo "resolve_fall = $&resolve_fall"
echo "resolve_bound = $&resolve_bound"
.endc
.end
"""
    log = spice.run(tmp_path, "resolve", deck, report=None).log
    return spice.measures(log, ["resolve_rise", "resolve_fall", "resolve_bound"])


HIGH = "0 0.7 1n 0.7"


def test_resolve_times_a_decision_in_its_window(tmp_path):
    print("timing a stub decision 25 ps after each clock crossing")
    q_wave = "0 0 170p 0 180p 0.7 295p 0.7 305p 0 1n 0"
    oa_wave = "0 0.7 165p 0.7 170p 0 215p 0 220p 0.7 1n 0.7"
    ob_wave = "0 0.7 290p 0.7 295p 0 340p 0 345p 0.7 1n 0.7"
    values = resolve_on(tmp_path, q_wave, oa_wave, ob_wave)
    assert values["resolve_rise"] == pytest.approx(25e-12, abs=0.5e-12)
    assert values["resolve_fall"] == pytest.approx(25e-12, abs=0.5e-12)
    assert values["resolve_bound"] == 0


@pytest.mark.parametrize("q_wave, oa_wave", [
    ("0 0 1n 0", HIGH),
    # q drifts up late in the window while oa stays high: the latch, not a decision
    ("0 0 190p 0 210p 0.7 1n 0.7", HIGH),
    # oa falls but q only crosses after the clock falls
    ("0 0 205p 0 225p 0.7 1n 0.7", "0 0.7 200p 0.7 205p 0 215p 0 220p 0.7 1n 0.7"),
])
def test_resolve_without_a_decision_in_its_window_is_a_bound(tmp_path, q_wave, oa_wave):
    values = resolve_on(tmp_path, q_wave, oa_wave, HIGH)
    assert values["resolve_bound"] == 1
    assert max(values["resolve_rise"], values["resolve_fall"]) == pytest.approx(62.5e-12, abs=0.5e-12)


def test_early_clock_keeps_each_read_as_far_from_the_edge():
    lines = dict(line.split(" = ") for line in slicer.early_clock().splitlines() if line.startswith("let "))
    quiet, read, stop = (float(lines[f"let {name}"]) for name in ("quiet_at", "read_at", "stop_at"))
    assert quiet == pytest.approx(slicer.EARLY_CLOCK)
    assert read - quiet == pytest.approx(slicer.READ - slicer.CLOCK_DELAY)
    assert stop - quiet == pytest.approx(slicer.STOP - slicer.CLOCK_DELAY)
    assert f" {slicer.EARLY_CLOCK:g} 10p 10p 52.5p 125p" in slicer.early_clock()


@pytest.mark.parametrize("level, good", [(0.525006, True), (0.5250 + 3.9 * 0.7 / 128, True),
                                         (0.199489, False), (0.5250 - 4.1 * 0.7 / 128, False),
                                         (float("nan"), False)])
def test_network_level_far_from_its_code_fails(level, good):
    print(f"DAC level {level} V at code {slicer.NETWORK_CODE}")
    if good:
        slicer.check_network_level(level, 0.7)
    else:
        with pytest.raises(slicer.SlicerError, match="false operating point"):
            slicer.check_network_level(level, 0.7)
