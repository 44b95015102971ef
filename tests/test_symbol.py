import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from blocks.tia import tia
from checkercell import build
from checkercell.symbol import subckt_ports, symbol_text, write_symbol

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / KIT / "libs.tech" / "xschem" / "xschemrc"
NGSPICE = PDK_ROOT / KIT / "libs.tech" / "ngspice"
MODELS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
          ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
HEADER = "v {xschem version=3.4.5 file_version=1.2}"

TIA_PORTS = [("in", "in"), ("out", "out"), ("vdd", "inout")]
TIA_NETLIST = ".subckt tia in out vdd\nR1 in out 1k\n.ends tia\n"
PIN_LINE = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+) pinnumber=(\d+)\}$")
LISTED = re.compile(r"^\s*\d+ : (.*)$")
INCLUDE = re.compile(r'\.include\s+(?:"([^"]+)"|(\S+))', re.IGNORECASE)
MESSAGE = re.compile(r"error|warning|unable to", re.IGNORECASE)


def pins(text):
    found = []
    for line in text.splitlines():
        match = PIN_LINE.match(line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.group(1, 2, 3, 4))
            name, direction, number = match.group(5, 6, 7)
            found.append((name, direction, int(number), (x1 + x2) / 2, (y1 + y2) / 2))
    return found


# spice reading

@dataclass
class Deck:
    subckts: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    includes: list = field(default_factory=list)


def parse(text):
    """Subcircuits, top-level instances and includes of a netlist; any other line is refused."""
    deck = Deck()
    body = None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()

        if body is not None:
            if key == ".ends":
                body = None
            elif key.startswith("."):
                raise ValueError(f"unparsed line in a subcircuit: {line!r}")
            else:
                body.append(tuple(words))
            continue

        if key == ".subckt" and len(words) >= 3:
            if words[1] in deck.subckts:
                raise ValueError(f"subcircuit {words[1]} defined twice")
            body = []
            deck.subckts[words[1]] = (tuple(words[2:]), body)
        elif key == ".include":
            match = INCLUDE.fullmatch(line)
            if not match:
                raise ValueError(f"unparsed include: {line!r}")
            deck.includes.append(Path(match.group(1) or match.group(2)))
        elif key in (".global", ".end"):
            pass
        elif key.startswith("x") and len(words) >= 3:
            if words[0] in deck.instances:
                raise ValueError(f"instance {words[0]} given twice")
            deck.instances[words[0]] = (tuple(words[1:-1]), words[-1])
        else:
            raise ValueError(f"unparsed line: {line!r}")

    if body is not None:
        raise ValueError("subcircuit without .ends")
    return deck


def compare(text, netlists):
    """Differences between a netlist of one instance per cell and the cells' own netlists."""
    try:
        deck = parse(text)
    except ValueError as exc:
        return [f"netlist: {exc}"]
    reference = {}
    for spice in netlists.values():
        reference.update(parse(spice).subckts)

    problems = []
    defined = dict(deck.subckts)
    for path in deck.includes:
        if not path.is_file():
            problems.append(f"included netlist {path} is missing")
            continue
        try:
            included = parse(path.read_text())
        except ValueError as exc:
            problems.append(f"{path}: {exc}")
            continue
        for name, definition in included.subckts.items():
            if name in defined:
                problems.append(f"subcircuit {name} defined twice")
            defined[name] = definition

    # nets are named after the cell and port, so port order shows on the line
    for cell in netlists:
        ports = reference[cell][0]
        expected = (tuple(f"{cell}_{port}" for port in ports), cell)
        found = deck.instances.get(f"x{cell}")
        if found is None:
            problems.append(f"no instance of {cell}")
        elif found != expected:
            problems.append(f"x{cell} connects {' '.join(found[0])} to {found[1]}, "
                            f"expected {' '.join(expected[0])} to {cell}")
        if cell not in defined:
            problems.append(f"no subcircuit {cell}")

    for name, (ports, body) in defined.items():
        if name not in reference:
            problems.append(f"subcircuit {name} is in none of the cells' netlists")
        elif ports != reference[name][0]:
            problems.append(f"subcircuit {name} has ports {' '.join(ports)}, "
                            f"expected {' '.join(reference[name][0])}")
        elif sorted(body) != sorted(reference[name][1]):
            problems.append(f"subcircuit {name} holds {len(body)} devices unlike "
                            f"the {len(reference[name][1])} of the cell's netlist")

    extra = sorted(set(deck.instances) - {f"x{cell}" for cell in netlists})
    if extra:
        problems.append(f"instances of no cell: {' '.join(extra)}")
    return problems


