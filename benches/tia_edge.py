#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sign-off starts this file as a script, so the checkout it lies in goes ahead of any installed copy
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from checkercell import spice  # noqa: E402

DECK = ROOT / "benches/tia_edge.sp"
KIT_MOS = {"sg13_lv_nmos": 1, "sg13_hv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_pmos": -1}
PORTS = ["in", "out", "vdd", "vss", "ibias"]

# nets of the deck's Xdut line by port, with vss on ground
TOP_NETS = {"in": "in", "out": "out", "vdd": "vdd", "vss": None, "ibias": "ibias"}
FIXED = ["time", "v(vdd)", "v(in)", "v(out)", "i(vtia)", "@iin[current]"]

IN_LOW = 0.2
IN_HEADROOM = 0.05
SETTLED = 1e-3
BAND = 10e-3
STAY = 50e-9


class EdgeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str

    @property
    def polarity(self):
        return KIT_MOS[self.model]

    def vdss(self):
        return f"@n.xdut.{self.name.lower()}.n{self.model}[vdss]"


@dataclass
class Probe:
    transistor: str
    device: Device
    drain: str
    source: str


def logical_lines(text):
    lines = []
    for physical in text.splitlines():
        line = re.split(r"\s\$|;", " " + physical.strip(), maxsplit=1)[0].strip()
        if line.startswith("*") or not line:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text):
    """The MOS devices of .subckt tia, which must have the deck's port order."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+tia(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise EdgeError(f"the netlist defines .subckt tia {len(starts)} times, not once")
    ports = [port.lower() for port in lines[starts[0]].split()[2:]]
    if ports != PORTS:
        raise EdgeError(f"tia has the ports {' '.join(ports)}, but the deck connects {' '.join(PORTS)} in that order")

    devices = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return devices
        if re.match(r"\.subckt\b", line, re.I):
            raise EdgeError(f"a .subckt opens inside tia: {line}")
        fields = re.sub(r"\s*=\s*", "=", line).split()
        positional = [field for field in fields if "=" not in field]
        if not any(field.lower() in KIT_MOS for field in positional[1:]):
            continue
        if line[0] not in "xX" or len(positional) != 6 or positional[5].lower() not in KIT_MOS:
            raise EdgeError(f"a MOS device needs name, drain, gate, source, bulk and a kit model: {line}")
        devices.append(Device(positional[0], [node.lower() for node in positional[1:5]], positional[5].lower()))
    raise EdgeError(".subckt tia has no .ends")


def whole_net(net):
    return re.sub(r"__.*$", "", net.lower())


# Devices are matched by their gate, drain and source nets, never by name, because an extracted netlist
# renumbers them. There every inner net of the table must keep its schematic name (a label in the top
# cell), fingers count in either source-drain order and the pieces NET__* of an rc extraction count as
# NET. A transistor that matches no device, or lies inside a subcell of tia, fails the run.
def match(devices, wiring):
    """A probe for every device that takes the place of a transistor of the wiring table, and the devices left."""
    if not wiring:
        raise EdgeError("the wiring table names no transistor")
    keys = {}
    for name, (drain, gate, source, _) in wiring.items():
        key = (gate.lower(), frozenset((drain.lower(), source.lower())))
        if key in keys:
            raise EdgeError(f"{keys[key]} and {name} have the same gate, drain and source nets")
        keys[key] = name

    probes, left = [], []
    for device in devices:
        drain, gate, source = (whole_net(node) for node in device.nodes[:3])
        name = keys.get((gate, frozenset((drain, source))))
        if name is None:
            left.append(device)
            continue
        # a finger listed source first still reads its drain on the wiring table's drain net
        if drain == wiring[name][0].lower():
            probes.append(Probe(name, device, device.nodes[0], device.nodes[2]))
        else:
            probes.append(Probe(name, device, device.nodes[2], device.nodes[0]))

    order = list(wiring)
    probes.sort(key=lambda probe: order.index(probe.transistor))
    found = {probe.transistor for probe in probes}
    missing = [name for name in wiring if name not in found]
    if missing:
        raise EdgeError(f"no device of tia takes the place of {', '.join(missing)} "
                        "(matched by gate, drain and source nets)")
    return probes, left


def net_vector(net):
    if net in TOP_NETS:
        return None if TOP_NETS[net] is None else f"v({TOP_NETS[net]})"
    return f"v(xdut.{net})"


def probe_vectors(probes):
    vectors = []
    for probe in probes:
        for vector in (net_vector(probe.drain), net_vector(probe.source), probe.device.vdss()):
            if vector is not None and vector not in vectors and vector not in FIXED:
                vectors.append(vector)
    return vectors


def testbench(template, cells, header):
    """The deck with the cells first and the header last, so that the header's parameters win."""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise EdgeError("the deck has no title line")
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.end\s*$", line, re.I):
            break
        include = re.match(r"(\s*\.include\s+)\"?([^\s\"]+)\"?\s*$", line, re.I)
        if include and not Path(include[2]).is_absolute() and (ROOT / include[2]).is_file():
            line = f'{include[1]}"{ROOT / include[2]}"'
        body.append(line)
    else:
        raise EdgeError("the deck has no .end line")
    return "\n".join([lines[0], f'.include "{cells}"', *body, f'.include "{header}"', ".end"]) + "\n"


