import argparse
import cmath
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from checkercell import spice

from . import tia

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

IBIAS = 20e-6
CIN = 0.5e-12
COUT = 50e-15

# targets on the model; the model leaves out the dynamics of the positive loop around its
# C2 pole, so its margin reads 4 to 10 degrees below tia_loop and its bandwidth up to 8 %
# above tia_ac, and both targets are set against those errors
TARGET_PM = 54.0
TARGET_BW = 1.1e9
TARGET_ZIN = 270.0
TARGET_RIN = 8.0
HEADROOM = 0.05
R2_DROP = 0.15

TRANSISTORS = {
    "MB": ("sg13_lv_pmos", 8.0, 0.32, 2),
    "M6": ("sg13_lv_pmos", 128.0, 0.32, 32),
    "M9": ("sg13_lv_pmos", 2.0, 0.32, 1),
    "M1": ("sg13_lv_nmos", 90.0, 0.13, 18),
    "M2": ("sg13_lv_pmos", 132.0, 0.13, 22),
    "M3": ("sg13_lv_pmos", 40.0, 0.13, 8),
    "M4": ("sg13_lv_nmos", 200.0, 0.13, 40),
    "M5": ("sg13_lv_nmos", 10.0, 0.13, 2),
    "M7": ("sg13_lv_pmos", 4.0, 0.13, 1),
    "M8": ("sg13_lv_pmos", 4.0, 0.13, 1),
}

# ohm, with the unit width and the units of each half of the array
RESISTORS = {"R1": (4200.0, 1.0, 2), "R2": (40000.0, 0.5, 4), "RL": (361.0, 2.0, 1), "R3": (30.0, 12.0, 1)}

# farad, with the units of each half of the array
CAPACITORS = {"C1": (189e-15, 2), "C2": (1.25e-12, 4), "C3": (30e-15, 2)}

C1_STEP = 1.1
C1_RANGE = (60e-15, 400e-15)
ITERATIONS = 12

OP_PARAMETERS = ("gm", "gds", "gmb", "ids", "vds", "vgs", "vdss", "cgg", "cgsol", "cgdol",
                 "cdd", "css", "cjd", "cjs")


class SizingError(RuntimeError):
    pass


