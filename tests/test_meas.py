#------------------------------------------------------------------------------
# test_meas.py  Measurement code against signals with known answers
#------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import post
from meas.loop import phase_margin
from meas.notch import notch_figures
from meas.spectrum import harmonic_dbc, largest_line_dbc
from meas.track import after_start_up, drift_walk, walk_errors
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


# Spur lines

@pytest.mark.parametrize("levels", [(-65.0, -72.0), (-72.0, -65.0)])
def test_largest_line_in_either_order(levels):
    time = np.linspace(0, 2.4e-6, 24001)
    first = 75e-3 * 10 ** (levels[0] / 20) * np.sin(2 * np.pi * 2.5e6 * time + 0.4)
    second = 75e-3 * 10 ** (levels[1] / 20) * np.sin(2 * np.pi * 5e6 * time)
    value = largest_line_dbc(time, first + second + 3e-3, 1.6e-6, 75e-3)
    assert value == pytest.approx(-65.0, abs=0.05)


def test_largest_line_record_too_short_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError):
        largest_line_dbc(time, np.sin(2 * np.pi * 5e6 * time), 1.6e-6, 75e-3)


# Tracking traces

def code_trace(changes, stop, first=32):
    """Code on a 1 ns grid, stepping at each (time, code), with a 1 ns bit-skew glitch before each step."""
    time = np.arange(0, stop, 1e-9)
    code = np.full(len(time), float(first))
    for at, value in changes:
        code[time >= at] = value
        code[(time >= at - 1e-9) & (time < at)] = 63 - value
    return time, code


def level_trace(time, highs):
    """0/1 trace, high over each (start, end)."""
    level = np.zeros(len(time))
    for start, end in highs:
        level[(time >= start) & (time < end)] = 1
    return level


def test_start_up_code_and_hold_steps():
    time, code = code_trace([(2.9e-6, 20)], 6e-6)
    done = level_trace(time, [(2.9e-6, 1)])
    assert after_start_up(time, code, done) == (20, 0)
    time, code = code_trace([(2.9e-6, 20), (3.7e-6, 21), (4.5e-6, 20)], 6e-6)
    assert after_start_up(time, code, done) == (20, 2)


def test_done_that_never_rises_fails():
    time, code = code_trace([(2.9e-6, 20)], 6e-6)
    with pytest.raises(DataError):
        after_start_up(time, code, np.zeros(len(time)))


def walks(down_steps, up_steps, first=(24, 16)):
    """Two released walks: from first[0] at 3 us, from first[1] at 5.2 us (set at 5 us)."""
    changes = [(0.2e-6, first[0])]
    at = 3.4e-6
    for value in down_steps:
        changes.append((at, value))
        at += 0.4e-6
    changes.append((5.1e-6, first[1]))
    at = 5.6e-6
    for value in up_steps:
        changes.append((at, value))
        at += 0.4e-6
    time, code = code_trace(changes, 8.4e-6)
    override = level_trace(time, [(0, 3e-6), (5e-6, 5.2e-6)])
    return time, code, override


def test_clean_walks_have_no_errors():
    assert walk_errors(*walks([23, 22, 21, 20], [17, 18, 19, 20]), 20) == 0


@pytest.mark.parametrize("down, up, first, errors", [
    ([22, 21, 20], [17, 18, 19, 20], (24, 16), 1),              # a two-unit step
    ([23, 22, 21, 20], [17, 18, 19, 20, 21, 22], (24, 16), 1),  # overshoot, two units off
    ([23, 22, 21, 20], [15, 16, 17, 18, 19, 20], (24, 16), 1),  # one step the wrong way
    ([23, 22], [17, 18, 19, 20], (24, 16), 1),                  # stops two units off
    ([22, 21, 20], [17, 18, 19, 20], (23, 16), 1),              # manual code one unit short
    ([25, 26, 27, 28], [17, 18, 19, 20], (24, 16), 5),          # walks away
    ([17, 18, 19, 20], [23, 22, 21, 20], (16, 24), 2),          # walks in the other order
])
def test_walk_faults_are_counted(down, up, first, errors):
    assert walk_errors(*walks(down, up, first), 20) == errors


