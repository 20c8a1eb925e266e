#------------------------------------------------------------------------------
# accuracy.py  Error terms of the calibrated notch frequency
#------------------------------------------------------------------------------
"""The calibrated notch, w0 = 2 sqrt(G12 G21) / sqrt(C1 C2) at the code found, is
taken apart into terms that multiply to w0 T / 2 pi. Each term is 100 ln of a
ratio, so the terms add to the error of the notch in percent (to within 0.02 %
at these sizes).

    gm          sqrt(G12 G21) of the core against Gm of the replica unit
    cap         replica node plus half a unit against sqrt(C1 C2)
    rounding    crossing of the replica against the middle of its code step
    comparator  comparator threshold against Vth
    ladder      Vth/Vin against the drawn 265/42
    design      265/42 against 2 pi (fixed)
    ramp        replica ramp against 2 Gm Vin T / C (output leak, chop, settling)
    core        notch of the core against 2 sqrt(G12 G21) / sqrt(C1 C2)
"""
import math
import os
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from .notch import notch_figures
from .wrdata import DataError, read_complex

LADDER_RATIO = 265 / 42
PORTS = ("1", "2", "r", "g")
PORT_COLUMNS = ("n1", "n2", "rep", "gin")
CORE_1, CORE_2, REPLICA, REPLICA_INPUT = range(4)
CAPACITANCE_AT = 10e6
LADDER_LEAD = 150e-9
RANDOM_TERMS = ("gm", "cap", "rounding", "comparator", "ladder")

# Where the operating point falls back to a pseudo-transient, the off bottom
# plates end where the fallback leaves them, and the same draw at the same code
# was seen to move the notch by up to 0.03 % between the two benches. Another
# draw moves it by about 0.5 %.
SAME_NOTCH = 5e-4
OTHER_TERMS = ("ramp", "core")

# window of the replica ramp in clock periods
RAMP_PERIODS = 2

# bench resistor that holds each replica output for the AC analyses (rhp, rhn)
HOLD_RESISTANCE = 100e3


