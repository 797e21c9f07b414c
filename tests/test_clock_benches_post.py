"""Clock path bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from synthetic_lane import write_raw

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
STEP = 0.1e-12


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


divider = load("divider_reset_post")
start = load("clock_start_post")
hold = load("dfe_select_hold_post")


def ramp_wave(times, moments, first_level, edge):
    """A wave that starts at first_level and swaps rails at each moment with a linear ramp."""
    wave = np.full(times.size, float(first_level))
    level = first_level
    for moment in moments:
        target = VDD - level
        wave = np.where(times >= moment, level + (target - level) * np.clip((times - moment) / edge, 0, 1), wave)
        level = target
    return wave


# divider reset sweep

def divider_run(equal_after_release):
    """q4 and q4b toggling every clock period; the first swap after the release has q4b late by
    the given time, and ck4 follows q4."""
    times = np.arange(0.0, 0.9e-9, STEP)
    toggles = divider.RELEASE + 20e-12 + divider.PERIOD * np.arange(6)
    q4 = ramp_wave(times, toggles, 0.0, 10e-12)
    late = toggles.copy()
    late[0] += equal_after_release
    q4b = ramp_wave(times, late, VDD, 10e-12)
    return times, {"v(vdd)": np.full(times.size, VDD), "v(xdivider.q4)": q4, "v(xdivider.q4b)": q4b,
                   "v(ck4)": q4.copy()}


def test_equal_span_of_two_ramps_is_known():
    print("checking the equal span of complementary ramps")
    times = np.arange(0.0, 200e-12, STEP)
    for edge, expected in ((10e-12, 5e-12), (20e-12, 10e-12)):
        first = ramp_wave(times, [50e-12], 0.0, edge)
        second = ramp_wave(times, [50e-12], VDD, edge)
        spans = divider.equal_spans(times, first, second, VDD, 0.0, times[-1])
        assert spans.size == 1 and spans[0] == pytest.approx(expected, abs=2 * STEP)


def test_sweep_picks_the_longest_equal_span(tmp_path, capsys):
    print("checking that the worst release is picked in either order")
    for order in (1, -1):
        for index, offset in enumerate(divider.OFFSETS):
            # One release leaves q4b 15 ps behind q4, so both sit high from the middle of the q4
            # ramp to the middle of the q4b ramp.
            worst = (index == 3) if order > 0 else (index == len(divider.OFFSETS) - 4)
            time, vectors = divider_run(15e-12 if worst else 2e-12)
            write_raw(tmp_path / f"divider_reset_{offset}.raw", time, vectors)
        with pytest.MonkeyPatch.context() as patch:
            patch.setenv("SIGNOFF_DIR", str(tmp_path))
            assert divider.main() == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["divider_equal_steady_ps"]) == pytest.approx(5.0, abs=0.3)
        assert float(printed["divider_equal_ps"]) == pytest.approx(15.0, abs=0.3)
        assert float(printed["divider_equal_excess_ps"]) == pytest.approx(10.0, abs=0.6)


def test_sweep_with_a_missing_release_fails(tmp_path):
    time, vectors = divider_run(2e-12)
    for offset in list(divider.OFFSETS)[:-1]:
        write_raw(tmp_path / f"divider_reset_{offset}.raw", time, vectors)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert divider.main() == 1


def test_divider_that_stops_fails():
    time, vectors = divider_run(2e-12)
    vectors["v(ck4)"] = np.zeros(time.size)
    with pytest.raises(divider.MeasureError):
        divider.sweep_run(time, vectors, VDD)


# clock path idle and restart

def clock_run(restart_edge=8, leg_volts=0.09):
    """A clock path run: 30 uA idle, 800 uA running, cko on the WCK grid from restart_edge on and
    15 ps late before it, and WCK legs at +-leg_volts about the tap into 40 ohm."""
    times = np.arange(0.0, 5.5e-9, 0.5e-12)
    period = start.PERIOD
    edges = start.RESTART + 40e-12 + period * np.arange(int((times[-1] - start.RESTART) / period))
    edges[:restart_edge] += 15e-12
    cko = np.zeros(times.size)
    for edge in edges:
        cko[(times >= edge) & (times < edge + period / 2)] = VDD
    ckob = VDD - cko
    ck2 = np.where(((times - start.RESTART) // (2 * period)) % 2 == 0, VDD, 0.0)
    supply = np.where(times < start.RESTART, -30e-6, -800e-6)
    square = np.where(((times - start.RESTART) // (period / 2)) % 2 == 0, 1.0, -1.0)
    tap = np.full(times.size, VDD / 2)
    return times, {"v(vdd)": np.full(times.size, VDD), "i(vsupply)": supply,
                   "v(wck)": tap + leg_volts * square, "v(wckb)": tap - leg_volts * square,
                   "v(xclock_receiver.tap)": tap, "v(cko)": cko, "v(ckob)": ckob, "v(ck2)": ck2,
                   "i(@r.xclock_receiver.rt_p[i])": leg_volts * square / 40.0,
                   "i(@r.xclock_receiver.rt_n[i])": -leg_volts * square / 40.0}, edges


def test_clock_start_figures_are_known():
    print("checking idle current, restart, swing and termination power")
    time, vectors, edges = clock_run()
    found = start.figures(time, vectors)
    print(found)
    assert found["clock_idle_ua"] == pytest.approx(30.0, rel=1e-6)
    assert found["clock_run_ua"] == pytest.approx(800.0, rel=1e-6)
    assert found["clock_restart_ns"] == pytest.approx((edges[8] - start.RESTART) * 1e9, abs=1e-3)
    assert found["cko_duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert found["wck_differential_mv"] == pytest.approx(180.0, rel=1e-6)
    assert found["wck_termination_mw"] == pytest.approx(2 * 0.09 ** 2 / 40.0 * 1e3, rel=1e-3)

    # a later restart and half the leg voltage
    time, vectors, edges = clock_run(restart_edge=20, leg_volts=0.045)
    found = start.figures(time, vectors)
    assert found["clock_restart_ns"] == pytest.approx((edges[20] - start.RESTART) * 1e9, abs=1e-3)
    assert found["wck_termination_mw"] == pytest.approx(2 * 0.045 ** 2 / 40.0 * 1e3, rel=1e-3)


def test_clock_start_with_a_stopped_divider_or_missing_vector_fails(tmp_path):
    time, vectors, _ = clock_run()
    stopped = {**vectors, "v(ck2)": np.zeros(time.size)}
    with pytest.raises(start.MeasureError):
        start.figures(time, stopped)
    del vectors["v(xclock_receiver.tap)"]
    write_raw(tmp_path / "clock_start.raw", time, vectors)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert start.main() == 1


def test_idle_current_is_read_in_the_last_nanosecond_before_the_restart():
    print("a start-up current that decays with 0.3 ns must count only from 0.5 to 1.5 ns")
    time, vectors, _ = clock_run()
    tau = 0.3e-9
    vectors["i(vsupply)"] = np.where(time < start.RESTART, -30e-6 - 1e-3 * np.exp(-time / tau), -800e-6)
    window = start.IDLE
    assert window[1] - window[0] == pytest.approx(1e-9) and 0 < start.RESTART - window[1] <= 20e-12
    expected = 30.0 + 1e3 * tau / 1e-9 * (np.exp(-window[0] / tau) - np.exp(-window[1] / tau))
    found = start.figures(time, vectors)
    print(f"idle {found['clock_idle_ua']:.3f} uA against {expected:.3f} uA")
    assert found["clock_idle_ua"] == pytest.approx(expected, rel=1e-3)


def test_cpu_is_read_from_the_calling_ngspice(tmp_path):
    print("a stand-in ngspice burns 0.6 CPU s, then asks for its CPU as the deck does")
    import subprocess
    import sys

    fake = tmp_path / "ngspice"
    fake.symlink_to(sys.executable)
    script = ("import subprocess, sys, time\n"
              "end = time.process_time() + 0.6\n"
              "while time.process_time() < end:\n    pass\n"
              f"sys.exit(subprocess.run([sys.argv[1], {str(ROOT / 'benches' / 'clock_start_post.py')!r}, 'cpu'])"
              ".returncode)\n")
    done = subprocess.run([str(fake), "-c", script, sys.executable], capture_output=True, text=True, check=False)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    value = float(done.stdout.split("cpu_seconds = ")[1])
    assert 0.55 <= value < 1.0

    # no ngspice above the caller
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "clock_start_post.py"), "cpu"],
                          capture_output=True, check=False).returncode == 1


# dfe_select hold

def hold_waves(ckb_shift, mux_delay):
    times = np.arange(0.0, 1.6e-9, STEP)
    period = hold.PERIOD
    falls = period / 2 + period * np.arange(13)
    rises = period * np.arange(1, 13)
    ck = ramp_wave(times, np.sort(np.concatenate([falls, rises])), VDD, 10e-12)
    ckb = VDD - ramp_wave(times, np.sort(np.concatenate([falls, rises])) + ckb_shift, VDD, 10e-12)
    mux = ramp_wave(times, falls + mux_delay, 0.0, 10e-12)
    return times, ck, ckb, mux


def test_hold_margin_counts_from_the_later_clock():
    print("checking the hold margin against either clock arriving last")
    for shift, expected in ((5e-12, 15e-12), (-5e-12, 20e-12)):
        times, ck, ckb, mux = hold_waves(shift, 20e-12)
        margins = hold.hold_margins(times, ck, ckb, mux, VDD, "falling")
        assert margins.min() == pytest.approx(expected, abs=3 * STEP)
        assert margins.max() == pytest.approx(expected, abs=3 * STEP)


def test_hold_with_a_still_mux_or_a_glitch_fails():
    times, ck, ckb, _ = hold_waves(0.0, 20e-12)
    with pytest.raises(hold.MeasureError):
        hold.hold_margins(times, ck, ckb, np.zeros(times.size), VDD, "falling")
    steady = ramp_wave(times, hold.FIRST + 30e-12 + hold.PERIOD * np.arange(8), 0.0, 10e-12)
    assert hold.toggles_every_cycle(times, steady, VDD)
    glitch = steady.copy()
    glitch[(times > hold.FIRST + 80e-12) & (times < hold.FIRST + 90e-12)] = VDD - glitch[
        np.argmin(np.abs(times - hold.FIRST - 85e-12))]
    assert not hold.toggles_every_cycle(times, glitch, VDD)
