import argparse
import cmath
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from checkercell import ranges, spice, tech

from . import extracted, placement, tia
from ..ldo import ldo as ldo_netlist

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
CROSSINGS = ROOT / "signoff" / "frontend_own.limits.toml"
BENCHES = ROOT / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

IBIAS = 20e-6
CIN = 0.5e-12
COUT = 50e-15
JOBS = 2


class SizingError(RuntimeError):
    pass


def limit(row, bound, path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SizingError(f"cannot read the specification {path}: {exc}") from exc
    found = [entry[bound] for entry in spec.get("spec", []) if entry.get("name") == row and bound in entry]
    if len(found) != 1:
        raise SizingError(f"{path} gives {len(found)} values of {bound} for {row}, not one")
    return found[0]


# model error against the schematic benches
# The model leaves out the dynamics of the positive loop around its C2 pole and of the bias
# node, so its margin reads below tia_loop and its bandwidth above tia_ac. With the floor
# plan's estimate in both, bench margin less model margin was 6.96 to 8.61 deg and model
# bandwidth over bench bandwidth less one 7.3 % to 12.1 % at the four corners, for the unit
# sizes of commit eeb2ffd (make sizing). With the extraction in both the errors reach 9.8 deg
# and 26 %, outside these bands, which the pending list holds. The tests hold every corner inside the bands below,
# and the targets take the worst edge of each, so the benches clear the specification even with
# the worst error.
MARGIN_ERROR = (6.9, 9.5)
BANDWIDTH_ERROR = (0.06, 0.16)

TARGET_PM = limit("tia_loop_pm", "min") - MARGIN_ERROR[0]
TARGET_BW = limit("tia_bw", "min") * 1e9 * (1 + BANDWIDTH_ERROR[1])
TARGET_ZIN = 270.0
TARGET_RIN = 8.0
HEADROOM = 0.05
R2_DROP = 0.15

# The sizing's own benches at every corner and crossing are held with a margin inside each row.
# The bandwidth keeps 3 %, the spread of tia_bw_mc below tia_bw at tt, because the mismatch
# twin runs at tt only.
BENCH_BW = limit("tia_bw", "min") * 1.03
# The probe on the lumped wiring reads up to 2.2 deg above the sign-off's probe on the netlist
# extracted with resistance (ff_cold, 62.99 against 60.8 deg), so the margin keeps that and 0.5 deg.
LUMPED_ABOVE_RC = 2.2
BENCH_PM = limit("tia_loop_pm", "min") + LUMPED_ABOVE_RC + 0.5
BENCH_ZIN = limit("tia_zin", "max") * 0.95
BENCH_RIN = limit("tia_rin_lf", "min") + 2.0
BENCH_CURRENT = limit("tia_current", "max") - 10.0

# Peak supply current above rest on the avalanche edge. The LDO must hold 30 mV for a 450 uA
# step, and the TIA's own edge is held to the same 30 mV, so the edge may load the LDO with
# no larger step than the one it is already held to.
SURGE_BOUND_UA = 450.0

# avalanche edge of the paper: 13 mA reached with a 1.25 ns 10-90 % rise, held 10 ns, then
# the quench in either fall time of the front end's rows
EDGE_CURRENT = 13e-3
EDGE_RAMP_NS = 1.5625
EDGE_HOLD_NS = 10.0
EDGE_START_NS = 2.0
QUENCH_NS = (0.1, 1.0)

# The bound holds for the edge and the 1 ns quench. The 0.1 ns quench adds a spike of a few
# hundred ps, the input node's fall through its capacitance to vdd and the bias node, which the
# LDO's output capacitor carries before its loop can answer; it is printed, not bounded.
BOUNDED_QUENCH_NS = 1.0

# The comparator's threshold is the output at 1.65 mA, so the clamp must stand clear above it,
# and the output is still rising where the comparator fires.
THRESHOLD = 1.65e-3
CLAMP_ABOVE = 1.05

# M1 takes the avalanche, less what M2 passes into R1 while g rises towards vtia
M1_SHARE = 0.97

TRANSISTORS = {
    "MB": ("sg13_lv_pmos", 8.0, 0.32, 2),
    "M6": ("sg13_lv_pmos", 144.0, 0.32, 36),
    "M9": ("sg13_lv_pmos", 1.0, 0.32, 2),
    "M1": ("sg13_lv_nmos", 72.0, 0.13, 36),
    "M2": ("sg13_lv_pmos", 120.0, 0.13, 12),
    "M3": ("sg13_lv_pmos", 40.0, 0.13, 8),
    "M4": ("sg13_lv_nmos", 300.0, 0.13, 60),
    "M5": ("sg13_lv_nmos", 8.0, 0.13, 4),
    "M7": ("sg13_lv_pmos", 1.0, 0.13, 2),
    "M8": ("sg13_lv_pmos", 1.0, 0.13, 2),
    "M10": ("sg13_lv_pmos", 120.0, 0.32, 30),
}

# ohm, with the unit width and the units of each half of the array
RESISTORS = {"R1": (2500.0, 1.0, 2), "R2": (80000.0, 0.5, 4), "RL": (430.0, 2.0, 1),
             "R3": (100.0, 4.0, 1), "RF": (40000.0, 0.5, 4)}

# farad, with the units of each half of the array
CAPACITORS = {"C1": (175e-15, 2), "C2": (0.75e-12, 2), "C3": (30e-15, 2), "CF": (0.5e-12, 2)}

# finger width that the library's rows draw, as for its mirrors and pairs
FINGER = ranges.Size("finger width", 0.5, 10.0, "finger width")

GENERATED = ("generated by make sizing (python3 -m blocks.tia.sizing); "
             "change the sizing and run it again rather than editing this file")

C1_STEP = 1.1
C1_RANGE = (60e-15, 400e-15)
ITERATIONS = 12

OP_PARAMETERS = ("gm", "gds", "gmb", "ids", "vds", "vgs", "vdss", "cgg", "cgsol", "cgdol",
                 "cdd", "css", "cjd", "cjs")
OP_NODES = ("in", "out", "xdut.g", "xdut.p", "xdut.s3", "xdut.o5", "xdut.o1", "xdut.s78")


def corners(path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
        found = spec["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        raise SizingError(f"cannot read the corners of {path}: {exc!r}") from None
    result = {}
    for corner in found:
        try:
            result[corner["name"]] = {
                "process": corner["process"], "temp": corner["temp"],
                "vdd": corner["vdd"], "vtia": corner["params"]["vtia"],
                "res": {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ"),
                "cap": {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ"),
            }
        except (KeyError, TypeError) as exc:
            raise SizingError(f"{path}: corner {corner.get('name')} lacks {exc}") from None
    return result


def all_corners(crossings=CROSSINGS):
    """The specification's corners, then the crossings of the own configuration that are not among them."""
    result = corners()
    for name, corner in corners(crossings).items():
        if name in result:
            if result[name] != corner:
                raise SizingError(f"{crossings} gives corner {name} other values than the specification")
            continue
        result[name] = corner
    return result


def header(corner):
    return (f".lib {MODELS}/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".lib {MODELS}/models/cornerRES.lib {corner['res']}\n"
            f".lib {MODELS}/models/cornerCAP.lib {corner['cap']}\n"
            f".temp {corner['temp']}\n.option reltol=1e-5\n")


def header_ldo(corner):
    """The header with the hv models and the rail, for a deck that holds the LDO."""
    return (header(corner) + f".lib {MODELS}/models/cornerMOShv.lib mos_{corner['process']}\n"
            f".param vdd={corner['vdd']}\n")


def ngspice(deck, run_dir, name):
    try:
        return spice.run(deck, run_dir, name, timeout=300).check().output
    except spice.SpiceError as error:
        raise SizingError(str(error)) from None


def values(output, tag):
    found = {}
    for key, value in re.findall(rf"^{tag} (\S+) = (\S+)$", output, re.M):
        try:
            found[key] = float(value)
        except ValueError as exc:
            raise SizingError(f"unreadable value {value} for {key}") from exc
    return found


def estimate_lines(estimate):
    lines = [f"Cest_{node} {placement.bench_node(node)} 0 {estimate[node]}\n" for node in placement.NODES]
    for (a, b), value in estimate.get("pairs", {}).items():
        lines.append(f"Cest_{a}_{b} {placement.bench_node(a)} {placement.bench_node(b)} {value}\n")
    return "".join(lines)


def load_capacitance(path):
    """The wiring capacitance the sizing takes: the extraction's, with pairs, once there is one,
    or the floor plan's estimate before."""
    try:
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict):
            raise SizingError(f"{path} holds no capacitance table")
        if "ground" in data:
            return extracted.load(path), Path(path).with_suffix(".sp")
        return placement.load(path), Path(path).with_suffix(".sp")
    except (OSError, ValueError) as error:
        raise SizingError(f"cannot read the wiring capacitance {path}: {error!r}") from None
    except (extracted.ExtractionError, placement.PlacementError) as error:
        raise SizingError(str(error)) from None


# passives

def resistor_deck(w, l, corner):
    return (f"* one rppd unit\n{header(corner)}.global sub!\nVsub sub! 0 0\n"
            f"V1 a 0 1\nXR a 0 sub! rppd w={w}u l={l}u m=1 b=0\n"
            f".control\nop\nlet r = -1 / i(V1)\necho \"R r = $&r\"\n.endc\n.end\n")


def capacitor_deck(side, corner):
    return (f"* one cap_cmim unit\n{header(corner)}V1 a 0 0 ac 1\n"
            f"XC a 0 cap_cmim w={side}u l={side}u m=1\n"
            f".control\nac lin 1 1e6 1e6\nlet c = imag(-i(V1)) / (2 * pi * 1e6)\n"
            f"echo \"C c = $&c\"\n.endc\n.end\n")


def realize_resistor(name, target, w, units, typical, run_dir):
    """Unit length for a target, from two kit-model points, since R is linear in l."""
    half = target / 2 / units
    while True:
        points = []
        for l in (2.0, 8.0):
            out = ngspice(resistor_deck(w, l, typical), run_dir, f"{name}_{l}")
            points.append((l, values(out, "R")["r"]))
        (l1, r1), (l2, r2) = points
        slope = (r2 - r1) / (l2 - l1)
        length = round(l1 + (half - r1) / slope, 2)
        if length >= 0.5:
            break
        w *= 2
    out = ngspice(resistor_deck(w, length, typical), run_dir, f"{name}_final")
    real = values(out, "R")["r"] * 2 * units
    return {"w": w, "l": length, "units": units, "ohm": real, "target_ohm": target}


def realize_capacitor(name, target, units, typical, run_dir):
    """Unit side for a target: C of a square unit is fitted as a s^2 + b s."""
    unit = target / 2 / units
    points = []
    for side in (4.0, 12.0):
        out = ngspice(capacitor_deck(side, typical), run_dir, f"{name}_{side}")
        points.append((side, values(out, "C")["c"]))
    (s1, c1), (s2, c2) = points
    a = (c2 / s2 - c1 / s1) / (s2 - s1)
    b = c1 / s1 - a * s1
    side = round((-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a), 2)
    side = min(max(side, 2.0), 30.0)
    out = ngspice(capacitor_deck(side, typical), run_dir, f"{name}_final")
    real = values(out, "C")["c"] * 2 * units
    return {"w": side, "l": side, "units": units, "farad": real, "target_farad": target}


def sizes_for(passives):
    parts = {name: {"device": device, "w": w, "l": l, "ng": ng}
             for name, (device, w, l, ng) in TRANSISTORS.items()}
    parts.update(passives)
    return {"generated": GENERATED, "ibias": IBIAS,
            "m1_w_um": TRANSISTORS["M1"][1], "parts": parts}


def drawable(parts):
    """Faults of sizes that the library cannot draw: fingers in rows of even units, arrays in their ranges."""
    faults = []
    for name, part in parts.items():
        try:
            if "device" in part:
                voltage, _ = tech.flavour(part["device"])
                if part["ng"] % 2:
                    raise ValueError(f"{part['ng']} fingers, not an even count")
                FINGER.check(round(part["w"] / part["ng"], 6))
                ranges.Size("length", tech.LMIN, ranges.LENGTH_MAX, "length").check(part["l"], voltage)
            elif name.startswith("R"):
                tia.resistor_params(name, part)
            else:
                tia.capacitor_params(name, part)
        except (ValueError, KeyError) as exc:
            faults.append(f"{name}: {exc}")
    return faults


# operating points

def op_deck(sizes, corner, estimate, store="op.values"):
    lines = [f"* tia operating point\n{header(corner)}", tia.schematic(sizes),
             f"Vdd vdd 0 {corner['vtia']}\nIbias ibias 0 {IBIAS}\nVsub sub! 0 0\n",
             f"Cin in 0 {CIN}\nCout out 0 {COUT}\nIin 0 in 0\n",
             "Xdut in out vdd 0 ibias tia\n", estimate_lines(estimate), ".control\nop\n"]
    for name in tia.WIRING:
        device = f"@n.xdut.x{name.lower()}.n{sizes['parts'][name]['device']}"
        for parameter in OP_PARAMETERS:
            lines.append(f"let q = {device}[{parameter}]\necho \"OP {name}.{parameter} = $&q\" >> {store}\n")
    for node in OP_NODES:
        lines.append(f"let q = v({node})\necho \"OP v.{node.split('.')[-1]} = $&q\" >> {store}\n")
    lines.append(f"let q = -i(Vdd)\necho \"OP i.vdd = $&q\" >> {store}\n")
    # low-frequency input resistance from two operating points
    lines.append("dc Iin 0 1e-6 1e-6\nlet q = (v(in)[1] - v(in)[0]) / 1e-6\n"
                 f"echo \"OP rin.op = $&q\" >> {store}\n.endc\n.end\n")
    return "".join(lines)


def stored(run_dir, name, deck):
    """Runs a deck that echoes its values into NAME.values, since ngspice's warnings can split its log lines."""
    store = Path(run_dir) / f"{name}.values"
    store.unlink(missing_ok=True)
    ngspice(deck, run_dir, name)
    try:
        return store.read_text()
    except OSError as exc:
        raise SizingError(f"{name}: no values written: {exc}") from None


def operating_point(sizes, corner, run_dir, name, estimate):
    out = stored(run_dir, name, op_deck(sizes, corner, estimate, f"{name}.values"))
    found = values(out, "OP")
    expected = len(tia.WIRING) * len(OP_PARAMETERS) + len(OP_NODES) + 2
    if len(found) != expected:
        raise SizingError(f"{name}: read {len(found)} operating-point values, expected {expected}")
    op = {}
    for key, value in found.items():
        device, parameter = key.split(".", 1)
        op.setdefault(device, {})[parameter] = value
    return op


# small-signal model

@dataclass
class Model:
    """Equations (1) and (5) of the TIA paper, with the in and g node poles, the C1 zero,
    the output conductance of M1 and M6, the degenerated M3 and the output stage, from kit
    operating points, with the wiring capacitance on every node. Resistors and capacitors keep
    their tt values at every corner, and the sources of M7 and M8 are taken as ground."""

    op: dict
    sizes: dict
    estimate: dict
    c1: bool = True
    cin: float = CIN

    def dev(self, name, key):
        return self.op[name][key]

    def gate(self, name):
        return self.dev(name, "cgg") + self.dev(name, "cgsol") + self.dev(name, "cgdol")

    def drain(self, name):
        return self.dev(name, "cdd") + self.dev(name, "cjd") + self.dev(name, "cgdol")

    def capacitor(self, name):
        return self.sizes["parts"][name]["farad"]

    def resistor(self, name):
        return self.sizes["parts"][name]["ohm"]

    def __post_init__(self):
        # coupling to another node counts as ground, but for the coupling of in to g, beside C1
        pairs = self.estimate.get("pairs", {})
        self.wired = {node: self.estimate[node] + sum(value for pair, value in pairs.items()
                                                      if node in pair and set(pair) != {"in", "g"})
                      for node in placement.NODES}
        self.beside_c1 = sum(value for pair, value in pairs.items() if set(pair) == {"in", "g"})

    def nodes(self, s, cin, closed, injected):
        d, est = self.dev, self.wired
        c_wiring = self.beside_c1
        gm2, gds2 = d("M2", "gm"), d("M2", "gds")
        c_ing = (self.capacitor("C1") if self.c1 else 0.0) + d("M1", "cgdol") + c_wiring
        c_in = cin + self.drain("M1") + self.drain("M6") + d("M2", "css") + est["in"]
        c_g = (d("M1", "cgg") + d("M1", "cgsol") + self.gate("M5") + self.gate("M3")
               + self.drain("M2") + est["g"])
        c_p = (self.capacitor("C2") + self.gate("M2") + self.drain("M3") + self.gate("M4")
               + self.drain("M4") + self.drain("M9") + est["p"])
        z_s3 = 1 / (1 / self.resistor("R2") + s * (d("M3", "css") + est["s3"]))
        gm3e = d("M3", "gm") / (1 + (d("M3", "gm") + d("M3", "gmb")) * z_s3)
        y_p = d("M4", "gm") + d("M4", "gds") + d("M9", "gds") + s * c_p
        a_p = -gm3e / y_p
        g1 = 1 / self.resistor("R1")

        a11 = s * c_in + d("M1", "gds") + d("M6", "gds") + gm2 + gds2 + s * c_ing
        a12 = -(gm2 * a_p + gds2) - s * c_ing
        a21 = -(gm2 + gds2 + s * c_ing)
        a22 = g1 + s * c_g + gm2 * a_p + gds2 + s * c_ing
        b1, b2 = injected, 0.0
        if closed:
            a12 += d("M1", "gm")
        else:
            b1 -= d("M1", "gm")
        det = a11 * a22 - a12 * a21
        v_in = (b1 * a22 - a12 * b2) / det
        v_g = (a11 * b2 - a21 * b1) / det
        return v_in, v_g

    def loop(self, f):
        _, v_g = self.nodes(2j * math.pi * f, self.cin, closed=False, injected=0.0)
        return -v_g

    def zin(self, f, cin=None):
        v_in, _ = self.nodes(2j * math.pi * f, self.cin if cin is None else cin, True, 1.0)
        return v_in

    def zt(self, f):
        s = 2j * math.pi * f
        d, est = self.dev, self.wired
        _, v_g = self.nodes(s, self.cin, closed=True, injected=1.0)
        i5 = d("M5", "gm") * v_g
        y_o5 = d("M7", "gm") + d("M7", "gds") + d("M5", "gds") + s * (
            self.drain("M5") + self.gate("M7") + self.drain("M7") + self.gate("M8") + est["o5"])
        i8 = d("M8", "gm") * i5 / y_o5
        c_out = self.capacitor("C3") + COUT + est["out"]
        r3 = self.resistor("R3")
        y_o1 = (1 / self.resistor("RL") + d("M8", "gds") + s * (self.drain("M8") + est["o1"])
                + 1 / (r3 + 1 / (s * c_out)))
        return i8 / y_o1 / (1 + s * r3 * c_out)


def sweep(start, stop, per_decade=100):
    count = int(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def margins(loop_values, frequencies):
    """Phase margin at every unity crossing of the loop gain; the least is the figure."""
    found = []
    phases = []
    previous = None
    for t in loop_values:
        phase = math.degrees(cmath.phase(t))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    mags = [abs(t) for t in loop_values]
    for k in range(len(mags) - 1):
        if (mags[k] - 1) * (mags[k + 1] - 1) < 0:
            share = (1 - mags[k]) / (mags[k + 1] - mags[k])
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            f = frequencies[k] + share * (frequencies[k + 1] - frequencies[k])
            found.append((180 + phase, f))
    return found


def predict(op, sizes, estimate, c1=True):
    model = Model(op, sizes, estimate, c1=c1)
    frequencies = sweep(1e3, 100e9)
    crossings = margins([model.loop(f) for f in frequencies], frequencies)
    if not crossings:
        raise SizingError("the predicted loop gain never crosses unity")
    pm, fc = min(crossings)
    zt = [abs(model.zt(f)) for f in frequencies]
    bw = next((f for f, z in zip(frequencies, zt) if z < zt[0] / math.sqrt(2)), None)
    band = [f for f in frequencies if f <= 1e9]
    return {
        "pm_deg": pm, "fc_ghz": fc / 1e9, "bw_ghz": None if bw is None else bw / 1e9,
        "zin_max_ohm": max(abs(model.zin(f)) for f in band),
        "zin_tia_max_ohm": max(abs(model.zin(f, cin=0.0)) for f in band),
        "rin_1khz_ohm": model.zin(1e3).real,
        "zt_ohm": zt[0],
    }


def checks(ops, table):
    """The model's targets at every corner given; returns the faults."""
    faults = []
    for corner, figures in table.items():
        if figures["pm_deg"] < TARGET_PM:
            faults.append(f"{corner}: phase margin {figures['pm_deg']:.1f} deg")
        if figures["bw_ghz"] is None or figures["bw_ghz"] * 1e9 < TARGET_BW:
            faults.append(f"{corner}: bandwidth {figures['bw_ghz']} GHz")
        for key in ("zin_max_ohm", "zin_tia_max_ohm"):
            if figures[key] > TARGET_ZIN:
                faults.append(f"{corner}: {key} {figures[key]:.0f}")
        if figures["rin_1khz_ohm"] < TARGET_RIN:
            faults.append(f"{corner}: rin {figures['rin_1khz_ohm']:.1f} ohm")
    return faults


def headroom(op, vtia):
    """Margin of M6 above its saturation voltage, the drop on R2 and the bias of the wells of M2 and M3."""
    return {
        "m6_margin_v": vtia - op["v"]["in"] - op["M6"]["vdss"],
        "r2_drop_v": vtia - op["v"]["s3"],
        "well_bias_v": min(op["v"]["in"], op["v"]["s3"]),
    }


def room_faults(rooms):
    faults = []
    for corner, room in rooms.items():
        if room["m6_margin_v"] < HEADROOM:
            faults.append(f"{corner}: M6 has {room['m6_margin_v'] * 1000:.1f} mV above saturation")
        if room["r2_drop_v"] < R2_DROP:
            faults.append(f"{corner}: R2 drops {room['r2_drop_v'] * 1000:.1f} mV")
        if room["well_bias_v"] < placement.WELL_BIAS:
            faults.append(f"{corner}: wells of M2 and M3 biased by {room['well_bias_v'] * 1000:.1f} mV, below "
                          f"the {placement.WELL_BIAS:g} V of the layout estimate")
    return faults


# the sizing's own benches

def bench_deck(bench, netlist, corner, include=placement.INCLUDE, ldo=None):
    """A bench of benches/ with the kit's models at one corner, as the sign-off assembles it, and with
    ldo, the LDO's netlist, for a bench that instantiates it."""
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    if "estimate" in body:
        raise SizingError(f"{bench}.sp names the layout estimate, which the sizing adds itself")
    if ldo is None:
        supply = f"{header(corner)}.param vdd={corner['vdd']}\n"
    else:
        supply = f"{header_ldo(corner)}.include {ldo}\n"
    return (f"* {bench} at {corner['process']}, {corner['temp']} C\n{supply}"
            f".param vtia={corner['vtia']}\n.include {netlist}\n"
            f".include {include}\n" + body.replace("$ROOT/", f"{ROOT}/"))


def edge_deck(netlist, corner, quench_ns, estimate, store):
    start, top = EDGE_START_NS, EDGE_START_NS + EDGE_RAMP_NS
    end = top + EDGE_HOLD_NS
    stop = end + quench_ns + 40.0
    return f"""* tia edge for the sizing, quench in {quench_ns} ns
{header(corner)}.include {netlist}
Vtia vdd 0 {corner['vtia']}
Ibias ibias 0 {IBIAS}
Vsub sub! 0 0
Cin in 0 {CIN}
Cout out 0 {COUT}
Iin 0 in dc 0 pwl(0 0 {start}n 0 {top}n {EDGE_CURRENT} {end}n {EDGE_CURRENT} {end + quench_ns}n 0)
Xdut in out vdd 0 ibias tia
{estimate_lines(estimate)}.control
op
let rest = -i(Vtia)
echo "EDGE rest = $&rest" >> {store}
dc Iin 0 {THRESHOLD} {THRESHOLD}
let swing = v(out)[1] - v(out)[0]
echo "EDGE swing = $&swing" >> {store}
dc Iin 0 {EDGE_CURRENT} {EDGE_CURRENT}
let clamp = v(out)[1] - v(out)[0]
echo "EDGE clamp = $&clamp" >> {store}
alter Iin dc = {EDGE_CURRENT}
op
let q = @n.xdut.xm1.nsg13_lv_nmos[ids]
echo "EDGE m1_13ma = $&q" >> {store}
echo "EDGE g_13ma = $&v(xdut.g)" >> {store}
echo "EDGE in_13ma = $&v(in)" >> {store}
alter Iin dc = 0
tran 5p {stop}n 0 5p
let supply = -i(Vtia)
meas tran before find supply at={start * 0.95}n
meas tran peak max supply from={start}n to={stop}n
meas tran rise max supply from={start}n to={end}n
echo "EDGE rise = $&rise" >> {store}
meas tran in_peak max v(in) from={start}n to={stop}n
meas tran g_peak max v(xdut.g) from={start}n to={stop}n
echo "EDGE before = $&before" >> {store}
echo "EDGE peak = $&peak" >> {store}
echo "EDGE in_peak = $&in_peak" >> {store}
echo "EDGE g_peak = $&g_peak" >> {store}
.endc
.end
"""


def printed(out, keys, where):
    """The figures named by keys in a bench's output, each a number."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    figures = {}
    for key in keys:
        try:
            figures[key] = float(found[key])
        except (KeyError, ValueError):
            raise SizingError(f"{where} printed no {key}") from None
    return figures


def load_probe():
    spec = importlib.util.spec_from_file_location("tia_loop_probe", BENCHES / "tia_loop.py")
    probe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(probe)
    return probe


def simulate(netlist, sizes, name, corner, run_dir, estimate, include=placement.INCLUDE, ldo=None):
    """The rows of the TIA at one corner from its benches, the loop probe and the edge, with the
    wiring capacitance both as values and as the include file of the benches. With ldo, the
    netlist of the LDO, the probe and the bandwidth run again with the TIA on the LDO fed from the
    corner's rail."""
    run_dir = Path(run_dir) / name
    figures = {}
    for bench, keys in (("tia_op", ("itia_ua",)), ("tia_ac", ("bw_ghz", "zt_ohm")),
                        ("tia_zin", ("zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm"))):
        out = ngspice(bench_deck(bench, netlist, corner, include), run_dir, bench)
        figures.update(printed(out, keys, f"{name}: {bench}"))

    probe = load_probe()
    probe.ESTIMATE = Path(include)
    header_file = run_dir / "header.sp"
    header_file.write_text(header(corner))
    try:
        cells, _ = probe.rewrite(Path(netlist).read_text(), sizes["m1_w_um"])
        loop = probe.measure(cells, header_file, run_dir / "loop", f"{corner['vtia']}")
    except probe.ProbeError as error:
        raise SizingError(f"{name}: loop probe: {error}") from None
    figures["pm_deg"] = loop["pm_deg"]
    figures["fc_ghz"] = loop["fc_ghz"]

    # at -40 C the margin falls as the supply rises, and the LDO gives more than the corner's vtia
    if ldo is not None:
        ldo_header = run_dir / "header_ldo.sp"
        ldo_header.write_text(header_ldo(corner))
        try:
            loop = probe.measure(cells, ldo_header, run_dir / "loop_ldo", ldo=ldo)
        except probe.ProbeError as error:
            raise SizingError(f"{name}: loop probe on the LDO: {error}") from None
        figures["pm_ldo_deg"] = loop["pm_deg"]
        figures["fc_ldo_ghz"] = loop["fc_ghz"]

        # at ff_cold the bandwidth falls with the supply, and the LDO gives less than the corner's vtia
        out = ngspice(bench_deck("tia_ac_ldo", netlist, corner, include, ldo), run_dir, "tia_ac_ldo")
        found = printed(out, ("bw_ghz", "vdd_v"), f"{name}: tia_ac_ldo")
        figures["bw_ldo_ghz"] = found["bw_ghz"]
        figures["vdd_ldo_v"] = found["vdd_v"]

    for quench in QUENCH_NS:
        out = stored(run_dir, f"edge_{quench}", edge_deck(netlist, corner, quench, estimate, f"edge_{quench}.values"))
        edge = values(out, "EDGE")
        needed = ("rest", "swing", "clamp", "m1_13ma", "g_13ma", "in_13ma", "before", "peak", "in_peak",
                  "g_peak")
        if any(key not in edge for key in needed):
            raise SizingError(f"{name}: the edge with a {quench} ns quench printed {sorted(edge)}")
        figures[f"surge_{quench:g}ns_ua"] = (edge["peak"] - edge["before"]) * 1e6
        figures["surge_edge_ua"] = (edge.get("rise", math.nan) - edge["before"]) * 1e6
        figures["in_peak_v"] = max(figures.get("in_peak_v", 0.0), edge["in_peak"])
        figures["g_peak_v"] = max(figures.get("g_peak_v", 0.0), edge["g_peak"])
        for key in ("swing", "clamp", "m1_13ma", "g_13ma", "in_13ma"):
            figures[key] = edge[key]
    figures["swing_mv"] = figures.pop("swing") * 1e3
    figures["clamp_mv"] = figures.pop("clamp") * 1e3
    figures["m1_13ma_ma"] = figures.pop("m1_13ma") * 1e3
    figures["g_13ma_v"] = figures.pop("g_13ma")
    figures["in_13ma_v"] = figures.pop("in_13ma")
    return figures


def write_ldo(run_dir):
    """The LDO's netlist from its committed sizes, for the probe on the LDO's supply."""
    path = Path(run_dir) / "ldo.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        path.write_text(ldo_netlist.schematic(ldo_netlist.load()))
    except ValueError as error:
        raise SizingError(str(error)) from None
    return path.resolve()


def bench_faults(table, vtias):
    """The rows with their margins at every corner, the surge bound, the clamp and M1 at 13 mA."""
    faults = []
    for corner, f in table.items():
        vtia = vtias[corner]
        if f["bw_ghz"] < BENCH_BW:
            faults.append(f"{corner}: tia_ac bandwidth {f['bw_ghz']:.3f} GHz")
        if f["pm_deg"] < BENCH_PM:
            faults.append(f"{corner}: tia_loop margin {f['pm_deg']:.1f} deg")
        if f["pm_ldo_deg"] < BENCH_PM:
            faults.append(f"{corner}: tia_loop margin on the LDO {f['pm_ldo_deg']:.1f} deg")
        if f["bw_ldo_ghz"] < BENCH_BW:
            faults.append(f"{corner}: tia_ac bandwidth on the LDO {f['bw_ldo_ghz']:.3f} GHz")
        for key in ("zin_max_ohm", "zin_tia_max_ohm"):
            if f[key] > BENCH_ZIN:
                faults.append(f"{corner}: tia_zin {key} {f[key]:.0f} ohm")
        if f["rin_1khz_ohm"] < BENCH_RIN:
            faults.append(f"{corner}: tia_zin rin {f['rin_1khz_ohm']:.1f} ohm")
        if f["itia_ua"] > BENCH_CURRENT:
            faults.append(f"{corner}: tia_op current {f['itia_ua']:.1f} uA")
        surge = f[f"surge_{BOUNDED_QUENCH_NS:g}ns_ua"]
        if surge > SURGE_BOUND_UA:
            faults.append(f"{corner}: surge {surge:.0f} uA with a {BOUNDED_QUENCH_NS:g} ns quench")
        if f["clamp_mv"] < CLAMP_ABOVE * f["swing_mv"]:
            faults.append(f"{corner}: the output clamps at {f['clamp_mv']:.1f} mV, too close to "
                          f"{f['swing_mv']:.1f} mV at {THRESHOLD * 1e3:g} mA")
        if f["m1_13ma_ma"] < M1_SHARE * EDGE_CURRENT * 1e3 or f["g_13ma_v"] >= vtia or f["in_13ma_v"] >= vtia:
            faults.append(f"{corner}: at {EDGE_CURRENT * 1e3:g} mA M1 sinks {f['m1_13ma_ma']:.2f} mA with g at "
                          f"{f['g_13ma_v']:.3f} V and in at {f['in_13ma_v']:.3f} V")
    return faults


def run(run_dir, out, quiet=False, crossings=CROSSINGS, estimate_path=extracted.EXTRACTED, jobs=JOBS):
    run_dir = Path(run_dir)
    everywhere = all_corners(crossings)
    main = corners()
    typical = main["tt"]
    estimate, include = load_capacitance(estimate_path)

    passives = {}
    for name, (target, w, units) in RESISTORS.items():
        passives[name] = realize_resistor(name, target, w, units, typical, run_dir / "passives")
    for name, (target, units) in CAPACITORS.items():
        passives[name] = realize_capacitor(name, target, units, typical, run_dir / "passives")
    sizes = sizes_for(passives)

    ops = {name: operating_point(sizes, corner, run_dir / "op", name, estimate)
           for name, corner in everywhere.items()}

    # C1 trades margin against bandwidth; its operating point does not depend on it
    history = []
    for _ in range(ITERATIONS):
        table = {name: predict(ops[name], sizes, estimate) for name in main}
        faults = checks(ops, table)
        history.append((sizes["parts"]["C1"]["farad"], faults))
        if not faults:
            break
        short_pm = any("phase margin" in f for f in faults)
        short_bw = any("bandwidth" in f for f in faults)
        if short_pm == short_bw:
            break
        target = sizes["parts"]["C1"]["target_farad"] * (C1_STEP if short_pm else 1 / C1_STEP)
        if not C1_RANGE[0] <= target <= C1_RANGE[1]:
            break
        sizes["parts"]["C1"] = realize_capacitor("C1", target, CAPACITORS["C1"][1], typical,
                                                 run_dir / "passives")
    else:
        # the steps ran out just after C1 was changed, so predict once more for the C1 written
        table = {name: predict(ops[name], sizes, estimate) for name in main}
        faults = checks(ops, table)
        history.append((sizes["parts"]["C1"]["farad"], faults))
    without = {name: predict(ops[name], sizes, estimate, c1=False) for name in main}
    rooms = {name: headroom(op, everywhere[name]["vtia"]) for name, op in ops.items()}

    # the benches on the sized netlist at every corner and crossing
    netlist = (run_dir / "tia.spice").resolve()
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(tia.schematic(sizes))
    supply = write_ldo(run_dir)
    with ThreadPoolExecutor(jobs) as pool:
        runs = {name: pool.submit(simulate, netlist, sizes, name, corner, run_dir / "benches", estimate, include,
                                  supply)
                for name, corner in everywhere.items()}
        benched = {name: job.result() for name, job in runs.items()}

    report(sizes, ops, table, without, rooms, benched, history, quiet)
    lacking = drawable(sizes["parts"])
    if lacking:
        raise SizingError("sizes the library cannot draw: " + "; ".join(lacking))
    lacking = room_faults(rooms)
    if lacking:
        raise SizingError("headroom short: " + "; ".join(lacking))
    lacking = bench_faults(benched, {name: corner["vtia"] for name, corner in everywhere.items()})

    # sizes short of the model's targets or the benches' margins are written with the shortfall,
    # and the run still fails
    sizes["surge_bound_ua"] = SURGE_BOUND_UA
    sizes["predicted"] = {name: {"with_c1": table[name], "without_c1": without[name]} for name in table}
    sizes["corners"] = {name: {"headroom": rooms[name], "benches": benched[name]} for name in everywhere}
    sizes["short_of_targets"] = faults
    sizes["short_of_margins"] = lacking
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizes, indent=1, sort_keys=True) + "\n")
    if faults:
        raise SizingError("targets not met after sizing: " + "; ".join(faults))
    if lacking:
        raise SizingError("benches short: " + "; ".join(lacking))
    return sizes, ops


def report(sizes, ops, table, without, rooms, benched, history, quiet):
    if quiet:
        return
    print("sizes")
    for name, part in sizes["parts"].items():
        if "device" in part:
            print(f"  {name:3s} {part['device']:13s} W {part['w']:7.2f} um  L {part['l']:5.2f} um  "
                  f"{part['ng']:3d} fingers")
        elif "ohm" in part:
            print(f"  {name:3s} rppd          {part['ohm']:9.1f} ohm  (2 x {part['units']} units of "
                  f"{part['w']} um x {part['l']} um)")
        else:
            print(f"  {name:3s} cap_cmim      {part['farad'] * 1e15:9.1f} fF   (2 x {part['units']} "
                  f"units of {part['w']} um x {part['l']} um)")
    print("C1 iterations: " + ", ".join(f"{c * 1e15:.0f} fF ({len(f)} faults)" for c, f in history))
    keys = ("pm_deg", "fc_ghz", "bw_ghz", "zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm", "zt_ohm")
    for title, data in (("predicted with C1", table), ("predicted without C1", without)):
        print(title)
        print("  corner       " + " ".join(f"{k:>15s}" for k in keys))
        for corner, figures in data.items():
            print(f"  {corner:12s} " + " ".join(
                f"{figures[k]:15.3f}" if figures[k] is not None else f"{'none':>15s}" for k in keys))
    print("operating points")
    for corner, op in ops.items():
        room = rooms[corner]
        print(f"  {corner:12s} itia {op['i']['vdd'] * 1e6:6.1f} uA  in {op['v']['in']:.3f} V  "
              f"g {op['v']['g']:.3f} V  p {op['v']['p']:.3f} V  M6 margin "
              f"{room['m6_margin_v'] * 1000:.0f} mV  R2 drop {room['r2_drop_v'] * 1000:.0f} mV  "
              f"rin (op) {op['rin']['op']:.1f} ohm")
    print(f"benches with the wiring capacitance (surge bound {SURGE_BOUND_UA:g} uA)")
    keys = ("itia_ua", "bw_ghz", "bw_ldo_ghz", "zt_ohm", "pm_deg", "pm_ldo_deg", "zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm",
            "surge_edge_ua", "surge_0.1ns_ua", "surge_1ns_ua", "swing_mv", "clamp_mv", "in_peak_v", "g_13ma_v", "m1_13ma_ma")
    print("  corner       " + " ".join(f"{k:>15s}" for k in keys))
    for corner, figures in benched.items():
        print(f"  {corner:12s} " + " ".join(f"{figures[k]:15.3f}" for k in keys))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.sizing")
    parser.add_argument("--out", default=str(tia.SIZES))
    parser.add_argument("--run", default=str(ROOT / "build" / "tia" / "sizing"))
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--capacitance", default=str(extracted.EXTRACTED),
                        help="wiring capacitance: the extraction's (default) or the floor plan's estimate.json")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        run(args.run, args.out, crossings=args.crossings, jobs=args.jobs, estimate_path=args.capacitance)
    except SizingError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
