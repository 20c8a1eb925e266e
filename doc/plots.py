#------------------------------------------------------------------------------
# plots.py  Datasheet figures and tables from sign-off runs
#------------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# The notch is read with the measurement code that the notch bench uses.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.notch import notch_figures

SCRIPT = "doc/plots.py (make plots)"
CORNERS = ["tt", "slow", "fast"]
CORNER_COLOURS = {"tt": "#1f4e79", "slow": "#2e7d32", "fast": "#c62828"}
TARGET_MHZ = 10.0

plt.rcParams.update({
    "font.size": 8,
    "axes.grid": True,
    "grid.color": "#d0d0d0",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.0,
    "legend.fontsize": 7,
    "legend.frameon": False,
})


class RunError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------
def read_table(path):
    """Rows of numbers from a wrdata file, with or without a header line."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names, lines = lines[0], lines[1:]
    data = np.array([[float(field) for field in line] for line in lines])
    if data.ndim != 2 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: not a table of finite numbers")
    return names, data


def read_response(path):
    """Frequency and complex response from `wrdata FILE h_real h_imag`."""
    _, data = read_table(path)
    if data.shape[1] != 4:
        raise RunError(f"{path}: {data.shape[1]} columns, expected 4")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def run_folder(bench_dir, where):
    folder = bench_dir / folder_name(where)
    if folder.is_dir():
        return folder
    if (bench_dir / "run.log").is_file():
        return bench_dir
    return None


def load_config(path, root):
    """Spec rows of a configuration and its includes, each marked with its file."""
    config = tomllib.loads((root / path).read_text())
    rows = []
    include = config.get("include")
    if include:
        for row in load_config(include, root)[1]:
            rows.append(row)
    for row in config.get("spec", []):
        rows.append(dict(row, source=str(path)))
    return config, rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))
    return values


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def source_commit(build):
    """Short commit of the checkout that holds the build folder, if it is one."""
    try:
        result = subprocess.run(
            ["git", "-C", str(build.resolve().parent), "rev-parse", "--short", "HEAD"],
            capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout.strip() or None


#------------------------------------------------------------------------------
# Formatting
#------------------------------------------------------------------------------
def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    return text.replace("-", "\u2212")


def place(where):
    if where.startswith("the bounding box"):
        return "drawn core"
    parts = []
    for token in re.findall(r"sample \d+|vdd=[\d.]+|\S+", where):
        parts.append(token[4:] + " V" if token.startswith("vdd=") else token)
    return ", ".join(parts)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"\u2265 {number(low)}"
    if high is not None:
        return f"\u2264 {number(high)}"
    return "none"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            marker = "   * - " if index == 0 else "     - "
            lines.append(marker + (cell if cell else ""))
    return lines


#------------------------------------------------------------------------------
# Electrical characteristics
#------------------------------------------------------------------------------
# Short names for the datasheet; a row missing here keeps its own about text.
TITLES = {
    "function_tt":     "Calibrated notch frequency, tt alone",
    "depth":           "Notch depth below the 1 MHz gain",
    "depth_mm":        "Notch depth, mismatch set at 1.62 V",
    "fnotch":          "Calibrated notch frequency",
    "fnotch_mm":       "Calibrated notch frequency, mismatch set at 1.62 V",
    "gain_1m":         "Passband gain at 1 MHz",
    "gain_50m":        "Passband gain at 50 MHz",
    "cal_cycles":      "Calibration time, rst_n released to done",
    "hd3":             "Third harmonic, 150 mVppd at 1 MHz",
    "cmfb_pm":         "Common-mode loop phase margin, each node and the replica, codes 0 and 24",
    "startup":         "Start-up levels not settled at the first fall of rep_rst",
    "power":           "Supply power, clock running",
    "model_fnotch":    "Model notch frequency against the transistors, same code",
    "model_cal_fnotch": "Notch frequency of the model after calibration",
    "logic_bench":     "Controller bench failures around the model",
    "logic_reset":     "Controller outputs unknown after reset",
    "flow_violations": "Routed controller, DRC and antenna violations",
    "flow_setup":      "Routed controller, worst setup slack, slow and fast, 5 % derate",
    "flow_hold":       "Routed controller, worst hold slack, slow and fast, 5 % derate",
    "depth40":         "Notch depth below the 1 MHz gain, 40 dB aim",
    "fnotch_155":      "Calibrated notch frequency at 1.55 V",
    "f_precal":        "Notch frequency at the mid code, before calibration",
    "noise":           "Input-referred noise, 1 to 50 MHz, estimate from .noise",
    "area":            "Area of the drawn core",
    "track_walk":      "Tracking walk errors, from 4 units off each way",
    "track_hold":      "Core steps at constant temperature, tracking on",
    "drift_cold":      "Notch frequency after the die cools to \u221240 \u00b0C, tracking on",
    "drift_hot":       "Notch frequency after the die warms to 85 \u00b0C, tracking on",
    "drift_cold_walk": "Walk errors after the die cools to \u221240 \u00b0C",
    "drift_hot_walk":  "Walk errors after the die warms to 85 \u00b0C",
    "cal_spur":        "Largest output spur of tracking, no input, against 75 mV peak",
    "rej_10m":         "Rejection at 10.000 MHz below the 1 MHz gain",
    "gm_compression":  "Gm compression of one unit at the ladder's Vin",
    "node_match":      "Replica node capacitance against the core nodes",
    "chop_residue":    "Replica residue of a 5 mV gm offset, share of Vth",
    "cal_sequence":    "Controller sequence errors against a scripted comparator",
    "startup_dc":      "Nodes over 50 mV off vcm at the DC operating point",
    "f0":              "Resonance of the core alone at code 24",
}
UNITS = {"um2": "\u00b5m\u00b2", "uVrms": "\u00b5Vrms", "deg": "\u00b0"}

BENCH_VIEWS = {"cosim": "RTL", "logic": "RTL and model", "flow": "routed", "model": "model"}


def row_view(row, runs, bench_dir):
    bench, _, figure = row["figure"].partition(".")
    if figure == "area_um2":
        return "layout"
    if row["figure"] == "logic.reset_unknowns":
        return "RTL"
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    views = set()
    for where, _, _ in runs:
        folder = run_folder(bench_dir / bench, where)
        cells = folder / "cells.spice" if folder else None
        if cells is None or not cells.is_file():
            views.add("not read")
            continue
        with open(cells) as handle:
            head = "".join(handle.readline() for _ in range(3))
        views.add("extracted" if "extracted" in head else "schematic")
    return ", ".join(sorted(views))


def flow_corner(figure, folder):
    """Corner of the worst slack, from the per-corner lines of the flow's slack report."""
    kind = {"setup_slack_ns": "setup", "hold_slack_ns": "hold"}.get(figure)
    log = folder / "command.log" if folder else None
    if kind is None or log is None or not log.is_file():
        return "routed block"
    pattern = re.compile(r"^corner (\w+)\s+setup\s+(\S+) ns\s+hold\s+(\S+) ns")
    slacks = {}
    for line in log.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            slacks[match.group(1)] = float(match.group(2 if kind == "setup" else 3))
    return min(slacks, key=slacks.get) if slacks else "not read"