def read_waves(path, vectors):
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise EdgeError(f"no transient result in {path.name}: {error}") from None
    names = FIXED + vectors
    if not lines or [name.lower() for name in lines[0].split()] != [name.lower() for name in names]:
        raise EdgeError(f"{path.name} does not have the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise EdgeError(f"line {number} of {path.name} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names):
            raise EdgeError(f"line {number} of {path.name} holds {len(row)} values, not {len(names)}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise EdgeError(f"{path.name} holds fewer than two rows or values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise EdgeError(f"the time of {path.name} does not rise")
    return dict(zip(names, data.T))


def timeline(time, source):
    """Start of the edge and start of the quench, read from the input current itself."""
    peak = source.max()
    if peak <= 0:
        raise EdgeError("the input current never rises")
    rising = np.flatnonzero(source > 0)[0]
    held = np.flatnonzero(source >= peak * (1 - 1e-9))[-1]
    if rising == 0 or held + 1 >= len(time):
        raise EdgeError("the transient does not start before the edge or end after the quench")
    return time[rising - 1], time[held]


def reentry(time, deviation, last):
    """Time after sample last at which the deviation falls back into the band, or the end."""
    if last + 1 >= len(time):
        return time[-1]
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - BAND) / (before - after)
    return time[last] + fraction * (time[last + 1] - time[last])


def figures(waves, probes):
    time = waves["time"]
    vin, vout = waves["v(in)"], waves["v(out)"]
    supply = -waves["i(vtia)"]
    vtia = waves["v(vdd)"][0]
    start, quench = timeline(time, waves["@iin[current]"])
    end = time[-1]

    lead = time <= start
    edge = (time >= start) & (time <= quench)
    taken = time >= start
    after = time >= quench
    at_start = np.flatnonzero(lead)[-1]

    # working point before the edge
    if vin[lead].min() < IN_LOW or vin[lead].max() > vtia - IN_HEADROOM:
        raise EdgeError(f"input off its working point before the edge, v(in) from {vin[lead].min():.4g} V "
                        f"to {vin[lead].max():.4g} V, outside {IN_LOW} V to {vtia - IN_HEADROOM:.4g} V")
    for name, wave in (("in", vin), ("out", vout)):
        moved = np.ptp(wave[lead])
        if moved > SETTLED:
            raise EdgeError(f"{name} is not settled before the edge, it moves {moved * 1e3:.4g} mV "
                            f"in the {start * 1e9:.4g} ns ahead of it (at most {SETTLED * 1e3:g} mV)")
    in_rest, out_rest, i_rest = vin[at_start], vout[at_start], supply[at_start]

    in_peak = vin[taken].max()
    if in_peak > vtia:
        raise EdgeError(f"in rises to {in_peak:.4g} V, above the supply of {vtia:.4g} V, so M6 conducts backwards")

    # recovery of in and out after the quench
    deviation = np.maximum(np.abs(vin - in_rest), np.abs(vout - out_rest))
    outside = np.flatnonzero(after & (deviation > BAND))
    back = reentry(time, deviation, outside[-1]) if len(outside) else quench
    if back > end - STAY:
        raise EdgeError(f"in and out do not stay within {BAND * 1e3:g} mV of their rest values for the last "
                        f"{STAY * 1e9:g} ns, the last excursion ends {(back - quench) * 1e9:.4g} ns after the quench")

    values = {
        "i_rest_ua": i_rest * 1e6,
        "i_peak_ua": supply[taken].max() * 1e6,
        "surge_ua": (supply[taken].max() - i_rest) * 1e6,
        "i_least_ua": supply[taken].min() * 1e6,
        "in_peak_v": in_peak,
        "in_margin_mv": (vtia - in_peak) * 1e3,
        "in_fall_mv": (in_rest - vin[after].min()) * 1e3,
        "recover_ns": (back - quench) * 1e9,
    }
    least = saturation(waves, probes, edge)
    for name in dict.fromkeys(probe.transistor for probe in probes):
        values[f"sat_{name.lower()}_mv"] = least[name] * 1e3
    return values


