"""Block-run extraction on waveforms with known answers"""

import shutil
import sys
import types

import numpy as np
import pytest

from cosfex import blocks
from cosfex import lane as lanebench
from cosfex.model import UI, Parameters
from cosfex.spice import ROOT

STEP = 0.25e-12
LAUNCH = 0.55e-9


def smooth_step(times, width=12e-12):
    return 0.5 * (1 + np.tanh(times / width))


def kick(times, levels, low=0.4, high=0.6):
    """Slicer kickback: a zero-mean bipolar blip after each slicer clock edge, larger when high."""
    phase = (times - blocks.SLICER_CLOCK_DELAY) % (lanebench.CLOCK / 2)
    blip = np.exp(-((phase - 6e-12) / 2e-12) ** 2) - np.exp(-((phase - 14e-12) / 2e-12) ** 2)
    return blip * (8e-3 + 12e-3 * (levels - low) / (high - low))


def victim_waveforms(swing=0.2, low=0.4, rise_delay=95e-12, fall_delay=100e-12):
    times = np.arange(0.0, 3.2e-9, STEP)
    rise_at = lanebench.FIRST_WORD + LAUNCH + blocks.VICTIM_RISE_BIT * UI
    fall_at = lanebench.FIRST_WORD + LAUNCH + blocks.VICTIM_FALL_BIT * UI

    # the pad crosses its middle at each launch, after the power-up bits end at 0.8 ns
    pad = 0.35 + 0.35 * (smooth_step(times - 0.1e-9) - smooth_step(times - 0.8e-9)
                         + smooth_step(times - rise_at) - smooth_step(times - fall_at))
    levels = low + swing * (smooth_step(times - rise_at - rise_delay, 20e-12)
                            - smooth_step(times - fall_at - fall_delay, 20e-12))
    return times, pad, levels + kick(times, levels, low, low + swing), rise_at, fall_at


def test_victim_edges_recover_launch_swing_and_both_edges():
    print("isolated pulse with a level-dependent kickback of up to 20 mV")
    times, pad, rx_in, rise_at, fall_at = victim_waveforms()
    edges = blocks.victim_edges(times, pad, rx_in)
    delay = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(edges["rise"].size)
    rise = 0.2 * smooth_step(delay - 95e-12, 20e-12)
    fall = -0.2 * smooth_step(delay - 100e-12, 20e-12)
    print(f"launch {edges['tx_launch'] * 1e12:.2f} ps, swing {edges['swing'] * 1e3:.2f} mV, "
          f"rise error {np.abs(edges['rise'] - rise).max() * 1e3:.3f} mV, "
          f"fall error {np.abs(edges['fall'] - fall).max() * 1e3:.3f} mV")
    assert edges["tx_launch"] == pytest.approx(lanebench.FIRST_WORD + LAUNCH, abs=0.2e-12)
    assert edges["swing"] == pytest.approx(0.2, abs=0.3e-3)
    assert edges["rx_low"] == pytest.approx(0.4, abs=0.3e-3)
    assert np.abs(edges["rise"] - rise).max() < 1e-3
    assert np.abs(edges["fall"] - fall).max() < 1e-3
    assert edges["rise"][-1] == -edges["fall"][-1] == pytest.approx(edges["swing"])
    assert 15 < edges["kickback_mv"] < 60


def test_victim_edges_fail_without_a_pulse():
    times, pad, rx_in, _, _ = victim_waveforms()
    flat = np.where(times > 0.9e-9, 0.35, pad)
    with pytest.raises(blocks.BlockError):
        blocks.victim_edges(times, flat, rx_in)