def labels_from_logs(row, runs, bench_dir):
    """Names for values that share one place, from the figure_SUFFIX lines of their run."""
    bench, _, figure = row["figure"].partition(".")
    if bench in ("logic", "cosim"):
        return ["Icarus"] * len(runs)
    if bench == "flow":
        return [flow_corner(figure, run_folder(bench_dir / bench, where)) for where, _, _ in runs]
    places = [where for where, _, _ in runs]
    labels = []
    for where, value, _ in runs:
        if places.count(where) == 1:
            labels.append(place(where))
            continue
        label = place(where)
        folder = run_folder(bench_dir / bench, where)
        for log in ("post.log", "run.log"):
            path = folder / log if folder else None
            if path is None or not path.is_file():
                continue
            pattern = re.compile(rf"^{re.escape(figure)}_(\w+)\s*=\s*(\S+)")
            for line in path.read_text().splitlines():
                match = pattern.match(line.strip())
                if match and math.isclose(float(match.group(2)), value, rel_tol=1e-5):
                    label = f"{place(where)}, {match.group(1).replace('_', ' ')}"
                    break
            if label != place(where):
                break
        labels.append(label)
    return labels


def typical(row, runs):
    """Value at tt, or the mean of the samples at tt for a row of samples."""
    if row.get("samples"):
        typical_runs = [value for where, value, _ in runs if where.startswith("tt")]
        if not typical_runs:
            return ""
        return number(float(np.mean(typical_runs))) + " (tt mean)"
    for where, value, _ in runs:
        if where == "tt" or (where.startswith("tt ") and "sample" not in where):
            return number(value)
    return ""


