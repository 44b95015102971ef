#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

# sign-off starts this file as a script, so the checkout it lies in goes ahead of any installed copy
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from checkercell import spice  # noqa: E402
import tia_loop  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class DeckError(Exception):
    pass


def check_ldo(path):
    """The LDO netlist at path must define .subckt ldo once, with the ports in the order in which the
    decks instantiate it, that of the sign-off's [[cell]]."""
    try:
        ports = tia_loop.ldo_ports(path)
    except (tia_loop.ProbeError, UnicodeDecodeError) as error:
        raise DeckError(str(error)) from None
    if ports != tia_loop.LDO_PORTS:
        raise DeckError(f"ldo has the ports {' '.join(ports)}, but the decks connect "
                        f"{' '.join(tia_loop.LDO_PORTS)} in that order")


def testbench(deck, header, cells):
    """The deck with the header and every netlist of cells included after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError("the deck has no title line")
    ends = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*\.end\s*", line, re.I)]
    if not ends:
        raise DeckError("the deck has no .end line")
    includes = [f'.include "{Path(path).resolve()}"' for path in [header, *cells]]
    return "\n".join([lines[0], *includes, *lines[1:ends[0]], ".end"]) + "\n"


def figures(output):
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} = {text} is not finite")
        found[name] = value
    if not found:
        raise DeckError("the deck printed no figure")
    return found


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def run(deck_path, ldo, netlist, header, folder):
    check_ldo(ldo)
    for path, what in ((netlist, "netlist"), (header, "header")):
        if not Path(path).is_file():
            raise DeckError(f"no {what} at {path}")
    try:
        deck = Path(deck_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read the deck: {error}") from None
    name = Path(deck_path).stem
    try:
        done = spice.run(testbench(deck, header, [netlist, ldo]), folder, name).check()
    except spice.SpiceError as error:
        raise DeckError(f"the simulation failed: {error}") from None
    return figures(done.output)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="A bench deck of the TIA with the TIA's supply from an LDO netlist, for the sign-off while "
                    "the LDO has no layout of its own.")
    parser.add_argument("deck", help="the bench deck, which instantiates ldo and tia by position")
    parser.add_argument("--ldo", required=True, help="netlist that defines .subckt ldo")
    options = parser.parse_args(argv)
    try:
        found = run(options.deck, options.ldo, setting("SIGNOFF_NETLIST"), setting("SIGNOFF_HEADER"),
                    setting("SIGNOFF_DIR"))
    except DeckError as error:
        print(f"with_ldo: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
