#------------------------------------------------------------------------------
# test_meas.py  Measurement code against signals with known answers
#------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import post
from meas.loop import phase_margin
from meas.notch import notch_figures
from meas.spectrum import harmonic_dbc
from meas.wrdata import DataError, read_complex, read_real

CASES = Path(__file__).parent / "cases"


# Analytic notch biquads

def biquad(frequency, f0, q, q_zero, gain=1.0, sign=1):
    """H = gain (s^2 + s w0/Qz + w0^2) / (s^2 + s w0/Q + w0^2), depth 20 log(Qz/Q)."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    numerator = s**2 + sign * s * w0 / q_zero + w0**2
    return gain * numerator / (s**2 + s * w0 / q + w0**2)


def sweep(points_per_decade=100):
    return np.logspace(5, 8, 3 * points_per_decade + 1)


@pytest.mark.parametrize("f0", [9.7e6, 10.0e6, 10.43e6])
def test_notch_frequency_and_depth(f0):
    frequency = sweep()
    figures = notch_figures(frequency, biquad(frequency, f0, 0.6, 60.0))
    assert figures["fnotch_mhz"] == pytest.approx(f0 / 1e6, rel=2e-4)
    expected_depth = 20 * np.log10(60.0 / 0.6) + 20 * np.log10(abs(biquad(1e6, f0, 0.6, 60.0)))
    assert figures["depth_db"] == pytest.approx(expected_depth, abs=0.1)
    assert figures["gain_1m_db"] == pytest.approx(20 * np.log10(abs(biquad(1e6, f0, 0.6, 60.0))), abs=0.01)


def test_depth_off_grid_is_not_the_grid_minimum():
    frequency = sweep(20)
    figures = notch_figures(frequency, biquad(frequency, 10.21e6, 0.6, 300.0))
    assert figures["depth_db"] == pytest.approx(20 * np.log10(300 / 0.6), abs=0.3)


def test_gain_and_rejection():
    frequency = sweep()
    response = biquad(frequency, 10.4e6, 0.6, 1e4, gain=0.5)
    figures = notch_figures(frequency, response)
    assert figures["gain_1m_db"] == pytest.approx(20 * np.log10(0.5 * abs(biquad(1e6, 10.4e6, 0.6, 1e4))), abs=0.01)
    assert figures["gain_50m_db"] == pytest.approx(20 * np.log10(0.5 * abs(biquad(50e6, 10.4e6, 0.6, 1e4))), abs=0.01)
    # 4 % off the notch with Q = 0.6 leaves about 2 x 0.04 x 0.6 of the passband at 10 MHz
    assert figures["rej_10m_db"] == pytest.approx(-20 * np.log10(abs(biquad(10e6, 10.4e6, 0.6, 1e4) / biquad(1e6, 10.4e6, 0.6, 1e4))), abs=0.05)
    assert 25 < figures["rej_10m_db"] < 28


def test_sign_of_the_loss_term_does_not_change_depth():
    frequency = sweep()
    lossy = notch_figures(frequency, biquad(frequency, 10e6, 0.6, 100.0, sign=1))
    gaining = notch_figures(frequency, biquad(frequency, 10e6, 0.6, 100.0, sign=-1))
    assert lossy["depth_db"] == pytest.approx(gaining["depth_db"], abs=0.1)


def test_minimum_at_the_sweep_edge_fails():
    frequency = np.logspace(5, 6.9, 200)
    with pytest.raises(DataError):
        notch_figures(frequency, biquad(frequency, 10e6, 0.6, 60.0))


# Harmonic distortion

@pytest.mark.parametrize("level_db", [-40.0, -55.0, -70.0])
def test_hd3_of_a_known_tone(level_db):
    time = np.linspace(0, 6e-6, 30001)
    carrier = 0.075 * np.sin(2 * np.pi * 1e6 * time)
    third = 0.075 * 10 ** (level_db / 20) * np.sin(2 * np.pi * 3e6 * time + 0.3)
    second = 0.075 * 1e-2 * np.sin(2 * np.pi * 2e6 * time)
    value = harmonic_dbc(time, carrier + third + second + 0.9, 1e6, 4)
    assert value == pytest.approx(level_db, abs=0.2)


def test_hd3_on_an_uneven_time_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 5e-6], rng.uniform(0, 5e-6, 60000)]))
    signal = np.sin(2 * np.pi * 1e6 * time) + 1e-2 * np.sin(2 * np.pi * 3e6 * time)
    assert harmonic_dbc(time, signal, 1e6, 4) == pytest.approx(-40.0, abs=0.3)


def test_hd3_record_too_short_fails():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(DataError):
        harmonic_dbc(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4)


# Phase margin

def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 1401)
    loop = two_pole_loop(frequency, 1000.0, 1e5, 1e8)
    f_unity, margin = phase_margin(frequency, loop)
    # |T| = 1 where 1e3 / (f/1e5 * sqrt(1 + (f/1e8)^2)) = 1
    from scipy.optimize import brentq
    exact = brentq(lambda f: abs(two_pole_loop(np.array([f]), 1000.0, 1e5, 1e8)[0]) - 1, 1e7, 1e9)
    expected = 180 + np.degrees(np.angle(two_pole_loop(np.array([exact]), 1000.0, 1e5, 1e8)[0]))
    assert f_unity == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 60


def test_phase_margin_sign_error_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(DataError):
        phase_margin(frequency, -two_pole_loop(frequency, 1000.0, 1e5, 1e8))


def two_crossing_loop(frequency, first_phase_deg, second_phase_deg):
    """|T| falls through 1, rises through 1 and falls again; the phase steps between crossings."""
    corners = np.log10([1e3, 1e6, 1e7, 1e9])
    levels = np.log10([10.0, 0.5, 2.0, 0.1])
    magnitude = 10 ** np.interp(np.log10(frequency), corners, levels)
    phase = np.where(frequency < 3e6, first_phase_deg, second_phase_deg)
    phase = np.where(frequency < 1e4, 0.0, phase)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [((-120.0, -150.0), 30.0), ((-150.0, -120.0), 30.0),
                                           ((-100.0, -135.0), 45.0), ((-135.0, -100.0), 45.0)])
def test_phase_margin_takes_the_worst_crossing_in_either_order(phases, worst):
    frequency = np.logspace(3, 9, 3001)
    loop = two_crossing_loop(frequency, *phases)
    _, margin = phase_margin(frequency, loop)
    assert margin == pytest.approx(worst, abs=0.5)


# Files

def write_complex(path, frequency, response):
    rows = np.column_stack([frequency, response.real, frequency, response.imag])
    np.savetxt(path, rows, fmt="%.12e")


def test_reads_what_wrdata_writes(tmp_path):
    frequency = sweep()
    response = biquad(frequency, 10e6, 0.6, 60.0)
    write_complex(tmp_path / "ac.txt", frequency, response)
    read_frequency, read_response = read_complex(tmp_path / "ac.txt")
    assert np.allclose(read_frequency, frequency) and np.allclose(read_response, response)


@pytest.mark.parametrize("name", ["garbled_ac.txt", "short_row_ac.txt", "nan_ac.txt", "absent_ac.txt"])
def test_bad_files_fail(name):
    with pytest.raises(DataError):
        read_complex(CASES / name)


def test_post_notch_prints_every_figure(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_complex(tmp_path / "ac_found.txt", frequency, biquad(frequency, 10.1e6, 0.6, 60.0))
    write_complex(tmp_path / "ac_mid.txt", frequency, biquad(frequency, 11.3e6, 0.6, 60.0))
    write_complex(tmp_path / "ac_cold.txt", frequency, biquad(frequency, 10.6e6, 0.6, 60.0))
    write_complex(tmp_path / "ac_hot.txt", frequency, biquad(frequency, 9.3e6, 0.6, 60.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "notch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fnotch_mhz"]) == pytest.approx(10.1, rel=1e-3)
    assert float(printed["f_precal_mhz"]) == pytest.approx(11.3, rel=1e-3)
    assert float(printed["fnotch_cold_mhz"]) == pytest.approx(10.6, rel=1e-3)
    assert float(printed["fnotch_hot_mhz"]) == pytest.approx(9.3, rel=1e-3)
    assert set(printed) == {"fnotch_mhz", "depth_db", "gain_1m_db", "gain_50m_db", "rej_10m_db", "f_precal_mhz",
                            "fnotch_cold_mhz", "fnotch_hot_mhz", "rej_10m_cold_db", "rej_10m_hot_db"}


def test_post_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    frequency = sweep()
    write_complex(tmp_path / "ac_found.txt", frequency, biquad(frequency, 10.1e6, 0.6, 60.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "notch"]) == 1


def test_post_hd3_fails_on_a_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "hd3_out.txt").write_text("0 0.9\n1e-9 0.91\n2e-9 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "hd3"]) == 1


def test_real_reader_rejects_time_going_back(tmp_path):
    (tmp_path / "t.txt").write_text("0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(DataError):
        read_real(tmp_path / "t.txt")