def test_walk_count_must_match():
    time, code, override = walks([23, 22, 21, 20], [17, 18, 19, 20])
    override[time > 4.9e-6] = 0
    with pytest.raises(DataError):
        walk_errors(time, code, override, 20)


def drift(values, stop=8e-6):
    changes = [(0.2e-6, 20)] + [(3.4e-6 + 0.4e-6 * k, value) for k, value in enumerate(values)]
    time, code = code_trace(changes, stop)
    return time, code, level_trace(time, [(0, 3e-6)])


def test_drift_walk_steps():
    assert drift_walk(*drift([21, 22, 23, 24, 25]), 0.6e-6) == (20, 5, 0)
    assert drift_walk(*drift([19, 18, 17]), 0.6e-6) == (20, -3, 0)
    assert drift_walk(*drift([21, 22, 21, 22, 23]), 0.6e-6) == (20, 3, 1)
    assert drift_walk(*drift([]), 0.6e-6) == (20, 0, 0)
    assert drift_walk(*drift([21]), 0.6e-6) == (20, 1, 0)


def test_drift_walk_still_moving_is_a_bad_step():
    assert drift_walk(*drift([21, 22, 23, 24, 25], stop=5.5e-6), 0.6e-6) == (20, 5, 1)
    assert drift_walk(*drift([21, 22, 23, 24, 25], stop=5.3e-6), 0.6e-6) == (20, 5, 1)
    assert drift_walk(*drift([21, 22, 23, 24, 25], stop=5.7e-6), 0.6e-6) == (20, 5, 0)


def test_drift_walk_count_must_match():
    time, code, override = drift([21, 22])
    override[(time > 5e-6) & (time < 5.2e-6)] = 1
    with pytest.raises(DataError):
        drift_walk(time, code, override, 0.6e-6)


def test_code_trace_that_is_not_a_code_fails():
    time, code = code_trace([(2.9e-6, 20)], 6e-6)
    code[100] = 20.5
    with pytest.raises(DataError):
        after_start_up(time, code, level_trace(time, [(2.9e-6, 1)]))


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
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "notch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fnotch_mhz"]) == pytest.approx(10.1, rel=1e-3)
    assert float(printed["f_precal_mhz"]) == pytest.approx(11.3, rel=1e-3)
    assert set(printed) == {"fnotch_mhz", "depth_db", "gain_1m_db", "gain_50m_db", "rej_10m_db", "f_precal_mhz"}


def test_post_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    frequency = sweep()
    write_complex(tmp_path / "ac_found.txt", frequency, biquad(frequency, 10.1e6, 0.6, 60.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "notch"]) == 1


def test_post_notch_of_a_mismatch_sample_has_no_precal(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    write_complex(tmp_path / "ac_found.txt", frequency, biquad(frequency, 10.1e6, 0.6, 60.0))
    (tmp_path / "mid_code_skipped.txt").write_text("the mid code sweep is left out\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "notch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"fnotch_mhz", "depth_db", "gain_1m_db", "gain_50m_db", "rej_10m_db"}


def test_post_notch_fails_on_a_garbled_mid_sweep_beside_the_skip_note(tmp_path, monkeypatch):
    frequency = sweep()
    write_complex(tmp_path / "ac_found.txt", frequency, biquad(frequency, 10.1e6, 0.6, 60.0))
    (tmp_path / "ac_mid.txt").write_text("0 garbage\n")
    (tmp_path / "mid_code_skipped.txt").write_text("the mid code sweep is left out\n")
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


def write_pair(path, time, first, second):
    np.savetxt(path, np.column_stack([time, first, time, second]), fmt="%.12e")


def track_files(folder):
    time, code = code_trace([(2.9e-6, 20)], 6.1e-6)
    write_pair(folder / "hold.txt", time, code, level_trace(time, [(2.9e-6, 1)]))
    write_pair(folder / "walk.txt", *walks([23, 22, 21, 20], [17, 18, 19, 20]))


def drift_files(folder, corner_temp=27.0, walk=(21, 22, 23, 24, 25), fnotch=10.2e6):
    time, code = code_trace([(2.9e-6, 20)], 4.05e-6)
    write_pair(folder / "held.txt", time, code, np.full_like(time, corner_temp))
    if walk is not None:
        write_pair(folder / "walk.txt", *drift(list(walk)))
    frequency = sweep()
    write_complex(folder / "ac_drift.txt", frequency, biquad(frequency, fnotch, 0.6, 60.0))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_post_track_prints_every_figure(tmp_path, monkeypatch, capsys):
    track_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "track"]) == 0
    printed = printed_figures(capsys)
    assert printed["start_code"] == 20 and printed["hold_steps"] == 0 and printed["walk_errors"] == 0