def terminal(waves, net):
    vector = net_vector(net)
    return np.zeros_like(waves["time"]) if vector is None else waves[vector]


def saturation(waves, probes, window):
    """Least of vds minus vdss in the sense of each transistor's polarity, over the window and its devices."""
    least = {}
    for probe in probes:
        drain = terminal(waves, probe.drain)
        source = terminal(waves, probe.source)
        margin = probe.device.polarity * (drain - source) - waves[probe.device.vdss()]
        worst = margin[window].min()
        least[probe.transistor] = min(worst, least.get(probe.transistor, worst))
    return least


def load_wiring(path):
    if path is None:
        from blocks.tia.tia import WIRING
        return dict(WIRING)
    try:
        wiring = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise EdgeError(f"cannot read the wiring table {path}: {error}") from None
    if not isinstance(wiring, dict) or not all(isinstance(nets, list) and len(nets) == 4
                                               and all(isinstance(net, str) for net in nets)
                                               for nets in wiring.values()):
        raise EdgeError(f"the wiring table {path} must map each transistor to its drain, gate, "
                        "source and body nets")
    return wiring


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise EdgeError(f"{name} is not set")
    return value


def run(netlist_path, header, folder, wiring):
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        raise EdgeError(f"cannot read the netlist: {error}") from None
    probes, left = match(read_cell(netlist), wiring)
    vectors = probe_vectors(probes)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    if not header.is_file():
        raise EdgeError(f"no header at {header}")
    (folder / "edge.txt").unlink(missing_ok=True)
    (folder / "edge_probes.ctl").write_text(f"set probes = ( {' '.join(vectors)} )\n")
    deck = testbench(DECK.read_text(), Path(netlist_path).resolve(), header)
    try:
        spice.run(deck, folder, "tia_edge").check()
    except spice.SpiceError as error:
        raise EdgeError(f"the simulation failed: {error}") from None
    return figures(read_waves(folder / "edge.txt", vectors), probes), probes, left


def main(argv=None):
    parser = argparse.ArgumentParser(description="The TIA alone on the avalanche edge and its quench.")
    parser.add_argument("--wiring", help="JSON table of transistor: [drain, gate, source, body] in place of the TIA's")
    options = parser.parse_args(argv)

    try:
        wiring = load_wiring(options.wiring)
        values, probes, left = run(setting("SIGNOFF_NETLIST"), setting("SIGNOFF_HEADER"),
                                   setting("SIGNOFF_DIR"), wiring)
    except EdgeError as error:
        print(f"tia_edge: {error}", file=sys.stderr)
        return 1

    for name in wiring:
        devices = " ".join(probe.device.name for probe in probes if probe.transistor == name)
        print(f"tia_edge: {name} is {devices}", file=sys.stderr)
    if left:
        print(f"tia_edge: devices of no transistor of the table: {' '.join(device.name for device in left)}",
              file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
