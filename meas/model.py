#------------------------------------------------------------------------------
# model.py  Model bench: block runs, model parameters, model against transistors
#------------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .notch import minimum
from .wrdata import DataError, read_complex

ROOT = Path(__file__).resolve().parent.parent
UNIT_DECK = ROOT / "benches" / "model_unit.sp"
CORE_DECK = ROOT / "benches" / "model_core.sp"
REPLICA_NODE_DECK = ROOT / "benches" / "model_replica_node.sp"
REPLICA_DECK = ROOT / "benches" / "model_replica.sp"
OP_DECK = ROOT / "benches" / "model_op.sp"
IP_DECK = ROOT / "benches" / "model_ip.sp"
CAL_DECK = ROOT / "benches" / "model_cal.sp"
BIQUAD = ROOT / "spice" / "biquad.spice"
MODEL_SOURCES = [ROOT / "model" / "notch_model_tb.sv", ROOT / "model" / "notch_model.sv",
                 ROOT / "rtl" / "notch_cal.sv"]

ARRAY_UNITS = 63
FIT_CODES = (0, 21, 42, 63)
CHECK_CODES = (10, 32, 53)
COMPARED_CODES = FIT_CODES + CHECK_CODES
RAMP_CODE = 24
NGSPICE_MINUTES = 10

#------------------------------------------------------------------------------
# Model parameters
#------------------------------------------------------------------------------
GM_CELLS = ("gm1", "gm3", "gm5")
UNIT_NAMES = ("vin_replica", "vth_replica", "gm_unit", "tau_unit", "c_unit", "go_unit",
              "gm_replica", "c_array8_code0", *(f"{side}_{cell}" for side in ("cin", "cout") for cell in GM_CELLS))
CORE_NAMES = tuple(f"{name}_code{code}" for code in FIT_CODES for name in ("c1", "gm21", "c2", "gm12"))
REPLICA_NODE_NAMES = tuple(f"crep_code{code}" for code in FIT_CODES) + (
    "g_replica", "c_window", "c_gm_side", "q_chop", "i_replica")
REPLICA_NAMES = ("ramp_code24", "start_code24", "vin_window", "vth_window")
CAL_NAMES = ("cal_cycles", "code_found")
# Each array map is read from these subcircuits at these nodes. The replica's
# arrays are schematic, and array_wiring carries the wiring of a drawn one.
ARRAYS = {"c1": (("core",), ("n1p", "n1n")), "c2": (("core",), ("n2p", "n2n")),
          "crep": (("cap_array", "array_wiring"), ("top",))}
# Filter nodes as the biquad names them, for the loads its other cells add
NODES = {"c1": ("n1p", "n1n"), "c2": ("n2p", "n2n"), "c3": ("outp", "outn")}
PAIRS = [(j, k) for j in range(6) for k in range(j + 1, 6)]
ARRAY_NAMES = ("fixed", *(f"top{b}" for b in range(6)), *(f"ground{b}" for b in range(6)),
               *(f"couple{j}{k}" for j, k in PAIRS))
PARAMETER_NAMES = ("gm_unit", "gm12_core", "gm21_core", "go_unit", "tau_unit", "c_unit", "c3_node", "gm_replica", "g_replica",
                   "vin_replica", "vth_replica", "vos_replica", "cmp_delay_ns", "c_chop", "q_chop",
                   *(f"{array}_{name}" for array in ARRAYS for name in ARRAY_NAMES))
