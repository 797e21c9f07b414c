"""Reference DAC bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ref_dac_post", ROOT / "benches" / "ref_dac_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD = 0.7
LSB = VDD / 128
SLOT = 6e-9
TAU = 0.9e-9


def ideal(code):
    return VDD * (64 + code) / 128


def bit_waveforms(code):
    return [np.where((code >> bit) & 1, VDD, 0.0) for bit in range(6)]


def counting_sweep(levels, points=40):
    """Time, code and output of a sweep that holds each code one slot at exactly its level."""
    time = np.linspace(0, 64 * SLOT, 64 * points, endpoint=False)
    code = (time // SLOT).astype(int)
    return time, code, np.asarray(levels)[code]


def write_raw(path, names, columns):
    """Binary raw file in ngspice's layout, time first."""
    table = np.column_stack(columns).astype("<f8")
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    path.write_bytes("\n".join(header + ["Binary:"]).encode() + b"\n" + table.tobytes())


# code decoding and spans

def test_decode_reads_bit_zero_first():
    code = np.array([0, 1, 2, 37, 63])
    print("decoding five codes")
    assert list(post.decode(bit_waveforms(code), VDD)) == [0, 1, 2, 37, 63]


def test_decode_needs_six_bits():
    with pytest.raises(post.MeasureError):
        post.decode(bit_waveforms(np.array([1]))[:5], VDD)


def test_spans_drop_a_code_change_in_progress():
    time = np.array([0, 1, 2, 2.01, 2.02, 3]) * 1e-9
    code = np.array([31, 31, 31, 63, 32, 32])
    spans = post.segments(time, code)
    print("spans", spans)
    assert [value for value, _, _ in spans] == [31, 32]
    assert spans[0][2] == pytest.approx(2.01e-9)
    assert spans[1][1] == pytest.approx(2.02e-9)


# linearity

def test_linearity_of_an_exact_ladder_is_zero():
    levels = ideal(np.arange(64))
    inl, smallest, largest = post.linearity(levels, VDD)
    assert inl == pytest.approx(0, abs=1e-9)
    assert smallest == pytest.approx(1) and largest == pytest.approx(1)


@pytest.mark.parametrize("code", [0, 40, 63])
def test_linearity_finds_one_bad_code(code):
    levels = ideal(np.arange(64))
    levels[code] += 0.3 * LSB
    inl, smallest, largest = post.linearity(levels, VDD)
    assert inl == pytest.approx(0.3)
    if 0 < code < 63:
        assert smallest == pytest.approx(0.7) and largest == pytest.approx(1.3)


def test_linearity_counts_a_gain_error():
    levels = ideal(np.arange(64)) * 1.01
    inl, smallest, _ = post.linearity(levels, VDD)
    assert inl == pytest.approx(0.01 * (64 + 63))
    assert smallest == pytest.approx(1.01)


def test_linearity_sees_a_non_monotonic_step():
    levels = ideal(np.arange(64))
    levels[32] -= 1.5 * LSB
    assert post.linearity(levels, VDD)[1] == pytest.approx(-0.5)


def test_linearity_needs_64_levels():
    with pytest.raises(post.MeasureError):
        post.linearity(ideal(np.arange(63)), VDD)


def test_sweep_levels_read_each_code_at_its_end():
    levels = ideal(np.arange(64)) + np.linspace(0, 0.2, 64) * LSB
    time, code, out = counting_sweep(levels)
    found = post.sweep_levels(time, out, post.segments(time, code))
    assert np.allclose(found, levels)


def test_sweep_levels_refuse_a_sweep_that_skips_a_code():
    time, code, out = counting_sweep(ideal(np.arange(64)))
    code[code == 17] = 16
    with pytest.raises(post.MeasureError):
        post.sweep_levels(time, out, post.segments(time, code))


def test_sweep_levels_refuse_swapped_bits():
    time, code, out = counting_sweep(ideal(np.arange(64)))
    swapped = (code & ~0b11) | ((code & 1) << 1) | ((code >> 1) & 1)
    bits = bit_waveforms(swapped)
    with pytest.raises(post.MeasureError):
        post.sweep_levels(time, out, post.segments(time, post.decode(bits, VDD)))


# settling

def rc_step(start, final, begin, tau=TAU, stop=10e-9, points=20001):
    time = np.linspace(0, stop, points)
    out = np.where(time < begin, start, final + (start - final) * np.exp(-(time - begin) / tau))
    return time, out


@pytest.mark.parametrize("start,final", [(ideal(0), ideal(63)), (ideal(63), ideal(0))])
def test_settle_time_of_an_rc_step(start, final):
    time, out = rc_step(start, final, 1e-9)
    expected = TAU * np.log(abs(final - start) / (LSB / 2))
    found = post.settle_time(time, out, 1e-9, 10e-9, final, LSB / 2)
    print(f"settle {found * 1e9:.4f} ns, expected {expected * 1e9:.4f} ns")
    assert found == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time, out = rc_step(ideal(0), ideal(63), 1e-9)
    out = out + np.where((time > 7e-9) & (time < 7.2e-9), LSB, 0)
    assert post.settle_time(time, out, 1e-9, 10e-9, ideal(63), LSB / 2) == pytest.approx(6.2e-9, abs=2e-12)


def test_settle_time_is_none_when_still_outside():
    time, out = rc_step(ideal(0), ideal(63), 1e-9, tau=3e-9)
    assert post.settle_time(time, out, 1e-9, 10e-9, ideal(63), LSB / 2) is None


