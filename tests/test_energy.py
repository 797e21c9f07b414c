"""Supply energy tests"""

import numpy as np
import pytest

from cosfex.energy import EnergyError, supply_energy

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
