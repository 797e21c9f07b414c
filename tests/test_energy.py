"""Supply energy tests"""

import numpy as np
import pytest

from cosfex.energy import EnergyError, dissipated_energy, source_energy, supply_energy, with_dissipation

TIME = np.linspace(0, 10e-9, 1001)


def test_constant_current_gives_known_charge():
    # 2 mA from 0.7 V over 4.03 ns, window ends off the time grid
    currents = {"i(vdd)": np.full(TIME.shape, -2e-3)}
    result = supply_energy(TIME, currents, {"i(vdd)": 0.7}, 1.005e-9, 5.035e-9, bits=64)
    print(f"{result.charge['i(vdd)'] * 1e12:.4f} pC, {result.energy_pj:.4f} pJ, "
          f"{result.pj_per_bit:.5f} pJ/bit")
    assert result.charge["i(vdd)"] == pytest.approx(2e-3 * 4.03e-9, rel=1e-9)
    assert result.energy_pj == pytest.approx(0.7 * 2e-3 * 4.03e-9 * 1e12, rel=1e-9)
    assert result.pj_per_bit == pytest.approx(5.642 / 64, rel=1e-3)


def test_supplies_add_and_ramp_integrates_exactly():
    ramp = -1e-3 * TIME / 10e-9
    currents = {"i(vdd)": np.full(TIME.shape, -1e-3), "i(vterm)": ramp}
    voltages = {"i(vdd)": 0.7, "i(vterm)": np.full(TIME.shape, 0.7)}
    result = supply_energy(TIME, currents, voltages, 0.0, 10e-9, bits=160)
    assert result.charge["i(vterm)"] == pytest.approx(5e-12, rel=1e-9)
    assert result.supply_pj["i(vdd)"] == pytest.approx(7.0, rel=1e-9)
    assert result.energy_pj == pytest.approx(7.0 + 3.5, rel=1e-9)
    assert result.pj_per_bit == pytest.approx(10.5 / 160, rel=1e-3)


def test_sign_flipped_supply_raises():
    currents = {"i(vdd)": np.full(TIME.shape, -1e-3), "i(vterm)": np.full(TIME.shape, 1e-3)}
    with pytest.raises(EnergyError, match="i\\(vterm\\) sinks"):
        supply_energy(TIME, currents, {"i(vdd)": 0.7, "i(vterm)": 0.7}, 0, 5e-9, bits=80)


def test_nan_raises():
    current = np.full(TIME.shape, -1e-3)
    current[500] = np.nan
    with pytest.raises(EnergyError, match="NaN"):
        supply_energy(TIME, {"i(vdd)": current}, {"i(vdd)": 0.7}, 0, 5e-9, bits=80)
    with pytest.raises(EnergyError, match="NaN"):
        supply_energy(TIME, {"i(vdd)": -current}, {"i(vdd)": np.nan}, 0, 5e-9, bits=80)


def test_bad_window_or_supplies_raise():
    currents = {"i(vdd)": np.full(TIME.shape, -1e-3)}
    with pytest.raises(EnergyError, match="empty"):
        supply_energy(TIME, currents, {"i(vdd)": 0.7}, 5e-9, 5e-9, bits=80)
    with pytest.raises(EnergyError, match="empty"):
        supply_energy(TIME, currents, {"i(vdd)": 0.7}, 6e-9, 5e-9, bits=80)
    with pytest.raises(EnergyError, match="leaves the data"):
        supply_energy(TIME, currents, {"i(vdd)": 0.7}, 5e-9, 11e-9, bits=80)
    with pytest.raises(EnergyError, match="same"):
        supply_energy(TIME, currents, {"i(vddq)": 0.7}, 0, 5e-9, bits=80)
    with pytest.raises(EnergyError, match="bits"):
        supply_energy(TIME, currents, {"i(vdd)": 0.7}, 0, 5e-9, bits=0)


