# Device stress of a transient run

import argparse
import re
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PINS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}

# Other kit devices end the descent without being judged: their models are not in the
# netlists this script reads, so an unknown subcircuit outside this pattern is an error.
KIT_LEAF = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|cap_\w*cmim|rfcmim|[np]tap1|dp?antenna|schottky\w*")

STRESS_LIMIT_V = 3.6
RATED_V = 3.3

# A device on the 3.3 V rails sits at the rating, a few microvolts over it in the solution, so
# the time above the rating and the list of devices above it count only excess past 1 mV.
# v_rated_max_v is the peak itself.
RATED_RESOLUTION_V = 1e-3
MAX_STEP_S = 10e-12
CHUNK_CHARACTERS = 1 << 25

# Allow 1 fs over 10 ps for the rounding of the time points that the simulator sums.
STEP_TOLERANCE_S = 1e-15


class StressError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Instance:
    name: str
    nodes: list
    target: str
    where: str


@dataclass
class Device:
    name: str
    kind: str
    nodes: dict


@dataclass
class Netlist:
    subcircuits: dict
    top: list
    globals: set


@dataclass
class Worst:
    value: float
    device: str
    time: float
    what: str


def exceeds(value, limit):
    return value > limit


# Netlist reading

def statements(text):
    """(first line number, text) of each statement, without comments or control blocks, in lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if joined:
                joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])

    kept, in_control = [], False
    for number, line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control:
            kept.append((number, re.sub(r"\s*=\s*", "=", line.lower())))
    return kept


def split_instance(line, where):
    words = line.split()
    head = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        head.append(word)
    if not head:
        raise StressError(f"{where}: instance '{words[0]}' names no subcircuit or model")
    return words[0], head[:-1], head[-1]


def read_netlist(paths):
    subcircuits, top, global_nets = {}, [], set()
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise StressError(f"netlist missing or unreadable: {path} ({error.strerror})") from None

        stack = []
        for number, line in statements(text):
            where = f"{path} line {number}"
            words = line.split()
            keyword = words[0]

            # open and close definitions
            if keyword == ".subckt":
                if len(words) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                stack.append(Subcircuit(words[1], ports))
                continue
            if keyword == ".ends":
                if not stack:
                    raise StressError(f"{where}: .ends without .subckt")
                done = stack.pop()
                # ngspice keeps the first definition of a subcircuit, and so does this reader
                subcircuits.setdefault(done.name, done)
                continue
            if keyword == ".end":
                break
            if keyword == ".global":
                global_nets.update(words[1:])
                continue

            # collect instances and devices
            if keyword[0] == "x":
                name, nodes, target = split_instance(line, where)
                instance = Instance(name, nodes, target, where)
                (stack[-1].instances if stack else top).append(instance)

        if stack:
            raise StressError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return Netlist(subcircuits, top, global_nets)


def flatten(netlist):
    """Every sg13_hv device with its hierarchical name and the hierarchical nodes of its pins."""
    devices, others = [], {}

    def resolve(node, path, ports):
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in netlist.globals or not path:
            return node
        return f"{path}.{node}"

    def walk(instances, path, ports, open_cells):
        for instance in instances:
            name = f"{path}.{instance.name}" if path else instance.name
            nodes = [resolve(node, path, ports) for node in instance.nodes]
            if instance.target in DEVICES:
                if len(nodes) != 4:
                    raise StressError(f"{instance.where}: {name} has {len(nodes)} nodes, {instance.target} takes d g s b")
                devices.append(Device(name, DEVICES[instance.target], dict(zip(PINS, nodes))))
                continue
            cell = netlist.subcircuits.get(instance.target)
            if cell is None:
                if KIT_LEAF.fullmatch(instance.target):
                    others[instance.target] = others.get(instance.target, 0) + 1
                    continue
                raise StressError(f"{instance.where}: {name} instantiates '{instance.target}', "
                                  "which no netlist given defines; pass the file that holds it")
            if len(nodes) != len(cell.ports):
                raise StressError(f"{instance.where}: {name} has {len(nodes)} nodes, {cell.name} has {len(cell.ports)} ports")
            if cell.name in open_cells:
                raise StressError(f"{instance.where}: {cell.name} instantiates itself through {name}")
            walk(cell.instances, name, dict(zip(cell.ports, nodes)), open_cells | {cell.name})

    walk(netlist.top, "", {}, frozenset())
    if not devices:
        raise StressError("the netlists hold no sg13_hv_nmos or sg13_hv_pmos at the top level or below it; "
                          "is the block instantiated outside any .subckt?")
    return devices, others


# Raw file reading

def parse_numbers(block, path, first_line):
    """The numbers of a block of whole value lines; a garbled token is reported with its line."""
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            return np.fromstring(block, dtype=np.float64, sep=" ")
        except (ValueError, DeprecationWarning):
            pass

    # find the first token that is not a number
    for offset, line in enumerate(block.splitlines()):
        where = f"{path} line {first_line + offset}"
        if re.match(r"[A-Z][\w. ]*:", line):
            raise StressError(f"{where}: a second plot starts here; write one transient plot to the file")
        for token in line.split():
            try:
                float(token)
            except ValueError:
                raise StressError(f"{where}: '{token}' is not a number") from None
    raise StressError(f"{path}: values after line {first_line} are garbled")


def read_header(text, path, first_line):
    header = {}
    lines = text.split("\n")
    number = 0
    while number < len(lines):
        line = lines[number]
        where = f"{path} line {first_line + number}"
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header.get("no. variables", "")
            if not count.isdigit():
                raise StressError(f"{where}: 'Variables:' without a 'No. Variables' count")
            names = [entry.split() for entry in lines[number + 1:number + 1 + int(count)]]
            for index, entry in enumerate(names):
                if len(entry) < 3 or entry[0] != str(index):
                    raise StressError(f"{path} line {first_line + number + 1 + index}: variable {index} is garbled: '{' '.join(entry)}'")
            if len(names) != int(count) or not names:
                raise StressError(f"{where}: {len(names)} variables listed, {count} announced")
            header["names"] = names
            number += int(count) + 1
            continue
        if colon and re.fullmatch(r"[a-z][\w. ]*", key):
            header[key] = rest.strip()
        elif line.strip():
            raise StressError(f"{where}: not an ngspice ASCII raw header line: '{line.strip()[:60]}'")
        number += 1
    if "names" not in header or not header.get("no. points", "").isdigit():
        raise StressError(f"{path} line {first_line}: a plot header without its variables or its point count")
    header["points"] = int(header["no. points"])
    return header


def read_raw(path, wanted=None):
    """Time and the voltages of the wanted nodes (all when None) of an ngspice ASCII raw file of one transient plot."""
    path = Path(path)
    try:
        handle = open(path, errors="replace")
    except OSError as error:
        raise StressError(f"raw file missing or unreadable: {path} ({error.strerror})") from None
    with handle:
        # read the header up to its 'Values:' line
        lines = []
        while True:
            line = handle.readline()
            if not line:
                if not "".join(lines).strip():
                    raise StressError(f"{path} holds no plot; the file is empty")
                raise StressError(f"{path}: a header with no 'Values:' after it; the file is cut short or garbled")
            if line.startswith("Binary:"):
                raise StressError(f"{path} is a binary raw file; 'set filetype=ascii' before 'write'")
            if line.rstrip() == "Values:":
                break
            lines.append(line.rstrip("\n"))
        header = read_header("\n".join(lines), path, 1)
        plot = header.get("plotname", "")
        if not plot.lower().startswith("transient"):
            raise StressError(f"{path}: the plot is '{plot}', not a transient analysis")
        if "complex" in header.get("flags", "").lower():
            raise StressError(f"{path}: complex values in a transient plot")
        names = header["names"]
        if names[0][1].lower() != "time":
            raise StressError(f"{path}: the first variable is '{names[0][1]}', not time")

        # choose the columns to keep, after the point index and time
        nodes = {}
        for column, entry in enumerate(names[1:], start=2):
            if entry[2].lower() != "voltage":
                continue
            match = re.fullmatch(r"v\((.*)\)", entry[1].lower())
            node = match[1] if match else entry[1].lower()
            if wanted is None or node in wanted:
                nodes[node] = column
        keep = [0, 1, *nodes.values()]

        # read the values in blocks of whole lines, keeping only those columns
        width = len(names) + 1
        rows, carry, tail, found = [], np.empty(0), "", 0
        line_number = len(lines) + 2
        while True:
            text = handle.read(CHUNK_CHARACTERS)
            text = tail + text if text else tail
            last = len(text) if not text or len(text) == len(tail) else text.rfind("\n") + 1
            block, tail = text[:last], text[last:]
            numbers = parse_numbers(block, path, line_number)
            line_number += block.count("\n")
            found += numbers.size
            numbers = np.concatenate([carry, numbers])
            whole = numbers.size // width * width
            rows.append(numbers[:whole].reshape(-1, width)[:, keep])
            carry = numbers[whole:]
            if not block and not tail:
                break

    expected = header["points"] * width
    if found != expected:
        raise StressError(f"{path}: {found} numbers after 'Values:', expected {expected}; the file is cut short or garbled")
    table = np.concatenate(rows)
    if table.shape[0] == 0:
        raise StressError(f"{path}: the transient plot has no time points")
    if not np.array_equal(table[:, 0], np.arange(table.shape[0])):
        raise StressError(f"{path}: point indices out of order; the values are garbled")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: the values hold nan or inf")
    return table[:, 1], {node: table[:, index] for index, node in enumerate(nodes, start=2)}


def check_steps(time):
    if time.size < 2:
        raise StressError(f"the run has {time.size} time point, too few to judge")
    steps = np.diff(time)
    if np.any(steps < 0):
        at = int(np.argmax(steps < 0))
        raise StressError(f"time runs backwards after {time[at] * 1e9:.6f} ns; the raw data is garbled")
    largest = float(steps.max())
    if largest > MAX_STEP_S + STEP_TOLERANCE_S:
        at = int(np.argmax(steps))
        raise StressError(f"largest time step {largest * 1e12:.3f} ps at {time[at] * 1e9:.4f} ns exceeds "
                          f"{MAX_STEP_S * 1e12:g} ps; set the transient's maximum step to {MAX_STEP_S * 1e12:g} ps or less")
    return largest


# Stress figures

def pin_waves(devices, time, voltages):
    ground = np.zeros_like(time)
    waves = []
    for device in devices:
        pins = {}
        for pin, node in device.nodes.items():
            if node == "0":
                pins[pin] = ground
            elif node in voltages:
                pins[pin] = voltages[node]
            else:
                raise StressError(f"device {device.name} pin {pin}: node '{node}' is not in the raw data; "
                                  "save every node (save all) before the run")
        waves.append(pins)
    return waves


def peak(candidates, time):
    """The largest of (wave, device, what) over all points; the first listed wins a tie."""
    best = None
    for wave, device, what in candidates:
        index = int(np.argmax(wave))
        if best is None or wave[index] > best.value:
            best = Worst(float(wave[index]), device, float(time[index]), what)
    return best


def time_above(wave, time, level):
    """Time above level on the simulator's points: a step counts in full when both ends are above, half when one is."""
    above = (wave > level).astype(float)
    return float(np.sum(np.diff(time) * (above[1:] + above[:-1]) / 2))


