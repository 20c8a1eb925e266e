#------------------------------------------------------------------------------
# mismatch.py  Corner summary of the seeded mismatch runs
#------------------------------------------------------------------------------
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from .wrdata import DataError

WHERE = re.compile(r"^(?P<corner>\S+)(?: vdd=(?P<vdd>[0-9.]+))? sample (?P<sample>\d+)$")

# figure of each column, and the row of the notch bench that carries it
ROWS = {
    "fnotch": "fnotch_mm",
    "rej_10m": "rej_10m_mm",
    "gain_1m": "gain_1m_mm",
    "gain_50m": "gain_50m_mm",
    "node_cm": "node_cm_mm",
}


def read_samples(path):
    """{corner: {column: {sample: value}}} from the values.csv of a sign-off run."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    columns = {row: column for column, row in ROWS.items()}
    samples = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            column = columns.get(line["row"])
            if column is None:
                continue
            match = WHERE.match(line["where"] or "")
            if not match:
                raise DataError(f"{path}:{number}: not a sample: {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}:{number}: not a number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: value not finite")
            corner = samples.setdefault(match["corner"], {})
            corner.setdefault(column, {})[int(match["sample"])] = value
    if not samples:
        raise DataError(f"{path}: no mismatch sample of the notch bench")
    return samples


def worst(values, key):
    """(sample, value) that key ranks highest; the lower sample on a tie."""
    sample = max(sorted(values), key=lambda number: key(values[number]))
    return sample, values[sample]


def summary(samples):
    """One dictionary of figures a corner, corners in name order."""
    result = []
    for corner in sorted(samples):
        columns = samples[corner]
        missing = [column for column in ROWS if column not in columns]
        if missing:
            raise DataError(f"{corner}: no samples of {', '.join(missing)}")
        numbers = set(columns["fnotch"])
        if any(set(values) != numbers for values in columns.values()):
            raise DataError(f"{corner}: the rows hold different samples")
        frequency = np.array([columns["fnotch"][number] for number in sorted(numbers)])
        result.append({
            "corner": corner,
            "samples": len(numbers),
            "mean_mhz": float(np.mean(frequency)),
            "sigma_pct": float(100 * np.std(frequency, ddof=1) / np.mean(frequency))
            if len(frequency) > 1 else math.nan,
            "lowest": worst(columns["fnotch"], lambda value: -value),
            "highest": worst(columns["fnotch"], lambda value: value),
            "rej_10m": worst(columns["rej_10m"], lambda value: -value),
            "gain_1m": worst(columns["gain_1m"], abs),
            "gain_50m": worst(columns["gain_50m"], abs),
            "node_cm": worst(columns["node_cm"], abs),
        })
    return result


def table(rows):
    """Markdown table of the summary."""
    lines = [
        "| corner | samples | mean (MHz) | sigma (%) | lowest (MHz) | highest (MHz) "
        "| worst rej_10m (dB) | worst gain_1m (dB) | worst gain_50m (dB) | worst node cm (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        def cell(pair, digits):
            sample, value = pair
            return f"{value:.{digits}f} (sample {sample})"
        lines.append(
            f"| {row['corner']} | {row['samples']} | {row['mean_mhz']:.3f} | {row['sigma_pct']:.2f} "
            f"| {cell(row['lowest'], 3)} | {cell(row['highest'], 3)} | {cell(row['rej_10m'], 1)} "
            f"| {cell(row['gain_1m'], 2)} | {cell(row['gain_50m'], 2)} | {cell(row['node_cm'], 1)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m meas.mismatch OUT (the out folder of signoff sim)", file=sys.stderr)
        return 2
    try:
        print(table(summary(read_samples(Path(argv[1]) / "spec" / "values.csv"))))
    except DataError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
