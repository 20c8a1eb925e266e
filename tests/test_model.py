#------------------------------------------------------------------------------
# test_model.py  Model bench code and the model against known answers
#------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from meas import model
from meas.wrdata import DataError

CASES = Path(__file__).parent / "cases"
UNIT = 28.0e-15


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default 1e-12 absolute margin, which would pass any two capacitances."""
    return pytest.approx(value, rel=rel, abs=abs)


# Array map

def plain_array(per_unit_ground=0.5e-15):
    top = [2 ** b * UNIT for b in range(6)]
    ground = [2 ** b * per_unit_ground for b in range(6)]
    return top, ground, np.zeros((6, 6))


def test_array_without_wiring_counts_units_and_switches():
    top, ground, couple = plain_array()
    series = UNIT * 0.5e-15 / (UNIT + 0.5e-15)
    assert model.network_cap(63, 1000e-15, top, ground, couple) == approx(1000e-15 + 63 * UNIT)
    assert model.network_cap(0, 1000e-15, top, ground, couple) == approx(1000e-15 + 63 * series)
    assert model.network_cap(21, 1000e-15, top, ground, couple) == approx(1000e-15 + 21 * UNIT + 42 * series)


def test_coupling_to_a_bit_that_is_on_grounds_the_plate():
    # bits 4 and 5 coupled by 10 fF: with bit 5 on, bit 4's floating plate sees 10 fF more to ground
    top, ground, couple = plain_array(0.0)
    couple[4, 5] = couple[5, 4] = 10e-15
    bit4 = 16 * UNIT * 10e-15 / (16 * UNIT + 10e-15)
    assert model.network_cap(32, 0.0, top, ground, couple) == approx(32 * UNIT + bit4)
    # with both off the pair floats together and passes nothing
    assert model.network_cap(0, 0.0, top, ground, couple) == approx(0.0, abs=1e-21)


def test_array_network_from_a_netlist():
    lines = model.subckt_lines((CASES / "array_netlist.spice").read_text(), "arr")
    network = model.array_network(lines, "n1")
    assert network["units"] == [1, 2, 4, 8, 16, 32]
    assert network["width"] == [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    assert network["wire_top"][5] == approx(60e-15)
    assert network["wire_ground"][5] == approx(52e-15 + 0.8e-15)
    assert network["couple"][0, 1] == network["couple"][1, 0] == approx(5e-15)
    assert network["wire_ground"][0] == approx(0.0)


def test_array_with_a_missing_bit_fails():
    text = (CASES / "array_netlist.spice").read_text().replace("xs3 ", "* xs3 ")
    with pytest.raises(DataError):
        model.array_network(model.subckt_lines(text, "arr"), "n1")


def test_replica_array_map_takes_its_wiring():
    text = "\n".join((model.ROOT / "spice" / f"{name}.spice").read_text() for name in ("cap_array", "array_wiring"))
    subckts, nodes = model.ARRAYS["crep"]
    lines = [line for name in subckts for line in model.subckt_lines(text, name)]
    network = model.array_network(lines, nodes[0])
    assert network["units"] == [1, 2, 4, 8, 16, 32]
    assert all(value > 0 for value in network["wire_top"] + network["wire_ground"])
    assert network["couple"][4, 5] == network["couple"][5, 4] > 0


@pytest.mark.parametrize("per_um", [0.3e-15, 0.9e-15])
def test_junction_from_an_array_reading(per_um):
    units = [2 ** b for b in range(6)]
    widths = [0.5 * n for n in units]
    reading = 8 * UNIT + sum(n * UNIT * w * per_um / (n * UNIT + w * per_um) for n, w in zip(units, widths))
    assert model.junction_per_um(UNIT, 8, widths, units, reading) == approx(per_um, rel=1e-6)
    with pytest.raises(DataError):
        model.junction_per_um(UNIT, 8, widths, units, 7 * UNIT)


# Replica ramp

def test_ramp_without_leak():
    assert model.ramp(63e-6, 0.048, 0.0, 2e-12, 0.3, 100e-9) == approx(2 * 63e-6 * 0.048 * 100e-9 / 2e-12)


@pytest.mark.parametrize("gain", [200.0, 360.0])
def test_ramp_meets_the_ladder_equation(gain):
    # At C = Gm T / pi the ramp from -Vth ends at zero when Vth/Vin = 2 pi (e^x - 1)/x, x = pi/A.
    gm, window, vin = 63e-6, 100e-9, 0.048
    x = math.pi / gain
    vth = vin * 2 * math.pi * (math.exp(x) - 1) / x
    c = gm * window / math.pi
    assert model.ramp(gm, vin, gm / gain, c, vth, window) == approx(vth, rel=1e-9)


def test_leak_lengthens_the_ramp_as_steps_do():
    gm, vin, g, c, vth, window = 63e-6, 0.048, 0.5e-6, 2e-12, 0.3, 100e-9
    steps = 100000
    v = -vth
    for _ in range(steps):
        v += window / steps * (2 * gm * vin - g * v) / c
    assert model.ramp(gm, vin, g, c, vth, window) == approx(v + vth, rel=1e-5)
    # the node starts below zero, so the leak pulls it up
    assert model.ramp(gm, vin, g, c, vth, window) > model.ramp(gm, vin, 0.0, c, vth, window)


def charge_steps(gm, vin, c, c_gm, vth, window, q_side=0.0, steps=20000):
    """Ramp by explicit charge bookkeeping: each side's array (c - c_gm) and its gm side
    (c_gm) at the node's voltage, exchanged between the sides at the middle."""
    array = c - c_gm
    p, n = -vth / 2, vth / 2
    dt = window / steps
    for step in range(steps):
        if step == steps // 2:
            # the gm side that sat on p now joins n, and the other way round
            p, n = (array * p + c_gm * n) / c, (array * n + c_gm * p) / c
            p, n = p + q_side / c, n - q_side / c
        p += gm * vin * dt / c
        n -= gm * vin * dt / c
    return p - n + vth