def characteristic(row, values, pending, bench_dir, config_name, run_id):
    runs = values.get(row["name"], [])
    title = f"{TITLES.get(row['name'], row.get('about', ''))} (``{row['name']}``)"
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    if not runs:
        reason = pending.get(f"{config_name}:spec:{row['name']}", "no figure in this run")
        return [title, limit_text(row), "", "pending", "", unit, "",
                run_id, f"pending: {reason}"]
    labels = labels_from_logs(row, runs, bench_dir)
    numbers = [value for _, value, _ in runs]
    low, high = int(np.argmin(numbers)), int(np.argmax(numbers))
    if numbers[low] == numbers[high] and len(runs) > 1:
        every = "every corner" if not row.get("samples") else f"{len(runs)} samples"
        low_text = high_text = f"{number(numbers[low])} ({every})"
    else:
        low_text = f"{number(numbers[low])} ({labels[low]})"
        high_text = f"{number(numbers[high])} ({labels[high]})"
    met = all((row.get("min") is None or value >= row["min"])
              and (row.get("max") is None or value <= row["max"]) for value in numbers)
    if row.get("min") is None and row.get("max") is None:
        status = "information"
    else:
        status = "met" if met else "not met"
    if row.get("stretch") and status != "information":
        status += " (stretch)"
    return [title, limit_text(row), low_text, typical(row, runs), high_text,
            unit, row_view(row, runs, bench_dir), run_id, status]


HEADER = ["Parameter", "Limit", "Min (where)", "Typ", "Max (where)", "Unit", "View",
          "Run", "Status"]
WIDTHS = [30, 9, 13, 8, 13, 5, 7, 6, 9]


def characteristics_block(root, build, notch_config, core_config, pending_path):
    notch_dir = build / "notch"
    core_dir = build / "core"
    _, notch_rows = load_config(notch_config, root)
    _, core_rows = load_config(core_config, root)
    values = read_values(notch_dir / "spec" / "values.csv")
    core_values = read_values(core_dir / "spec" / "values.csv")
    pending = read_pending(root / pending_path)
    limits_file = next(row["source"] for row in notch_rows)

    groups = [
        ("5.1 Binding rows", lambda row: row["source"] == limits_file
         and not row.get("stretch")),
        ("5.2 Stretch and information rows",
         lambda row: row["source"] == limits_file and row.get("stretch")),
        ("5.3 Project rows", lambda row: row["source"] != limits_file),
    ]
    lines = []
    intros = {
        0: "The binding rows of the specification are listed in the next table.",
        1: "The stretch rows of the specification and the rows given as information gate "
           "nothing, and are listed in the next table.",
        2: "The project holds its own rows on tracking, the replica and the controller "
           "sequence, as the next table shows.",
    }
    for index, (title, keep) in enumerate(groups):
        rows = [characteristic(row, values, pending, notch_dir / "spec", "notch", "S1")
                for row in notch_rows if keep(row)]
        if not rows:
            continue
        lines += [title, "-" * len(title), "", intros[index], ""]
        lines += list_table(HEADER, rows, WIDTHS) + [""]
    title = "5.4 Drawn core"
    rows = [characteristic(row, core_values, pending, core_dir / "spec", "core", "S2")
            for row in core_rows]
    lines += [title, "-" * len(title), "",
              "The drawn core has its own configuration, whose row is given below.", ""]
    lines += list_table(HEADER, rows, WIDTHS)
    return lines


