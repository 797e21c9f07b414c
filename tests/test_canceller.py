"""Canceller bench measurements"""

import numpy as np
import pytest

from cosfex import canceller as cx
from cosfex.raw import RawError, read_raw

STEP = 0.1e-12
UI = 62.5e-12


def nrz(bits, edge=20e-12, smooth=8e-12, low=0.35, high=0.7):
    """Pad-like waveform: linear ramps at bit boundaries, then one pole."""
    times = [0.0]
    levels = [low]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            times += [index * UI, index * UI + edge]
            levels += [level, target]
            level = target
    grid = np.arange(0, bits.size * UI, STEP)
    return cx.pole(np.interp(grid, times, levels), smooth, STEP)


def coupled(pad, tau, tau_pole):
    return -tau * cx.regressor(pad, tau_pole, STEP)


@pytest.fixture
def pads():
    generator = np.random.default_rng(5)
    return {side: nrz(generator.integers(0, 2, 96)) for side in cx.SIDES}


def test_pole_matches_the_analytic_ramp_response():
    print("filtering a ramp through a 5 ps pole")
    tau = 5e-12
    grid = np.arange(0, 200e-12, STEP)
    ramp = np.clip(grid / 20e-12, 0, 1)
    expected = np.where(grid < 20e-12, (grid - tau * (1 - np.exp(-grid / tau))) / 20e-12,
                        1 - tau / 20e-12 * (np.exp(20e-12 / tau) - 1) * np.exp(-grid / tau))
    assert np.max(np.abs(cx.pole(ramp, tau, STEP) - expected)) < 1e-9


@pytest.mark.parametrize("tau_left, tau_right", [(4.5e-12, 3.0e-12), (3.0e-12, 4.5e-12)])
def test_known_coupling_through_a_known_pole(pads, tau_left, tau_right):
    tau_pole = 5e-12
    rx = 0.35 + coupled(pads["left"], tau_left, tau_pole) + coupled(pads["right"], tau_right, tau_pole)
    victim = 0.35 + coupled(pads["left"], tau_left, 0) + coupled(pads["right"], tau_right, 0)
    # a clock-locked disturbance like the slicers' kickback
    kick = 3e-3 * np.sin(2 * np.pi * np.arange(rx.size) * STEP / 125e-12) ** 9
    found_pole = cx.fit_pole(victim, rx, STEP)
    tau, _ = cx.fit_coupling(rx + kick, pads, found_pole, STEP, period=125e-12)
    print(f"pole {found_pole * 1e12:.3f} ps, tau {tau['left'] * 1e12:.3f}/{tau['right'] * 1e12:.3f} ps")
    assert found_pole == pytest.approx(tau_pole, rel=0.01)
    assert tau["left"] == pytest.approx(tau_left, rel=0.01)
    assert tau["right"] == pytest.approx(tau_right, rel=0.01)


def test_swapped_sign_comes_back_negative_and_is_refused(pads):
    rx = -coupled(pads["left"], 4.5e-12, 5e-12)
    tau, _ = cx.fit_coupling(rx, {"left": pads["left"]}, 5e-12, STEP)
    assert tau["left"] == pytest.approx(-4.5e-12, rel=0.01)
    gain, _ = cx.fit_gain(coupled(pads["left"], 4.5e-12, 5e-12), pads["left"], 5e-12, STEP)
    assert gain == pytest.approx(-4.5e-12, rel=0.01)
    with pytest.raises(cx.CancellerError, match="not positive"):
        cx.check_coupling({"left": -4.5e-12, "right": 4.4e-12})


def test_a_factor_of_two_in_the_pole_is_seen(pads):
    rx = coupled(pads["left"], 4.5e-12, 5e-12)
    right, _ = cx.fit_coupling(rx, {"left": pads["left"]}, 5e-12, STEP)
    wrong, _ = cx.fit_coupling(rx, {"left": pads["left"]}, 10e-12, STEP)
    assert right["left"] == pytest.approx(4.5e-12, rel=0.01)
    assert abs(wrong["left"] / 4.5e-12 - 1) > 0.05