def measure(devices, time, voltages):
    waves = pin_waves(devices, time, voltages)
    gate, drain, forward = [], [], []
    rated = []
    for device, pins in zip(devices, waves):
        vgs = np.abs(pins["g"] - pins["s"])
        vgd = np.abs(pins["g"] - pins["d"])
        vds = np.abs(pins["d"] - pins["s"])
        gate += [(vgs, device.name, "gate to source"), (vgd, device.name, "gate to drain")]
        drain.append((vds, device.name, "drain to source"))

        # forward bias of each diffusion into its bulk or well
        sign = 1.0 if device.kind == "nmos" else -1.0
        forward += [(sign * (pins["b"] - pins["d"]), device.name, "drain junction"),
                    (sign * (pins["b"] - pins["s"]), device.name, "source junction")]

        largest = np.maximum(np.maximum(vgs, vgd), vds)
        rated.append((device.name, float(largest.max()), time_above(largest, time, RATED_V + RATED_RESOLUTION_V)))

    figures = {"vgs": peak(gate, time), "vds": peak(drain, time), "forward": peak(forward, time)}
    longest = max(rated, key=lambda entry: entry[2])
    return figures, rated, longest


def p_over_vdd(voltages, time, p_nodes, vdd_node):
    for node in (*p_nodes, vdd_node):
        if node not in voltages and node not in GROUND:
            raise StressError(f"node '{node}' for p_over_vdd_v is not in the raw data")
    ground = np.zeros_like(time)
    supply = voltages.get(vdd_node, ground)
    return peak([(voltages.get(node, ground) - supply, node, "") for node in p_nodes], time)