#------------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------------
def read_named(path, names, min_rows=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: {header[0]} is not increasing")
    columns = {header[0]: data[:, 0]}
    for index, name in enumerate(header[1:], 1):
        columns[name] = data[:, index]
    return columns


#------------------------------------------------------------------------------
# Strobes and decisions
#------------------------------------------------------------------------------
def rising_edges(time, signal, level):
    """Times at which `signal` rises through `level`, interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobes(time, clock, decision, value_columns):
    """Values at each rise of the comparator clock, and the decision that followed.

    The decision is read just before the next rise, or at the end of the record
    for the last one, which needs a quarter of a strobe period after its rise.
    """
    rail = float(np.max(clock))
    if rail <= 0:
        raise DataError("comparator clock never rises")
    edges = rising_edges(time, clock, rail / 2)
    if len(edges) < 2:
        raise DataError(f"{len(edges)} comparator strobes, too few")
    period = float(np.min(np.diff(edges)))
    read_times = np.append(edges[1:] - 0.05 * period, time[-1])
    if time[-1] - edges[-1] < 0.25 * period:
        edges, read_times = edges[:-1], read_times[:-1]
    result = []
    for edge, read_time in zip(edges, read_times):
        values = {name: float(np.interp(edge, time, column))
                  for name, column in value_columns.items()}
        values["time"] = float(edge)
        values["decision"] = int(np.interp(read_time, time, decision) > rail / 2)
        result.append(values)
    return result


def threshold(search):
    """Comparator threshold from (input, decision) pairs of the threshold search.

    A decision of 1 means the input lies above the threshold. Every input
    decided 1 must lie above every input decided 0.
    """
    above = [point["vrep"] for point in search if point["decision"] == 1]
    below = [point["vrep"] for point in search if point["decision"] == 0]
    if not above or not below:
        raise DataError("the threshold search never crossed the threshold")
    if min(above) <= max(below):
        raise DataError("comparator decisions are not monotonic in the input")
    return 0.5 * (min(above) + max(below))


def calibration_trials(cal):
    """SAR trials of the start-up calibration: code, replica voltage, decision."""
    bits = [f"rep{bit}" for bit in range(5, -1, -1)]
    columns = {name: cal[name] for name in ["vrep", "done_level", *bits]}
    trials = strobes(cal["time"], cal["ck"], cal["decision"], columns)
    rail = float(np.max(cal["ck"]))
    result = []
    for trial in trials:
        if trial["done_level"] > rail / 2:
            break
        code = sum(int(trial[name] > rail / 2) << (5 - index) for index, name in enumerate(bits))
        result.append({"time": trial["time"], "code": code, "vrep": trial["vrep"],
                       "decision": trial["decision"]})
    if len(result) != 6:
        raise DataError(f"{len(result)} calibration trials before done, expected 6")
    return result


def ladder_levels(cal, first_strobe):
    """Vth and Vin while the replica is held in reset before the first trial."""
    at = first_strobe - LADDER_LEAD
    if at < cal["time"][0]:
        raise DataError("no record before the first trial")
    vth = float(np.interp(at, cal["time"], cal["vth"]))
    vin = float(np.interp(at, cal["time"], cal["vin"]))
    if not vth > vin > 0:
        raise DataError(f"ladder levels out of order: Vth {vth:g} V, Vin {vin:g} V")
    return vth, vin


#------------------------------------------------------------------------------
# Port admittances
#------------------------------------------------------------------------------
def port_admittance(impedance):
    """Admittance matrices from impedance matrices, one per frequency.

    impedance[f, i, j] is the differential voltage at port i for 1 A driven
    into the p side of port j and out of its n side.
    """
    impedance = np.asarray(impedance)
    if impedance.ndim != 3 or impedance.shape[1] != impedance.shape[2]:
        raise DataError("impedance must be frequencies x ports x ports")
    if not np.all(np.isfinite(impedance)):
        raise DataError("impedance not finite")
    if np.any(np.abs(np.linalg.det(impedance)) == 0):
        raise DataError("impedance matrix singular")
    return np.linalg.inv(impedance)


def read_ports(folder):
    frequency = None
    impedance = None
    for column, port in enumerate(PORTS):
        names = [f"{name}_{part}" for name in PORT_COLUMNS for part in ("re", "im")]
        data = read_named(Path(folder) / f"port_{port}.txt", names, min_rows=3)
        if frequency is None:
            frequency = data["frequency"]
            impedance = np.zeros((len(frequency), len(PORTS), len(PORTS)), complex)
        elif len(data["frequency"]) != len(frequency) or not np.allclose(data["frequency"], frequency):
            raise DataError(f"port_{port}.txt: frequencies differ from port_{PORTS[0]}.txt")
        for row, name in enumerate(PORT_COLUMNS):
            impedance[:, row, column] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return frequency, impedance


def even_fit(omega, values, at=0.0):
    """a0 + a2 w^2 fitted to `values`, evaluated at w = `at`."""
    scale = float(np.max(omega))
    design = np.column_stack([np.ones_like(omega), (omega / scale) ** 2])
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    return float(coefficients[0] + coefficients[1] * (at / scale) ** 2)


def node_capacitance(frequency, admittance):
    """Capacitance a side from a differential self-admittance, at CAPACITANCE_AT."""
    omega = 2 * np.pi * frequency
    return 2 * even_fit(omega, admittance.imag / omega, 2 * np.pi * CAPACITANCE_AT)


def transconductance(frequency, admittance):
    """Output current per volt of differential input, at low frequency, signed."""
    return even_fit(2 * np.pi * frequency, admittance.real)


#------------------------------------------------------------------------------
# Terms
#------------------------------------------------------------------------------
def error_terms(*, f_notch, period, admittance, frequency, vth, vin, offset, v_code, v_above):
    """Terms of the calibrated notch error, each 100 ln of a ratio, and the parts.

    f_notch   notch of the core at the code found (Hz)
    period    replica window T (s); the target is f_notch T = 1
    admittance, frequency   port admittances, ports ordered as PORTS
    vth, vin  ladder levels (V)
    offset    comparator threshold on the replica's differential voltage (V)
    v_code, v_above   replica voltage at the strobe in the trials of the code
              found and of the code above (V)
    """
    g12 = transconductance(frequency, admittance[:, CORE_1, CORE_2])
    g21 = transconductance(frequency, admittance[:, CORE_2, CORE_1])
    if g12 * g21 >= 0:
        raise DataError("g12 and g21 do not form an integrator loop (same sign)")
    g_core = math.sqrt(-g12 * g21)
    g_replica = abs(transconductance(frequency, admittance[:, REPLICA, REPLICA_INPUT]))
    c1 = node_capacitance(frequency, admittance[:, CORE_1, CORE_1])
    c2 = node_capacitance(frequency, admittance[:, CORE_2, CORE_2])
    c_replica = node_capacitance(frequency, admittance[:, REPLICA, REPLICA])
    if min(c1, c2, c_replica) <= 0 or g_replica <= 0:
        raise DataError("node capacitance or replica Gm not positive")
    c_core = math.sqrt(c1 * c2)
    g_out = 2 * even_fit(2 * np.pi * frequency, admittance[:, REPLICA, REPLICA].real) \
        - 1 / HOLD_RESISTANCE

    # Replica charge at the strobe, (V + Vth) C, which the two trials share
    # to within the unit's own mismatch, gives the unit and the crossing.
    if not v_code > v_above:
        raise DataError("replica voltage does not fall from the code found to the code above")
    if not v_above + vth > 0:
        raise DataError("replica ramp does not start at -Vth")
    charge = (v_code + vth) * c_replica
    unit = c_replica * ((v_code + vth) / (v_above + vth) - 1)
    c_cross = charge / (offset + vth)
    crossing = (c_cross - c_replica) / unit
    efficiency = charge / (2 * g_replica * vin * period)

    def pct(ratio):
        return 100 * math.log(ratio)

    terms = {
        "gm": pct(g_core / g_replica),
        "cap": pct((c_replica + unit / 2) / c_core),
        "rounding": pct(c_cross / (c_replica + unit / 2)),
        "comparator": pct((vth + offset) / vth),
        "ladder": pct(vth / vin / LADDER_RATIO),
        "design": pct(LADDER_RATIO / (2 * math.pi)),
        "ramp": -pct(efficiency),
        "core": pct(2 * math.pi * f_notch * c_core / (2 * g_core)),
    }
    parts = {
        "g12_us": abs(g12) * 1e6,
        "g21_us": abs(g21) * 1e6,
        "grep_us": g_replica * 1e6,
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
        "crep_ff": c_replica * 1e15,
        "unit_ff": unit * 1e15,
        "grep_out_us": g_out * 1e6,
        "crossing": crossing,
        "vth_mv": vth * 1e3,
        "vin_mv": vin * 1e3,
        "offset_mv": offset * 1e3,
        "v_code_mv": v_code * 1e3,
        "v_above_mv": v_above * 1e3,
    }
    error = pct(f_notch * period)
    return error, terms, parts


def accuracy_figures(folder, clock):
    """Every figure of one accuracy run, from the files in `folder`."""
    folder = Path(folder)
    notch = notch_figures(*read_complex(folder / "ac_found.txt"))

    cal_names = ["vrep", "ck", "decision", "done_level", "vth", "vin",
                 *(f"rep{bit}" for bit in range(6))]
    cal = read_named(folder / "cal.txt", cal_names, min_rows=100)
    trials = calibration_trials(cal)
    vth, vin = ladder_levels(cal, trials[0]["time"])

    # The SAR tries the code found at its lowest one bit and the code above
    # at its lowest zero bit.
    code = (trials[-1]["code"] & ~1) | trials[-1]["decision"]
    tried = {trial["code"]: trial for trial in trials}
    if code not in tried or code + 1 not in tried:
        raise DataError(f"code {code}: no trial of it and of the code above")
    if tried[code]["decision"] != 1 or tried[code + 1]["decision"] != 0:
        raise DataError(f"code {code}: its trials do not bracket the threshold")

    search_record = read_named(folder / "threshold.txt", ["vrep", "ck", "decision"], min_rows=100)
    search = strobes(search_record["time"], search_record["ck"], search_record["decision"],
                     {"vrep": search_record["vrep"]})
    offset = threshold(search)

    frequency, impedance = read_ports(folder)
    error, terms, parts = error_terms(
        f_notch=notch["fnotch_mhz"] * 1e6,
        period=RAMP_PERIODS / clock,
        admittance=port_admittance(impedance),
        frequency=frequency,
        vth=vth,
        vin=vin,
        offset=offset,
        v_code=tried[code]["vrep"],
        v_above=tried[code + 1]["vrep"],
    )
    figures = {
        "code": code,
        "fnotch_mhz": notch["fnotch_mhz"],
        "rej_10m_db": notch["rej_10m_db"],
        "depth_db": notch["depth_db"],
        "error_pct": error,
    }
    figures.update({f"term_{name}_pct": value for name, value in terms.items()})
    figures["closure_pct"] = error - sum(terms.values())
    figures.update(parts)
    return figures


def post(folder):
    clock = os.environ.get("SIGNOFF_FCLK")
    if not clock:
        raise DataError("SIGNOFF_FCLK is not set")
    return accuracy_figures(folder, float(clock))


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """name = value lines of a run's log."""
    figures = {}
    if not Path(path).is_file():
        return figures
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_clock(deck):
    """Clock frequency of a run, from the parameter line that signoff writes."""
    if Path(deck).is_file():
        match = re.search(r"^\.param fclk=(\S+)$", Path(deck).read_text(), re.MULTILINE)
        if match:
            return float(match.group(1))
    raise DataError(f"{deck}: no fclk parameter")


def collect(run):
    """Samples of the accuracy and notch benches under a `signoff sim --out` folder."""
    corners = {}
    for bench in ("accuracy", "notch"):
        base = Path(run) / "spec" / bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            match = RUN_FOLDER.match(folder.name)
            if not match:
                continue
            key = (match.group("corner"), match.group("vdd"))
            sample = int(match.group("sample"))
            entry = corners.setdefault(key, {}).setdefault(sample, {})
            figures = read_figures(folder / "run.log")
            if bench == "accuracy":
                try:
                    entry["accuracy"] = accuracy_figures(folder, run_clock(folder / "run.sp"))
                except DataError as error:
                    entry["accuracy"] = {}
                    entry["failure"] = str(error)
                entry["accuracy_code"] = figures.get("code_found")
            else:
                entry["notch"] = read_figures(folder / "post.log")
                entry["notch_code"] = figures.get("code_found")
    if not corners:
        raise DataError(f"{run}: no sample runs of the accuracy or notch bench")
    return corners


def sigma(values):
    values = np.asarray(values, float)
    return float(np.std(values, ddof=1)) if len(values) > 1 else float("nan")


CORNER_ORDER = {"tt": 0, "slow": 1, "fast": 2}


def summary(samples):
    """Per-corner statistics of the samples whose accuracy run finished."""
    complete = {n: s for n, s in samples.items() if "error_pct" in s.get("accuracy", {})}
    if len(complete) < 2:
        raise DataError("fewer than two finished samples")
    rows = [complete[n]["accuracy"] for n in sorted(complete)]
    stats = {}
    for name in (*RANDOM_TERMS, "design", *OTHER_TERMS):
        values = [row[f"term_{name}_pct"] for row in rows]
        stats[name] = (float(np.mean(values)), sigma(values))
    errors = [row["error_pct"] for row in rows]
    unrounded = [row["error_pct"] - row["term_rounding_pct"] for row in rows]
    frequencies = [row["fnotch_mhz"] for row in rows]
    worst = min(complete, key=lambda n: complete[n]["accuracy"]["rej_10m_db"])
    return {
        "count": len(rows),
        "stats": stats,
        "rss_random": math.sqrt(sum(stats[name][1] ** 2 for name in RANDOM_TERMS)),
        "rss_continuous": math.sqrt(sum(stats[name][1] ** 2
                                        for name in RANDOM_TERMS + OTHER_TERMS
                                        if name != "rounding")),
        "error": (float(np.mean(errors)), sigma(errors)),
        "unrounded": (float(np.mean(unrounded)), sigma(unrounded)),
        "fnotch": (float(np.mean(frequencies)), sigma(frequencies)),
        "worst_rej": (complete[worst]["accuracy"]["rej_10m_db"], worst),
    }


def same_draw(sample):
    """'yes' when the notch bench's run of the sample found the same code and notch."""
    notch = sample.get("notch", {})
    accuracy = sample.get("accuracy", {})
    if "fnotch_mhz" not in notch or "fnotch_mhz" not in accuracy:
        return "not run"
    same_code = sample.get("notch_code") == sample.get("accuracy_code")
    same_notch = abs(notch["fnotch_mhz"] - accuracy["fnotch_mhz"]) <= SAME_NOTCH * notch["fnotch_mhz"]
    if same_code and same_notch:
        return "yes"
    return f"no ({sample.get('notch_code'):.0f}, {notch['fnotch_mhz']:.4f} MHz)"


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


def table(run, command):
    corners = collect(run)
    keys = sorted(corners, key=lambda key: (CORNER_ORDER.get(key[0], 9), key))
    out = []
    out.append("<!--")
    out.append("  accuracy.md  Error terms of the calibrated notch over mismatch")
    out.append("  Written by meas/accuracy.py from the runs of `make accuracy`.")
    out.append("-->")
    out.append("# Calibrated notch accuracy over mismatch")
    out.append("")
    out.append("## 1. Method")
    out.append("")
    out.append("Each sample runs the accuracy bench, which powers up and calibrates the IP exactly as the")
    out.append("notch bench does and then reads, in the same ngspice run and so on the same mismatch draw,")
    out.append("every term of the calibrated notch's error. Port admittances of core nodes 1 and 2, the")
    out.append("replica node and the replica gm input give G12, G21, C1, C2, the replica Gm and its node")
    out.append("capacitance, with the replica integrating at the code found. The SAR trials of the code")
    out.append("found and of the code above give the replica's voltage at the strobe, the ladder levels are")
    out.append("read before the first trial, and a bench SAR on the comparator inputs finds its threshold.")
    out.append("Each term is 100 ln of a ratio, so the terms add exactly to 100 ln(fnotch / 10 MHz), the")
    out.append("error column. The five random terms are listed below.")
    out.append("")
    out.append("| term | ratio |")
    out.append("|------|-------|")
    out.append("| gm | sqrt(G12 G21) of the core over the replica unit's Gm |")
    out.append("| cap | replica node capacitance plus half a unit over sqrt(C1 C2) |")
    out.append("| rounding | replica capacitance at its crossing over the middle of the code step |")
    out.append("| comparator | (Vth + threshold) over Vth |")
    out.append("| ladder | Vth/Vin over 265/42 |")
    out.append("")
    out.append("The remaining terms are ramp (the replica's ramp against 2 Gm Vin T / C, which holds the")
    out.append("output leak, the chop and the input settling), core (the notch against 2 sqrt(G12 G21) /")
    out.append("sqrt(C1 C2), which holds the phase of the transconductors and the node conductances) and")
    out.append(f"design (265/42 against 2 pi, {100 * math.log(LADDER_RATIO / (2 * math.pi)):.3f} % in every sample).")
    out.append("The rounding term is not independent of the others: while the random part is smaller than")
    out.append("a code step, the code does not move and rounding takes up the replica side's error. The")
    out.append("unrounded error (error less rounding) is therefore compared with the other terms.")
    out.append("")
    out.append(f"Run: `{command}` on {date.today().isoformat()}, commit {git_commit()}, extracted core,")
    out.append("seeded mismatch samples at 1.62 V. The same-draw column compares each sample with the notch")
    out.append("bench's run of the same sample in the same command.")

    for section, key in enumerate(keys, 2):
        corner, vdd = key
        samples = corners[key]
        out.append("")
        out.append(f"## {section}. {corner}, {vdd} V")
        out.append("")
        try:
            result = summary(samples)
        except DataError as error:
            out.append(f"No summary: {error}.")
            continue
        stats = result["stats"]
        mean_f, sigma_f = result["fnotch"]
        rej, worst = result["worst_rej"]
        out.append(f"Over {result['count']} samples the notch is {mean_f:.3f} MHz on average with a sigma of")
        out.append(f"{100 * sigma_f / mean_f:.2f} %, and the worst rejection at 10.000 MHz is {rej:.1f} dB"
                   f" (sample {worst}). The terms are given in the next table, in % of frequency.")
        out.append("")
        out.append("| term | mean % | sigma % |")
        out.append("|------|-------:|--------:|")
        for name in (*RANDOM_TERMS, *OTHER_TERMS, "design"):
            mean, spread = stats[name]
            out.append(f"| {name} | {mean:+.3f} | {spread:.3f} |")
        out.append(f"| root sum of squares of gm, cap, rounding, comparator, ladder | | {result['rss_random']:.3f} |")
        out.append(f"| error (measured) | {result['error'][0]:+.3f} | {result['error'][1]:.3f} |")
        out.append(f"| root sum of squares of every term but rounding and design | | {result['rss_continuous']:.3f} |")
        out.append(f"| unrounded error (measured less rounding) | {result['unrounded'][0]:+.3f} | {result['unrounded'][1]:.3f} |")
        out.append("")
        out.append("The samples are listed below. Crossing is the replica's crossing within the code step (0.5 is")
        out.append("its middle), and offset is the comparator threshold in mV.")
        out.append("")
        out.append("| sample | code | notch MHz | rej_10m dB | error % | gm | cap | rounding | comparator | ladder | ramp | core | crossing | offset mV | same draw |")
        out.append("|-------:|-----:|----------:|-----------:|--------:|---:|----:|---------:|-----------:|-------:|-----:|-----:|---------:|----------:|-----------|")
        for number in sorted(samples):
            sample = samples[number]
            row = sample.get("accuracy", {})
            if "error_pct" not in row:
                reason = sample.get("failure", "no run")
                out.append(f"| {number} | | | | no result ({reason}) | | | | | | | | | | "
                           f"{same_draw(sample)} |")
                continue
            cells = [f"{row['code']:.0f}", f"{row['fnotch_mhz']:.4f}", f"{row['rej_10m_db']:.1f}",
                     f"{row['error_pct']:+.3f}"]
            cells += [f"{row[f'term_{name}_pct']:+.3f}" for name in (*RANDOM_TERMS, *OTHER_TERMS)]
            cells += [f"{row['crossing']:.2f}", f"{row['offset_mv']:+.3f}", same_draw(sample)]
            out.append(f"| {number} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) == 2 and argv[1] == "post":
        folder = os.environ.get("SIGNOFF_DIR")
        try:
            if not folder:
                raise DataError("SIGNOFF_DIR is not set")
            figures = post(folder)
        except DataError as error:
            print(f"accuracy: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if len(argv) == 4 and argv[1] == "table":
        try:
            sys.stdout.write(table(argv[2], argv[3]))
        except DataError as error:
            print(f"accuracy: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m meas.accuracy post | table RUN_FOLDER COMMAND", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
