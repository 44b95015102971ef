from pathlib import Path
import re

DIRECTIONS = ("in", "out", "inout")
HEADER = "v {xschem version=3.4.5 file_version=1.2}"

PITCH = 20
STUB = 20
PIN_HALF = 2.5
CHAR_WIDTH = 6
MIN_HALF_WIDTH = 60

# names end up unquoted inside xschem property strings and on spice lines
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]:<>-]*")

# cell names also go into file names and a tcl command
CELL_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# the netlist folder seen from the folder of the committed symbols
NETLIST_FOLDER = ("..", "build", "spice")


def _number(value):
    return f"{value:g}"


def _check_name(name, what):
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        raise ValueError(f"bad {what} name {name!r}")


def _check_ports(cell, ports):
    if not isinstance(cell, str) or not CELL_PATTERN.fullmatch(cell):
        raise ValueError(f"bad cell name {cell!r}")
    ports = list(ports)
    if not ports:
        raise ValueError(f"{cell}: no ports")

    seen = set()
    for port in ports:
        if not isinstance(port, (tuple, list)) or len(port) != 2:
            raise ValueError(f"{cell}: port {port!r} is not (name, direction)")
        name, direction = port
        _check_name(name, "port")
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: port {name} has direction {direction!r}, "
                             f"expected one of {', '.join(DIRECTIONS)}")
        if name in seen:
            raise ValueError(f"{cell}: port {name} given twice")
        seen.add(name)
    return ports


def _round_up(value, step):
    return -(-value // step) * step


def _include(cell):
    # xschem 3.4.7 leaves @symref unexpanded in spice_sym_def, so the symbol
    # finds its own folder through the library path. A tcl error in here
    # netlists as a lone "?" and xschem still exits 0.
    folder = " ".join(NETLIST_FOLDER)
    path = (f"[file normalize [file join [file dirname [abs_sym_path {cell}.sym]] "
            f"{folder} {cell}.spice]]")

    # quoted for ngspice, which splits an unquoted path at spaces. xschem
    # writes \\\" in a property value as a plain quote, and drops a bare \".
    quote = r'\\\"'
    return f'spice_sym_def="tcleval(.include {quote}{path}{quote})"'


def subckt_ports(text, cell):
    """Ports of the .subckt named cell in a spice netlist."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        if not ports:
            raise ValueError(f"{cell}: .subckt line without ports")
        return ports
    raise ValueError(f"no .subckt {cell} in the netlist")


def symbol_text(cell, ports):
    ports = _check_ports(cell, ports)

    # inputs first on the left, then supplies and bias below them
    left = [name for name, direction in ports if direction == "in"]
    left += [name for name, direction in ports if direction == "inout"]
    right = [name for name, direction in ports if direction == "out"]

    rows = max(len(left), len(right))
    offset = PITCH * ((rows - 1) // 2)
    row_y = {}
    for i, name in enumerate(left):
        row_y[name] = PITCH * i - offset
    for i, name in enumerate(right):
        row_y[name] = PITCH * i - offset

    longest_left = max((len(name) for name in left), default=0)
    longest_right = max((len(name) for name in right), default=0)
    text_width = (longest_left + longest_right) * CHAR_WIDTH + 30
    half_width = max(MIN_HALF_WIDTH, _round_up(text_width, 20) // 2)
    top = -offset - PITCH
    bottom = PITCH * (rows - 1) - offset + PITCH

    lines = [
        HEADER,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        _include(cell),
        'generated="written by checkercell.symbol from the port list of the cell"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    corners = [(-half_width, top), (half_width, top),
               (half_width, bottom), (-half_width, bottom)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # stubs
    for name, direction in ports:
        y = row_y[name]
        if direction == "out":
            lines.append(f"L 4 {half_width} {y} {half_width + STUB} {y} {{}}")
        else:
            lines.append(f"L 4 {-half_width - STUB} {y} {-half_width} {y} {{}}")

    # pins, in port order so that @pinlist follows it
    for number, (name, direction) in enumerate(ports, start=1):
        y = row_y[name]
        x = half_width + STUB if direction == "out" else -half_width - STUB
        box = " ".join(_number(v) for v in (x - PIN_HALF, y - PIN_HALF,
                                            x + PIN_HALF, y + PIN_HALF))
        lines.append(f"B 5 {box} {{name={name} dir={direction} pinnumber={number}}}")

    # pin names
    for name, direction in ports:
        y = row_y[name]
        if direction == "out":
            lines.append(f"T {{{name}}} {half_width - 5} {y} 0 1 0.2 0.2 {{vcenter=true}}")
        else:
            lines.append(f"T {{{name}}} {-half_width + 5} {y} 0 0 0.2 0.2 {{vcenter=true}}")

    # labels
    lines.append(f"T {{{cell}}} {-half_width} {top - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half_width} {bottom + 5} 0 0 0.2 0.2 {{}}")

    return "\n".join(lines) + "\n"


def write_symbol(path, cell, ports, netlist):
    """Write the symbol of cell after checking its pins against the cell's netlist file."""
    text = symbol_text(cell, ports)
    try:
        spice = Path(netlist).read_text(encoding="utf-8")
    except OSError as exc:
        raise ValueError(f"{cell}: no netlist: {exc}") from None

    names = [name for name, _ in ports]
    found = subckt_ports(spice, cell)
    if found != names:
        raise ValueError(f"{cell}: symbol pins {' '.join(names)} differ from "
                         f"the netlist's ports {' '.join(found)}")
    Path(path).write_text(text, encoding="utf-8", newline="\n")
    return text