def test_settle_time_against_the_wrong_final_level():
    time, out = rc_step(ideal(0), ideal(63), 1e-9)
    assert post.settle_time(time, out, 1e-9, 10e-9, ideal(62), LSB / 2) is None


def test_step_windows_find_both_steps_in_either_order():
    spans = [(29, 0, 1), (0, 1, 2), (63, 2, 3), (0, 3, 4)]
    assert post.step_windows(spans, 0, 63) == ((2, 3), (3, 4))
    spans = [(63, 0, 1), (0, 1, 2), (63, 2, 3)]
    assert post.step_windows(spans, 0, 63) == ((2, 3), (1, 2))


def test_step_windows_need_both_steps():
    with pytest.raises(post.MeasureError):
        post.step_windows([(0, 0, 1), (63, 1, 2)], 0, 63)


# kickback

def clocked(periods=60, points=100):
    period = 125e-12
    time = np.linspace(0, periods * period, periods * points + 1)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    return time, clock, period


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_kickback_mean_and_peak(shift):
    time, clock, period = clocked()
    alone = np.full_like(time, ideal(29))
    ripple = 0.3 * LSB * np.sin(2 * np.pi * time / (period / 2))
    loaded = alone + shift * LSB + ripple
    mean, peak, (start, end) = post.kickback(time, loaded, alone, clock, VDD)
    print(f"mean {mean / LSB:.4f} LSB, peak {peak / LSB:.4f} LSB over {(end - start) * 1e9:.3f} ns")
    assert mean / LSB == pytest.approx(shift, abs=2e-3)
    assert peak / LSB == pytest.approx(abs(shift) + 0.3, abs=1e-2)
    assert end - start == pytest.approx(40 * period, rel=1e-3)


def test_kickback_uses_the_end_of_the_run():
    time, clock, _ = clocked()
    alone = np.full_like(time, ideal(29))
    loaded = alone + np.where(time < 2e-9, 5 * LSB, 0.0)
    mean, peak, _ = post.kickback(time, loaded, alone, clock, VDD)
    assert mean == pytest.approx(0, abs=1e-12) and peak == pytest.approx(0, abs=1e-12)


def test_kickback_needs_enough_clock_edges():
    time, clock, _ = clocked(periods=30)
    with pytest.raises(post.MeasureError):
        post.kickback(time, clock, clock, clock, VDD)


# whole measurement from raw files

def make_run(folder, levels, kick_change=1.0):
    """Raw files of a run: the sweep, and the kick DAC's steps at 10 and 20 ns on one axis."""
    time = np.arange(0, 64 * SLOT, 5e-12)
    code = np.minimum((time // SLOT).astype(int), 63)
    sweep = np.asarray(levels)[code]
    kick_code = np.where(time < 10e-9, 0, np.where(time < 20e-9, 63, 0))
    up = np.where(time < 10e-9, ideal(0), ideal(63) + (ideal(0) - ideal(63)) * np.exp(-(time - 10e-9) / TAU))
    down = ideal(0) + (up[np.searchsorted(time, 20e-9)] - ideal(0)) * np.exp(-(time - 20e-9) / TAU)
    thr = np.where(time < 20e-9, up, down)
    names = ["time", "v(vdd)", "v(sweep)", "v(thr)", "v(alone)"]
    names += [f"v(s{bit})" for bit in range(6)] + [f"v(k{bit})" for bit in range(6)]
    write_raw(folder / "ref_dac_sweep.raw", names,
              [time, np.full_like(time, VDD), sweep, thr, thr, *bit_waveforms(code),
               *bit_waveforms(kick_code)])

    kick_time, clock, _ = clocked()
    alone = np.full_like(kick_time, ideal(29))
    held = np.where(kick_time < kick_change, 29, 30)
    write_raw(folder / "ref_dac_kick.raw",
              ["time", "v(vdd)", "v(thr)", "v(alone)", "v(cko)", "v(rx_in)", *[f"v(k{bit})" for bit in range(6)]],
              [kick_time, np.full_like(kick_time, VDD), alone + 0.1 * LSB, alone, clock, alone,
               *bit_waveforms(held)])


def test_measure_whole_run(tmp_path):
    levels = ideal(np.arange(64))
    levels[5] += 0.25 * LSB
    make_run(tmp_path, levels)
    figures = post.measure(tmp_path, plots=False)
    print(figures)
    assert figures["inl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["step_min_lsb"] == pytest.approx(0.75, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(TAU * np.log(63 / 0.5) * 1e9, rel=2e-3)
    assert figures["kickback_lsb"] == pytest.approx(0.1, abs=1e-6)


def test_measure_fails_without_the_kick_run(tmp_path):
    make_run(tmp_path, ideal(np.arange(64)))
    (tmp_path / "ref_dac_kick.raw").unlink()
    with pytest.raises(post.RawError):
        post.measure(tmp_path, plots=False)


def test_measure_fails_when_the_kick_code_changes(tmp_path):
    make_run(tmp_path, ideal(np.arange(64)), kick_change=6e-9)
    with pytest.raises(post.MeasureError):
        post.measure(tmp_path, plots=False)


def test_main_fails_on_a_garbled_raw(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, ideal(np.arange(64)))
    (tmp_path / "ref_dac_sweep.raw").write_bytes(b"Title: nothing\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, ideal(np.arange(64)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = capsys.readouterr().out
    for name in ("inl_lsb", "step_min_lsb", "settle_ns", "kickback_lsb", "kick_peak_lsb"):
        assert f"\n{name} = " in "\n" + printed
    assert (tmp_path / "ref_dac_settle.png").exists() and (tmp_path / "ref_dac_kick.png").exists()
