# ==============================================================================
# post_stress.py    Device voltage margins of the analog cells
# ==============================================================================
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weilo.measure import MeasureError, crossings, sample_codes

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
HOLD_TIME = 1e-9
# The 5 V native NMOS (nfet_05v0_nvt, kind n5) is held to its own operating
# range in the same document: |VGS| and |VDS| 5.5 V, forward body bias 0.3 V.
# The kit's inverters say nothing of its edges, so its peaks keep these too.
HELD_LIMIT = {"vgs": 1.95, "vgd": 1.95, "vds": 1.95, "vbs_n": 0.3, "vbs_p": 0.1,
              "vgs_n5": 5.5, "vgd_n5": 5.5, "vds_n5": 5.5, "vbs_n5": 0.3}

# Peaks of five sky130_fd_sc_hd__inv_2 at fanout four on their own edges at ff
# and 1.95 V, rounded down to the mV. Runs: signoff sim signoff/weilo.toml
# inv_chain --corner ff_1v89_70c --at vdd=1.95 --at temp=T for T of -40, 70
# and 100 C, which read Vgs 2.0227, 2.0140 and 2.0129 V and Vds 2.0067, 1.9992
# and 1.9970 V. The lowest, at 100 C, is taken. The chain's forward Vbs
# (0.033 to 0.057 V) stays under the held limits, which then apply.
CHAIN_PEAK = {"vgs": 2.012, "vgd": 2.012, "vds": 1.997, "vbs_n": 0.032, "vbs_p": 0.047}


def limit_key(quantity, kind):
    if kind == "n5" or quantity == "vbs":
        return f"{quantity}_{kind}"
    return quantity


def held_limit(quantity, kind):
    return HELD_LIMIT[limit_key(quantity, kind)]


def peak_limit(quantity, kind):
    key = limit_key(quantity, kind)
    return max(CHAIN_PEAK.get(key, HELD_LIMIT[key]), HELD_LIMIT[key])