# a user's schematic

def cell_netlists():
    netlists = {name: module.schematic(params) for name, (module, params) in build.CELLS.items()}
    netlists["tia"] = tia.schematic(tia.load())
    return netlists


def library(folder, netlists, symbols=ROOT / "xschem"):
    """Symbols and netlists laid out as xschem/ and build/spice/ of a checkout after make."""
    # a space in the path catches an include that ngspice would split
    checkout = folder / "checkercell lib"
    symbol_folder = checkout / "xschem"
    spice_folder = checkout / "build" / "spice"
    symbol_folder.mkdir(parents=True)
    spice_folder.mkdir(parents=True)
    for cell, spice in netlists.items():
        shutil.copy(Path(symbols) / f"{cell}.sym", symbol_folder)
        (spice_folder / f"{cell}.spice").write_text(spice)
    return symbol_folder


def schematic(folder, symbol_folder, cells):
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    for row, cell in enumerate(cells):
        top = 300 * row
        lines.append(f"C {{{cell}.sym}} 0 {top} 0 0 {{name=x{cell}}}")
        for name, _, _, x, y in pins((symbol_folder / f"{cell}.sym").read_text()):
            lines.append(f"C {{iopin.sym}} {x:g} {top + y:g} 0 0 "
                         f"{{name=p_{cell}_{name} lab={cell}_{name}}}")
    (folder / "top.sch").write_text("\n".join(lines) + "\n")


def run_xschem(folder, symbol_folder):
    """Netlist top.sch with the kit's xschemrc and an empty home; returns the messages and netlist."""
    xschem = shutil.which("xschem")
    assert xschem is not None, "xschem not found on PATH"
    assert XSCHEMRC.is_file(), f"no {XSCHEMRC}"

    home = folder / "home"
    home.mkdir()
    out = folder / "netlist"
    out.mkdir()
    log = folder / "xschem.log"
    env = dict(os.environ, HOME=str(home), PWD=str(folder), PDK_ROOT=str(PDK_ROOT), PDK=KIT,
               XSCHEM_USER_LIBRARY_PATH=str(symbol_folder))
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "-o", str(out), "-l", str(log), "top.sch"],
        cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)

    messages = result.stdout + result.stderr + (log.read_text() if log.is_file() else "")
    problems = [f"xschem: {line.strip()}" for line in messages.splitlines() if MESSAGE.search(line)]
    if result.returncode != 0:
        problems.append(f"xschem exited with {result.returncode}")
    netlist = out / "top.spice"
    return problems, netlist.read_text() if netlist.is_file() else None


def netlist_problems(folder, symbol_folder, netlists):
    schematic(folder, symbol_folder, list(netlists))
    return check_netlist(folder, symbol_folder, netlists)


def check_netlist(folder, symbol_folder, netlists):
    problems, text = run_xschem(folder, symbol_folder)
    if text is None:
        return problems + ["xschem wrote no netlist"]
    return problems + compare(text, netlists)


def listing(folder, name, body):
    """Device lines of a deck after ngspice has expanded every subcircuit."""
    assert shutil.which("ngspice") is not None, "ngspice not found on PATH"
    folder.mkdir()
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    lines = [f"* {name}"]
    lines += [f'.lib "{NGSPICE / "models" / model}" {section}' for model, section in MODELS]
    lines += [".control", "listing e", "quit", ".endc", body]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"error", output, re.IGNORECASE), output

    devices = []
    for line in result.stdout.splitlines():
        match = LISTED.match(line)
        if match and not match.group(1).startswith((".", "*")):
            devices.append(match.group(1).split())
    assert devices, output
    return sorted(devices)


