#------------------------------------------------------------------------------
# post.py  Figures from the files that a bench run wrote
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from .loop import phase_margin
from .notch import notch_figures
from .spectrum import harmonic_dbc, largest_line_dbc
from .track import after_start_up, drift_walk, rise_times, walk_errors
from .wrdata import DataError, read_columns, read_complex, read_real

HD3_FUNDAMENTAL = 1e6
HD3_CYCLES = 4

# Tracking runs one measurement every four cycles of the 20 MHz clock, so its
# pattern repeats every pair of measurements. A step is one void measurement
# and a pair, so a code that stands for two pairs has passed a hold decision.
TRACK_MEASUREMENT = 4 / 20e6
TRACK_PAIR = 2 * TRACK_MEASUREMENT
TRACK_SETTLED = 2 * TRACK_PAIR
SPUR_PAIRS = 4
SPUR_REFERENCE = 75e-3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return Path(folder)


def notch(folder):
    """Figures of the notch bench; f_precal only where the mid code was swept.

    A mismatch sample leaves the mid-code sweep out and says so in
    mid_code_skipped.txt. A run with neither file is an error.
    """
    figures = notch_figures(*read_complex(folder / "ac_found.txt"))
    mid = folder / "ac_mid.txt"
    if mid.exists() or not (folder / "mid_code_skipped.txt").exists():
        precal = notch_figures(*read_complex(mid))
        figures["f_precal_mhz"] = precal["fnotch_mhz"]
    return figures


def read_pair(path):
    """Time and two traces from `wrdata FILE a b`."""
    data = read_columns(path, 4)
    if not np.allclose(data[:, 0], data[:, 2]):
        raise DataError(f"{path}: the two time columns differ")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1], data[:, 3]


def track(folder):
    time, code, done = read_pair(folder / "hold.txt")
    start_code, hold_steps = after_start_up(time, code, done)
    time, code, override = read_pair(folder / "walk.txt")
    return {
        "start_code": start_code,
        "hold_steps": hold_steps,
        "walk_errors": walk_errors(time, code, override, start_code),
    }


def drift(folder, die):
    """Drift after the die moves to `die` degrees C, from the start-up code."""
    time, code, corner_temp = read_pair(folder / "held.txt")
    if np.ptp(corner_temp) > 1e-6:
        raise DataError(f"{folder / 'held.txt'}: circuit temperature not constant")
    start_code = int(round(code[-1]))
    figures = {"start_code": start_code}
    walk_file = folder / "walk.txt"
    if abs(corner_temp[0] - die) > 0.5:
        time, code, override = read_pair(walk_file)
        first, steps, bad = drift_walk(time, code, override, TRACK_SETTLED)
        figures["steps"] = steps
        figures["walk_errors"] = bad + (first != start_code)
    else:
        if walk_file.exists():
            raise DataError(f"{walk_file}: a walk at the corner's own temperature")
        figures["steps"] = 0
        figures["walk_errors"] = 0
    figures.update(notch_figures(*read_complex(folder / "ac_drift.txt")))
    return figures


def spur(folder):
    time, output, strobe = read_pair(folder / "spur.txt")
    span = SPUR_PAIRS * TRACK_PAIR
    record = time > time[-1] - span
    strobes = rise_times(time[record], strobe[record])
    if len(strobes) != 2 * SPUR_PAIRS:
        raise DataError(f"{len(strobes)} strobes in the spur record, expected {2 * SPUR_PAIRS}")
    return {"cal_spur_dbc": largest_line_dbc(time, output, span, SPUR_REFERENCE)}


def hd3(folder):
    time, signal = read_real(folder / "hd3_out.txt")
    return {"hd3_dbc": harmonic_dbc(time, signal, HD3_FUNDAMENTAL, HD3_CYCLES)}


def cmfb(folder):
    files = sorted(folder.glob("loop_*.txt"))
    if not files:
        raise DataError(f"{folder}: no loop_*.txt")
    lines = []
    for path in files:
        f_unity, margin = phase_margin(*read_complex(path))
        where = path.stem[len("loop_"):]
        lines.append(("pm_deg", margin))
        lines.append((f"pm_deg_{where}", margin))
        lines.append((f"ugf_mhz_{where}", f_unity / 1e6))
    return lines


def main(argv):
    benches = {
        "notch": notch,
        "hd3": hd3,
        "track": track,
        "drift_cold": lambda folder: drift(folder, -40),
        "drift_hot": lambda folder: drift(folder, 85),
        "spur": spur,
    }
    if len(argv) != 2 or argv[1] not in (*benches, "cmfb"):
        print("usage: python3 -m meas.post notch|hd3|track|drift_cold|drift_hot|spur|cmfb",
              file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        if argv[1] == "cmfb":
            for name, value in cmfb(folder):
                print(f"{name} = {value:.6g}")
        else:
            figures = benches[argv[1]](folder)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
    except DataError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
