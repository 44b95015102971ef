import argparse
import json
import sys
from pathlib import Path

from checkercell import netlist, symbol
from checkercell.cells import cmim, rppd

HERE = Path(__file__).resolve().parent
SIZES = HERE / "sizes.json"
PORTS = [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout"), ("ibias", "in")]

# terminals of every transistor: drain gate source body
WIRING = {
    "MB": ("ibias", "ibias", "vdd", "vdd"),
    "M6": ("in", "ibias", "vdd", "vdd"),
    "M9": ("p", "ibias", "vdd", "vdd"),
    "M1": ("in", "g", "vss", "vss"),
    "M2": ("g", "p", "in", "in"),
    "M3": ("p", "g", "s3", "s3"),
    "M4": ("p", "p", "vss", "vss"),
    "M5": ("o5", "g", "vss", "vss"),
    "M7": ("o5", "o5", "s78", "vdd"),
    "M8": ("o1", "o5", "s78", "vdd"),
    "M10": ("s78", "bc", "vdd", "vdd"),
}

# ends of every passive: a single resistor is the array's A and B in series,
# a single capacitor its A and B in parallel
PASSIVES = {
    "R1": ("g", "vss"),
    "R2": ("vdd", "s3"),
    "RL": ("o1", "vss"),
    "R3": ("o1", "out"),
    "C1": ("in", "g"),
    "C2": ("p", "vss"),
    "C3": ("out", "vss"),
    "RF": ("ibias", "bc"),
    "CF": ("bc", "vdd"),
}


def load(path=SIZES):
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise ValueError(f"cannot read the TIA sizes {path}: {exc}") from exc
    missing = [name for name in list(WIRING) + list(PASSIVES) if name not in sizes["parts"]]
    if missing:
        raise ValueError(f"{path} has no size for {', '.join(missing)}")
    return sizes


# R3 is ratioed to nothing, so its array goes without the dummy units, which at its 4 um width
# would widen the row of the output stage by 8 um
UNMATCHED = ("R3",)


def resistor_params(name, part):
    return rppd.RppdParams(name=f"tia_{name.lower()}", w=part["w"], l=part["l"],
                           units=part["units"], units_b=part["units"], dummies=name not in UNMATCHED)


def capacitor_params(name, part):
    return cmim.CmimParams(name=f"tia_{name.lower()}", w=part["w"], l=part["l"], units=part["units"],
                           dummies=False)


def schematic(sizes):
    """The TIA and the primitive arrays it instantiates."""
    parts = sizes["parts"]
    blocks, lines = [], []
    for name, (drain, gate, source, body) in WIRING.items():
        part = parts[name]
        lines.append(netlist.mos(name, drain, gate, source, body, part["device"],
                                 part["w"], part["l"], part["ng"]))
    for name, (a, b) in PASSIVES.items():
        if name.startswith("R"):
            params = resistor_params(name, parts[name])
            blocks.append(rppd.schematic(params))
            lines.append(f"X{name} {a} {name.lower()}_mid {name.lower()}_mid {b} {params.name}")
        else:
            params = capacitor_params(name, parts[name])
            blocks.append(cmim.schematic(params))
            lines.append(f"X{name} {a} {a} {b} {params.name}")
    top = netlist.subckt("tia", [name for name, _ in PORTS], lines)
    return "".join(blocks) + top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.tia")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        sizes = load(args.sizes)
    except (ValueError, KeyError) as exc:
        print(f"tia: {exc}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "xschem").mkdir(parents=True, exist_ok=True)
    (out / "spice" / "tia.spice").write_text(schematic(sizes))
    symbol.write_symbol(out / "xschem" / "tia.sym", "tia", PORTS, out / "spice" / "tia.spice")
    print(f"tia: {out / 'spice' / 'tia.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
