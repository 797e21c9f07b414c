"""Channel loss, crosstalk and pulse response"""

import tempfile
from pathlib import Path

import numpy as np
import pytest

from cosfex.channel_ac import (CHANNEL_DECK, NgspiceError, at, bench_ports, channel_ac, db,
                               read_wrdata, run_ngspice)

NYQUIST = 8e9
UI = 62.5e-12
EDGE = 10e-12
START = 20e-12
STOP = 2e-9
STEP = 0.5e-12


def unit_pulse_spectrum(frequency):
    """Spectrum of a 1 V pulse, 62.5 ps between its 50% points, 10 ps linear edges from START."""
    centre = START + EDGE / 2 + UI / 2
    return UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * centre)


def inverse_fft(frequency, spectrum, step=STEP):
    """Time signal from a spectrum sampled on a uniform grid that starts one step above DC.

    DC is taken from the lowest point and the band above the last point is empty.
    """
    spacing = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), spacing) or not np.isclose(frequency[0], spacing):
        raise ValueError("the ac grid must be uniform and start one step above DC")
    count = int(round(1 / (step * spacing)))
    full = np.zeros(count // 2 + 1, complex)
    full[0] = spectrum[0].real
    full[1:len(spectrum) + 1] = spectrum
    return np.arange(count) * step, np.fft.irfft(full / step, count)


@pytest.fixture(scope="module")
def ac():
    print("\nac of channel_core, 10 MHz to 40 GHz, sources on victim, left and right")
    result = channel_ac()
    print(f"  {len(result['frequency'])} points")
    return result


def test_victim_loss_at_nyquist(ac):
    s21 = db(at(ac["frequency"], ac["s21"], NYQUIST))
    print(f"victim S21 at 8 GHz: {s21:.2f} dB (limit -8 +-0.5)")
    assert -8.5 <= s21 <= -7.5


@pytest.mark.parametrize("neighbour", ["left", "right"])
def test_fext_at_nyquist(ac, neighbour):
    fext = db(at(ac["frequency"], ac[f"fext_{neighbour}"], NYQUIST))
    print(f"FEXT from {neighbour} at 8 GHz: {fext:.2f} dB (limit -20 +-1)")
    assert -21 <= fext <= -19


def test_neighbours_match(ac):
    # The outer lines are mirror images, so any difference is a netlist slip.
    band = (ac["frequency"] >= 1e9) & (ac["frequency"] <= 20e9)
    difference = np.max(np.abs(db(ac["fext_left"][band]) - db(ac["fext_right"][band])))
    print(f"FEXT left minus right, 1 to 20 GHz: {difference:.3f} dB at most")
    assert difference < 0.1


def test_loss_rises_with_frequency(ac):
    # Catch a ladder cell resonance inside the band.
    band = ac["frequency"] <= 20e9
    loss = -db(ac["s21"][band])
    print(f"victim loss, 10 MHz to 20 GHz: {loss[0]:.2f} to {loss[-1]:.2f} dB")
    assert np.all(np.diff(loss) > -0.05)


def test_pulse_matches_ac(ac):
    print("inverse FFT of S21 times the pulse spectrum")
    frequency = ac["frequency"]
    time, expected = inverse_fft(frequency, ac["s21"] * unit_pulse_spectrum(frequency))

    print("transient pulse through channel_core")
    pulse = f"pulse(0 2 {START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1)"
    deck = ["* Channel pulse", ".param cap_scale=1", f".include {CHANNEL_DECK}"]
    deck += bench_ports("pulse", "victim", pulse)
    deck += [".control", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "set wr_vecnames",
             "set wr_singlescale", "wrdata tran.txt v(pulse_v_out)", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice("\n".join(deck) + "\n", folder)
        tran_time, vectors = read_wrdata(Path(folder) / "tran.txt", ["v(pulse_v_out)"], complex_values=False)
    assert tran_time[-1] >= STOP * (1 - 1e-6), f"transient stopped at {tran_time[-1]:g} s"

    # Compare on one uniform grid, with no shift between the two.
    grid = np.arange(0, STOP, STEP)
    simulated = np.interp(grid, tran_time, vectors["v(pulse_v_out)"])
    reference = np.interp(grid, time, expected)
    peak = reference.max()
    peak_error = simulated.max() / peak - 1
    rms_error = np.sqrt(np.mean((simulated - reference) ** 2)) / peak
    shift = grid[simulated.argmax()] - grid[reference.argmax()]
    print(f"pulse peak: transient {simulated.max() * 1e3:.1f} mV, FFT {peak * 1e3:.1f} mV "
          f"({peak_error * 100:+.2f}%), at {grid[reference.argmax()] * 1e12:.1f} ps")
    print(f"RMS difference {rms_error * 100:.2f}% of peak, peak shift {shift * 1e12:+.1f} ps")
    assert abs(peak_error) < 0.03
    assert rms_error < 0.02
    assert abs(shift) <= 2e-12

    # Step 50% delay from the same S21, timed from the source's 50% point
    edge = np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * (START + EDGE / 2))
    time, slope = inverse_fft(frequency, ac["s21"] * edge)
    step = np.cumsum(slope) * STEP
    final = ac["s21"][0].real
    delay = time[np.argmax(step >= final / 2)] - (START + EDGE / 2)
    print(f"victim step delay (50%): {delay * 1e12:.1f} ps")
    assert 80e-12 < delay < 200e-12


def test_pads_and_clock_pair(ac):
    print("ac of channel (with pads) and wck_pair at 8 GHz")
    deck = ["* Channel pads and clock pair", ".param cap_scale=1", f".include {CHANNEL_DECK}"]
    deck += [line.replace("channel_core", "channel") for line in bench_ports("pads", "victim")]
    deck += [
        "Vclock_p clock_p_s 0 dc 0 ac 2",
        "Rclock_p_s clock_p_s clock_p_in 40",
        "Rclock_n_s clock_n_in 0 40",
        "Rclock_p_load clock_p_out 0 40",
        "Rclock_n_load clock_n_out 0 40",
        "Xclock clock_p_in clock_n_in clock_p_out clock_n_out 0 wck_pair",
        "Vclock_n clock_n2_s 0 dc 0 ac 2",
        "Rclock_n2_s clock_n2_s clock_n2_in 40",
        "Rclock_p2_s clock_p2_in 0 40",
        "Rclock_p2_load clock_p2_out 0 40",
        "Rclock_n2_load clock_n2_out 0 40",
        "Xclock2 clock_p2_in clock_n2_in clock_p2_out clock_n2_out 0 wck_pair",
    ]
    names = ["v(pads_v_out)", "v(clock_p_out)", "v(clock_n2_out)", "v(clock_n_out)"]
    deck += [".control", "ac lin 4 2g 8g", "set wr_vecnames", "set wr_singlescale",
             "wrdata ac.txt " + " ".join(names), ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice("\n".join(deck) + "\n", folder)
        frequency, vectors = read_wrdata(Path(folder) / "ac.txt", names, complex_values=True)
    assert frequency[-1] == pytest.approx(NYQUIST)

    padded, clock_p, clock_n = (db(vectors[name][-1]) for name in names[:3])
    leak = abs(vectors["v(clock_n_out)"][-1])
    core = db(at(ac["frequency"], ac["s21"], NYQUIST))
    print(f"S21 at 8 GHz: channel {padded:.2f} dB, wck_pair p {clock_p:.2f} dB, n {clock_n:.2f} dB, "
          f"p to n {leak:.1e}")
    assert -9.5 < padded < core
    assert clock_p == pytest.approx(clock_n, abs=0.01)
    assert abs(clock_p - core) < 1.0
    assert leak < 1e-6


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        run_ngspice("* empty\n.end\n", tmp_path)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(NgspiceError):
        run_ngspice("* broken\nX1 a b no_such_subckt\n.tran 1p 10p\n.end\n", tmp_path)


def test_reader_rejects_missing_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a)\n 1e9 0.5 0.1\n 2e9 0.4 0.2\n")
    scale, vectors = read_wrdata(path, ["v(a)"], complex_values=True)
    assert vectors["v(a)"][1] == pytest.approx(0.4 + 0.2j)
    with pytest.raises(NgspiceError, match="no vector"):
        read_wrdata(path, ["v(b)"], complex_values=True)


def test_reader_rejects_garbled_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a)\n 1e9 0.5 nonsense\n")
    with pytest.raises(NgspiceError):
        read_wrdata(path, ["v(a)"], complex_values=True)
    with pytest.raises(NgspiceError, match="no output"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"], complex_values=True)