@pytest.mark.parametrize("c_gm", [20e-15, 45e-15])
def test_chop_moves_the_gm_side_between_the_nodes(c_gm):
    gm, vin, c, vth, window = 63e-6, 0.048, 2.1e-12, 0.3, 100e-9
    expected = charge_steps(gm, vin, c, c_gm, vth, window)
    assert model.ramp(gm, vin, 0.0, c, vth, window, c_gm) == approx(expected, rel=1e-4)
    # the node is below zero at the chop, so the exchange pulls the ramp up
    assert model.ramp(gm, vin, 0.0, c, vth, window, c_gm) > model.ramp(gm, vin, 0.0, c, vth, window)


def test_chop_charge_is_a_side():
    gm, vin, c, vth, window, q = 63e-6, 0.048, 2.1e-12, 0.3, 100e-9, -3e-15
    expected = charge_steps(gm, vin, c, 30e-15, vth, window, q)
    assert model.ramp(gm, vin, 0.0, c, vth, window, 30e-15, q) == approx(expected, rel=1e-4)
    lost = model.ramp(gm, vin, 0.0, c, vth, window, 30e-15, q) - model.ramp(gm, vin, 0.0, c, vth, window, 30e-15)
    assert lost == approx(2 * q / c)


def test_chop_capacitance_out_of_range_fails():
    with pytest.raises(DataError):
        model.ramp(63e-6, 0.048, 0.0, 2e-12, 0.3, 100e-9, -1e-15)
    with pytest.raises(DataError):
        model.ramp(63e-6, 0.048, 0.0, 2e-12, 0.3, 100e-9, 1.2e-12)


# Loads of the biquad's cells on the filter nodes

UNIT_LOADS = {"cin_gm1": 25e-15, "cin_gm3": 75e-15, "cin_gm5": 124e-15,
              "cout_gm1": 31e-15, "cout_gm3": 54e-15, "cout_gm5": 85e-15}


def test_node_loads_of_the_biquad():
    loads = model.node_loads(model.BIQUAD.read_text(), UNIT_LOADS)
    # node 1: g13's output and g31's input; node 3: gin, g33 and g31 out, g33 and g13 in, 20 fF wire
    assert loads["c1"] == approx(31e-15 + 124e-15)
    assert loads["c2"] == 0.0
    assert loads["c3"] == approx(2 * 54e-15 + 85e-15 + 75e-15 + 25e-15 + 20e-15)


def test_node_load_of_a_cell_on_one_side_fails():
    text = model.BIQUAD.read_text().replace("xg13 vdd vss outp outn n1p n1n", "xg13 vdd vss outp outn n1p n2n")
    with pytest.raises(DataError):
        model.node_loads(text, UNIT_LOADS)


def test_node_loads_without_a_biquad_fail():
    with pytest.raises(DataError):
        model.node_loads("* nothing\n", UNIT_LOADS)


# Parameters from the block readings

