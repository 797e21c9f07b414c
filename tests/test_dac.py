"""Reference DAC levels alone"""

import os
from pathlib import Path

import pytest

from cosfex import dac, spice
from cosfex.codes import CodeError

ROOT = Path(__file__).resolve().parent.parent


def typical(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{ROOT / "analog" / "ref_dac.sp"}"\n')
    return spice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0, res_scale=1.0, cap_scale=1.0,
                        wire_scale=1.0, header=header, netlist=netlist, folder=folder)


def test_levels_follow_the_ladder(tmp_path):
    print("running the DAC alone at five codes")
    corner = typical(tmp_path)
    levels = dac.levels_alone(corner, tmp_path / "dac", [63, 0, 26, 38, 21])
    lsb = 0.7 / 128
    for code, volts in levels.items():
        print(f"code {code}: {volts * 1e3:.2f} mV, {(volts - 0.7 * (64 + code) / 128) / lsb:+.3f} LSB")
        assert volts == pytest.approx(0.7 * (64 + code) / 128, abs=lsb / 2)

    # a swapped bit or a level off by one code would show here
    assert levels[38] - levels[26] == pytest.approx(12 * lsb, abs=lsb / 4)
    assert levels[26] - levels[21] == pytest.approx(5 * lsb, abs=lsb / 4)


def test_codes_that_gmin_stepping_missed(tmp_path):
    print("running the DAC alone at codes 1 and 41 to 43")
    corner = typical(tmp_path)
    levels = dac.levels_alone(corner, tmp_path / "dac", [1, 41, 42, 43])
    lsb = 0.7 / 128
    for code, volts in levels.items():
        print(f"code {code}: {volts * 1e3:.2f} mV")
        assert volts == pytest.approx(0.7 * (64 + code) / 128, abs=lsb / 2)


def test_bad_codes_fail(tmp_path):
    corner = typical(tmp_path)
    with pytest.raises(CodeError):
        dac.levels_alone(corner, tmp_path / "dac", [64])
    with pytest.raises(dac.DacError):
        dac.levels_alone(corner, tmp_path / "dac", [])


def test_missing_netlist_fails(tmp_path):
    corner = typical(tmp_path)
    corner.netlist.write_text('.include "/nonexistent/ref_dac.sp"\n')
    with pytest.raises(spice.SpiceError):
        dac.levels_alone(corner, tmp_path / "dac", [10])