#------------------------------------------------------------------------------
# Runs, checks and pending list
#------------------------------------------------------------------------------
def runs_block(build):
    commit = source_commit(build)
    rows = []
    for run_id, name in (("S1", "notch"), ("S2", "core")):
        report_path = build / name / "report.json"
        report = json.loads(report_path.read_text())
        made = datetime.datetime.fromtimestamp(report_path.stat().st_mtime,
                                               datetime.timezone.utc)
        rows.append([run_id, f"``signoff run signoff/{name}.toml``",
                     commit or "not known", made.strftime("%Y-%m-%d"),
                     f"SIGNOFF {report['verdict']}"])
    lines = ["The runs that the tables name are listed below. Both are the whole sign-off "
             "that ``make test`` runs in CI (``bash .ci/run``).", ""]
    lines += list_table(["Run", "Command", "Commit", "Date", "Verdict"], rows, [6, 34, 10, 12, 14])
    return lines


def checks_block(build):
    rows = []
    for name in ("notch", "core"):
        report = json.loads((build / name / "report.json").read_text())
        for check, result in report["checks"].items():
            if result["status"] == "n/a":
                continue
            items = result["items"]
            failed = [item for item in items if item["status"] != "pass"]
            if check == "spec":
                waived = [item for item in failed if item.get("pending")]
                text = (f"{len(items) - len(failed)} of {len(items)} items passed, "
                        f"{len(waived)} failed on the pending list")
            elif check == "faults":
                text = "; ".join(f"{item['name']}: {item['text'].split(': ')[0]}" for item in items)
            elif failed:
                text = "; ".join(item["text"] for item in failed)
            else:
                text = "; ".join(item["text"].split(" in build/")[0] for item in items)
            rows.append([name, check, result["status"], text])
    lines = ["The checks of the two sign-off runs ended as the next table shows. Checks "
             "that had nothing to judge are left out.", ""]
    lines += list_table(["Configuration", "Check", "Status", "Result"], rows, [12, 10, 8, 70])
    return lines


def pending_block(root, pending_path):
    rows = []
    for key, reason in read_pending(root / pending_path).items():
        rows.append([f"``{key}``", reason])
    lines = ["The pending list (signoff/pending) holds the items below, each still run "
             "and printed.", ""]
    lines += list_table(["Item", "Reason"], rows, [25, 75])
    return lines


def figure_block(png, caption, missing):
    if png.is_file():
        return [f".. figure:: {png.name}", "   :width: 90%", "", "   " + caption]
    return [missing]


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def save(figure, path, source):
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by {SCRIPT} from {source}"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def response_figure(build, out):
    figure, (wide, near) = plt.subplots(1, 2, figsize=(7.0, 2.8), constrained_layout=True)
    for corner in CORNERS:
        frequency, response = read_response(build / "notch/spec/notch" / corner / "ac_found.txt")
        magnitude = 20 * np.log10(np.abs(response))
        label = f"{corner}, notch {notch_figures(frequency, response)['fnotch_mhz']:.3f} MHz"
        for axis in (wide, near):
            axis.plot(frequency / 1e6, magnitude, color=CORNER_COLOURS[corner], label=label)
    wide.set_xscale("log")
    wide.set_xlim(0.1, 100)
    wide.set_ylim(-70, 5)
    near.set_xlim(8, 12)
    near.set_ylim(-70, 5)
    for axis in (wide, near):
        axis.axvline(TARGET_MHZ, color="#808080", linewidth=0.6, linestyle="--")
        axis.set_xlabel("Frequency (MHz)")
    wide.set_ylabel("Gain (dB)")
    near.legend(loc="lower right")
    save(figure, out / "response.png", "notch/spec/notch/*/ac_found.txt")


def mismatch_figure(build, out):
    values = read_values(build / "notch/spec/values.csv")
    samples = {where: value for where, value, _ in values["fnotch_mm"]}
    depth = {where: value for where, value, _ in values["depth_mm"]}
    if len(samples) < 2 or set(samples) != set(depth):
        raise RunError("fnotch_mm and depth_mm do not cover the same samples")
    places = sorted(samples)
    frequency = np.array([samples[where] for where in places])
    figure, (spread, scatter) = plt.subplots(1, 2, figsize=(7.0, 2.6), constrained_layout=True)
    spread.hist(frequency, bins=np.arange(9.5, 10.5001, 0.025), color="#9aa7b4",
                label="samples, tt at 1.62 V")
    for where, value, _ in values["fnotch"]:
        spread.axvline(value, color=CORNER_COLOURS.get(where, "#808080"), linewidth=1.2,
                       label=f"{where} corner")
    spread.set_xlim(9.5, 10.5)
    spread.set_xlabel("Calibrated notch (MHz)")
    spread.set_ylabel("Samples")
    spread.legend(loc="upper right")
    scatter.plot(frequency, [depth[where] for where in places], "o", markersize=3,
                 color="#1f4e79")
    scatter.axhline(30, color="#c62828", linewidth=0.8, linestyle="--")
    scatter.set_xlim(9.5, 10.5)
    scatter.set_ylim(20, 70)
    scatter.set_xlabel("Calibrated notch (MHz)")
    scatter.set_ylabel("Depth (dB)")
    save(figure, out / "mismatch.png", "notch/spec/values.csv (fnotch_mm, depth_mm)")