# Report

def report(devices, others, time, largest_step, figures, rated, longest, over_vdd=None):
    vgs, vds, forward = figures["vgs"], figures["vds"], figures["forward"]
    lines = [f"# sg13_hv devices {len(devices)}, time points {time.size} to {time[-1] * 1e9:.3f} ns, largest step {largest_step * 1e12:.3f} ps"]
    if others:
        lines.append("# other kit devices, not judged: " + ", ".join(f"{name} {count}" for name, count in sorted(others.items())))
    lines += [
        f"vgs_max_v = {vgs.value:.4f}",
        f"# vgs_max_v at {vgs.device}, {vgs.what}, t = {vgs.time * 1e9:.4f} ns",
        f"vds_max_v = {vds.value:.4f}",
        f"# vds_max_v at {vds.device}, t = {vds.time * 1e9:.4f} ns",
        f"v_rated_max_v = {max(vgs.value, vds.value):.4f}",
        f"t_above_rated_ns = {longest[2] * 1e9:.4f}",
    ]
    if longest[2] > 0:
        lines.append(f"# t_above_rated_ns is the longest time of one device above {RATED_V} V, at {longest[0]}")
    else:
        lines.append(f"# t_above_rated_ns: no device above {RATED_V} V")

    # list devices above the rating and past the stress limit
    above = [entry for entry in rated if exceeds(entry[1], RATED_V + RATED_RESOLUTION_V)]
    for name, value, seconds in sorted(above, key=lambda entry: -entry[1]):
        lines.append(f"# above {RATED_V} V: {name} peak {value:.4f} V for {seconds * 1e9:.4f} ns")
    past = [entry[0] for entry in rated if exceeds(entry[1], STRESS_LIMIT_V)]
    lines.append(f"# past {STRESS_LIMIT_V} V: {', '.join(past) if past else 'none'}")

    lines += [
        f"forward_max_v = {forward.value:.4f}",
        f"# forward_max_v at {forward.device}, {forward.what}, t = {forward.time * 1e9:.4f} ns",
    ]
    if over_vdd is not None:
        lines += [f"p_over_vdd_v = {over_vdd.value:.4f}", f"# p_over_vdd_v at {over_vdd.device}, t = {over_vdd.time * 1e9:.4f} ns"]
    return lines