QUANTITIES = ("vgs", "vgd", "vds", "vbs")
DATA_BITS = [f"d{bit}" for bit in range(9, -1, -1)]
# +511 LSB sits on the transition from 1022 to 1023, so both judged codes
# are held to the DC error limit of 2 LSB
JUDGED_CODES = (1023, 0)
CODE_TOLERANCE = 2
CHAIN_START = 5e-9
MOSFET = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_(01v8(?:_lvt|_hvt)?|05v0_nvt)$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim|res_)")
STANDARD_CELL = re.compile(r"sky130_fd_sc_")
ELEMENTS_WITHOUT_DEVICES = set("rclvibefghk")
GROUND = {"0", "gnd"}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclass
class Device:
    path: str
    kind: str
    cells: tuple
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def logical_lines(path, root, seen=None, title=False):
    """Lines of a SPICE file with continuations joined and includes expanded.

    Paths already in seen are not read, so a caller can leave out a file that
    the netlist includes. A deck's first line is its title.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    seen.add(path.resolve())

    joined = []
    in_control = False
    text = path.read_text().splitlines()
    for raw in text[1:] if title else text:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        if in_control:
            if lower.startswith(".endc"):
                in_control = False
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0] + " " + line[1:].strip(), joined[-1][1])
        else:
            joined.append((line, path))

    lines = []
    for line, source in joined:
        words = line.split()
        if words[0].lower() == ".include":
            name = words[1].strip("'\"").replace("$ROOT", str(root))
            target = Path(name) if Path(name).is_absolute() else source.parent / name
            # the kit's model files and standard cells hold no device of the project
            if "/libs.tech/" in str(target) or "/libs.ref/" in str(target):
                continue
            lines += logical_lines(target, root, seen)
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Node and model words of an element or .subckt line, parameters dropped."""
    line = re.sub(r"'[^']*'|\{[^}]*\}", "Q", line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    for word in line.split():
        if "=" in word or word.lower() == "params:":
            break
        words.append(word.lower())
    return words


def read_netlist(deck, root, cells=(), leave_out=()):
    """Top-level lines of a deck, and the subcircuits of the deck and cell files."""
    top = []
    subckts = {}
    current = None
    globals_ = set(GROUND)
    seen = {Path(path).resolve() for path in leave_out}
    lines = []
    for path in cells:
        lines += logical_lines(path, root, seen)
    lines += logical_lines(deck, root, seen, title=True)
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = tokens(line)
            if len(words) < 2:
                raise MeasureError(f"unparsed subcircuit line: {line}")
            current = Subckt(words[1], words[2:], [])
            subckts[current.name] = current
        elif lower.startswith(".ends"):
            current = None
        elif lower.startswith(".global"):
            globals_.update(word.lower() for word in line.split()[1:])
        elif lower.startswith("."):
            continue
        elif current is not None:
            current.lines.append(line)
        else:
            top.append(line)
    return top, subckts, globals_


def flatten(top, subckts, globals_, keep_standard_cells=False):
    """Every kit MOSFET under the top level with its flattened terminal nets."""
    devices = []
    skipped = []

    def walk(lines, prefix, nets, cells):
        cell = cells[-1] if cells else ""
        for line in lines:
            letter = line[0].lower()
            if letter in ELEMENTS_WITHOUT_DEVICES:
                continue
            if letter != "x":
                raise MeasureError(f"unknown device line in {cell or 'the top level'}: {line}")
            words = tokens(line)
            if len(words) < 3:
                raise MeasureError(f"unparsed instance line: {line}")
            name, connections, model = words[0], words[1:-1], words[-1]
            path = prefix + name
            actual = [resolve(node, prefix, nets) for node in connections]
            kind = MOSFET.match(model)
            if kind:
                if len(actual) != 4:
                    raise MeasureError(f"{path}: a MOSFET needs four terminals")
                thick = "5" if kind.group(2) == "05v0_nvt" else ""
                devices.append(Device(path, kind.group(1) + thick, cells, *actual))
            elif PASSIVE.match(model):
                continue
            elif STANDARD_CELL.match(model) and not keep_standard_cells:
                skipped.append(path)
            elif model in subckts:
                child = subckts[model]
                if len(child.ports) != len(actual):
                    raise MeasureError(f"{path}: {len(actual)} nodes for {len(child.ports)} ports of {model}")
                walk(child.lines, path + ".", dict(zip(child.ports, actual)), cells + (model,))
            else:
                raise MeasureError(f"unknown device line in {cell or 'the top level'}: {line}")

    def resolve(node, prefix, nets):
        if node in globals_:
            return "0" if node in GROUND else node
        if node in nets:
            return nets[node]
        return prefix + node

    walk(top, "", {}, ())
    if not devices:
        raise MeasureError("no MOSFET found in the netlist")
    return devices, skipped


def run_devices(folder, root, keep_standard_cells=False):
    folder = Path(folder)
    top, subckts, globals_ = read_netlist(folder / "run.sp", root)
    return flatten(top, subckts, globals_, keep_standard_cells)


def terminal_nets(devices):
    nets = set()
    for device in devices:
        nets.update((device.drain, device.gate, device.source, device.body))
    return sorted(nets - {"0"})


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_raw(path):
    """Time and node voltages of a binary ngspice raw file, names without v()."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise MeasureError(f"{path}: complex data")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        columns[match.group(1) if match else name] = values[:, index]
    if "time" not in columns or np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time missing or not increasing")
    return columns


def write_raw(path, columns):
    """Binary raw file in ngspice's layout, for tests."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        label = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{'time' if name == 'time' else 'voltage'}")
    values = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())


# ------------------------------------------------------------------------------
# Held level and peak
# ------------------------------------------------------------------------------
def range_minimum(values):
    """Sparse table for minima of index ranges."""
    table = [values]
    width = 1
    while 2 * width <= len(values):
        previous = table[-1]
        table.append(np.minimum(previous[:-width], previous[width:]))
        width *= 2
    return table


def query_minimum(table, first, last):
    """Minimum of values[first:last + 1] for arrays of index pairs, +inf where empty."""
    length = last - first + 1
    result = np.full(first.shape, np.inf)
    valid = length > 0
    level = np.zeros(first.shape, dtype=int)
    level[valid] = np.floor(np.log2(length[valid])).astype(int)
    for rank in np.unique(level[valid]):
        pick = valid & (level == rank)
        row = table[rank]
        result[pick] = np.minimum(row[first[pick]], row[last[pick] - (1 << rank) + 1])
    return result


