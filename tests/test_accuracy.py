#------------------------------------------------------------------------------
# test_accuracy.py  Error terms of the calibrated notch against known answers
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import accuracy
from meas.accuracy import (DataError, accuracy_figures, calibration_trials, error_terms,
                           port_admittance, read_named, strobes, summary, threshold)

CLOCK = 20e6
PERIOD = 2 / CLOCK
FREQUENCY = np.linspace(1e6, 10e6, 10)

# a replica and core with every term known
G12, G21, G_REPLICA = 63.5e-6, 62.9e-6, 62.4e-6
C1, C2, C_REPLICA, UNIT = 2.07e-12, 1.92e-12, 1.975e-12, 29.8e-15
VTH, VIN, OFFSET = 0.262, 0.04150, 0.4e-3
EFFICIENCY = 1.012
CORE = 0.9995


def admittance(frequency=FREQUENCY, g12=G12, g21=G21, c1=C1, c2=C2, c_replica=C_REPLICA):
    """Port admittances with the differential convention of the bench (ports 1, 2, r, g)."""
    y = np.zeros((len(frequency), 4, 4), complex)
    omega = 2 * np.pi * frequency
    y[:, 0, 0] = 0.2e-6 + 0.5j * omega * c1
    y[:, 1, 1] = 0.1e-6 + 0.5j * omega * c2
    y[:, 2, 2] = 5e-6 + 0.5j * omega * c_replica
    y[:, 3, 3] = 130e-6 + 0.5j * omega * 50e-15
    y[:, 0, 1] = g12
    y[:, 1, 0] = -g21
    y[:, 2, 3] = -G_REPLICA
    return y


def replica_voltage(capacitance):
    return EFFICIENCY * 2 * G_REPLICA * VIN * PERIOD / capacitance - VTH


def core_notch():
    return CORE * 2 * math.sqrt(G12 * G21) / math.sqrt(C1 * C2) / (2 * np.pi)


def expected_terms():
    c_cross = EFFICIENCY * 2 * G_REPLICA * VIN * PERIOD / (VTH + OFFSET)
    return {
        "gm": 100 * math.log(math.sqrt(G12 * G21) / G_REPLICA),
        "cap": 100 * math.log((C_REPLICA + UNIT / 2) / math.sqrt(C1 * C2)),
        "rounding": 100 * math.log(c_cross / (C_REPLICA + UNIT / 2)),
        "comparator": 100 * math.log(1 + OFFSET / VTH),
        "ladder": 100 * math.log(VTH / VIN / (265 / 42)),
        "design": 100 * math.log(265 / 42 / (2 * math.pi)),
        "ramp": -100 * math.log(EFFICIENCY),
        "core": 100 * math.log(CORE),
    }


def terms(**changes):
    arguments = dict(f_notch=core_notch(), period=PERIOD, admittance=admittance(),
                     frequency=FREQUENCY, vth=VTH, vin=VIN, offset=OFFSET,
                     v_code=replica_voltage(C_REPLICA),
                     v_above=replica_voltage(C_REPLICA + UNIT))
    arguments.update(changes)
    return error_terms(**arguments)


# Terms

def test_every_term_has_its_known_value():
    error, found, parts = terms()
    for name, value in expected_terms().items():
        assert found[name] == pytest.approx(value, abs=2e-4), name
    assert parts["g12_us"] == pytest.approx(63.5, rel=1e-6)
    assert parts["c1_ff"] == pytest.approx(2070, rel=1e-6)
    assert parts["unit_ff"] == pytest.approx(29.8, rel=1e-6)


def test_terms_add_to_the_error():
    error, found, _ = terms()
    assert error == pytest.approx(100 * math.log(core_notch() * PERIOD), abs=1e-9)
    assert error == pytest.approx(sum(found.values()), abs=1e-9)


def test_positive_threshold_raises_the_notch():
    # A higher threshold stops the SAR at less capacitance, so the notch moves up.
    _, found, _ = terms(offset=1e-3)
    assert found["comparator"] == pytest.approx(100 * math.log(1 + 1e-3 / VTH), abs=1e-9)
    assert found["comparator"] > 0.38


def test_heavier_core_node_lowers_the_notch():
    # Node capacitance read with a factor of 2 wrong would move the term by 69 %.
    _, light, _ = terms()
    _, heavy, _ = terms(admittance=admittance(c1=C1 * 1.02))
    assert heavy["cap"] - light["cap"] == pytest.approx(-100 * math.log(1.02) / 2, abs=1e-4)