def window(time, voltages, start, stop):
    """The points from start up to (not including) stop."""
    mask = (time >= start) & (time < stop)
    if np.count_nonzero(mask) < 2:
        raise StressError(f"the window {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns holds fewer than two time points")
    return time[mask], {node: wave[mask] for node, wave in voltages.items()}


def judge(devices, others, time, voltages, largest_step, p_nodes, vdd_node):
    figures, rated, longest = measure(devices, time, voltages)
    over_vdd = p_over_vdd(voltages, time, p_nodes, vdd_node) if p_nodes else None
    return report(devices, others, time, largest_step, figures, rated, longest, over_vdd)


def prefixed(lines, prefix):
    """Report lines with each figure and its notes renamed prefix + name."""
    out = []
    for line in lines:
        if line.startswith(("# sg13_hv devices", "# other kit devices")):
            continue
        out.append("# " + prefix + line[2:] if line.startswith("# ") else prefix + line)
    return out


def wanted_nodes(devices, p_nodes=(), vdd_node="vdd"):
    """Every node that a device pin sits on, and the p nodes with the supply when there are any."""
    nodes = {node for device in devices for node in device.nodes.values()}
    if p_nodes:
        nodes |= {node.lower() for node in (*p_nodes, vdd_node)}
    return nodes


def device_nodes(netlists, p_nodes=(), vdd_node="vdd"):
    """The nodes that a run must save for this script, ground left out, in a stable order."""
    devices, _ = flatten(read_netlist(netlists))
    return sorted(wanted_nodes(devices, p_nodes, vdd_node) - GROUND)


def run(raw, netlists, p_nodes=(), vdd_node="vdd", split=None):
    """Report lines; with split, the part before split as is and the rest with the prefix step_."""
    devices, others = flatten(read_netlist(netlists))
    p_nodes, vdd_node = [node.lower() for node in p_nodes], vdd_node.lower()
    time, voltages = read_raw(raw, wanted_nodes(devices, p_nodes, vdd_node))
    largest_step = check_steps(time)
    if split is None:
        return judge(devices, others, time, voltages, largest_step, p_nodes, vdd_node)
    if not time[0] < split < time[-1]:
        raise StressError(f"split at {split * 1e9:.4f} ns lies outside the run, {time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns")
    before = window(time, voltages, time[0], split)
    after = window(time, voltages, split, np.inf)
    lines = judge(devices, others, *before, largest_step, p_nodes, vdd_node)
    lines.append(f"# from {split * 1e9:.4f} ns on, figures with the prefix step_")
    return lines + prefixed(judge(devices, others, *after, largest_step, p_nodes, vdd_node), "step_")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate, drain and junction stress of every sg13_hv device in a transient run.")
    parser.add_argument("--raw", required=True, help="ngspice ASCII raw file ('set filetype=ascii', 'write FILE all')")
    parser.add_argument("--p-node", action="append", default=[],
                        help="hierarchical node p of a block instance, e.g. xdut.p; its largest excess over the vdd node is "
                             "printed as p_over_vdd_v (repeat for several instances; the largest is printed)")
    parser.add_argument("--vdd-node", default="vdd", help="supply node for p_over_vdd_v (default vdd)")
    parser.add_argument("--split", type=float, default=None,
                        help="time in seconds; the figures of the run from there on are printed again with the prefix step_")
    parser.add_argument("netlists", nargs="+", help="netlists holding the top-level instances and every subcircuit below them")
    options = parser.parse_args(argv)
    try:
        lines = run(options.raw, options.netlists, options.p_node, options.vdd_node, options.split)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