def test_fext_responses_keep_side_and_edge_apart():
    print("four neighbour events of unequal size, each a derivative, with kickback")
    times = np.arange(0.0, 3.2e-9, STEP)
    sizes = {"left_rise": -20e-3, "right_rise": -14e-3, "left_fall": 17e-3, "right_fall": 11e-3}
    levels = np.full(times.size, 0.4)
    for name, origin in blocks.fext_events().items():
        pulse = np.exp(-((times - origin - 130e-12) / 15e-12) ** 2)
        levels += sizes[name] * pulse
    responses, drifts = blocks.fext_responses(times, levels + kick(times, levels))
    assert max(abs(value) for value in drifts.values()) < 0.2e-3
    delay = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(responses["left"]["rise"].size)
    for name, size in sizes.items():
        side, edge = name.split("_")
        expected = size * np.exp(-((delay - 130e-12) / 15e-12) ** 2)
        error = np.abs(responses[side][edge] - expected).max()
        print(f"{name}: peak {responses[side][edge][np.argmax(np.abs(expected))] * 1e3:+.2f} mV, error {error * 1e3:.3f} mV")
        assert error < 0.5e-3
        assert responses[side][edge][-1] == 0.0


def clock_waves(start_delay=0.6e-9, duty=0.52, skew=0.8e-12, settle=0.1e-9, stop=2.75e-9):
    times = np.arange(0.0, stop, STEP)
    period = lanebench.CLOCK
    begin = blocks.CLOCK_START + start_delay
    edges = begin + period * np.arange(int((stop - begin) / period) + 1)

    # each edge starts 20 ps late and settles with the given time constant
    edges = edges + 20e-12 * np.exp(-(edges - begin) / settle)
    cko = np.zeros(times.size)
    ckob = np.zeros(times.size)
    for edge in edges:
        cko[(times >= edge) & (times < edge + duty * period)] = 0.7
        odd = edge + period / 2 + skew
        ckob[(times >= odd) & (times < odd + period / 2)] = 0.7
    return times, cko, ckob, edges, begin


def test_clock_start_finds_settling_duty_and_skew():
    times, cko, ckob, edges, begin = clock_waves()
    found = blocks.clock_start(times, cko, ckob, 0.7)
    late = edges - (begin + lanebench.CLOCK * np.arange(edges.size))
    first = np.flatnonzero(late <= blocks.CLOCK_SETTLED)[0]
    print(f"start-up {found['restart_time'] * 1e9:.3f} ns against {(edges[first] - blocks.CLOCK_START) * 1e9:.3f} ns")
    assert found["restart_time"] == pytest.approx(edges[first] - blocks.CLOCK_START, abs=STEP)
    assert found["duty_cycle"] == pytest.approx(0.52, abs=0.004)
    assert found["odd_skew"] == pytest.approx(0.8e-12, abs=0.3e-12)