LANES = ["rep_rst_level", "inen_level", "chop_level", "strobe_level", "cmp_level", "done_level"]


def calibration_figure(run, out):
    found = sorted(Path(run).rglob("calwave.txt"))
    if len(found) != 1:
        raise RunError(f"{run}: {len(found)} calwave.txt files, expected one")
    names, data = read_table(found[0])
    if names is None:
        raise RunError(f"{found[0]}: no header line")
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"] * 1e6
    done = time[np.argmax(column["done_level"] > 0.5)]
    start = done - 27 * 0.05
    shown = (time >= start) & (time <= done + 10 * 0.05)

    figure, (replica, codes, lanes) = plt.subplots(
        3, 1, figsize=(7.0, 4.6), sharex=True, constrained_layout=True,
        gridspec_kw={"height_ratios": [2.2, 1.3, 1.8]})
    replica.plot(time[shown], column["replica"][shown] * 1e3, color="#1f4e79",
                 label="replica, differential")
    replica.plot(time[shown], -column["threshold"][shown] * 1e3, color="#808080",
                 linestyle="--", label="\u2212Vth (precharge)")
    replica.axhline(0, color="#c62828", linewidth=0.6, label="comparator threshold")
    replica.set_ylabel("Voltage (mV)")
    replica.set_ylim(-380, 60)
    replica.legend(loc="lower left", bbox_to_anchor=(0, 1.0), ncol=3)
    codes.step(time[shown], column["rep_code"][shown], where="post", color="#1f4e79",
               label="rep_code")
    codes.step(time[shown], column["core_code"][shown], where="post", color="#c62828",
               label="core_code")
    codes.set_ylim(-2, 66)
    codes.set_yticks([0, 16, 32, 48, 64])
    codes.set_ylabel("Code")
    codes.legend(loc="upper right", ncol=2)
    for index, name in enumerate(LANES):
        level = len(LANES) - 1 - index
        lanes.plot(time[shown], level * 1.4 + column[name][shown], color="#202020",
                   linewidth=0.8)
    lanes.set_yticks([1.4 * (len(LANES) - 1 - index) + 0.5 for index in range(len(LANES))])
    lanes.set_yticklabels([name.replace("_level", "") for name in LANES])
    lanes.grid(axis="y", visible=False)
    lanes.set_xlabel("Time from power-up (\u00b5s)")
    lanes.set_xlim(start, done + 10 * 0.05)
    save(figure, out / "calibration.png", f"{found[0].name} of plots/calwave.sp")


def drift_figure(build, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.6), sharey=True, constrained_layout=True)
    for axis, (bench, die) in zip(axes, (("drift_cold", "\u221240"), ("drift_hot", "85"))):
        for corner in CORNERS:
            folder = build / "notch/spec" / bench / corner
            _, held = read_table(folder / "held.txt")
            walk_path = folder / "walk.txt"
            if not walk_path.is_file():
                axis.axhline(held[-1, 1], color=CORNER_COLOURS[corner], linestyle=":",
                             label=f"{corner} (already at {die} \u00b0C)")
                continue
            _, walk = read_table(walk_path)
            free = walk[:, 3] < 0.5
            release = walk[np.argmax(free), 0]
            axis.step((walk[:, 0] - release) * 1e6, walk[:, 1], where="post",
                      color=CORNER_COLOURS[corner],
                      label=f"{corner}, held code {held[-1, 1]:.0f}")
        axis.set_title(f"Die moved to {die} \u00b0C", fontsize=8)
        axis.set_xlabel("Time from release (\u00b5s)")
        axis.set_xlim(-0.5, None)
        axis.legend(loc="best")
    axes[0].set_ylabel("core_code")
    save(figure, out / "drift.png", "notch/spec/drift_*/*/walk.txt")