def held_level(t, y, hold=HOLD_TIME):
    """Largest v such that y >= v over some interval of length hold, with its start.

    y is taken as piecewise linear between samples, so the answer is exact.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    starts = np.union1d(t, t - hold)
    starts = starts[(starts >= t[0]) & (starts <= t[-1] - hold)]
    if starts.size < 2:
        raise MeasureError("window shorter than the hold time")
    left, right = starts[:-1], starts[1:]

    # between two starts no sample passes either end of the window
    head_left = np.interp(left, t, y)
    head_right = np.interp(right, t, y)
    tail_left = np.interp(left + hold, t, y)
    tail_right = np.interp(right + hold, t, y)
    first = np.searchsorted(t, right, side="left")
    last = np.searchsorted(t, left + hold, side="right") - 1
    inner = query_minimum(range_minimum(y), first, last)

    # the lower of the two ends peaks at a start or where they cross
    span = right - left
    head_change = head_right - head_left
    tail_change = tail_right - tail_left
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = (tail_left - head_left) / (head_change - tail_change)
    cross = np.where(np.isfinite(cross), np.clip(cross, 0.0, 1.0), 0.0)
    best = None
    for fraction in (np.zeros_like(span), np.ones_like(span), cross):
        ends = np.minimum(head_left + head_change * fraction, tail_left + tail_change * fraction)
        level = np.minimum(ends, inner)
        index = int(np.argmax(level))
        if best is None or level[index] > best[0]:
            best = (float(level[index]), float(left[index] + fraction[index] * span[index]))
    return best


def quantity(device, name, columns):
    def v(net):
        if net == "0":
            return 0.0
        if net not in columns:
            raise MeasureError(f"{device.path}: net {net} was not saved")
        return columns[net]

    drain, gate, source, body = (v(device.drain), v(device.gate), v(device.source), v(device.body))
    if name == "vgs":
        value = np.abs(gate - source)
    elif name == "vgd":
        value = np.abs(gate - drain)
    elif name == "vds":
        value = np.abs(drain - source)
    elif device.kind.startswith("n"):
        value = body - np.minimum(source, drain)
    else:
        value = np.maximum(source, drain) - body
    return np.broadcast_to(value, columns["time"].shape)


@dataclass
class Worst:
    margin_mv: float
    value: float
    instant: float
    device: str
    over: set


def judge(devices, columns, start, stop):
    """Worst held and peak margin of each quantity, and the devices over each limit."""
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    t = time[inside]
    results = {}
    for name in QUANTITIES:
        traces = []
        for device in devices:
            y = np.asarray(quantity(device, name, columns))[inside]
            peak = int(np.argmax(y))
            traces.append((float(y[peak]), float(t[peak]), device, y))

        # peaks
        margins = [(1e3 * (peak_limit(name, device.kind) - value), value, instant, device)
                   for value, instant, device, _ in traces]
        over = {device.path for margin, _, _, device in margins if margin < 0}
        margin, value, instant, device = min(margins, key=lambda item: item[0])
        results[(name, "peak")] = Worst(margin, value, instant, device.path, over)

        # held levels, skipping devices whose peak cannot beat the worst so far
        traces.sort(key=lambda item: item[0] - held_limit(name, item[2].kind), reverse=True)
        worst = None
        over = set()
        for peak, _, device, y in traces:
            limit = held_limit(name, device.kind)
            if worst is not None and peak - limit < -worst.margin_mv / 1e3 and peak <= limit:
                break
            level, instant = held_level(t, y)
            margin = 1e3 * (limit - level)
            if margin < 0:
                over.add(device.path)
            if worst is None or margin < worst.margin_mv:
                worst = Worst(margin, level, instant, device.path, set())
        worst.over = over
        results[(name, "held")] = worst
    return results


# ------------------------------------------------------------------------------
# Judged window
# ------------------------------------------------------------------------------
def judged_window(time, samp, threshold):
    """From the first rising edge of samp in the saved data to the third, or the end."""
    rises = crossings(time, samp, threshold, rising=True)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges of samp, at least two needed")
    start = rises[0]
    stop = rises[2] if len(rises) > 2 else time[-1]
    if stop - start < 1.99 * (rises[1] - start):
        raise MeasureError(f"the window from {start:g} to {stop:g} holds less than two conversions")
    return start, stop


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(devices, columns, start, stop, switch_cell="sample_switch"):
    groups = {"switch": [device for device in devices if switch_cell in device.cells],
              "analog": [device for device in devices if switch_cell not in device.cells]}
    figures = []
    lines = []
    for group, members in groups.items():
        if not members:
            raise MeasureError(f"no device in the {group} group")
        results = judge(members, columns, start, stop)
        for (name, form), worst in results.items():
            stem = f"{group}_{name}_{form}"
            figures.append((f"{stem}_margin_mv", worst.margin_mv))
            figures.append((f"{stem}_us", worst.instant * 1e6))
            figures.append((f"{stem}_over", len(worst.over)))
            lines.append(f"{stem:22s} margin {worst.margin_mv:9.1f} mV  value {worst.value:7.4f} V"
                         f"  at {worst.instant * 1e6:9.4f} us  {worst.device}  ({len(worst.over)} over)")
        for form in ("held", "peak"):
            over = set().union(*(worst.over for (_, kind), worst in results.items() if kind == form))
            figures.append((f"{group}_{form}_devices_over", len(over)))
        figures.append((f"{group}_devices", len(members)))
    return figures, lines


def chain_peaks(devices, columns, start):
    """Highest value of each quantity over the chain's devices after start."""
    time = columns["time"]
    inside = time >= start
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three points after {start:g}")
    peaks = {}
    for name in QUANTITIES:
        for device in devices:
            key = limit_key(name, device.kind)
            value = float(np.max(np.asarray(quantity(device, name, columns))[inside]))
            peaks[key] = max(peaks.get(key, -np.inf), value)
    if set(peaks) != set(CHAIN_PEAK):
        raise MeasureError(f"the chain lacks a device kind: {sorted(peaks)}")
    return peaks