def test_clock_that_never_settles_fails():
    times, cko, ckob, _, _ = clock_waves(settle=5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.clock_start(times, cko, ckob, 0.7)


def line_delay(code):
    """A delay-line shape whose bits 1 and 0 add a shift that depends on bits 3 to 5 only."""
    upper, bit2, lower = code >> 3, (code >> 2) & 1, code & 3
    return 150e-12 + 1.6e-12 * code + 0.03e-12 * upper * lower + 0.05e-12 * upper * bit2


def square(times, rises, width=62.5e-12, edge=5e-12):
    """A 0.7 V clock with linear edges that crosses 0.35 V at each of rises and width later."""
    values = np.zeros(times.size)
    for rise in rises:
        values += np.clip((times - rise) / edge + 0.5, 0, 1) - np.clip((times - rise - width) / edge + 0.5, 0, 1)
    return 0.7 * values


def sweep_waves(receiver=147e-12, drift=0.0, drop_cko_after=None):
    codes, times, _ = blocks.sweep_schedule()
    stop = times[-1] + 4 * lanebench.CLOCK
    grid = np.arange(0.0, stop, STEP)
    period = lanebench.CLOCK
    sources = blocks.CLOCK_START + period * np.arange(int((stop - blocks.CLOCK_START) / period))

    # WCK through the line's middle and far end, then the receiver, which may still be drifting
    late = receiver + drift * (sources - sources[0]) / (sources[-1] - sources[0])
    ckr = sources + late

    # each rising edge crosses the line at the code set when it reached the receiver
    changes = np.array(times)
    active = [codes[max(np.searchsorted(changes, moment) - 1, 0)] for moment in ckr]
    delays = np.array([line_delay(code) for code in active])
    vectors = {"v(xwck.xp.n4)": square(grid, sources + 40e-12), "v(wck)": square(grid, sources + 80e-12),
               "v(ckr)": square(grid, ckr), "v(xdelay_line.s3a)": square(grid, ckr + 0.3 * delays),
               "v(xdelay_line.s7a)": square(grid, ckr + 0.6 * delays), "v(ckd)": square(grid, ckr + 0.9 * delays)}
    cko = ckr + delays
    if drop_cko_after is not None:
        cko = cko[cko < drop_cko_after]
    vectors["v(cko)"] = square(grid, cko)
    return grid, vectors


def test_sweep_times_every_code_from_its_own_edge():
    grid, vectors = sweep_waves()
    delays, receiver = blocks.sweep_delays(grid, vectors, 0.7)
    expected = 147e-12 + np.array([line_delay(code) for code in range(64)])
    print(f"receiver {receiver * 1e12:.3f} ps, worst code error {np.abs(delays - expected).max() * 1e12:.3f} ps")
    assert receiver == pytest.approx(147e-12, abs=0.05e-12)
    assert np.abs(delays - expected).max() < 0.05e-12

    # a delay off by a code, or read on the wrong edge, would show here
    assert delays[40] - delays[8] == pytest.approx(line_delay(40) - line_delay(8), abs=0.05e-12)
    assert delays[7] - delays[3] == pytest.approx(line_delay(7) - line_delay(3), abs=0.05e-12)


def test_sweep_sets_each_code_once_and_waits_for_the_late_stages():
    codes, times, waits = blocks.sweep_schedule()
    assert len(codes) == len(set(codes)) == 40
    gaps = np.round(np.diff(times) / lanebench.CLOCK)
    assert waits == [int((before ^ after) >= 8) for before, after in zip([blocks.START_CODE, *codes], codes)]
    for before, after, gap, wait in zip(codes, codes[1:], gaps, waits):
        assert gap == (2 if (before ^ after) < 4 else 3) + wait, (before, after)


def test_fill_codes_rebuilds_bit_two_with_the_low_bits():
    codes, _, _ = blocks.sweep_schedule()
    filled = blocks.fill_codes({code: line_delay(code) for code in codes})
    assert np.abs(filled - np.array([line_delay(code) for code in range(64)])).max() < 1e-18
    with pytest.raises(KeyError):
        blocks.fill_codes({code: line_delay(code) for code in codes[:-1]})


def test_sweep_with_a_drifting_receiver_fails():
    grid, vectors = sweep_waves(drift=4e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sweep_delays(grid, vectors, 0.7)


def test_sweep_with_missing_edges_fails():
    grid, vectors = sweep_waves(drop_cko_after=5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.sweep_delays(grid, vectors, 0.7)


def pin_waves(capacitance, stop=2.1e-9, edges=True):
    times = np.arange(0.0, stop, STEP)
    phase = (times - 0.5e-9) % lanebench.CLOCK
    volts = 0.7 * np.clip(phase / 12e-12, 0, 1) * (phase < lanebench.CLOCK / 2)
    if not edges:
        volts = np.full(times.size, 0.35)
    current = capacitance * np.gradient(volts, times)
    vectors = {"v(cko)": volts, "v(ckob)": volts}
    for pin, group in blocks.PIN_GROUPS:
        share = {"slicers": 0.8, "divider": 0.2}.get(group, 0.0)
        vectors[f"i(vpin_{pin}_{group})"] = share * current
    return times, vectors


def test_pin_charge_reads_the_capacitance_that_crosses_with_the_load(monkeypatch, tmp_path):
    corner = types.SimpleNamespace(name="tt", vdd=0.7, header="header.spice", netlist="cells.spice",
                                   sub=lambda name: tmp_path)
    times, vectors = pin_waves(7.3e-15)
    monkeypatch.setattr(blocks, "run", lambda *arguments, **options: types.SimpleNamespace(raw=None))
    monkeypatch.setattr(blocks, "read_raw", lambda path, names: (times, vectors))
    loads = blocks.pin_charge(corner)
    print(f"cko {loads['cko'] * 1e15:.3f} fF, ckob {loads['ckob'] * 1e15:.3f} fF")
    assert loads["cko"] == pytest.approx(7.3e-15, rel=0.02)
    assert loads["ckob"] == pytest.approx(7.3e-15, rel=0.02)


def test_pin_charge_without_edges_fails(monkeypatch, tmp_path):
    corner = types.SimpleNamespace(name="tt", vdd=0.7, header="header.spice", netlist="cells.spice",
                                   sub=lambda name: tmp_path)
    times, vectors = pin_waves(7.3e-15, edges=False)
    monkeypatch.setattr(blocks, "run", lambda *arguments, **options: types.SimpleNamespace(raw=None))
    monkeypatch.setattr(blocks, "read_raw", lambda path, names: (times, vectors))
    with pytest.raises(blocks.BlockError):
        blocks.pin_charge(corner)


def test_settle_ends_on_its_value():
    table = np.linspace(0.0, 0.19, 600)
    bent = blocks.settle(table, 0.2)
    assert bent[-1] == 0.2
    assert np.array_equal(bent[:400], table[:400])


def test_ports_match_the_cells_and_a_changed_port_fails(tmp_path):
    blocks.check_ports()
    copy = tmp_path / "analog"
    shutil.copytree(ROOT / "analog", copy)
    text = (copy / "termination.sp").read_text()
    (copy / "termination.sp").write_text(text.replace(".subckt termination pad t0 t1 t2 t3 t4 vdd vss",
                                                      ".subckt termination pad enable vdd vss"))
    with pytest.raises(blocks.BlockError):
        blocks.check_ports(tmp_path)
    assert any(line.startswith("Rs pad_rx rx_in") for line in blocks.input_network())


def test_missing_block_runs_fail(monkeypatch):
    monkeypatch.setitem(sys.modules, "cosfex.slicer", None)
    with pytest.raises(blocks.BlockError):
        blocks.foreign("slicer", "offset_table", "blocks")
    corner = types.SimpleNamespace(name="tt", header="h", netlist="n", sub=lambda name: None)
    monkeypatch.setattr(blocks, "ROOT", ROOT / "tests" / "cases")
    with pytest.raises(blocks.BlockError):
        blocks.run_deck_bench(corner, "nokit_bench", ["x"])


class StandInCanceller:
    """Responses shaped as cosfex.canceller gives them: a Gaussian of code mV, twice as large
    on the right, negated on the falling edge."""

    def __init__(self, tau_n=4.7e-12, step=0.1e-12, lead=50e-12, drop=None):
        self.tau_n = tau_n
        self.time = -lead + step * np.arange(int(round((lead + 1e-9) / step)) + 1)
        self.drop = drop

    def response(self, side, code, edge):
        if code == self.drop:
            raise KeyError(code)
        shape = np.exp(-((self.time - 130e-12) / 15e-12) ** 2)
        return code * 1e-3 * shape * (2 if side == "right" else 1) * (1 if edge == "rising" else -1)


def test_canceller_tables_are_resampled_onto_the_model_grid(monkeypatch):
    module = types.ModuleType("cosfex.canceller")
    module.response = lambda corner, folder, report=print, termination=15: StandInCanceller()
    monkeypatch.setitem(sys.modules, "cosfex.canceller", module)
    corner = types.SimpleNamespace(sub=lambda name: None)
    found = blocks.canceller_tables(corner, 15)
    delay = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(len(found["cancel"]["left"]["3"]["rise"]))
    peak = int(np.argmin(np.abs(delay - 130e-12)))
    assert found["tau_n"] == 4.7e-12
    assert found["cancel"]["left"]["3"]["rise"][peak] == pytest.approx(3e-3, rel=1e-3)
    assert found["cancel"]["right"]["-5"]["fall"][peak] == pytest.approx(10e-3, rel=1e-3)
    assert found["cancel"]["left"]["3"]["rise"][-1] == 0.0
    module.response = lambda corner, folder, report=print, termination=15: StandInCanceller(drop=7)
    with pytest.raises(blocks.BlockError):
        blocks.canceller_tables(corner, 15)
    module.response = lambda corner, folder, report=print, termination=15: StandInCanceller(lead=5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.canceller_tables(corner, 15)


def test_measure_wires_each_run_to_its_parameter(monkeypatch, tmp_path):
    print("every block run stood in by a known value, unequal where two could swap")
    synthetic = Parameters.synthetic()
    corner = types.SimpleNamespace(name="ss", vdd=0.665, folder=tmp_path)
    edges = blocks.Edges(tx_launch=1.3e-9, pulse_skew=1e-12, drift={}, rx_low=0.41,
                         swing=synthetic.swing, rise=np.asarray(synthetic.victim_rise),
                         fall=np.asarray(synthetic.victim_fall), kickback_mv=10.0, cpu_seconds=90.0)
    load = {side: [abs(code) * 0.5e-12 for code in range(-15, 16)] for side in ("left", "right")}
    crosstalk = blocks.Crosstalk(responses=synthetic.fext, drift={}, rx_pole=7e-12, cancel_load=load,
                                 cpu_seconds=50.0)
    stand_ins = {
        "driver_calibration": {"driver_pd_code": 21, "driver_pu_code": 23, "termination_code": 26,
                               "driver_pulldown_ohm": 39.0, "driver_pullup_ohm": 41.0,
                               "termination_ohm": 42.0, "cpu_seconds": 2.0},
        "measure_victim": edges,
        "measure_fext": crosstalk,
        "canceller_tables": {"tau_n": 4.4e-12, "cancel": synthetic.cancel, "cpu_seconds": 60.0},
        "sampling_delays": {"sampling_delay": [300e-12 + 2e-12 * code for code in range(64)],
                            "restart_time": 0.8e-9, "duty_cycle": 0.51, "odd_skew": -0.5e-12,
                            "clock_phase": 0.0, "cpu_seconds": 75.0},
        "slicer_tables": {"offsets": synthetic.offsets, "aperture": 6e-12, "cpu_seconds": 30.0},
        "dac_levels": {"dac_levels": [0.665 * (64 + code) / 128 for code in range(64)], "cpu_seconds": 5.0},
    }
    for name, value in stand_ins.items():
        monkeypatch.setattr(blocks, name, lambda corner, *arguments, value=value, report=print: value)
    parameters = blocks.measure(corner)
    assert (parameters.corner, parameters.vdd) == ("ss", 0.665)
    assert (parameters.driver_pd_code, parameters.driver_pu_code, parameters.termination_code) == (21, 23, 26)
    assert (parameters.driver_pulldown_ohm, parameters.driver_pullup_ohm) == (39.0, 41.0)
    assert parameters.termination_ohm == 42.0
    assert (parameters.tx_launch, parameters.rx_low) == (1.3e-9, 0.41)
    assert (parameters.aperture, parameters.odd_skew, parameters.duty_cycle) == (6e-12, -0.5e-12, 0.51)
    assert (parameters.tau_n, parameters.restart_time) == (4.4e-12, 0.8e-9)
    assert parameters.rx_pole == 7e-12 and parameters.cancel_load["right"][15 + 3] == pytest.approx(1.5e-12)
    assert parameters.sampling_delay[5] == pytest.approx(310e-12)
    assert sum(parameters.cpu_seconds.values()) == pytest.approx(312.0)
    assert "ss" in parameters.generated_by


def test_a_level_still_moving_before_an_event_is_refused():
    print("an rx_in tail of 500 ps time constant left over from power-up must be refused")
    times, pad, rx_in, rise_at, _ = victim_waveforms()
    tail = 100e-3 * np.exp(-(times - 0.8e-9) / 500e-12) * (times > 0.8e-9)
    edges = blocks.victim_edges(times, pad, rx_in + tail)
    print(f"drift before the rise {edges['drift']['rise'] * 1e3:+.2f} mV")
    assert edges["drift"]["rise"] < -blocks.DRIFT_LIMIT
    with pytest.raises(blocks.BlockError):
        blocks.check_drift("victim", edges["drift"], print)
    clean = blocks.victim_edges(times, pad, rx_in)
    blocks.check_drift("victim", clean["drift"], print)


def test_deck_bench_runs_with_the_corner_files_and_the_project_includes(tmp_path, monkeypatch):
    print("a deck bench that includes a project file by a relative path and prints one figure")
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "parts").mkdir()
    (root / "parts" / "load.sp").write_text("* load\nRload out 0 {rload}\n")
    (root / "benches" / "tiny.sp").write_text(
        "* Tiny bench\n.include parts/load.sp\n.include analog/nokit.sp\nVin in 0 {vdd}\nRs in out 1k\n"
        ".control\nop\nlet value = v(out)\necho \"out_volts = $&value\"\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.7\n.param rload=3k\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = types.SimpleNamespace(name="tt", header=header, netlist=netlist, sub=lambda name: tmp_path / name)
    monkeypatch.setattr(blocks, "ROOT", root)
    values, seconds, _ = blocks.run_deck_bench(corner, "tiny", ["out_volts"])
    assert values["out_volts"] == pytest.approx(0.7 * 3 / 4, rel=1e-6)
    with pytest.raises(Exception):
        blocks.run_deck_bench(corner, "tiny", ["missing_figure"])


def test_clock_shape_reads_duty_and_skew_of_the_last_periods():
    for duty, skew in ((0.52, 0.8e-12), (0.47, -1.5e-12)):
        times, cko, ckob, _, _ = clock_waves(duty=duty, skew=skew)
        found = blocks.clock_shape(times, cko, ckob, 0.7)
        print(f"duty {found['duty_cycle']:.4f} against {duty}, skew {found['odd_skew'] * 1e12:+.2f} ps")
        assert found["duty_cycle"] == pytest.approx(duty, abs=0.004)
        assert found["odd_skew"] == pytest.approx(skew, abs=0.3e-12)
    with pytest.raises(blocks.BlockError):
        blocks.clock_shape(times, np.zeros(times.size), ckob, 0.7)


def load_waves(pole, loads, noise=0.0):
    """pad_rx with one four-bit pulse a load segment, and rx_in through the pole plus each
    segment's load."""
    from cosfex.model import load_filter, lowpass

    times = np.arange(0.0, blocks.load_segments()[-1] + blocks.LOAD_SEGMENT, STEP)
    pad = np.full(times.size, 0.35)
    for start in blocks.load_segments():
        pad += 0.3 * (smooth_step(times - start - blocks.LOAD_RISE - 150e-12)
                      - smooth_step(times - start - blocks.LOAD_FALL - 150e-12))
    base = lowpass(pad, pole, STEP)
    rx_in = base.copy()
    for start, extra in zip(blocks.load_segments(), loads):
        inside = (times >= start) & (times < start + blocks.LOAD_SEGMENT)
        if extra:
            rx_in[inside] = load_filter(base, pole, extra, STEP)[inside]
    return times, pad, rx_in + noise * np.sin(times * 2e11)


def test_canceller_load_recovers_pole_and_loads_in_either_order():
    for loads in ((0.0, 0.0, 6e-12, 20e-12), (0.0, 0.0, 3e-12, 30e-12)):
        times, pad, rx_in = load_waves(11e-12, loads)
        found = blocks.canceller_load(times, pad, rx_in)
        print(f"pole {found['rx_pole'] * 1e12:.2f} ps, fits {[(code, value * 1e12) for code, (value, _) in found['fits'].items()]}")
        assert found["rx_pole"] == pytest.approx(11e-12, rel=0.03)
        for code, expected in zip(blocks.LOAD_CODES[2:], loads[2:]):
            assert found["fits"][code][0] == pytest.approx(expected, rel=0.03)
        table = found["table"]["left"]
        assert table[15] == 0.0 and table[15 + 4] == pytest.approx(loads[2] / 2, rel=0.03)
        assert table[15 - 4] == table[15 + 4] and table[15 + 12] == pytest.approx(loads[3] / 2, rel=0.03)
        assert table[15 + 15] > table[15 + 12] and found["table"]["right"] == table


def test_canceller_load_without_a_pulse_or_growing_load_fails():
    times, pad, rx_in = load_waves(11e-12, (0.0, 0.0, 20e-12, 6e-12))
    with pytest.raises(blocks.BlockError):
        blocks.canceller_load(times, pad, rx_in)
    with pytest.raises(blocks.BlockError):
        blocks.canceller_load(times, np.full(times.size, 0.35), np.full(times.size, 0.35))