def read_ramp(path):
    """Ramp samples (time in us, die temperature, core code, notch in Hz) of the model records."""
    path = Path(path)
    target, samples = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["target"] and len(fields) == 2:
            target = float(fields[1])
        elif fields[:1] == ["ramp"] and len(fields) == 6:
            samples.append([float(field) for field in fields[2:]])
    if target is None or len(samples) < 3:
        raise RunError(f"{path}: no target or too few ramp lines")
    return target, np.array(samples)


def model_ramp_figure(path, out):
    target, samples = read_ramp(path)
    time = samples[:, 0] / 1e3
    figure, (temperature, code) = plt.subplots(2, 1, figsize=(7.0, 3.4), sharex=True,
                                               constrained_layout=True)
    temperature.plot(time, samples[:, 1], color="#c62828")
    temperature.set_ylabel("Die (\u00b0C)")
    code.step(time, samples[:, 2], where="post", color="#1f4e79", label="core_code")
    code.set_ylabel("core_code")
    notch = code.twinx()
    notch.plot(time, 100 * (samples[:, 3] / target - 1), color="#2e7d32", linewidth=0.8)
    notch.set_ylabel("Notch error (%)", color="#2e7d32")
    notch.grid(False)
    code.set_xlabel("Time (ms)")
    save(figure, out / "tracking_model.png", f"{Path(path).name} of the model records")


#------------------------------------------------------------------------------
# Datasheet blocks
#------------------------------------------------------------------------------
def replace_block(text, name, lines):
    begin = f".. generated {name} begin"
    end = f".. generated {name} end"
    pattern = re.compile(rf"^{re.escape(begin)}.*?^{re.escape(end)}$", re.S | re.M)
    if not pattern.search(text):
        raise RunError(f"datasheet has no block '{name}'")
    body = "\n".join([f"{begin}: made by {SCRIPT}, do not edit", ""] + lines + ["", end])
    return pattern.sub(lambda _: body, text)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet figures and tables")
    parser.add_argument("--signoff", required=True, type=Path,
                        help="build/signoff folder of the last whole sign-off run")
    parser.add_argument("--calwave", required=True, type=Path,
                        help="output folder of the calwave run")
    parser.add_argument("--model-ramp", type=Path, help="tracking record of the model")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    root = Path.cwd()
    out = options.out

    response_figure(options.signoff, out)
    mismatch_figure(options.signoff, out)
    calibration_figure(options.calwave, out)
    drift_figure(options.signoff, out)
    if options.model_ramp and options.model_ramp.is_file():
        model_ramp_figure(options.model_ramp, out)
    else:
        print(f"no model tracking record at {options.model_ramp}, figure left out")

    text = options.datasheet.read_text()
    text = replace_block(text, "runs", runs_block(options.signoff))
    text = replace_block(text, "characteristics", characteristics_block(
        root, options.signoff, "signoff/notch.toml", "signoff/core.toml", "signoff/pending"))
    text = replace_block(text, "checks", checks_block(options.signoff))
    text = replace_block(text, "pending", pending_block(root, "signoff/pending"))
    text = replace_block(text, "model-ramp", figure_block(
        out / "tracking_model.png",
        "Figure 5. Die temperature, core code and notch error of the model through a "
        "ramp from \u221240 to 85 \u00b0C and back, parameters from block runs at "
        "\u221240, 27 and 85 \u00b0C. Run M1 (section 9), drawn by ``make plots``.",
        "Figure 5, tracking of the model through a die temperature ramp, is pending, because "
        "the model's tracking record has not been made."))
    text = replace_block(text, "routed", figure_block(
        out / "notch_cal_routed.png",
        "Figure 7. Routed notch_cal on sky130_fd_sc_hd, pictured by ``make flow-png`` from "
        "the GDS of the flow, not by ``make plots``.",
        "Figure 7, the routed controller, is pending, because the controller's flow has not "
        "been run."))
    options.datasheet.write_text(text)
    print(f"wrote {options.datasheet}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, KeyError, OSError) as error:
        sys.exit(f"plots.py: {error}")
