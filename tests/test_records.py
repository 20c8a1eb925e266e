#------------------------------------------------------------------------------
# test_records.py  Figures of the long model records
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

from meas import records
from meas.wrdata import DataError

CASES = Path(__file__).parent / "cases"


def test_rounding_code_rounds_and_clips():
    assert records.rounding_code(23.49) == 23
    assert records.rounding_code(23.51) == 24
    assert records.rounding_code(-1.7) == 0
    assert records.rounding_code(66.2) == 63


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_error_in_both_orders(order):
    rows = [(0.9, 2e-3, 30, 30.2), (1.0, 2e-3, 22, 23.7), (1.1, 2e-3, 17, 16.9),
            (0.9, -2e-3, 31, 30.4), (1.0, -2e-3, 24, 24.4)][::order]
    found = records.code_errors(rows)
    assert found[2e-3][:2] == [3, -2]
    assert found[2e-3][2] == 1.0
    assert found[-2e-3][:2] == [2, 1]


def test_no_calibration_points_fail():
    with pytest.raises(DataError):
        records.code_errors([])


def samples_and_steps():
    target = 10e6
    samples = [("start", 10.0, -40.0, 20, 10.05e6),
               ("hold", 60.0, -40.0, 20, 10.05e6),
               ("hold", 110.0, -40.0, 20, 10.05e6),
               ("rise", 200.0, 10.0, 21, 9.93e6),
               ("rise", 360.0, 85.0, 23, 10.11e6),
               ("hold", 400.0, 85.0, 24, 9.97e6),
               ("hold", 460.0, 85.0, 24, 9.97e6)]
    steps = [("rise", 150.0, -5.0, 20, 21),
             ("rise", 300.0, 60.0, 21, 23),
             ("hold", 364.0, 85.0, 23, 24),
             ("hold", 430.0, 85.0, 24, 25),
             ("hold", 431.2, 85.0, 25, 24)]
    return target, samples, steps


def test_ramp_figures():
    target, samples, steps = samples_and_steps()
    figures = records.ramp_figures(target, samples, steps)
    assert figures["worst_notch_err_pct"] == pytest.approx(1.1)
    assert figures["largest_step"] == 2
    assert figures["steps_catching_up"] == 1
    assert figures["steps_constant_temp"] == 2
    assert figures["steps_on_ramps"] == 2
    assert (figures["code_low"], figures["code_high"]) == (20, 24)


def test_worst_notch_error_keeps_its_sign():
    target, samples, steps = samples_and_steps()
    samples[3] = ("rise", 200.0, 10.0, 21, 9.85e6)
    assert records.ramp_figures(target, samples, steps)["worst_notch_err_pct"] == pytest.approx(-1.5)


def test_garbled_records_fail():
    with pytest.raises(DataError):
        records.read_records(CASES / "garbled_records.txt")


def test_records_without_target_fail(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("sweep 0.65 2e-3 0 -1.2\n")
    with pytest.raises(DataError):
        records.read_records(path)
