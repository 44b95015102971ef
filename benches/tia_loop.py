#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sign-off starts this file as a script, so the checkout it lies in goes ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from checkercell import spice  # noqa: E402

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PORTS = ["in", "out", "vdd", "vss", "ibias"]
LDO_PORTS = ["vin", "vout", "vref", "ibias", "vss"]
# testbench nets of the ldo's ports, by name
LDO_NETS = {"vin": "ldo_vin", "vout": "vdd", "vref": "ldo_vref", "ibias": "ldo_ibias", "vss": "vss"}
LOOP_NODE = "g_loop"
WIDTH_TOLERANCE = 0.01
START_HZ, STOP_HZ, PER_DECADE = 1e3, 100e9, 100

# other elements accepted in the cell, with their least number of fields
ELEMENTS = {"r": 4, "c": 4, "l": 4, "d": 4, "k": 4, "b": 4, "e": 4, "g": 4, "f": 5, "h": 5, "v": 3, "i": 3, "x": 2}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)

POINTS = round(math.log10(STOP_HZ / START_HZ) * PER_DECADE) + 1
SWEEP = np.geomspace(START_HZ, STOP_HZ, POINTS)
FREQUENCY_TOLERANCE = 1e-6
VOLTAGE_COLUMNS = ["frequency", "v(g)", "v(g)", f"v({LOOP_NODE})", f"v({LOOP_NODE})"]
CURRENT_COLUMNS = ["frequency", "i(vprobe)", "i(vprobe)"]
# The sign-off runs the probe with no layout estimate, because the extracted netlist carries the
# wiring itself. The sizing points this at its estimate on the copy of the module that it loads.
ESTIMATE = None


class ProbeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def value(self, key, default=None):
        for param in self.params:
            name, _, text = param.partition("=")
            if name.lower() == key:
                return spice_number(text, f"{key} of {self.name}")
        if default is None:
            raise ProbeError(f"{self.name} gives no {key}")
        return default

    def width_um(self):
        return self.value("w") * self.value("m", 1.0) * 1e6