def core_netlist():
    """A core subcircuit with the case array at each of its four nodes, as Magic would flatten it."""
    body = [line for line in (CASES / "array_netlist.spice").read_text().splitlines()
            if line.strip() and not line.startswith((".", "*"))]
    lines = [".subckt core vdd vss n1p n1n n2p n2n b0 b1 b2 b3 b4 b5"]
    for node in ("n1p", "n1n", "n2p", "n2n"):
        for line in body:
            fields = line.split()
            fields = [f"{fields[0]}_{node}"] + [node if field == "n1" else f"{node}_{field}" if field.startswith("bot")
                                                else field for field in fields[1:]]
            lines.append(" ".join(fields))
    lines.append(".ends core")
    spice = model.ROOT / "spice"
    return "\n".join(lines + [(spice / "cap_array.spice").read_text(), (spice / "array_wiring.spice").read_text()])


FIXED = {"c1": 1200e-15, "c2": 1150e-15, "crep": 1100e-15}


def block_readings():
    """Unit, core and replica readings that arrays with the fixed parts FIXED would give."""
    netlist = core_netlist()
    schematic = model.array_network(model.subckt_lines(netlist, "cap_array"), "top")
    per_um = 0.6e-15
    unit = dict(UNIT_LOADS, vin_replica=0.046, vth_replica=0.29, gm_unit=63e-6, tau_unit=37e-12, c_unit=UNIT,
                go_unit=0.17e-6, gm_replica=63.1e-6)
    unit["c_array8_code0"] = 8 * UNIT + sum(n * UNIT * w * per_um / (n * UNIT + w * per_um)
                                            for n, w in zip(schematic["units"], schematic["width"]))
    core = {}
    replica = {"g_replica": 0.18e-6, "c_window": 46e-15, "c_gm_side": 35e-15, "q_chop": -3e-15, "i_replica": 2.9e-6}
    for array, (subckts, nodes) in model.ARRAYS.items():
        network = model.array_parameters(netlist, subckts, nodes, UNIT, per_um)
        for code in model.FIT_CODES:
            (replica if array == "crep" else core)[f"{array}_code{code}"] = model.network_cap(code, FIXED[array], *network)
    for code in model.FIT_CODES:
        core[f"gm12_code{code}"] = 62.5e-6
        core[f"gm21_code{code}"] = 63.5e-6
    return unit, core, replica, netlist


def test_parameters_add_the_cell_loads_to_node_1_only():
    unit, core, replica, netlist = block_readings()
    values, fits = model.parameters(unit, core, replica, netlist, model.BIQUAD.read_text(), 200e-15)
    assert values["c1_fixed"] == approx(FIXED["c1"] + 31e-15 + 124e-15)
    assert values["c2_fixed"] == approx(FIXED["c2"])
    assert values["crep_fixed"] == approx(FIXED["crep"])
    assert max(fits[array] for array in model.ARRAYS) < 1e-20
    assert values["c3_node"] == approx(2 * 54e-15 + 85e-15 + 75e-15 + 25e-15 + 20e-15 + 200e-15)
    assert values["gm12_core"] == approx(62.5e-6) and values["gm21_core"] == approx(63.5e-6)
    assert values["gm_replica"] == approx(2.9e-6 / 0.046)
    assert values["c_chop"] == approx(40.5e-15)
    assert values["q_chop"] == approx(-3e-15)


@pytest.mark.parametrize("name, value", [("i_replica", 0.0), ("i_replica", -2.9e-6), ("c_gm_side", -5e-15),
                                         ("c_window", -5e-15)])
def test_parameters_refuse_a_reading_out_of_range(name, value):
    unit, core, replica, netlist = block_readings()
    replica[name] = value
    with pytest.raises(DataError):
        model.parameters(unit, core, replica, netlist, model.BIQUAD.read_text(), 200e-15)


def test_parameters_refuse_a_missing_adc_load():
    unit, core, replica, netlist = block_readings()
    with pytest.raises(DataError):
        model.parameters(unit, core, replica, netlist, model.BIQUAD.read_text(), 0.0)


# In-place Gm of the core

@pytest.mark.parametrize("gm12, gm21", [(0.99, 1.002), (1.002, 0.99), (1.004, 0.997)])
def test_core_gm_error_takes_the_worst_of_both(gm12, gm21):
    values = {"gm_unit": 63e-6, "gm12_core": gm12 * 63e-6, "gm21_core": gm21 * 63e-6}
    ratios, worst = model.core_gm_errors(values)
    assert ratios == {"gm12": approx(gm12), "gm21": approx(gm21)}
    assert worst == approx(100 * max(abs(gm12 - 1), abs(gm21 - 1)))


def test_garbled_core_reading_fails():
    text = (CASES / "garbled_model_core.log").read_text()
    with pytest.raises(DataError):
        model.read_values(text, model.CORE_NAMES)