@pytest.mark.parametrize("delay", [1.3e-12, -0.7e-12, 12.4e-12])
def test_lag_of_a_delayed_copy(pads, delay):
    reference = cx.regressor(pads["left"], 5e-12, STEP)
    grid = np.arange(reference.size) * STEP
    delayed = 0.8 * np.interp(grid - delay, grid, reference)
    lag, scale = cx.fit_lag(delayed, reference, STEP)
    print(f"delay {delay * 1e12:.2f} ps found {lag * 1e12:.3f} ps, scale {scale:.3f}")
    assert lag == pytest.approx(delay, abs=0.03e-12)
    assert scale == pytest.approx(0.8, rel=0.01)


def test_lag_beyond_the_scan_fails():
    grid = np.arange(0, 400e-12, STEP)
    reference = np.exp(-((grid - 100e-12) / 15e-12) ** 2)
    with pytest.raises(cx.CancellerError, match="limit"):
        cx.fit_lag(np.interp(grid - 60e-12, grid, reference), reference, STEP)


def test_units_rebuild_a_code_with_its_loading():
    """Ideal capacitors into a pole: two units alone, then together, against unit_sum."""
    print("rebuilding a two-unit code from ideal capacitors")
    generator = np.random.default_rng(2)
    pad = nrz(generator.integers(0, 2, 48))
    tau0 = 5e-12
    loads = {("left", 1): 2e-12, ("left", 2): 6e-12}
    alone = {unit: cx.ideal_capacitor(pad, load, tau0 + load, STEP) for unit, load in loads.items()}
    together = cx.ideal_capacitor(pad, sum(loads.values()), tau0 + sum(loads.values()), STEP)
    rebuilt = cx.unit_sum(list(alone.items()), loads, tau0, STEP)
    plain = sum(alone.values())
    error = np.std(rebuilt - together) / np.std(together)
    print(f"rms error {error * 100:.2f}%, plain sum {np.std(plain - together) / np.std(together) * 100:.1f}%")
    assert error < 0.01
    assert np.std(plain - together) / np.std(together) > 0.05


@pytest.mark.parametrize("overstated", [1.25, 1.6])
def test_load_scale_undoes_overstated_loads(overstated):
    """Units whose loads are read too large by a known factor: the fitted scale takes it back."""
    print(f"fitting the load scale of units read {overstated} times too large")
    generator = np.random.default_rng(3)
    pads = [nrz(generator.integers(0, 2, 48)), nrz(1 - generator.integers(0, 2, 48))]
    tau0 = 5e-12
    loads = {("left", 1): 2e-12, ("left", 2): 4e-12, ("left", 4): 8e-12}
    read = {key: value * overstated for key, value in loads.items()}
    parts = [[(key, cx.ideal_capacitor(pad, load, tau0 + load, STEP)) for key, load in loads.items()]
             for pad in pads]
    direct = [cx.ideal_capacitor(pad, sum(loads.values()), tau0 + sum(loads.values()), STEP) for pad in pads]
    scale = cx.fit_load_scale(direct, parts, read, tau0, STEP)
    print(f"scale {scale:.4f}, wanted {1 / overstated:.4f}")
    assert scale == pytest.approx(1 / overstated, rel=0.02)


def test_load_scale_at_its_limit_fails():
    pad = nrz(np.random.default_rng(4).integers(0, 2, 32))
    loads = {("left", 1): 2e-12}
    part = [[(("left", 1), cx.ideal_capacitor(pad, 2e-12, 7e-12, STEP))]]
    with pytest.raises(cx.CancellerError, match="limit"):
        cx.fit_load_scale([cx.ideal_capacitor(pad, 2e-12, 7e-12, STEP) * 3], part, loads, 5e-12, STEP)


def test_superposed_step_holds_and_transient_ends():
    shape = np.concatenate([np.zeros(500), np.linspace(0, 1, 200), np.ones(300)])
    bits = np.array([0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0])
    step = cx.superpose(bits, shape, -shape, STEP)
    transient = cx.superpose(bits, shape, -shape, STEP, settle=False)
    per = int(round(UI / STEP))
    assert step[4 * per] == pytest.approx(1.0)
    assert step[-1] == pytest.approx(0.0)
    assert transient[4 * per] == pytest.approx(0.0)