def judged_codes(columns, start, stop, threshold):
    """Codes loaded at the ends of the judged conversions, which must be near full scale."""
    missing = [name for name in ["valid"] + DATA_BITS if name not in columns]
    if missing:
        raise MeasureError(f"data outputs not saved: {missing}")
    time = columns["time"]
    codes = sample_codes(time, columns["valid"], [columns[name] for name in DATA_BITS], threshold)
    # valid rises on the edge that closes a conversion, as samp does, so each
    # rise is placed by the middle of the conversion that it closes
    rises = crossings(time, columns["valid"], threshold, rising=True)
    half = (stop - start) / 4
    judged = [code for code, rise in zip(codes, rises) if start + half < rise < stop + half]
    if len(judged) != len(JUDGED_CODES) or any(
            abs(code - want) > CODE_TOLERANCE for code, want in zip(judged, JUDGED_CODES)):
        raise MeasureError(f"judged conversions read {judged}, expected {list(JUDGED_CODES)}"
                           f" within {CODE_TOLERANCE} LSB")
    return judged


def chain_main(folder, root):
    devices, _ = run_devices(folder, root, keep_standard_cells=True)
    devices = [device for device in devices if device.path.startswith("xstage")]
    if not devices:
        raise MeasureError("no stage of the inverter chain found")
    columns = read_raw(folder / "inv_chain.raw")
    for key, value in chain_peaks(devices, columns, CHAIN_START).items():
        print(f"chain_{key}_peak_v = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(os.environ.get("SIGNOFF_ROOT", os.getcwd()))
    try:
        if sys.argv[1:] == ["--chain"]:
            chain_main(folder, root)
            return 0
        vdd = float(os.environ["SIGNOFF_VDD"])
        devices, skipped = run_devices(folder, root)
        columns = read_raw(folder / "stress.raw")
        if "xadc.samp" not in columns:
            raise MeasureError("samp was not saved")
        start, stop = judged_window(columns["time"], columns["xadc.samp"], vdd / 2)
        codes = judged_codes(columns, start, stop, vdd / 2)
        figures, lines = report(devices, columns, start, stop)
    except (KeyError, ValueError) as problem:
        print(f"stress post: {problem}", file=sys.stderr)
        return 1

    header = [f"judged window {start * 1e6:.4f} to {stop * 1e6:.4f} us, "
              f"{len(devices)} MOSFETs, {len(skipped)} standard cells left out",
              "a peak is timed at its instant, a held level at the start of its 1 ns"]
    # signoff ignores lines without an equals sign, so the devices can be named there
    (folder / "stress_report.txt").write_text("\n".join(header + lines) + "\n")
    for line in header + lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"code_high = {codes[0]}")
    print(f"code_low = {codes[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