def spice_number(text, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ProbeError(f"{what} is not a number: {text!r}")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def without_comment(text):
    return re.split(r"\s\$|;", " " + text, maxsplit=1)[0].strip()


def logical_lines(text):
    """[joined text, physical lines] for each line, with + continuations folded into the line they continue."""
    entries = []
    last = None
    for physical in text.splitlines():
        stripped = physical.strip()
        if stripped.startswith("*"):
            entries.append([stripped, [physical]])
            continue
        stripped = without_comment(stripped)
        if stripped.startswith("+") and last is not None:
            last[0] += " " + stripped[1:].strip()
            last[1].append(physical)
            continue
        entry = [stripped, [physical]]
        entries.append(entry)
        if stripped:
            last = entry
    return entries


def parse_mos(line):
    fields = re.sub(r"\s*=\s*", "=", line).split()
    positional = [field for field in fields if "=" not in field]
    params = fields[len(positional):]
    if any("=" not in field for field in params):
        raise ProbeError(f"a bare field follows the parameters in: {line}")
    if len(positional) != 6:
        raise ProbeError(f"a MOS device needs drain, gate, source, bulk and model: {line}")
    return Device(positional[0], positional[1:5], positional[5], params)


def is_mos(line):
    fields = re.sub(r"\s*=\s*", "=", line).split()
    if line[0] in "mM":
        return True
    return line[0] in "xX" and any(field.lower() in KIT_MOS for field in fields[1:] if "=" not in field)


def find_cell(entries, cell):
    starts = [index for index, (text, _) in enumerate(entries)
              if re.match(rf"\.subckt\s+{cell}(\s|$)", without_comment(text), re.I)]
    if len(starts) != 1:
        raise ProbeError(f"the netlist defines .subckt {cell} {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(entries)):
        text = without_comment(entries[index][0]).lower()
        if re.match(r"\.ends\b", text):
            return starts[0], index
        if re.match(r"\.subckt\b", text):
            raise ProbeError(f"a .subckt opens inside {cell}: {entries[index][0]}")
    raise ProbeError(f".subckt {cell} has no .ends")


@dataclass(eq=False)
class Branch:
    """A resistor or capacitor, whose first two fields after the name are its nodes."""
    fields: list
    text: str

    @property
    def nodes(self):
        return self.fields[1:3]

    def connect(self, index, node):
        self.fields[1 + index] = node
        self.text = " ".join(self.fields)


@dataclass
class Break:
    cells: str
    moved: list
    driven: list
    rewired: list


def is_piece(net, node):
    """Whether node is net itself or one of the pieces net__... that rc extraction makes of it."""
    node = node.lower()
    return node == net or node.startswith(net + "__")


def wired_groups(pieces, neighbours):
    groups, seen = [], set()
    for first in sorted(pieces):
        if first in seen:
            continue
        group, queue = set(), [first]
        while queue:
            piece = queue.pop()
            if piece not in group:
                group.add(piece)
                queue += [other for other in neighbours.get(piece, ()) if other in pieces]
        seen |= group
        groups.append(group)
    return groups


def split_g(pieces, moved, devices, branches, others):
    """The pieces of g on the driven side of the probe, the wires between pieces of g, and the problems."""
    wires = [branch for branch in branches
             if all(is_piece("g", node) for node in branch.nodes) and branch.nodes[0].lower() != branch.nodes[1].lower()]
    neighbours = {}
    for wire in wires:
        first, second = (node.lower() for node in wire.nodes)
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)

    # pieces with a terminal of another element; a capacitor to another net is a load and follows its piece
    held = set()
    for device in devices:
        terminals = [device.nodes[0], *device.nodes[2:]] if device in moved else device.nodes
        held |= {node.lower() for node in terminals if is_piece("g", node)}
    for branch in branches:
        if branch not in wires and branch.fields[0][0].lower() == "r":
            held |= {node.lower() for node in branch.nodes if is_piece("g", node)}
    for fields in others:
        held |= {node.lower() for node in fields if is_piece("g", node)}

    # the probe sits on the plain g piece, and the gate pieces of M1 go behind it with the bare pieces that
    # their wiring reaches without passing that piece or a bare piece wired to another element. Each piece
    # keeps its resistors and capacitors, so nothing is doubled or dropped and the gates still see their
    # wiring up to the probe. Magic's network is a mesh, so a wire from that side to another piece than
    # the plain one is joined to g_loop instead, which is the one change to the wiring.
    gates = {device.nodes[1].lower() for device in moved}
    stops = held | {"g"}
    touching = {piece for piece, linked in neighbours.items() if linked & (held - {"g"})}
    driven, queue = set(), sorted(gates - stops)
    while queue:
        piece = queue.pop()
        if piece not in driven:
            driven.add(piece)
            queue += [other for other in sorted(neighbours.get(piece, ()))
                      if other not in stops | driven and (other in gates or other not in touching)]

    problems = []
    if "g" not in pieces:
        problems.append("tia has pieces of g but none named g, where the probe sits")
    for group in wired_groups(driven, neighbours):
        if not any(neighbours.get(piece, set()) - driven for piece in group):
            problems.append(f"the gates of M1 on {' '.join(sorted(group))} are wired to no other piece of g")
    for group in wired_groups(pieces - driven, neighbours):
        if "g" not in group and "g" in pieces:
            problems.append(f"the pieces {' '.join(sorted(group))} of g reach the plain g piece "
                            "only through the gate wiring of M1")
    if "g" in pieces and "g" not in held and not neighbours.get("g", set()) - driven:
        problems.append("the plain g piece is wired to the gate wiring of M1 alone")
    return driven, wires, problems


def rewrite(netlist, m1_width_um):
    """The netlist with the gates of M1 behind the probe and g and g_loop added to the ports of tia; also the moved devices."""
    split = break_loop(netlist, m1_width_um)
    return split.cells, split.moved


def break_loop(netlist, m1_width_um):
    """The rewritten netlist with the moved devices, the driven pieces of g and the elements rejoined to g_loop."""
    entries = logical_lines(netlist)
    start, end = find_cell(entries, "tia")

    # ports
    opening = without_comment(entries[start][0]).split()
    ports = [port.lower() for port in opening[2:]]
    if any("=" in port or port == "params:" for port in ports):
        raise ProbeError(f"tia takes parameters, which the probe does not handle: {entries[start][0]}")
    if sorted(ports) != sorted(PORTS):
        raise ProbeError(f"tia has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    # every line of the cell
    body, devices, branches, others, nodes = [], [], [], [], set()
    for text, _ in entries[start + 1:end]:
        line = without_comment(text)
        if not line or line.startswith("*"):
            continue
        if is_mos(line):
            device = parse_mos(line)
            devices.append(device)
            body.append(device)
            nodes.update(node.lower() for node in device.nodes)
            continue
        fields = line.split()
        kind = line[0].lower()
        if line.lower().startswith(".param "):
            body.append(line)
        elif kind in ELEMENTS and len(fields) >= ELEMENTS[kind]:
            positional = [field for field in fields[1:] if "=" not in field]
            if kind in "rc":
                branch = Branch(fields, line)
                branches.append(branch)
                body.append(branch)
            else:
                others.append(positional)
                body.append(line)
            nodes.update(field.lower() for field in positional)
        else:
            raise ProbeError(f"line in tia not understood: {text}")
    taken = sorted(node for node in nodes if is_piece(LOOP_NODE, node))
    if taken:
        raise ProbeError(f"tia already has a node {taken[0]}")

    # M1, whole or in pieces
    moved = [device for device in devices if is_piece("g", device.nodes[1]) and any(
        is_piece("in", first) and is_piece("vss", second)
        for first, second in [device.nodes[0::2], device.nodes[2::-2]])]
    left = [device.name for device in devices if device not in moved and is_piece("g", device.nodes[1])
            and any(is_piece("in", node) for node in device.nodes[0::2])]

    problems = []
    if not moved:
        problems.append("no device of tia has its gate on g and its channel between in and vss")
    if left:
        problems.append(f"devices across g and in are left unbroken: {' '.join(left)}")
    width = sum(device.width_um() for device in moved)
    if moved and abs(width / m1_width_um - 1) > WIDTH_TOLERANCE:
        problems.append(f"the moved devices ({' '.join(device.name for device in moved)}) add up to {width:.4g} um, "
                        f"but M1 is {m1_width_um:.4g} um wide, and at most {WIDTH_TOLERANCE:.0%} of difference is allowed")
    driven, wires = set(), []
    if moved:
        pieces = {node for node in nodes if is_piece("g", node)}
        driven, wires, split_problems = split_g(pieces, moved, devices, branches, others)
        problems += split_problems
    if problems:
        raise ProbeError("; ".join(problems))

    # driven side renamed g_loop__..., its wires to the rest of g rejoined to g_loop
    rewired = []
    for device in moved:
        gate = device.nodes[1]
        if gate.lower() in driven:
            device.nodes[1] = LOOP_NODE + gate[1:]
        else:
            device.nodes[1] = LOOP_NODE
            if gate.lower() != "g":
                rewired.append((device.name, gate))
    for branch in branches:
        inside = [node.lower() in driven for node in branch.nodes]
        for index, node in enumerate(list(branch.nodes)):
            if inside[index]:
                branch.connect(index, LOOP_NODE + node[1:])
            elif any(inside) and branch in wires:
                branch.connect(index, LOOP_NODE)
                if node.lower() != "g":
                    rewired.append((branch.fields[0], node))

    # ports by name, since the testbench connects them in this order
    cell = [f"{' '.join(opening[:2])} {' '.join(PORTS)} g {LOOP_NODE}"]
    for item in body:
        if isinstance(item, str):
            cell.append(item)
        elif isinstance(item, Branch):
            cell.append(item.text)
        else:
            cell.append(" ".join([item.name, *item.nodes, item.model, *item.params]))
    cell.append(without_comment(entries[end][0]))
    lines = [physical for _, physicals in entries[:start] for physical in physicals]
    lines += cell
    lines += [physical for _, physicals in entries[end + 1:] for physical in physicals]
    return Break("\n".join(lines) + "\n", moved, sorted(driven), rewired)


def ldo_ports(path):
    """The ports of .subckt ldo in the netlist at path, in their order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProbeError(f"cannot read the LDO netlist: {error}") from None
    entries = logical_lines(text)
    start, _ = find_cell(entries, "ldo")
    ports = [port.lower() for port in without_comment(entries[start][0]).split()[2:]]
    if sorted(ports) != sorted(LDO_PORTS):
        raise ProbeError(f"ldo has ports {' '.join(ports)}, not {' '.join(LDO_PORTS)}")
    return ports


def supply_lines(vtia, ldo):
    if ldo is None:
        return f"Vdd vdd 0 {vtia if vtia is not None else '{vtia}'}"
    nets = " ".join(LDO_NETS[port] for port in ldo_ports(ldo))
    # the ldo fed from the corner's rail as in its own benches
    return f""".include "{Path(ldo).resolve()}"
Vin ldo_vin 0 {{vdd}}
Vref ldo_vref 0 0.6
Iref 0 ldo_ibias 10u
Xldo {nets} ldo"""


def testbench(header, cells, vtia, ldo=None):
    supply = supply_lines(vtia, ldo)
    estimate = layout_estimate()
    points = f"dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    return f"""* tia_loop: main loop of the tia broken at the gate of M1
.include "{header}"
.include "{cells}"

{supply}
Vss vss 0 0
Ibias ibias vss 20u
* the bodies of the rppd resistors sit on the global substrate node
Vsub sub! vss 0
Cin in vss 0.5p
Cout out vss 50f
{estimate}
* the probe lives in the testbench, so the copy of tia brings out g and g_loop as two extra ports
Xdut in out vdd vss ibias g {LOOP_NODE} tia
Vprobe {LOOP_NODE} g dc 0 ac 1
Iprobe 0 g dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac {points}
wrdata voltage.txt v(g) v({LOOP_NODE})
alter vprobe acmag=0
alter iprobe acmag=1
ac {points}
wrdata current.txt i(vprobe)
.endc
.end
"""


def layout_estimate():
    if ESTIMATE is None:
        return ""
    try:
        text = Path(ESTIMATE).read_text()
    except OSError as error:
        raise ProbeError(f"no layout estimate: {error}") from None
    # g is a port of the probed copy, so its share of the estimate sits on the top-level net
    return text.replace(" xdut.g ", " g ")


def read_columns(path, names):
    """The rows of a wrdata file whose heading is names, one for each point of the sweep."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ProbeError(f"no ac result in {path.name}: {error}") from None
    if not lines:
        raise ProbeError(f"{path.name} is empty")
    if lines[0].split() != names:
        raise ProbeError(f"{path.name} has the columns {lines[0].strip()!r}, not {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ProbeError(f"line {number} of {path.name} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names):
            raise ProbeError(f"line {number} of {path.name} holds {len(row)} values, not {len(names)}")
        rows.append(row)
    if len(rows) != POINTS:
        raise ProbeError(f"{path.name} holds {len(rows)} rows, not the {POINTS} points of the sweep")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path.name} holds values that are not finite")
    off = np.flatnonzero(~np.isclose(data[:, 0], SWEEP, rtol=FREQUENCY_TOLERANCE, atol=0))
    if len(off):
        raise ProbeError(f"{path.name} has {data[off[0], 0]:g} Hz on line {off[0] + 2}, "
                         f"where the sweep has {SWEEP[off[0]]:g} Hz")
    return data


def loop_gain(voltage, current):
    """Tian's return ratio from the voltage-injection and current-injection runs.

    Tv = -v(g)/v(g_loop) and Ti = (1 - ix)/ix, where ix is the current that the 1 A injection sends into
    the moved gates, combine as T = (Tv Ti - 1)/(Tv + Ti + 2). Written out, this avoids dividing by ix,
    which is zero when the gates draw no current.
    """
    frequency = voltage[:, 0]
    if len(frequency) != len(current) or not np.allclose(frequency, current[:, 0], rtol=1e-9, atol=0):
        raise ProbeError("the two ac runs have different frequencies")
    g = voltage[:, 1] + 1j * voltage[:, 2]
    loop = voltage[:, 3] + 1j * voltage[:, 4]
    into_gates = -(current[:, 1] + 1j * current[:, 2])
    denominator = loop + into_gates * (loop - g)
    if np.any(denominator == 0):
        raise ProbeError("the loop gain is undefined at some frequency")
    gain = -(g * (1 - into_gates) + into_gates * loop) / denominator
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ProbeError("the loop gain is zero or not finite at some frequency")
    return frequency, gain


def crossings(frequency, values, level):
    """(log10 of frequency, fraction, index) where values cross level, interpolated in log frequency."""
    found = []
    above = values >= level
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
        found.append((low + fraction * (high - low), fraction, index))
    return found


def margins(frequency, gain):
    """Phase margin and crossover at the unity crossing with the least margin, and the least gain margin or None."""
    magnitude = 20 * np.log10(np.abs(gain))
    unity = crossings(frequency, magnitude, 0.0)
    if not unity:
        raise ProbeError(f"the loop gain never crosses unity from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                         f"(it runs from {magnitude[0]:.2f} dB to {magnitude[-1]:.2f} dB)")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise ProbeError(f"the loop gain has a phase of {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                         "so the loop is not a negative feedback there")

    candidates = []
    for log_frequency, fraction, index in unity:
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        candidates.append((180 + at, 10 ** log_frequency))
    pm_deg, fc_hz = min(candidates)

    gains = []
    for _, fraction, index in crossings(frequency, phase, -180.0):
        gains.append(-(magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index])))
    return {"pm_deg": float(pm_deg), "fc_ghz": float(fc_hz / 1e9), "gm_db": float(min(gains)) if gains else None}