def test_post_drift_prints_every_figure(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "drift_cold"]) == 0
    printed = printed_figures(capsys)
    assert printed["start_code"] == 20 and printed["steps"] == 5 and printed["walk_errors"] == 0
    assert printed["fnotch_mhz"] == pytest.approx(10.2, rel=1e-3)


def test_post_drift_at_the_corner_temperature_has_no_walk(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, corner_temp=-40.0, walk=None, fnotch=9.9e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "drift_cold"]) == 0
    printed = printed_figures(capsys)
    assert printed["steps"] == 0 and printed["walk_errors"] == 0
    assert printed["fnotch_mhz"] == pytest.approx(9.9, rel=1e-3)


def test_post_drift_counts_a_walk_from_the_wrong_code(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path)
    time, code, override = drift([20, 21, 22])
    code[time < 3.4e-6] = 19
    write_pair(tmp_path / "walk.txt", time, code, override)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "drift_hot"]) == 0
    assert printed_figures(capsys)["walk_errors"] == 1


@pytest.mark.parametrize("fault", ["garbled", "hold_garbled"])
def test_post_track_fails_on_a_bad_run(tmp_path, monkeypatch, fault):
    track_files(tmp_path)
    if fault == "garbled":
        (tmp_path / "walk.txt").write_text("0 20 0 1\n1e-9 20 1e-9 x\n2e-9 20 2e-9 1\n")
    if fault == "hold_garbled":
        (tmp_path / "hold.txt").write_text((CASES / "garbled_hold.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "track"]) == 1


@pytest.mark.parametrize("fault", ["missing_walk", "walk_unmoved", "missing_ac", "temperature"])
def test_post_drift_fails_on_a_bad_run(tmp_path, monkeypatch, fault):
    drift_files(tmp_path)
    if fault == "missing_walk":
        (tmp_path / "walk.txt").unlink()
    if fault == "walk_unmoved":
        drift_files(tmp_path, corner_temp=-40.0)
    if fault == "missing_ac":
        (tmp_path / "ac_drift.txt").unlink()
    if fault == "temperature":
        time, code, _ = post.read_pair(tmp_path / "held.txt")
        write_pair(tmp_path / "held.txt", time, code, np.linspace(27, 28, len(time)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "drift_cold"]) == 1


def spur_file(folder, strobes=True):
    time = np.arange(0, 6.1e-6, 0.25e-9)
    output = 75e-3 * 10 ** (-68 / 20) * np.sin(2 * np.pi * 2.5e6 * time)
    output += 75e-3 * 10 ** (-74 / 20) * np.sin(2 * np.pi * 20e6 * time)
    pulses = [(t, t + 50e-9) for t in np.arange(0.15e-6, 6.1e-6, 0.2e-6)] if strobes else []
    write_pair(folder / "spur.txt", time, output, level_trace(time, pulses))


def test_post_spur_prints_the_largest_line(tmp_path, monkeypatch, capsys):
    spur_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "spur"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "cal_spur_dbc"
    assert float(value) == pytest.approx(-68.0, abs=0.05)


@pytest.mark.parametrize("fault", ["missing", "no_strobes", "garbled"])
def test_post_spur_fails_on_a_bad_run(tmp_path, monkeypatch, fault):
    spur_file(tmp_path, strobes=fault != "no_strobes")
    if fault == "missing":
        (tmp_path / "spur.txt").unlink()
    if fault == "garbled":
        (tmp_path / "spur.txt").write_text((CASES / "garbled_spur.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "spur"]) == 1