# symbol text

def test_pins_in_given_order():
    text = symbol_text("tia", TIA_PORTS)

    assert text.startswith("v {xschem version=3.4.5 file_version=1.2}\n")
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text
    assert "T {tia} " in text
    assert [line for line in text.splitlines()
            if line.startswith("spice_sym_def=") and "tia.spice" in line]

    found = pins(text)
    assert [(name, direction, number) for name, direction, number, _, _ in found] == [
        ("in", "in", 1), ("out", "out", 2), ("vdd", "inout", 3)]

    # inputs and supplies left, outputs right
    x = {name: px for name, _, _, px, _ in found}
    assert x["in"] < 0 and x["vdd"] < 0 and x["out"] > 0


def test_same_input_same_bytes(tmp_path):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(TIA_NETLIST)
    first = tmp_path / "a.sym"
    second = tmp_path / "b.sym"
    write_symbol(first, "tia", TIA_PORTS, netlist)
    write_symbol(second, "tia", list(TIA_PORTS), netlist)

    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == symbol_text("tia", TIA_PORTS).encode()


@pytest.mark.parametrize("ports", [
    [("in", "in"), ("out", "output")],
    [("in", "In")],
    [("in", "")],
    [],
    [("in", "in"), ("out", "out"), ("in", "inout")],
    [("in put", "in")],
    [("in",)],
])
def test_bad_ports_raise(ports):
    with pytest.raises(ValueError):
        symbol_text("tia", ports)


@pytest.mark.parametrize("cell", ["tia[1]", "tia x", "tia.v2", "1tia", "", None])
def test_bad_cell_names_raise(cell):
    with pytest.raises(ValueError):
        symbol_text(cell, TIA_PORTS)


def test_subckt_ports_read_continuations_and_parameters():
    text = "* cells\n.subckt other a b\n.ends other\n.SUBCKT tia in\n+ out vdd w=1u\n.ends tia\n"
    assert subckt_ports(text, "tia") == ["in", "out", "vdd"]


@pytest.mark.parametrize("netlist", [
    None,
    "",
    ".subckt tia_r1 in out vdd\n.ends tia_r1\n",
    ".subckt tia\n.ends tia\n",
    ".subckt tia out in vdd\nR1 in out 1k\n.ends tia\n",
    ".subckt tia in out\nR1 in out 1k\n.ends tia\n",
    ".subckt tia in out vdd vss\nR1 in out 1k\n.ends tia\n",
], ids=["missing", "empty", "other cell", "no ports", "order", "fewer", "more"])
def test_symbol_without_matching_netlist_is_refused(tmp_path, netlist):
    path = tmp_path / "tia.spice"
    if netlist is not None:
        path.write_text(netlist)
    with pytest.raises(ValueError):
        write_symbol(tmp_path / "tia.sym", "tia", TIA_PORTS, path)
    assert not (tmp_path / "tia.sym").exists()


# the checker on hand-written netlists

CELL_NETLIST = ".subckt cell_a p q\nR1 p q 1k\nR2 p q 2k\n.ends cell_a\n"


def written(folder, text):
    path = folder / "cell a.spice"
    path.write_text(text)
    return f'** top\nxcell_a cell_a_p cell_a_q cell_a\n.include "{path}"\n.end\n'


def test_compare_accepts_matching_netlist(tmp_path):
    assert compare(written(tmp_path, CELL_NETLIST), {"cell_a": CELL_NETLIST}) == []