def test_tail_continues_an_exponential():
    grid = np.arange(0, 400e-12, STEP)
    decay = np.exp(-grid / 60e-12)
    extended, decays = cx.extend_tail(decay, STEP, grid.size + 2000)
    assert decays
    assert extended[-1] == pytest.approx(np.exp(-(grid.size + 1999) * STEP / 60e-12), rel=0.02)
    flat, decays = cx.extend_tail(np.ones(grid.size), STEP, grid.size + 1000)
    assert not decays
    assert flat[-1] == 0


def test_code_levels():
    assert cx.code_bits(5) == [0, 1, 0, 1, 0]
    assert cx.code_bits(-12) == [1, 0, 0, 1, 1]
    assert cx.code_nodes(-1, 8) == {"lsign": 1, "l0": 1, "l1": 0, "l2": 0, "l3": 0,
                                    "rsign": 0, "r0": 0, "r1": 0, "r2": 0, "r3": 1, "range": 0}
    assert cx.code_nodes(3, -2, 1)["range"] == 1
    for wrong in (16, -16, 1.5, True):
        with pytest.raises(cx.CancellerError):
            cx.code_bits(wrong)
    for wrong in (2, -1, True):
        with pytest.raises(cx.CancellerError):
            cx.code_nodes(0, 0, wrong)


def test_range_bit_follows_the_termination_code():
    print("range bit at the calibrated codes of every corner and crossing")
    from cosfex.codes import CodeError, cancel_range_for
    found = {"tt": 15, "ff": 7, "ss": 26, "ss crossing": 15, "ff crossing": 18}
    wanted = {"tt": 1, "ff": 1, "ss": 0, "ss crossing": 1, "ff crossing": 0}
    assert {name: cancel_range_for(code) for name, code in found.items()} == wanted
    for wrong in (0, 32, 15.0):
        with pytest.raises(CodeError):
            cancel_range_for(wrong)


def test_range_bit_reaches_the_deck():
    plan = cx.Plan(stop=1e-9, levels={}, codes=[(0.0, 3, 0)], cancel_range=1)

    class Corner:
        name, vdd, header, netlist = "tt", 0.7, "header.spice", "cells.spice"
    text = cx.deck(Corner(), plan, "range", "330*res_scale")
    assert "Vc_range_b c_range_b 0 PWL(0.000p 0.00000)" in text
    assert "Vc_lgd0 c_lgd0 0 PWL(0.000p 0.00000)" in text and "Vc_lgd2 c_lgd2 0 PWL(0.000p 0.70000)" in text
    assert " c_range_b linv rinv vcx vss fext_canceller_core" in text