def test_core_loop_of_one_sign_fails():
    with pytest.raises(DataError):
        terms(admittance=admittance(g21=-G21))


def test_ramp_that_rises_with_code_fails():
    with pytest.raises(DataError):
        terms(v_code=replica_voltage(C_REPLICA + UNIT), v_above=replica_voltage(C_REPLICA))


def test_impedance_of_the_wrong_shape_fails():
    with pytest.raises(DataError):
        port_admittance(np.ones((10, 4, 3)))


# Strobes

def clock_record(edges, width=20e-9, rail=1.62, step=0.1e-9, stop=None):
    stop = stop if stop is not None else edges[-1] + 40e-9
    time = np.arange(0, stop, step)
    clock = np.zeros_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
        falling = np.clip((time - edge - width) / 0.2e-9 + 0.5, 0, 1)
        clock = np.maximum(clock, rising - falling)
    return time, rail * clock


def held(time, edges, values, delay=5e-9):
    """A level that takes values[n] at edges[n] + delay and holds it."""
    level = np.zeros_like(time)
    for edge, value in zip(edges, values):
        level[time >= edge + delay] = value
    return level


def test_threshold_of_a_known_comparator():
    edges = 100e-9 + 40e-9 * np.arange(14)
    time, clock = clock_record(edges)
    inputs, level, step = [], 0.0, 2e-3
    for n in range(14):
        inputs.append(level)
        level += -step if level > OFFSET else step
        step /= 2
    vrep = held(time, edges, inputs, delay=-10e-9)
    decision = held(time, edges, [1.62 * (v > OFFSET) for v in inputs])
    found = threshold(strobes(time, clock, decision, {"vrep": vrep}))
    assert found == pytest.approx(OFFSET, abs=2e-6)


def test_threshold_with_decisions_reversed_fails():
    edges = 100e-9 + 40e-9 * np.arange(6)
    time, clock = clock_record(edges)
    inputs = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3, 3e-3]
    vrep = held(time, edges, inputs, delay=-10e-9)
    decision = held(time, edges, [1.62 * (v < 0.5e-3) for v in inputs])
    with pytest.raises(DataError):
        threshold(strobes(time, clock, decision, {"vrep": vrep}))


def test_threshold_never_crossed_fails():
    edges = 100e-9 + 40e-9 * np.arange(6)
    time, clock = clock_record(edges)
    vrep = held(time, edges, [1e-3] * 6, delay=-10e-9)
    decision = held(time, edges, [1.62] * 6)
    with pytest.raises(DataError):
        threshold(strobes(time, clock, decision, {"vrep": vrep}))


def sar_record(code):
    """Calibration record of a SAR that ends on `code`, the replica as in expected_terms."""
    edges = 2.8e-6 + 200e-9 * np.arange(6)
    time, clock = clock_record(edges, stop=edges[-1] + 150e-9)
    trial, codes, inputs, decisions = 0, [], [], []
    for bit in range(5, -1, -1):
        trial |= 1 << bit
        voltage = replica_voltage(C_REPLICA + (trial - code) * UNIT)
        kept = voltage > OFFSET
        codes.append(trial)
        inputs.append(voltage)
        decisions.append(1.62 * kept)
        if not kept:
            trial &= ~(1 << bit)
    record = {"time": time, "ck": clock,
              "vrep": held(time, edges, inputs, delay=-10e-9),
              "decision": held(time, edges, decisions),
              "done_level": 1.62 * (time > edges[-1] + 60e-9),
              "vth": np.full_like(time, VTH), "vin": np.full_like(time, VIN)}
    for bit in range(6):
        record[f"rep{bit}"] = held(time, edges, [1.62 * ((c >> bit) & 1) for c in codes],
                                   delay=-60e-9)
    return record


@pytest.mark.parametrize("code", [21, 24, 40])
def test_calibration_trials_of_a_known_sar(code):
    trials = calibration_trials(sar_record(code))
    assert len(trials) == 6
    assert (trials[-1]["code"] & ~1) | trials[-1]["decision"] == code
    tried = {trial["code"]: trial for trial in trials}
    assert tried[code]["decision"] == 1 and tried[code + 1]["decision"] == 0


# Whole run folder

