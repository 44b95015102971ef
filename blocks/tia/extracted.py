import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import placement

# nets at ac ground in every bench
GROUNDS = ("vss", "vdd", "0", "sub!", "gnd")

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum]?)(?:f|farad)?$", re.I)


class ExtractionError(RuntimeError):
    pass


def farad(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"cannot read the capacitance {text!r}")
    scale = 1e6 if match.group(2).lower() == "meg" else UNITS[match.group(2).lower()]
    value = float(match.group(1)) * scale
    if not math.isfinite(value) or value < 0:
        raise ExtractionError(f"capacitance {text!r} is not a finite positive value")
    return value


def net_of(piece):
    """The net a piece of rc extraction belongs to: g__label6xn38 is a piece of g, x1.g of x1.g."""
    return piece.split("__", 1)[0]


def node_farad(text, nodes=placement.NODES):
    """Wiring capacitance of each node in an extracted netlist, split into ground and coupling."""
    found = {node: {"ground": 0.0, "coupling": 0.0} for node in nodes}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise ExtractionError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        ends = [net_of(words[1]), net_of(words[2])]
        value = farad(words[3])
        seen.update(ends)
        if ends[0] == ends[1]:
            continue
        for here, there in (ends, ends[::-1]):
            if here in found:
                found[here]["ground" if there in GROUNDS else "coupling"] += value
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise ExtractionError(f"no capacitor on {', '.join(missing)} in the extracted netlist")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.extracted")
    parser.add_argument("netlist", help="netlist extracted by the sign-off, e.g. build/signoff/frontend/netlists/tia.spice")
    parser.add_argument("--estimate", default=str(placement.ESTIMATE))
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise ExtractionError(f"cannot read {args.netlist}: {error}") from None
        found = node_farad(text)
        estimate = placement.load(args.estimate)
    except (ExtractionError, placement.PlacementError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1

    print(f"{'node':6s} {'ground fF':>10s} {'coupling fF':>12s} {'total fF':>9s} {'estimate fF':>12s}")
    for node, parts in found.items():
        total = parts["ground"] + parts["coupling"]
        print(f"{node:6s} {parts['ground'] * 1e15:10.2f} {parts['coupling'] * 1e15:12.2f} {total * 1e15:9.2f} "
              f"{estimate[node] * 1e15:12.2f}")
    if args.json:
        Path(args.json).write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
