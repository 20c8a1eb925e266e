#------------------------------------------------------------------------------
# post.py  Figures from the files that a bench run wrote
#------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .loop import phase_margin
from .notch import notch_figures
from .spectrum import harmonic_dbc
from .wrdata import DataError, read_complex, read_real

HD3_FUNDAMENTAL = 1e6
HD3_CYCLES = 4


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return Path(folder)


def notch(folder):
    figures = notch_figures(*read_complex(folder / "ac_found.txt"))
    precal = notch_figures(*read_complex(folder / "ac_mid.txt"))
    figures["f_precal_mhz"] = precal["fnotch_mhz"]
    for end in ("cold", "hot"):
        drifted = notch_figures(*read_complex(folder / f"ac_{end}.txt"))
        figures[f"fnotch_{end}_mhz"] = drifted["fnotch_mhz"]
        figures[f"rej_10m_{end}_db"] = drifted["rej_10m_db"]
    return figures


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
    if len(argv) != 2 or argv[1] not in ("notch", "hd3", "cmfb"):
        print("usage: python3 -m meas.post notch|hd3|cmfb", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        if argv[1] == "cmfb":
            for name, value in cmfb(folder):
                print(f"{name} = {value:.6g}")
        else:
            figures = notch(folder) if argv[1] == "notch" else hd3(folder)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
    except DataError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
