"""ngspice runner"""

import pytest

from cosfex import spice

DECK = """* rc step
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p 4n
.meas tran rise_time trig v(b) val=0.1 rise=1 targ v(b) val=0.9 rise=1
.meas tran never when v(b)=2 rise=1
.end
"""


def test_rc_rise_time_is_2_2_tau(tmp_path):
    print("running an RC step in ngspice")
    result = spice.run(tmp_path, "rc", DECK, may_fail=("never",), report=None)
    values = result.measures(["rise_time"], optional=["never"])
    assert values["rise_time"] == pytest.approx(2.197e-9, rel=0.01)
    assert "never" not in values


def test_failed_measure_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(tmp_path, "rc", DECK, report=None)


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError):
        spice.measures("other = 1\n", ["wanted"])
    assert spice.measures("x = 1\nx = -2.5e-3\n", ["x"]) == {"x": -2.5e-3}


def test_syntax_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "bad", "* bad\nr1 a\n.tran 1p 1n\n.end\n", report=None)


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.corner_from_environment()