def test_core_reading_without_a_code_fails():
    text = "\n".join(line for line in (CASES / "garbled_model_core.log").read_text().splitlines()
                     if "code63" not in line and "nan" not in line)
    with pytest.raises(DataError, match="no value"):
        model.read_values(text, model.CORE_NAMES)


def test_missing_calibration_sweep_fails(tmp_path):
    with pytest.raises(DataError):
        model.transistor_notch(tmp_path / "ac_cal")


# Readings and results

def test_error_sign_and_size():
    assert model.error_pct(10.2, 10.0) == approx(2.0)
    assert model.error_pct(9.8, 10.0) == approx(-2.0)


def test_values_are_read_by_name():
    text = "noise\nc1_code0 = 1.5e-12\ngm_unit = 6.3e-05\n"
    assert model.read_values(text, ["gm_unit", "c1_code0"]) == {"gm_unit": 6.3e-05, "c1_code0": 1.5e-12}


@pytest.mark.parametrize("text", ["gm_unit = 6.3e-05\n", "gm_unit = 6.3e-05\nc1_code0 = nan\n",
                                  "gm_unit = 6.3e-05\nc1_code0 = 1.5e-12pF\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(DataError):
        model.read_values(text, ["gm_unit", "c1_code0"])


def test_garbled_model_result_fails():
    with pytest.raises(DataError):
        model.read_model(CASES / "garbled_model_out.txt")


def test_missing_model_result_fails(tmp_path):
    with pytest.raises(DataError):
        model.read_model(tmp_path / "model_out.txt")


def test_notch_from_tones():
    f0 = 10.37e6
    frequency = f0 * (1 + np.linspace(-0.006, 0.006, 7))
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    response = (s**2 + s * w0 / 300 + w0**2) / (s**2 + s * w0 / 0.6 + w0**2)
    points = [[f, h.real, h.imag] for f, h in zip(frequency, response)]
    assert model.model_notch(points) == approx(f0, rel=2e-5)


def test_too_few_tones_fail():
    with pytest.raises(DataError):
        model.model_notch([[10e6, 0.01, 0.0], [10.1e6, 0.02, 0.0]])


def test_composed_deck_keeps_the_title_first(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include spice/ota.spice\n.include benches/model_harness.spice\n"
                    ".include nodeset.spice\nr1 a 0 1k\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt dbuf vdd vss a y\n.ends dbuf\n")
    text = model.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert f'.include "{model.ROOT / "spice/ota.spice"}"' in lines
    assert f'.include "{model.ROOT / "spice/notch.spice"}"' in lines
    assert ".include nodeset.spice" in lines
    assert "xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4 r5" in lines


def test_composed_deck_drops_the_cells_that_the_netlist_holds(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n.subckt ota a b\n.ends ota\n")
    text = model.compose(model.CAL_DECK, tmp_path / "header.spice", netlist)
    assert f'.include "{model.ROOT / "spice/core.spice"}"' not in text
    assert f'.include "{model.ROOT / "spice/biquad.spice"}"' in text
    assert "$ROOT" not in text
    assert f'simulation="{model.ROOT}/build/rtl/notch_cal_cosim.so"' in text


def test_nodesets_from_an_operating_point(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nNo. Variables: 4\nVariables:\n\t0\tv(vdd)\tvoltage\n"
                   "\t1\tv(m.x1.m1#body)\tvoltage\n\t2\tv(xdut.n1p)\tvoltage\n\t3\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t1.8\n\t0.2\n\t0.9\n\t-1e-3\n")
    assert model.nodesets(raw) == ".nodeset v(vdd)=1.8\n.nodeset v(xdut.n1p)=0.9\n"


def test_short_operating_point_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.8\n")
    with pytest.raises(DataError):
        model.nodesets(raw)


# The model itself, in Icarus

def array_values(name, fixed, per_unit_ground, coupled):
    top, ground, couple = plain_array(per_unit_ground)
    couple[4, 5] = couple[5, 4] = coupled
    values = {f"{name}_fixed": fixed}
    values.update({f"{name}_top{b}": top[b] for b in range(6)})
    values.update({f"{name}_ground{b}": ground[b] for b in range(6)})
    values.update({f"{name}_couple{j}{k}": couple[j, k] for j, k in model.PAIRS})
    return values


PARAMETERS = {
    "gm_unit": 63e-6, "gm12_core": 63.4e-6, "gm21_core": 62.8e-6, "go_unit": 0.175e-6, "tau_unit": 40e-12, "c_unit": UNIT, "c3_node": 370e-15,
    "gm_replica": 62.9e-6, "g_replica": 0.18e-6, "vin_replica": 0.0462, "vth_replica": 0.2915,
    "vos_replica": 0.0, "cmp_delay_ns": 2.0, "c_chop": 40e-15, "q_chop": -3e-15,
    **array_values("c1", 1150e-15, 0.05e-15, 20e-15), **array_values("c2", 1140e-15, 0.05e-15, 20e-15),
    **array_values("crep", 1130e-15, 0.5e-15, 0.0),
}


def network_notch(p, code):
    """Minimum of |H| of the three node equations, by a fine sweep in numpy."""
    c1 = model.network_cap(code, *model.array_of(p, "c1"))
    c2 = model.network_cap(code, *model.array_of(p, "c2"))
    gm, go, tau = p["gm_unit"], p["go_unit"], p["tau_unit"]
    frequency = np.linspace(5e6, 16e6, 200001)
    s = 2j * np.pi * frequency
    lag = gm * (1 - s * tau)
    lag12 = p["gm12_core"] * (1 - s * tau)
    lag21 = p["gm21_core"] * (1 - s * tau)
    zero = np.zeros_like(s)
    y = np.stack([np.stack([s * c1 + 2 * go, 2 * lag12, -2 * lag], -1),
                  np.stack([-2 * lag21, s * c2 + go, zero], -1),
                  np.stack([10 * lag, zero, s * p["c3_node"] + 11 * go + 6 * lag], -1)], -2)
    drive = np.stack([zero, zero, 6 * lag], -1)[..., None]
    response = np.linalg.solve(y, drive)[:, 2, 0]
    return frequency[int(np.argmin(np.abs(response)))]


def replica_code(p, offset=0.0):
    """Code that the SAR must find on the model: the largest whose ramp still passes zero."""
    found = 0
    for code in range(64):
        c = model.network_cap(code, *model.array_of(p, "crep"))
        if model.ramp(p["gm_replica"], p["vin_replica"], p["g_replica"], c, p["vth_replica"], 100e-9,
                      p["c_chop"], p["q_chop"]) - p["vth_replica"] > offset:
            found = code
    return found


def test_model_notch_and_calibration(tmp_path):
    parameter_file = tmp_path / "notch_model.params"
    model.write_parameters(parameter_file, PARAMETERS)
    figures, zeros, responses = model.run_model(tmp_path, parameter_file, 20e6, (21, 32))
    assert figures["cal_code"] == replica_code(PARAMETERS)
    assert figures["hold_steps"] == 0
    for code in (21, 32):
        expected = network_notch(PARAMETERS, code)
        assert model.model_notch(responses[("code", code)]) == approx(expected, rel=2e-4)
        c = model.network_cap(code, *model.array_of(PARAMETERS, "c1"))
        gm = math.sqrt(PARAMETERS["gm12_core"] * PARAMETERS["gm21_core"])
        assert zeros[("code", code)] == approx(2 * gm / (2 * math.pi * c), rel=0.01)


def test_model_refuses_a_short_parameter_file(tmp_path):
    parameter_file = tmp_path / "notch_model.params"
    model.write_parameters(parameter_file, PARAMETERS)
    lines = parameter_file.read_text().splitlines()
    parameter_file.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError):
        model.run_model(tmp_path, parameter_file, 20e6, (21,))


@pytest.mark.parametrize("c_chop, q_chop", [(0.0, 0.0), (80e-15, 0.0), (0.0, -10e-15)])
def test_model_calibrates_with_the_chop(tmp_path, c_chop, q_chop):
    parameters = dict(PARAMETERS, c_chop=c_chop, q_chop=q_chop)
    parameter_file = tmp_path / "notch_model.params"
    model.write_parameters(parameter_file, parameters)
    figures, _, _ = model.run_model(tmp_path, parameter_file, 20e6, ())
    assert figures["cal_code"] == replica_code(parameters)


def test_chop_moves_the_calibrated_code():
    plain = replica_code(dict(PARAMETERS, c_chop=0.0, q_chop=0.0))
    assert replica_code(dict(PARAMETERS, c_chop=80e-15, q_chop=0.0)) > plain
    assert replica_code(dict(PARAMETERS, c_chop=0.0, q_chop=-10e-15)) < plain


@pytest.mark.parametrize("value", [None, "", "2e-13F", "-2e-13", "nan"])
def test_bench_refuses_a_missing_or_garbled_corner_parameter(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CADC", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CADC", value)
    with pytest.raises(DataError):
        model.environment_number("SIGNOFF_CADC")