def test_core_levels_follow_sign_and_bits():
    levels = cx.core_levels(-5, 6, 1)
    assert list(levels) == list(cx.CORE_PORTS)
    assert levels["lsign"] == 1 and levels["lsign_b"] == 0 and levels["range_b"] == 0
    assert [levels[f"lgd{bit}"] for bit in range(4)] == [1, 1, 1, 1]
    assert [levels[f"lgi{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert [levels[f"lgn{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels[f"rgd{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels[f"rgi{bit}"] for bit in range(4)] == [1, 1, 1, 1]
    assert cx.core_levels(0, 0)["range_b"] == 1


def test_response_plan_keeps_windows_apart():
    schedule = cx.response_plan(cx.UNIT_CODES + cx.FULL_CODES, power_bits=8)
    plan, launches, power = schedule.plan, schedule.launches, schedule.power
    assert len(launches) == 2 + 2 * len(cx.UNIT_CODES + cx.FULL_CODES)
    assert [side for side, _, _, _ in schedule.long_launches] == ["left", "right"]
    changes = [moment for moment, _, _ in plan.codes[1:]]
    for side, code, rise, fall in launches:
        # the falling window ends before the next code change and the rising one before the fall arrives
        assert any(0 <= change - (fall + cx.RESPONSE_SPAN) < 1e-15 for change in changes) or \
            fall + cx.RESPONSE_SPAN <= plan.stop
        assert rise + cx.RESPONSE_SPAN < fall + 90e-12
        assert min(abs(rise - change) for change in changes) >= cx.RESPONSE_SETTLE - 1e-15
    assert [code for code, _, _ in power] == [15, -15]


def test_garbled_and_missing_inputs_fail(tmp_path, pads):
    with pytest.raises(cx.CancellerError, match="outside"):
        cx.uniform(np.arange(10.0), np.arange(10.0), 0.5, 2.0, 20.0)
    with pytest.raises(cx.CancellerError, match="finite"):
        cx.uniform(np.arange(10.0), np.full(10, np.nan), 0.5, 1.0, 5.0)
    with pytest.raises(cx.CancellerError, match="flat"):
        cx.fit_coupling(np.zeros(1000), {"left": np.full(1000, 0.35)}, 5e-12, STEP)
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(rx_in)\tvoltage\nValues:\n0 0 1\n")
    with pytest.raises(RawError):
        read_raw(raw, ["v(rx_in)", "v(left)"])
    time = np.arange(0, 2e-9, 1e-12)
    vectors = {name: np.full(time.size, 0.5) for name in ("v(rx_in)", "v(victim)", "v(left)", "v(right)")}
    with pytest.raises(cx.CancellerError, match="toggle"):
        cx.coupling_from_waveforms(time, vectors, 0.5e-9, 1.5e-9)


def test_rcal_must_follow_rs(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "receiver.sp").write_text("* r\nRs pad rx_in {330*res_scale} $ esd\n")
    (tmp_path / "analog" / "slicer.sp").write_text("* s\nRcal thr thrc {300*res_scale}\n")
    monkeypatch.setattr(cx, "ROOT", tmp_path)
    with pytest.raises(cx.CancellerError, match="follow"):
        cx.series_resistor()
    (tmp_path / "analog" / "slicer.sp").write_text("* s\nRcal thr thrc {330*res_scale}\n")
    assert cx.series_resistor() == "330*res_scale"
    assert cx.series_ohms("330*res_scale", 1.15) == pytest.approx(379.5)


def test_bench_wiring_matches_the_blocks():
    cx.check_ports()
    assert cx.series_resistor().endswith("*res_scale")


def test_response_lookup_refuses_unknown_keys():
    result = cx.CancellerResponse(corner="tt", step=STEP, time=np.zeros(3),
                                  responses={(side, edge): np.zeros((31, 3)) for side in cx.SIDES
                                             for edge in cx.EDGES},
                                  tau_n=4.5e-12, tau_n_runs={}, tau_pole=5e-12, units={}, pads={}, fext={},
                                  loads={}, cpu_seconds=0.0)
    assert result.response("left", -15, "falling").shape == (3,)
    for side, code, edge in (("middle", 1, "rising"), ("left", 16, "rising"), ("left", 1, "up")):
        with pytest.raises(cx.CancellerError):
            result.response(side, code, edge)


def test_edge_windows_start_before_each_launch():
    time = np.arange(0, 3e-9, 1e-12)
    vectors = {"v(rx_in)": time * 1e9, "v(left)": 2 * time * 1e9, "v(victim)": np.zeros(time.size)}
    windows = cx.edge_windows(time, vectors, [("left", 3, 1e-9, 1.5e-9)])
    rising = windows[("left", 3, "rising")]
    assert rising["rx"][0] == pytest.approx(1.0 - cx.RESPONSE_LEAD * 1e9)
    assert rising["pad"][0] == pytest.approx(2 * (1.0 - cx.RESPONSE_LEAD * 1e9))
    assert windows[("left", 3, "falling")]["rx"].size == rising["rx"].size
    with pytest.raises(KeyError):
        cx.edge_windows(time, vectors, [("right", 1, 1e-9, 1.5e-9)])


@pytest.mark.parametrize("weak, strong", [("left", "right"), ("right", "left")])
def test_sign_summary_takes_the_worse_side(weak, strong):
    tau_n = 4e-12
    codes = {}
    for side, unit, lag in ((weak, 0.55e-12, 2.5e-12), (strong, 0.6e-12, 1.0e-12)):
        for code in cx.CODES:
            if code:
                codes[(side, code)] = cx.CodeFigures(gain=code * unit * (1 if code > 0 else 0.5),
                                                     lag=lag if code > 0 else 6 * lag, load=0.0)
    summary = cx.sign_summary(codes, tau_n)
    assert summary["full_scale_ratio"] == pytest.approx(15 * 0.55 / 4)
    assert summary["full_scale_max_ratio"] == pytest.approx(15 * 0.6 / 4)
    assert summary["lsb_ratio"] == pytest.approx(0.55 / 4)
    assert summary["lsb_max_step_ratio"] == pytest.approx(0.6 / 4)
    assert summary["lag_ps"] == pytest.approx(2.5)
    assert summary["opposite_full_scale_ratio"] == pytest.approx(15 * 0.275 / 4)
    assert summary["opposite_lag_ps"] == pytest.approx(15.0)


def test_superpose_uses_the_shape_of_each_bit_parity():
    even, odd = np.ones(800), 2 * np.ones(800)
    per = int(round(UI / STEP))
    for first, level in ((1, 2.0), (2, 1.0)):
        bits = np.zeros(12, dtype=int)
        bits[first:first + 4] = 1
        wave = cx.superpose(bits, {0: even, 1: odd}, {0: -even, 1: -odd}, STEP)
        assert wave[first * per + 100] == pytest.approx(level)
        assert wave[(first + 4) * per + 100] == pytest.approx(0.0)


def test_line_edges_sit_on_the_random_runs_bit_grid():
    plan, launches = cx.line_edges_plan()
    for parity in (0, 1):
        assert [side for side, _, _, _ in launches[parity]] == list(cx.SIDES)
        for _, _, rise, fall in launches[parity]:
            index = (rise - cx.FIRST_BIT) / UI
            assert index == pytest.approx(round(index))
            assert round(index) % 2 == parity
            assert fall - rise == pytest.approx(cx.LONG_SPACING)
            assert rise > cx.QUIET_START
    assert plan.clocked and plan.stop > max(fall for group in launches.values() for _, _, _, fall in group)


@pytest.mark.parametrize("frequency", [cx.LOW_FREQUENCY, cx.CAP_FREQUENCY])
def test_known_capacitor_reads_back(tmp_path, frequency):
    print(f"reading 30 fF behind 20 ohm, shunted by 2 kohm, at {frequency / 1e9:g} GHz")
    from cosfex import spice
    deck = "\n".join(["* known capacitor", "Vsrc src 0 dc 0.5 ac 1", "Rsrc src pad 20", "Vsense pad port 0",
                      "Cknown port 0 30f", "Rleak port 0 2k", ".control",
                      *cx.capacitance_lines("cknown", "vsense", "pad", frequency), ".endc", ".end"]) + "\n"
    value = spice.run(tmp_path, "known", deck, report=None).measures(["cknown"])["cknown"]
    print(f"read {value * 1e15:.3f} fF")
    assert value == pytest.approx(30e-15, rel=0.02)


def test_capacitance_results_need_every_value():
    from cosfex import spice
    cases = [(0, 0), (15, 0), (0, -15)]
    log = ("crx0 = 3e-15\ncrx1 = 33e-15\ncrx2 = 4e-15\ncpad1left = 33e-15\ncpad2right = 2e-15\n"
           "clow1left = 50e-15\nclow2right = 2.5e-15\n")
    rx_in, pad, low = cx.capacitance_results(spice.Run(folder=None, log=log, cpu_seconds=0.0, raw=None), cases)
    assert rx_in[(15, 0)] == 33e-15 and pad[("left", 15)] == 33e-15 and low[("left", 15)] == 50e-15
    assert pad[("right", -15)] == 2e-15 and low[("right", -15)] == 2.5e-15
    for missing in ("clow1left", "cpad2right", "crx0"):
        garbled = "\n".join(line for line in log.splitlines() if not line.startswith(missing))
        with pytest.raises(spice.SpiceError):
            cx.capacitance_results(spice.Run(folder=None, log=garbled, cpu_seconds=0.0, raw=None), cases)