@pytest.mark.parametrize("netlist", [
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n.subckt cell_a p q\n.ends\n.end\n",
    "** top\nxcell_a cell_a_q cell_a_p cell_a\n.subckt cell_a p q\nR1 p q 1k\nR2 p q 2k\n.ends\n.end\n",
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n?\n.end\n",
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n.include /nowhere/cell_a.spice\n.end\n",
    "** top\n.subckt cell_a p q\nR1 p q 1k\nR2 p q 2k\n.ends\n.end\n",
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n.subckt cell_a q p\nR1 p q 1k\nR2 p q 2k\n.ends\n.end\n",
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n.subckt cell_a p q\nR1 p q 1k\n.ends\n.end\n",
    "** top\nxcell_a cell_a_p cell_a_q cell_a\n.subckt cell_a p q\nR1 p q 1k\nR2 p q 2k\n",
    "",
], ids=["empty subckt", "nets swapped", "tcl error", "missing include", "no instance",
        "ports swapped", "device missing", "no ends", "empty"])
def test_compare_finds_fault(netlist):
    assert compare(netlist, {"cell_a": CELL_NETLIST})


def test_compare_finds_unquoted_path_with_space(tmp_path):
    text = written(tmp_path, CELL_NETLIST).replace('"', "")
    assert compare(text, {"cell_a": CELL_NETLIST})


def test_compare_finds_subckt_twice(tmp_path):
    text = written(tmp_path, CELL_NETLIST).replace(".end\n", CELL_NETLIST + ".end\n")
    assert compare(text, {"cell_a": CELL_NETLIST})


# xschem

def test_pin_order_follows_netlist_not_placement(tmp_path):
    ports = [("out", "out"), ("vss", "inout"), ("in", "in"), ("vdd", "inout")]
    netlists = {"probe_cell": ".subckt probe_cell out vss in vdd\n"
                              "R1 in out 1k\nR2 vdd vss 1k\n.ends probe_cell\n"}
    generated = tmp_path / "generated"
    generated.mkdir()
    (generated / "probe_cell.spice").write_text(netlists["probe_cell"])
    write_symbol(generated / "probe_cell.sym", "probe_cell", ports, generated / "probe_cell.spice")

    symbol_folder = library(tmp_path, netlists, generated)
    assert netlist_problems(tmp_path, symbol_folder, netlists) == []


def test_every_symbol_netlists_to_its_cell(tmp_path):
    netlists = cell_netlists()
    symbol_folder = library(tmp_path, netlists)
    assert netlist_problems(tmp_path, symbol_folder, netlists) == []


def test_missing_symbol_fails(tmp_path):
    netlists = cell_netlists()
    symbol_folder = library(tmp_path, netlists)
    schematic(tmp_path, symbol_folder, list(netlists))
    (symbol_folder / "cmim_array.sym").unlink()

    problems = check_netlist(tmp_path, symbol_folder, netlists)
    assert "no instance of cmim_array" in problems, problems


def test_cell_without_netlist_fails(tmp_path):
    netlists = cell_netlists()
    symbol_folder = library(tmp_path, netlists)
    (symbol_folder.parent / "build" / "spice" / "tia.spice").unlink()

    problems = netlist_problems(tmp_path, symbol_folder, netlists)
    assert "no subcircuit tia" in problems, problems


def test_ngspice_expands_symbols_like_cell_netlists(tmp_path):
    netlists = cell_netlists()
    symbol_folder = library(tmp_path, netlists)
    schematic(tmp_path, symbol_folder, list(netlists))
    problems, text = run_xschem(tmp_path, symbol_folder)
    assert problems == [] and text is not None, problems

    # the same instances written straight from the cells' netlists
    spice_folder = symbol_folder.parent / "build" / "spice"
    lines = []
    for cell, spice in netlists.items():
        ports = parse(spice).subckts[cell][0]
        lines.append(f'.include "{spice_folder / cell}.spice"')
        lines.append(f"x{cell} {' '.join(f'{cell}_{port}' for port in ports)} {cell}")
    lines.append(".end")

    symbols = listing(tmp_path / "symbols", "symbols", text)
    cells = listing(tmp_path / "cells", "cells", "\n".join(lines))
    assert symbols == cells
