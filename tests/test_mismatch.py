#------------------------------------------------------------------------------
# test_mismatch.py  Corner summary of the mismatch runs
#------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas.mismatch import main, read_samples, summary, worst
from meas.wrdata import DataError

CASES = Path(__file__).parent / "cases"


def test_known_summary():
    rows = {row["corner"]: row for row in summary(read_samples(CASES / "mismatch_values.csv"))}
    assert list(rows) == ["slow", "tt"]
    slow = rows["slow"]
    assert slow["samples"] == 3
    assert slow["mean_mhz"] == pytest.approx(10.0)
    assert slow["sigma_pct"] == pytest.approx(100 * np.std([9.9, 10.1, 10.0], ddof=1) / 10.0)
    assert slow["lowest"] == (1, 9.9)
    assert slow["highest"] == (2, 10.1)
    assert slow["rej_10m"] == (1, 31.0)
    assert slow["gain_1m"] == (2, 0.4)
    assert slow["gain_50m"] == (3, 0.5)
    assert slow["node_cm"] == (2, -20.0)
    assert rows["tt"]["rej_10m"] == (2, 33.0)
    assert rows["tt"]["lowest"] == (3, 9.8)


@pytest.mark.parametrize("values, expected", [
    ({1: 30.0, 2: 35.0}, (1, 30.0)),
    ({1: 35.0, 2: 30.0}, (2, 30.0)),
])
def test_lowest_in_both_orders(values, expected):
    assert worst(values, lambda value: -value) == expected


@pytest.mark.parametrize("values, expected", [
    ({1: -2.0, 2: 1.0}, (1, -2.0)),
    ({1: 1.0, 2: -2.0}, (2, -2.0)),
])
def test_largest_magnitude_in_both_orders(values, expected):
    assert worst(values, abs) == expected


def test_garbled_where_fails():
    with pytest.raises(DataError):
        read_samples(CASES / "garbled_mismatch_values.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_samples(tmp_path / "values.csv")
    assert main(["mismatch", str(tmp_path)]) == 1


def test_missing_row_fails(tmp_path):
    lines = (CASES / "mismatch_values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("node_cm_mm")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(DataError):
        summary(read_samples(path))