def corners(path=LIMITS):
    spec = tomllib.loads(Path(path).read_text())
    result = {}
    for corner in spec["corner"]:
        result[corner["name"]] = {
            "process": corner["process"], "temp": corner["temp"],
            "vtia": corner["params"]["vtia"],
            "res": {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ"),
            "cap": {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ"),
        }
    return result


def header(corner):
    return (f".lib {MODELS}/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".lib {MODELS}/models/cornerRES.lib {corner['res']}\n"
            f".lib {MODELS}/models/cornerCAP.lib {corner['cap']}\n"
            f".temp {corner['temp']}\n.option reltol=1e-5\n")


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
    return {"generated": "written by python3 -m blocks.tia.sizing", "ibias": IBIAS,
            "m1_w_um": TRANSISTORS["M1"][1], "parts": parts}


# operating points

def op_deck(sizes, corner):
    lines = [f"* tia operating point\n{header(corner)}", tia.schematic(sizes),
             f"Vdd vdd 0 {corner['vtia']}\nIbias ibias 0 {IBIAS}\nVsub sub! 0 0\n",
             f"Cin in 0 {CIN}\nCout out 0 {COUT}\nIin 0 in 0\n",
             "Xdut in out vdd 0 ibias tia\n.control\nop\n"]
    for name in tia.WIRING:
        device = f"@n.xdut.x{name.lower()}.n{sizes['parts'][name]['device']}"
        for parameter in OP_PARAMETERS:
            lines.append(f"let q = {device}[{parameter}]\necho \"OP {name}.{parameter} = $&q\"\n")
    for node in ("in", "out", "xdut.g", "xdut.p", "xdut.s3", "xdut.o5", "xdut.o1"):
        lines.append(f"let q = v({node})\necho \"OP v.{node.split('.')[-1]} = $&q\"\n")
    lines.append("let q = -i(Vdd)\necho \"OP i.vdd = $&q\"\n")
    # low-frequency input resistance from two operating points
    lines.append("dc Iin 0 1e-6 1e-6\nlet q = (v(in)[1] - v(in)[0]) / 1e-6\n"
                 "echo \"OP rin.op = $&q\"\n.endc\n.end\n")
    return "".join(lines)


def operating_point(sizes, corner, run_dir, name):
    out = ngspice(op_deck(sizes, corner), run_dir, name)
    found = values(out, "OP")
    expected = len(tia.WIRING) * len(OP_PARAMETERS) + 9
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
    the output conductance of M1 and M6, and the output stage, from kit operating points."""

    op: dict
    sizes: dict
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

    def nodes(self, s, cin, closed, injected):
        d = self.dev
        gm2, gds2 = d("M2", "gm"), d("M2", "gds")
        c_ing = (self.capacitor("C1") if self.c1 else 0.0) + d("M1", "cgdol")
        c_in = cin + self.drain("M1") + self.drain("M6") + d("M2", "css")
        c_g = (d("M1", "cgg") + d("M1", "cgsol") + self.gate("M5") + self.gate("M3")
               + self.drain("M2"))
        c_p = (self.capacitor("C2") + self.gate("M2") + self.drain("M3") + self.gate("M4")
               + self.drain("M4") + self.drain("M9"))
        gm3e = d("M3", "gm") / (1 + (d("M3", "gm") + d("M3", "gmb")) * self.resistor("R2"))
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
        d = self.dev
        _, v_g = self.nodes(s, self.cin, closed=True, injected=1.0)
        i5 = d("M5", "gm") * v_g
        y_o5 = d("M7", "gm") + d("M7", "gds") + d("M5", "gds") + s * (
            self.drain("M5") + self.gate("M7") + self.drain("M7") + self.gate("M8"))
        i8 = d("M8", "gm") * i5 / y_o5
        c_out = self.capacitor("C3") + COUT
        r3 = self.resistor("R3")
        y_o1 = (1 / self.resistor("RL") + d("M8", "gds") + s * self.drain("M8")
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


def predict(op, sizes, c1=True):
    model = Model(op, sizes, c1=c1)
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
    """The design's own targets at every corner; returns the faults."""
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
    """Margin of M6 above its saturation voltage, and the drop on R2."""
    return {
        "m6_margin_v": vtia - op["v"]["in"] - op["M6"]["vdss"],
        "r2_drop_v": vtia - op["v"]["s3"],
    }


def run(run_dir, out, quiet=False):
    run_dir = Path(run_dir)
    all_corners = corners()
    typical = all_corners["tt"]

    passives = {}
    for name, (target, w, units) in RESISTORS.items():
        passives[name] = realize_resistor(name, target, w, units, typical, run_dir / "passives")
    for name, (target, units) in CAPACITORS.items():
        passives[name] = realize_capacitor(name, target, units, typical, run_dir / "passives")
    sizes = sizes_for(passives)

    ops = {name: operating_point(sizes, corner, run_dir / "op", name)
           for name, corner in all_corners.items()}

    # C1 trades margin against bandwidth; its operating point does not depend on it
    history = []
    for _ in range(ITERATIONS):
        table = {name: predict(op, sizes) for name, op in ops.items()}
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
    without = {name: predict(op, sizes, c1=False) for name, op in ops.items()}
    rooms = {name: headroom(op, all_corners[name]["vtia"]) for name, op in ops.items()}

    report(sizes, ops, table, without, rooms, history, quiet)
    if faults:
        raise SizingError("targets not met after sizing: " + "; ".join(faults))
    cold = rooms["ss_cold"]
    if cold["m6_margin_v"] < HEADROOM:
        raise SizingError(f"M6 has {cold['m6_margin_v'] * 1000:.0f} mV above saturation at ss_cold")
    if cold["r2_drop_v"] < R2_DROP:
        raise SizingError(f"R2 drops {cold['r2_drop_v'] * 1000:.0f} mV at ss_cold")

    sizes["predicted"] = {name: {"with_c1": table[name], "without_c1": without[name],
                                 "headroom": rooms[name]} for name in table}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizes, indent=1, sort_keys=True) + "\n")
    return sizes, ops


def report(sizes, ops, table, without, rooms, history, quiet):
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
        print("  corner   " + " ".join(f"{k:>15s}" for k in keys))
        for corner, figures in data.items():
            print(f"  {corner:8s} " + " ".join(
                f"{figures[k]:15.3f}" if figures[k] is not None else f"{'none':>15s}" for k in keys))
    print("operating points")
    for corner, op in ops.items():
        room = rooms[corner]
        print(f"  {corner:8s} itia {op['i']['vdd'] * 1e6:6.1f} uA  in {op['v']['in']:.3f} V  "
              f"g {op['v']['g']:.3f} V  p {op['v']['p']:.3f} V  M6 margin "
              f"{room['m6_margin_v'] * 1000:.0f} mV  R2 drop {room['r2_drop_v'] * 1000:.0f} mV  "
              f"rin (op) {op['rin']['op']:.1f} ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.sizing")
    parser.add_argument("--out", default="build/tia/sizes.json")
    parser.add_argument("--run", default="build/tia/sizing")
    args = parser.parse_args(argv)
    try:
        run(args.run, args.out)
    except SizingError as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