# The StrongARM's clock reaches its tail 1.9 ns after the strobe edge at tt.
CMP_DELAY_NS = 2.0

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """The numbers printed as `name = value` for each of `names`; a missing or bad one is an error."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DataError(f"{match[1]}: not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"no value for {', '.join(missing[:5])}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise DataError(f"value not finite: {', '.join(bad)}")
    return found


def subckt_lines(text, name):
    """Element lines of one subcircuit of a netlist, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text)
    if not match:
        raise DataError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in match[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*") and not line.startswith("."):
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def array_network(lines, node):
    """Units, switch width, node wiring, ground wiring and bottom-plate coupling of each bit of an array.

    A bit is the net between the node and the units that one NMOS switch with
    gate b0 to b5 takes to vss. Every wire capacitor on a bottom plate that does
    not reach the node or another bottom plate of the array goes to ground.
    """
    switches = {}
    for line in lines:
        fields = line.split()
        if "nfet" in line and len(fields) >= 5 and re.fullmatch(r"b[0-5]", fields[2]):
            ends = {fields[1], fields[3]}
            if "vss" in ends and len(ends) == 2:
                bottom = (ends - {"vss"}).pop()
                width = next(number(field[2:]) for field in fields if field.startswith("w="))
                switches.setdefault(bottom, [int(fields[2][1]), 0.0])[1] += width
    units = {bottom: 0 for bottom in switches}
    sizes = set()
    wire = {}
    for line in lines:
        fields = line.split()
        ends = fields[1:3]
        if "cap_mim" in line and node in ends and (set(ends) - {node}) <= set(switches):
            units[(set(ends) - {node}).pop()] += 1
            sizes.add(" ".join(sorted(field for field in fields if field[:2] in ("w=", "l="))))
        elif fields[0].upper().startswith("C") and len(fields) >= 4 and set(ends) & set(switches):
            for bottom in set(ends) & set(switches):
                other = ends[1] if ends[0] == bottom else ends[0]
                wire[(bottom, other)] = wire.get((bottom, other), 0.0) + number(fields[3])
    if len(sizes) != 1:
        raise DataError(f"array at {node}: {len(sizes)} unit sizes among the bits")
    bits = {}
    for bottom, (bit, width) in switches.items():
        if units[bottom] == 0:
            continue
        if bit in bits:
            raise DataError(f"array at {node}: two bottom plates for bit {bit}")
        bits[bit] = bottom
    if sorted(bits) != list(range(6)) or [units[bits[b]] for b in range(6)] != [2 ** b for b in range(6)]:
        raise DataError(f"array at {node}: bits {sorted(bits)} with units {[units[bits[b]] for b in sorted(bits)]}")
    own = set(bits.values())
    network = {"units": [], "width": [], "wire_top": [], "wire_ground": [], "couple": np.zeros((6, 6))}
    for b in range(6):
        bottom = bits[b]
        network["units"].append(units[bottom])
        network["width"].append(switches[bottom][1])
        network["wire_top"].append(wire.get((bottom, node), 0.0))
        network["wire_ground"].append(sum(value for (one, other), value in wire.items()
                                          if one == bottom and other != node and other not in own))
        for k in range(6):
            if k != b:
                network["couple"][b, k] = wire.get((bottom, bits[k]), 0.0)
    return network


def network_cap(code, fixed, top, ground, couple):
    """Node capacitance of an array: the on bits' plates, and the charge that the
    off bits' floating bottom plates let through, found by nodal analysis."""
    if not 0 <= code <= ARRAY_UNITS:
        raise DataError(f"code {code} out of range")
    off = [b for b in range(6) if not (code >> b) & 1]
    total = fixed + sum(top[b] for b in range(6) if (code >> b) & 1)
    if off:
        matrix = np.array([[top[j] + ground[j] + sum(couple[j][k] for k in range(6) if k != j) if j == i
                            else -couple[j][i] for i in off] for j in off])
        voltage = np.linalg.solve(matrix, np.array([top[j] for j in off]))
        total += sum(top[j] * (1 - v) for j, v in zip(off, voltage))
    return total


def junction_per_um(c_unit, fixed_units, widths, units, reading):
    """Off-switch capacitance per um of width that gives the array its reading with every bit off."""
    def cap(per_um):
        return fixed_units * c_unit + sum(n * c_unit * w * per_um / (n * c_unit + w * per_um)
                                          for n, w in zip(units, widths))
    low, high = 0.0, 1e-12
    if not cap(low) < reading < cap(high):
        raise DataError(f"array reading {reading:.4g} F is outside what its units allow")
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if cap(middle) < reading else (low, middle)
    return 0.5 * (low + high)


def ramp(gm, vin, g, c, vth, window, c_chop=0.0, q_chop=0.0):
    """Replica ramp over the window from -vth, with C dv/dt = 2 Gm Vin - g v.

    The chop at the middle of the window swaps the gm side of the output
    switches (c_chop a side) between the nodes, which scales v by
    1 - 2 c_chop / C, and adds the charge q_chop a side that the swap itself
    delivers with the outputs held (negative where it costs charge).
    """
    if c <= 0 or window <= 0:
        raise DataError("ramp needs a positive capacitance and window")
    if not 0 <= c_chop < c / 2:
        raise DataError("chop capacitance out of range")

    def run(start, span):
        if g == 0:
            return start + 2 * gm * vin * span / c
        final = 2 * gm * vin / g
        return final + (start - final) * math.exp(-g * span / c)

    middle = run(-vth, window / 2)
    swapped = middle * (1 - 2 * c_chop / c) + 2 * q_chop / c
    return run(swapped, window / 2) + vth


def error_pct(value, reference):
    return 100.0 * (value / reference - 1.0)


def array_parameters(netlist_text, subckts, nodes, c_unit, junction):
    """Top, ground and coupling capacitances of each bit, the mean of the array's sides."""
    lines = [line for subckt in subckts for line in subckt_lines(netlist_text, subckt)]
    sides = [array_network(lines, node) for node in nodes]
    top = [np.mean([side["units"][b] * c_unit + side["wire_top"][b] for side in sides]) for b in range(6)]
    ground = [np.mean([side["wire_ground"][b] + side["width"][b] * junction for side in sides]) for b in range(6)]
    couple = np.mean([side["couple"] for side in sides], axis=0)
    return top, ground, couple


def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def node_loads(biquad_text, unit):
    """Capacitance that the biquad's transconductor cells put on each filter node, a side.

    A cell adds its input capacitance to the node on its inputs and its output
    capacitance to the node on its outputs, as the unit deck reads them. The
    biquad's own wire capacitors to vss join their node.
    """
    loads = {node: [] for node in NODES}
    wires = {node: [] for node in NODES}
    for line in subckt_lines(biquad_text, "biquad"):
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("x") and fields[-1].lower() in GM_CELLS:
            cell = fields[-1].lower()
            inputs, outputs = set(fields[3:5]), set(fields[5:7])
            for node, sides in NODES.items():
                if inputs == set(sides):
                    loads[node].append(unit[f"cin_{cell}"])
                if outputs == set(sides):
                    loads[node].append(unit[f"cout_{cell}"])
                if len(inputs & set(sides)) == 1 or len(outputs & set(sides)) == 1:
                    raise DataError(f"biquad: {fields[0]} takes one side of node {node} only")
        elif name.startswith("c") and len(fields) >= 4:
            for node, sides in NODES.items():
                if set(fields[1:3]) in ({sides[0], "vss"}, {sides[1], "vss"}):
                    wires[node].append(number(fields[3]))
    if not loads["c3"]:
        raise DataError("biquad: no transconductor on node 3")
    return {node: sum(loads[node]) + sum(wires[node]) / 2 for node in NODES}


def parameters(unit, core, replica, netlist_text, biquad_text, cadc):
    """The model's parameters from the unit, core and replica block runs and the netlists' arrays."""
    c_unit = unit["c_unit"]
    if unit["gm_unit"] <= 0 or unit["go_unit"] <= 0:
        raise DataError("unit Gm and output conductance must be positive")
    if cadc <= 0:
        raise DataError("ADC load must be positive")
    schematic = array_network(subckt_lines(netlist_text, "cap_array"), "top")
    fixed_plates = sum(1 for line in subckt_lines(netlist_text, "cap_array")
                       if "cap_mim" in line and set(line.split()[1:3]) == {"top", "vss"})
    junction = junction_per_um(c_unit, fixed_plates, schematic["width"], schematic["units"], unit["c_array8_code0"])
    loads = node_loads(biquad_text, unit)

    found = {name: unit[name] for name in ("gm_unit", "go_unit", "tau_unit", "c_unit", "vin_replica", "vth_replica")}
    # The replica's Gm is read in place, through its switches with the outputs
    # held, where the drop across the output switches loses go Vsw of it.
    if replica["i_replica"] <= 0:
        raise DataError("replica current must be positive")
    found["gm_replica"] = replica["i_replica"] / unit["vin_replica"]
    # The chop moves the gm side between the nodes, with half the channel of
    # the switches that it turns off and on.
    if replica["c_gm_side"] <= 0 or replica["c_window"] <= 0:
        raise DataError("gm side and window capacitances must be positive")
    c_chop = 0.5 * (replica["c_gm_side"] + replica["c_window"])
    found.update(c3_node=loads["c3"] + cadc, g_replica=replica["g_replica"], vos_replica=0.0,
                 cmp_delay_ns=CMP_DELAY_NS, c_chop=c_chop, q_chop=replica["q_chop"])
    for name in ("gm12", "gm21"):
        found[f"{name}_core"] = float(np.mean([core[f"{name}_code{code}"] for code in FIT_CODES]))
    readings = {"c1": core, "c2": core, "crep": replica}
    fits = {}
    for array, (subckts, nodes) in ARRAYS.items():
        top, ground, couple = array_parameters(netlist_text, subckts, nodes, c_unit, junction)
        # what the array does not hold (fixed plates, transconductors, dummies) is the fixed part
        load = loads.get(array, 0.0)
        rest = [readings[array][f"{array}_code{code}"] + load - network_cap(code, 0.0, top, ground, couple)
                for code in FIT_CODES]
        fixed = float(np.mean(rest))
        fits[array] = float(np.max(np.abs(np.array(rest) - fixed)))
        found[f"{array}_fixed"] = fixed
        for b in range(6):
            found[f"{array}_top{b}"] = top[b]
            found[f"{array}_ground{b}"] = ground[b]
        for j, k in PAIRS:
            found[f"{array}_couple{j}{k}"] = couple[j][k]
    fits["junction_per_um"] = junction
    fits["node1_load"] = loads["c1"]
    return {name: found[name] for name in PARAMETER_NAMES}, fits


def array_of(values, array):
    """fixed, top, ground and couple of one array from a parameter set."""
    couple = np.zeros((6, 6))
    for j, k in PAIRS:
        couple[j, k] = couple[k, j] = values[f"{array}_couple{j}{k}"]
    return (values[f"{array}_fixed"], [values[f"{array}_top{b}"] for b in range(6)],
            [values[f"{array}_ground{b}"] for b in range(6)], couple)


def write_parameters(path, values):
    lines = [f"{name} = {values[name]:.9e}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# Model results
#------------------------------------------------------------------------------
def read_model(path):
    """Calibration figures, and the zeros and tone responses of each sweep, keyed by (tag, code)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures, zeros, responses = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[1] == "=":
                figures[fields[0]] = int(fields[2])
            elif len(fields) == 3 and fields[0].endswith("_zero"):
                zeros[(fields[0][:-5], int(fields[1]))] = float(fields[2])
            elif len(fields) == 5 and fields[0].endswith("_response"):
                values = [float(field) for field in fields[2:]]
                responses.setdefault((fields[0][:-9], int(fields[1])), []).append(values)
            elif fields:
                raise ValueError
        except ValueError:
            raise DataError(f"{path}:{number}: not a model result: {line!r}") from None
    return figures, zeros, responses


def model_notch(points):
    """Notch frequency from the model's tones at one code."""
    data = np.array(sorted(points))
    if len(data) < 5 or not np.all(np.isfinite(data)):
        raise DataError("too few tones, or a tone that is not finite")
    return minimum(data[:, 0], data[:, 1] + 1j * data[:, 2])[0]


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
def expand(path, cells=frozenset()):
    """Lines of a deck, with the project's bench includes written in and its other includes made absolute.

    An include that the project does not hold (nodeset.spice) is left for the run
    folder. An include whose subcircuits are all among `cells` is dropped, since
    the netlist that the run is given holds them (the core extracted).
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include and not Path(include[1]).is_absolute() and (ROOT / include[1]).is_file():
            if include[1].startswith("benches/"):
                lines += expand(ROOT / include[1], cells)
                continue
            defined = subckt_names((ROOT / include[1]).read_text())
            if defined and defined <= cells:
                lines.append(f"* {include[1]} comes with the netlist")
                continue
            line = f'.include "{ROOT / include[1]}"'
        lines.append(line)
    return lines


def compose(deck, header, netlist):
    """A deck that can run alone: the kit's models and the cells, then the bench without its title.

    $ROOT (the d_cosim library's path) is written out as the project's root.
    """
    lines = expand(deck, frozenset(subckt_names(Path(netlist).read_text())))
    lines = [line.replace("$ROOT", str(ROOT)) for line in lines]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def nodesets(raw):
    """`.nodeset` lines from the node voltages of an ASCII operating-point file."""
    text = Path(raw).read_text()
    if "\nValues:\n" not in text or "\nVariables:\n" not in text:
        raise DataError(f"{raw}: not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    names = [fields[1] for fields in (line.split() for line in head.split("\nVariables:\n", 1)[1].splitlines())
             if len(fields) >= 3]
    numbers = values.split()[1:]
    if len(numbers) != len(names):
        raise DataError(f"{raw}: {len(names)} variables and {len(numbers)} values")
    lines = []
    for name, number in zip(names, numbers):
        value = float(number)
        if not math.isfinite(value):
            raise DataError(f"{raw}: {name} is not finite")
        # device-internal nodes can't be set
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise DataError(f"{raw}: no node voltages")
    return "\n".join(lines) + "\n"


def spice_errors(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*(Error|ERROR|Fatal|FATAL)\b|.*simulation\(s\) aborted|.*Timestep too small"
                        r"|.*no such vector|.*failed!|^Undefined parameter", line)]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log_time(folder, step, since):
    """CPU seconds of the children since `since`, appended to the run's timing.txt."""
    now = child_seconds()
    with open(Path(folder) / "timing.txt", "a") as timing:
        timing.write(f"{step} {now - since:.1f} s\n")
    return now


def run_spice(deck, folder, header, netlist):
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
    text = log.read_text()
    errors = spice_errors(text)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise DataError(f"ngspice {path.name}: {reason}; see {log}")
    return text


def compile_sources(image, sources):
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise DataError(f"iverilog: {compiled.stderr.strip()[:300]}")
    return image


def run_model(folder, parameter_file, fclk, codes):
    image = compile_sources(folder / "notch_model.vvp", MODEL_SOURCES)
    result = folder / "model_out.txt"
    log = folder / "model.log"
    arguments = ["vvp", "-n", str(image), f"+params={parameter_file}", f"+fclk={fclk:g}",
                 f"+out={result}", "+calibrate", "+codes=" + ",".join(map(str, codes)), "+span=0.004",
                 "+points=5"]
    with open(log, "w") as output:
        done = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)|fatal", text):
        raise DataError(f"vvp: the model run failed; see {log}")
    return read_model(result)


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return Path(value)


def environment_number(name):
    value = os.environ.get(name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise DataError(f"{name} must be positive: {value!r}")
    return number


def transistor_notch(path):
    return minimum(*read_complex(path))[0]


def core_gm_errors(values):
    """In-place Gm of g12 and g21 over the unit's Gm, and the worst of the two in % (absolute)."""
    ratios = {name: values[f"{name}_core"] / values["gm_unit"] for name in ("gm12", "gm21")}
    return ratios, 100.0 * max(abs(ratio - 1.0) for ratio in ratios.values())


def bench():
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    fclk = environment_number("SIGNOFF_FCLK")
    cadc = environment_number("SIGNOFF_CADC")

    # block runs: the unit, the core and the replica alone
    start = child_seconds()
    unit = read_values(run_spice(UNIT_DECK, folder, header, netlist), UNIT_NAMES)
    core = read_values(run_spice(CORE_DECK, folder, header, netlist), CORE_NAMES)
    node = read_values(run_spice(REPLICA_NODE_DECK, folder, header, netlist), REPLICA_NODE_NAMES)
    start = log_time(folder, "unit, core and replica node decks", start)
    values, fits = parameters(unit, core, node, netlist.read_text(), BIQUAD.read_text(), cadc)
    parameter_file = folder / "notch_model.params"
    write_parameters(parameter_file, values)

    # transistor references: replica window, whole-IP AC, calibration
    replica = read_values(run_spice(REPLICA_DECK, folder, header, netlist), REPLICA_NAMES)
    run_spice(OP_DECK, folder, header, netlist)
    (folder / "nodeset.spice").write_text(nodesets(folder / "model_op.raw"))
    run_spice(IP_DECK, folder, header, netlist)
    start = log_time(folder, "replica and whole-IP decks", start)
    calibrated = read_values(run_spice(CAL_DECK, folder, header, netlist), CAL_NAMES)
    transistor_cal = transistor_notch(folder / "ac_cal")
    start = log_time(folder, "transistor calibration", start)

    # model
    figures, zeros, responses = run_model(folder, parameter_file, fclk, COMPARED_CODES)
    log_time(folder, "model", start)
    for name in ("cal_code", "cal_cycles", "hold_steps"):
        if name not in figures:
            raise DataError(f"the model run gave no {name}")

    # model against transistors at each code
    per_code = []
    errors = []
    for code in COMPARED_CODES:
        transistor = transistor_notch(folder / f"ac_code_{code}")
        modelled = model_notch(responses.get(("code", code), []))
        error = error_pct(modelled, transistor)
        errors.append(error)
        per_code += [(f"fnotch_mhz_code{code}", transistor / 1e6),
                     (f"model_fnotch_mhz_code{code}", modelled / 1e6),
                     (f"fnotch_err_pct_code{code}", error),
                     (f"zero_err_pct_code{code}", error_pct(zeros[("code", code)], modelled))]
    worst = max(errors, key=abs)

    # calibration by notch_cal, model against transistors
    cal_code = figures["cal_code"]
    cal_fnotch = model_notch(responses.get(("cal", cal_code), []))
    cal_error = error_pct(cal_fnotch, transistor_cal)

    # replica window, model against transistors
    c_ramp = network_cap(RAMP_CODE, *array_of(values, "crep"))
    model_ramp = ramp(values["gm_replica"], values["vin_replica"], values["g_replica"], c_ramp,
                      -replica["start_code24"], 2.0 / fclk, values["c_chop"], values["q_chop"])
    ramp_error = error_pct(model_ramp, replica["ramp_code24"])

    ratios, gm_error = core_gm_errors(values)

    return [("fnotch_err_pct", abs(worst)), ("fnotch_err_signed_pct", worst),
            ("cal_fnotch_mhz", cal_fnotch / 1e6), ("cal_code", cal_code),
            ("cal_cycles", figures["cal_cycles"]), ("hold_steps", figures["hold_steps"]),
            ("transistor_cal_fnotch_mhz", transistor_cal / 1e6), ("transistor_cal_code", calibrated["code_found"]),
            ("transistor_cal_cycles", calibrated["cal_cycles"]),
            ("cal_fnotch_err_pct", abs(cal_error)), ("cal_fnotch_err_signed_pct", cal_error),
            ("ramp_err_pct", abs(ramp_error)), ("ramp_err_signed_pct", ramp_error),
            ("vin_err_pct", error_pct(unit["vin_replica"], replica["vin_window"])),
            ("replica_gm_err_pct", error_pct(values["gm_replica"], unit["gm_replica"])),
            ("core_gm_err_pct", gm_error), ("gm12_ratio", ratios["gm12"]), ("gm21_ratio", ratios["gm21"]),
            ("c1_fit_ff", fits["c1"] * 1e15), ("c2_fit_ff", fits["c2"] * 1e15),
            ("crep_fit_ff", fits["crep"] * 1e15), ("node1_load_ff", fits["node1_load"] * 1e15),
            ("c3_node_ff", values["c3_node"] * 1e15), ("c_chop_ff", values["c_chop"] * 1e15),
            ("q_chop_fc", values["q_chop"] * 1e15)] + per_code


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.model (run by signoff as the model bench)", file=sys.stderr)
        return 2
    try:
        lines = bench()
    except (DataError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