def test_dissipation_of_a_square_wave_leg():
    print("checking v*i of a 40 ohm leg with a square wave across it")
    # +-0.2 V across 40 ohm, either polarity dissipates 1 mW, over 4 ns off the grid
    volts = np.where((TIME // 1e-9) % 2 == 0, 0.2, -0.2)
    energy = dissipated_energy(TIME, volts, volts / 40.0, 1.0e-9, 5.0e-9)
    assert energy == pytest.approx(4.0, rel=1e-3)
    # a half-size current is half the energy, not a quarter
    assert dissipated_energy(TIME, volts, volts / 80.0, 1.0e-9, 5.0e-9) == pytest.approx(2.0, rel=1e-3)


def test_dissipation_refuses_a_reversed_current_and_bad_input():
    volts = np.full(TIME.shape, 0.3)
    with pytest.raises(EnergyError, match="delivers"):
        dissipated_energy(TIME, volts, -volts / 40.0, 0, 5e-9)
    with pytest.raises(EnergyError, match="NaN"):
        dissipated_energy(TIME, np.where(TIME > 2e-9, np.nan, 0.3), volts / 40.0, 0, 5e-9)
    with pytest.raises(EnergyError, match="match"):
        dissipated_energy(TIME, volts[:-1], volts / 40.0, 0, 5e-9)
    with pytest.raises(EnergyError, match="leaves the data"):
        dissipated_energy(TIME, volts, volts / 40.0, 0, 11e-9)


def test_dissipation_adds_to_the_supply_energy():
    print("checking a termination's dissipation added beside the supplies")
    used = supply_energy(TIME, {"i(vck)": np.full(TIME.shape, -1e-3)}, {"i(vck)": 0.7}, 0, 4e-9, bits=64)
    total = with_dissipation(used, "wck_termination", 3.0)
    assert total.energy_pj == pytest.approx(used.energy_pj + 3.0, rel=1e-12)
    assert total.pj_per_bit == pytest.approx((2.8 + 3.0) / 64, rel=1e-9)
    assert total.supply_pj["wck_termination"] == 3.0 and "wck_termination" not in used.supply_pj
    with pytest.raises(EnergyError, match="already"):
        with_dissipation(total, "wck_termination", 1.0)
    with pytest.raises(EnergyError, match="finite"):
        with_dissipation(used, "wck_termination", float("nan"))


def push_pull(time, vdd, period, edge, ohm, inverted=False):
    """A clock source switching between 0 and vdd with linear edges, into ohm to vdd/2."""
    phase = np.mod(time, period)
    level = np.clip(np.minimum(phase / edge, (period / 2 + edge - phase) / edge), 0.0, 1.0)
    volts = vdd * (1.0 - level if inverted else level)
    return volts, (volts - vdd / 2) / ohm


def push_pull_pj(vdd, period, edge, ohm, periods):
    # high at vdd*vdd/2/ohm, each edge averaging vdd**2/12/ohm, low at nothing
    return periods * (vdd ** 2 / 2 * (period / 2 - edge) + 2 * edge * vdd ** 2 / 12) / ohm * 1e12


def test_push_pull_sources_of_known_power():
    print("checking two push-pull clock sources of unequal load against their known energy")
    time = np.linspace(0, 4e-9, 64001)
    wck = push_pull(time, 0.7, 125e-12, 20e-12, 120.0)
    wckb = push_pull(time, 0.7, 125e-12, 20e-12, 60.0, inverted=True)
    delivered = source_energy(time, {"wck": wck[0], "wckb": wckb[0]}, {"wck": wck[1], "wckb": wckb[1]},
                              0.5e-9, 3.5e-9)
    print(f"wck {delivered['wck']:.5f} pJ, wckb {delivered['wckb']:.5f} pJ")
    assert delivered["wck"] == pytest.approx(push_pull_pj(0.7, 125e-12, 20e-12, 120.0, 24), rel=1e-4)
    assert delivered["wckb"] == pytest.approx(push_pull_pj(0.7, 125e-12, 20e-12, 60.0, 24), rel=1e-4)


def test_square_source_draws_its_high_charge_times_vdd():
    print("checking a square source against VDD times the charge it sources while high")
    time = np.linspace(0, 2e-9, 20001)
    high = np.mod(time, 250e-12) < 125e-12
    volts = np.where(high, 0.7, 0.0)
    amps = np.where(high, 3e-3, -1e-3)
    delivered = source_energy(time, {"wck": volts}, {"wck": amps}, 0.0, 2e-9)
    charge = np.trapezoid(np.where(high, amps, 0.0), time)
    assert delivered["wck"] == pytest.approx(0.7 * charge * 1e12, rel=2e-3)
    assert delivered["wck"] == pytest.approx(0.7 * 3e-3 * 1e-9 * 1e12, rel=2e-3)


def test_source_without_its_current_fails():
    print("checking that a source whose current is missing stops the count")
    time = np.linspace(0, 2e-9, 2001)
    volts, amps = push_pull(time, 0.7, 125e-12, 20e-12, 120.0)
    with pytest.raises(EnergyError, match="same"):
        source_energy(time, {"wck": volts, "wckb": volts}, {"wck": amps}, 0.0, 2e-9)
    with pytest.raises(EnergyError, match="no current"):
        source_energy(time, {"wck": volts}, {"wck": None}, 0.0, 2e-9)
    with pytest.raises(EnergyError, match="match"):
        source_energy(time, {"wck": volts}, {"wck": amps[:-1]}, 0.0, 2e-9)
    with pytest.raises(EnergyError, match="absorbs"):
        source_energy(time, {"wck": volts}, {"wck": -amps}, 0.0, 2e-9)
    with pytest.raises(EnergyError, match="NaN"):
        source_energy(time, {"wck": volts}, {"wck": np.where(time > 1e-9, np.nan, amps)}, 0.0, 2e-9)