def measure(cells, header, folder, vtia=None, ldo=None):
    """Simulate a netlist whose tia already has the g and g_loop ports, with header included first.

    With ldo, the netlist of an LDO whose output feeds vdd from the rail {vdd}, in place of vtia.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    if not header.is_file():
        raise ProbeError(f"no header at {header}")
    cells_path = folder / "loop_cells.spice"
    cells_path.write_text(cells)
    for stale in ("voltage.txt", "current.txt"):
        (folder / stale).unlink(missing_ok=True)

    try:
        spice.run(testbench(header, cells_path, vtia, ldo), folder, "tia_loop").check()
    except spice.SpiceError as error:
        raise ProbeError(f"the simulation failed: {error}") from None
    return read_margins(folder)


def read_margins(folder):
    voltage = read_columns(folder / "voltage.txt", VOLTAGE_COLUMNS)
    current = read_columns(folder / "current.txt", CURRENT_COLUMNS)
    return margins(*loop_gain(voltage, current))


def m1_width(options):
    if options.m1_width is not None:
        width = options.m1_width
    else:
        try:
            width = json.loads(Path(options.sizes).read_text())["m1_w_um"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ProbeError(f"no m1_w_um in the sizes file {options.sizes}: {error!r}") from None
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise ProbeError(f"the width of M1 must be a positive number of um, not {width!r}")
    return float(width)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ProbeError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the TIA main loop, broken at the gate of M1.")
    width = parser.add_mutually_exclusive_group(required=True)
    width.add_argument("--m1-width", type=float, help="width of M1 in um")
    width.add_argument("--sizes", help="sizes JSON file of the TIA, with the key m1_w_um")
    parser.add_argument("--estimate", help="layout estimate to add, for the sizing's runs on the schematic")
    parser.add_argument("--ldo", help="netlist of the LDO that supplies the TIA from the corner's rail, in place of vtia")
    options = parser.parse_args(argv)

    global ESTIMATE
    if options.estimate:
        ESTIMATE = options.estimate
    try:
        expected = m1_width(options)
        netlist_path = Path(setting("SIGNOFF_NETLIST"))
        try:
            netlist = netlist_path.read_text()
        except OSError as error:
            raise ProbeError(f"cannot read the netlist: {error}") from None
        split = break_loop(netlist, expected)
        vtia = os.environ.get("SIGNOFF_VTIA")
        if vtia is not None:
            vtia = f"{spice_number(vtia, 'SIGNOFF_VTIA'):g}"
        figures = measure(split.cells, setting("SIGNOFF_HEADER"), setting("SIGNOFF_DIR"), vtia, options.ldo)
    except ProbeError as error:
        print(f"tia_loop: {error}", file=sys.stderr)
        return 1

    names = " ".join(device.name for device in split.moved)
    print(f"tia_loop: gate of {names} moved behind the probe at {LOOP_NODE}", file=sys.stderr)
    if split.driven:
        print(f"tia_loop: {len(split.driven)} pieces of g moved with them: {' '.join(split.driven)}", file=sys.stderr)
    if split.rewired:
        joins = ", ".join(f"{name} (from {node})" for name, node in split.rewired)
        print(f"tia_loop: joined to {LOOP_NODE} in place of another piece of g: {joins}", file=sys.stderr)
    print(f"pm_deg = {figures['pm_deg']:.4g}")
    print(f"fc_ghz = {figures['fc_ghz']:.4g}")
    if figures["gm_db"] is None:
        print(f"note: the loop phase stays above -180 degrees up to {STOP_HZ / 1e9:g} GHz, so no gain margin is printed")
    else:
        print(f"gm_db = {figures['gm_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