def write_columns(path, names, rows):
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in rows:
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_run(folder, code=21):
    impedance = np.linalg.inv(admittance())
    names = ["frequency"] + [f"{port}_{part}" for port in ("n1", "n2", "rep", "gin")
                             for part in ("re", "im")]
    for column, port in enumerate(("1", "2", "r", "g")):
        rows = []
        for index, f in enumerate(FREQUENCY):
            values = impedance[index, :, column]
            rows.append([f] + [x for value in values for x in (value.real, value.imag)])
        write_columns(folder / f"port_{port}.txt", names, rows)

    record = sar_record(code)
    cal_names = ["time", "vrep", "ck", "decision", "done_level",
                 *(f"rep{bit}" for bit in range(5, -1, -1)), "vth", "vin"]
    write_columns(folder / "cal.txt", cal_names, np.column_stack([record[n] for n in cal_names]))

    edges = 100e-9 + 40e-9 * np.arange(14)
    time, clock = clock_record(edges)
    inputs, level, step = [], 0.0, 2e-3
    for _ in range(14):
        inputs.append(level)
        level += -step if level > OFFSET else step
        step /= 2
    vrep = held(time, edges, inputs, delay=-10e-9)
    decision = held(time, edges, [1.62 * (v > OFFSET) for v in inputs])
    write_columns(folder / "threshold.txt", ["time", "vrep", "ck", "decision"],
                  np.column_stack([time, vrep, clock, decision]))

    # notch biquad with the core's zeros
    f0, sweep = core_notch(), np.logspace(5, 8, 601)
    s, w0 = 2j * np.pi * sweep, 2 * np.pi * f0
    response = (s**2 + s * w0 / 300 + w0**2) / (s**2 + s * w0 / 0.58 + w0**2)
    with open(folder / "ac_found.txt", "w") as file:
        for f, h in zip(sweep, response):
            file.write(f"{f:.12e} {h.real:.12e} {f:.12e} {h.imag:.12e}\n")


def test_run_folder_gives_the_known_terms(tmp_path):
    write_run(tmp_path)
    figures = accuracy_figures(tmp_path, CLOCK)
    assert figures["code"] == 21
    assert figures["fnotch_mhz"] == pytest.approx(core_notch() / 1e6, rel=2e-5)
    assert figures["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=2e-3)
    assert figures["vth_mv"] == pytest.approx(262.0)
    for name, value in expected_terms().items():
        assert figures[f"term_{name}_pct"] == pytest.approx(value, abs=2e-3), name
    assert figures["closure_pct"] == pytest.approx(0, abs=1e-9)


def test_missing_port_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "port_g.txt").unlink()
    with pytest.raises(DataError):
        accuracy_figures(tmp_path, CLOCK)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "port_2.txt").read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / "port_2.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        accuracy_figures(tmp_path, CLOCK)


def test_missing_column_fails(tmp_path):
    write_columns(tmp_path / "x.txt", ["time", "vrep"], [[0, 1], [1, 2]])
    with pytest.raises(DataError):
        read_named(tmp_path / "x.txt", ["vrep", "ck"])


def test_truncated_row_fails(tmp_path):
    (tmp_path / "x.txt").write_text("time vrep\n0 1\n1\n")
    with pytest.raises(DataError):
        read_named(tmp_path / "x.txt", ["vrep"])


# Table

def sample_figures(error, rejection, rounding=0.1):
    figures = {f"term_{name}_pct": 0.0 for name in (*accuracy.RANDOM_TERMS, "design",
                                                    *accuracy.OTHER_TERMS)}
    figures.update({"term_gm_pct": error - rounding, "term_rounding_pct": rounding,
                    "error_pct": error, "fnotch_mhz": 10 * math.exp(error / 100),
                    "rej_10m_db": rejection})
    return figures


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_picks_the_worst_rejection_in_either_order(order):
    rejections = {order[0]: 31.0, order[1]: 45.0}
    samples = {n: {"accuracy": sample_figures(0.2 * n, rejections[n])} for n in (1, 2)}
    result = summary(samples)
    assert result["worst_rej"] == (31.0, order[0])


def test_summary_sigma_of_known_samples():
    errors = [-0.5, 0.0, 0.5, 1.0]
    samples = {n: {"accuracy": sample_figures(e, 40.0)} for n, e in enumerate(errors, 1)}
    result = summary(samples)
    assert result["error"][1] == pytest.approx(np.std(errors, ddof=1))
    assert result["stats"]["gm"][1] == pytest.approx(np.std(errors, ddof=1))
    assert result["stats"]["rounding"][1] == pytest.approx(0.0)


def test_summary_of_one_sample_fails():
    with pytest.raises(DataError):
        summary({1: {"accuracy": sample_figures(0.1, 40.0)}, 2: {"accuracy": {}}})
