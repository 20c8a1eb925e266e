#------------------------------------------------------------------------------
# records.py  Long calibration and tracking records through the model
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

from .model import ROOT, DataError, compile_sources

RECORD_SOURCES = [ROOT / "model" / "notch_records_tb.sv", ROOT / "model" / "notch_model.sv",
                  ROOT / "rtl" / "notch_cal.sv"]
TOP_CODE = 63
# A tracking step takes 12 cycles, so 8 codes take 4.8 us; steps later than
# this after the temperature stops count as steps at constant temperature.
CATCH_UP_US = 10.0


def read_records(path):
    """Target frequency, sweep rows, ramp samples and core steps from the records file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    target, sweep, samples, steps = None, [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[:1] == ["target"] and len(fields) == 2:
                target = float(fields[1])
            elif fields[:1] == ["sweep"] and len(fields) == 5:
                sweep.append((float(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])))
            elif fields[:1] == ["ramp"] and len(fields) == 6:
                samples.append((fields[1], float(fields[2]), float(fields[3]), int(fields[4]), float(fields[5])))
            elif fields[:1] == ["step"] and len(fields) == 6:
                steps.append((fields[1], float(fields[2]), float(fields[3]), int(fields[4]), int(fields[5])))
            elif fields:
                raise ValueError
        except ValueError:
            raise DataError(f"{path}:{number}: not a record: {line!r}") from None
    if target is None or target <= 0:
        raise DataError(f"{path}: no target frequency")
    return target, sweep, samples, steps


def rounding_code(continuous):
    return min(max(int(continuous + 0.5) if continuous >= 0 else 0, 0), TOP_CODE)


def code_errors(sweep):
    """For each comparator offset: points, worst code error in LSB against the rounding code (signed), and where."""
    found = {}
    for scale, offset, code, continuous in sweep:
        error = code - rounding_code(continuous)
        worst = found.setdefault(offset, [0, error, scale, code, continuous])
        worst[0] += 1
        if abs(error) > abs(worst[1]):
            worst[1:] = [error, scale, code, continuous]
    if not found:
        raise DataError("no calibration points")
    return found


def ramp_figures(target, samples, steps):
    """Worst notch error, largest core step and steps at constant temperature of a ramp record."""
    if not samples:
        raise DataError("no ramp samples")
    worst = max((100.0 * (notch / target - 1.0) for *_, notch in samples), key=abs)
    largest = max((abs(after - before) for *_, before, after in steps), default=0)

    # A hold begins at the last sample taken before it, where the temperature stopped.
    begins = []
    before = None
    for phase, time, *_ in samples:
        if phase == "hold" and before is not None and before[0] != "hold":
            begins.append(before[1])
        before = (phase, time)
    constant, catching_up = 0, 0
    for phase, time, *_ in steps:
        if phase != "hold":
            continue
        begun = max((begin for begin in begins if begin <= time), default=None)
        if begun is None:
            raise DataError(f"a step at {time} us in a hold that has no beginning")
        if time - begun > CATCH_UP_US:
            constant += 1
        else:
            catching_up += 1
    ramp_steps = sum(1 for phase, *_ in steps if phase in ("rise", "fall"))
    codes = [code for _, _, _, code, _ in samples]
    return {
        "worst_notch_err_pct": worst,
        "largest_step": largest,
        "steps_constant_temp": constant,
        "steps_catching_up": catching_up,
        "steps_on_ramps": ramp_steps,
        "code_low": min(codes),
        "code_high": max(codes),
    }


def run(folder, arguments):
    folder = Path(folder)
    image = compile_sources(folder / "notch_records.vvp", RECORD_SOURCES)
    result = folder / "records.txt"
    log = folder / "records.log"
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(image), f"+out={result}", *arguments],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "FATAL" in log.read_text():
        raise DataError(f"vvp: the records run failed; see {log}")
    return read_records(result)


def parameter_file(runs, temp):
    """The parameter file that the model bench wrote at tt and this temperature."""
    found = sorted(Path(runs).glob(f"**/model/tt*temp*{temp}*/notch_model.params"))
    found = [path for path in found if f"_{temp}" in path.parent.name or f"={temp}" in path.parent.name]
    if len(found) != 1:
        raise DataError(f"{runs}: {len(found)} parameter files at {temp} C, expected one")
    return found[0]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.records RUNS (the out folder of the model bench at tt, -40, 27 and 85 C)",
              file=sys.stderr)
        return 2
    runs = Path(argv[1])
    try:
        cold, typical, hot = (parameter_file(runs, temp) for temp in (-40, 27, 85))
        target, sweep, samples, steps = run(runs, [f"+params={typical}", f"+cold={cold}",
                                                   f"+typical={typical}", f"+hot={hot}"])
        errors = code_errors(sweep)
        ramp = ramp_figures(target, samples, steps)
    except DataError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {cold}, {typical}, {hot}")
    for offset, (points, error, scale, code, continuous) in sorted(errors.items()):
        counts = {}
        for _, each, found, exact in (row for row in sweep if row[1] == offset):
            counts[found - rounding_code(exact)] = counts.get(found - rounding_code(exact), 0) + 1
        spread = ", ".join(f"{count} at {lsb:+d}" for lsb, count in sorted(counts.items()))
        print(f"offset {offset * 1e3:+.1f} mV: {points} points ({spread} LSB), worst code error {error:+d} LSB "
              f"(gm/C x{scale:.4f}: code {code}, rounding code {rounding_code(continuous)}, "
              f"continuous {continuous:.3f})")
    for name, value in ramp.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
