import hashlib
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

DONE = "checkercell: script done"
FAILED = "checkercell: script failed:"

# magic reports many faults as plain messages and goes on, so its output is scanned too
ERROR_PATTERNS = (
    FAILED,
    "Unrecognized layer",
    "Unknown layer",
    "couldn't be read",
    "Can't write",
    "Can't open",
    "is not a valid",
    "No such file",
    "invalid command name",
    "Must specify name",
    "wrong # args",
    "Error",
)

# harmless matches
IGNORED = (
    "Cell (UNNAMED)",
)

# transistor, tap and cap_cmim layers
PAINT_TYPES = {
    "metal1", "metal2", "metal3", "metal4", "metal5", "m6", "m7",
    "via1", "via2", "via3", "via4", "via5", "via6",
    "psd", "nsd", "psc", "nsc", "hvpsd", "hvnsd", "hvpsc", "hvnsc",
    "nwell", "poly", "polycont",
}


# vias that Script.via draws, each metal enclosing it by the kit's value on every side
VIA_METALS = {kind: (tech.VIAS[kind].below, tech.VIAS[kind].above) for kind in ("via1", "via2", "via3", "via4")}
VIA_ENCLOSURE = tech.VIAS["via1"].enclosure_below

# how far the GDS that Magic writes reaches past a painted type: pSD around a p+ tap,
# ThickGateOx around hv diffusion
BLOAT = {"psd": 0.03, "hvpsd": 0.27, "hvnsd": 0.27}


class MagicError(RuntimeError):
    pass


def coordinate(value):
    return f"{tech.snap(value):.3f}"


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.x1 = sorted((tech.snap(self.x0), tech.snap(self.x1)))
        self.y0, self.y1 = sorted((tech.snap(self.y0), tech.snap(self.y1)))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def tcl(self):
        return f"{coordinate(self.x0)} {coordinate(self.y0)} {coordinate(self.x1)} {coordinate(self.y1)}"


def device_params(device, w, l, nf, **extra):
    voltage, _ = tech.flavour(device)
    if l < tech.LMIN[voltage] - 1e-9:
        raise ValueError(f"{device}: l = {l} um is below {tech.LMIN[voltage]} um")
    if w < tech.WMIN - 1e-9:
        raise ValueError(f"{device}: finger width {w} um is below {tech.WMIN} um")
    # the kit's generator rounds sizes to 10 nm, which the netlist would not follow
    for name, value in (("w", w), ("l", l)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise ValueError(f"{device}: {name} = {value} um is not a multiple of 10 nm")
    if nf < 1 or int(nf) != nf:
        raise ValueError(f"{device}: nf must be a positive whole number, not {nf}")
    params = {
        "w": tech.snap(w), "l": tech.snap(l), "nf": int(nf), "m": 1,
        "topc": 1, "botc": 0, "viasrc": 100, "viadrn": 100, "viagate": 0,
        "guard": 0, "full_metal": 1, "conn_gates": 0,
    }
    params.update(extra)
    return params


def device_key(device, params):
    text = device + " " + " ".join(f"{name}={params[name]}" for name in sorted(params))
    return hashlib.sha1(text.encode()).hexdigest()[:10]


@dataclass
class Port:
    """A labelled port rectangle on a metal, in the coordinates of the cell that holds it."""

    net: str
    layer: str
    rect: Rect


@dataclass
class Cell:
    """A drawn primitive or block: its bounding box and ports in its own coordinates, and its script."""

    name: str
    bbox: Rect
    ports: list
    script: "Script"

    def nets(self):
        return list(dict.fromkeys(port.net for port in self.ports))

    def ports_of(self, net):
        found = [port for port in self.ports if port.net == net]
        if not found:
            raise MagicError(f"{self.name} has no port {net}; its ports are {', '.join(self.nets())}")
        return found

    def port(self, net):
        return self.ports_of(net)[0]


@dataclass
class Placed:
    """A cell placed as a subcell, with its bounding box and ports moved to the parent's coordinates."""

    name: str
    cell: Cell
    x: float
    y: float
    mirrored: bool
    bbox: Rect
    ports: list

    def to_parent(self, rect):
        if self.mirrored:
            return Rect(self.x - rect.x1, self.y + rect.y0, self.x - rect.x0, self.y + rect.y1)
        return rect.moved(self.x, self.y)

    nets = Cell.nets
    ports_of = Cell.ports_of
    port = Cell.port


@dataclass
class Script:
    top: str
    lines: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    children: dict = field(default_factory=dict)
    instances: set = field(default_factory=set)
    finishers: list = field(default_factory=list)
    outlines: dict = field(default_factory=dict)
    extent: Rect = None
    unbounded: list = field(default_factory=list)

    def emit(self, line):
        self.lines.append(line)

    def grow(self, rect):
        self.extent = rect if self.extent is None else self.extent.union(rect)

    def paint(self, layer, rect):
        if layer not in PAINT_TYPES:
            raise MagicError(f"paint type {layer} is not one checkercell draws")
        if rect.width <= 0 or rect.height <= 0:
            raise MagicError(f"empty {layer} rectangle {rect.tcl()} in {self.top}")
        self.emit(f"box {rect.tcl()}")
        self.emit(f"paint {layer}")
        self.grow(rect.grown(BLOAT.get(layer, 0.0)))

    def via(self, kind, rect):
        """A via with both metals around it, so that each encloses it on every side."""
        lower, upper = VIA_METALS[kind]
        self.paint(lower, rect.grown(VIA_ENCLOSURE))
        self.paint(upper, rect.grown(VIA_ENCLOSURE))
        self.paint(kind, rect)

    def label(self, name, rect, layer, port=True):
        self.emit(f"box {rect.tcl()}")
        self.emit(f"label {name} c {layer}")
        if port:
            self.emit("port make")
            self.emit("port use signal")
            self.emit("port class inout")
            self.ports.append(Port(name, layer, rect))

    def pin(self, port, net=None):
        """Labels a port of a placed cell as a port of this cell, on metal drawn in this cell."""
        self.paint(port.layer, port.rect)
        self.label(net or port.net, port.rect, port.layer)

    def device(self, device, params, outline=None):
        """Registers a kit device cell; outline is its bounding box in its own coordinates."""
        key = device_key(device, params)
        if key not in self.devices:
            self.devices[key] = (device, params)
        if outline is not None:
            self.outlines[key] = outline
        return key

    def place(self, key, x, y, instance):
        if instance in self.instances:
            raise MagicError(f"instance {instance} is placed twice in {self.top}")
        self.instances.add(instance)
        self.emit(f"box {coordinate(x)} {coordinate(y)} {coordinate(x)} {coordinate(y)}")
        self.emit(f"getcell $dev({key}) child 0 0 parent {coordinate(x)} {coordinate(y)}")
        self.emit(f"identify {instance}")
        if key in self.outlines:
            self.grow(self.outlines[key].moved(x, y))
        else:
            self.unbounded.append(instance)

    def place_cell(self, cell, x, y, instance, mirror=False):
        """Places a built cell with its origin at (x, y), mirrored about the vertical axis through x if asked."""
        name = cell.script.top
        if name == self.top:
            raise MagicError(f"{self.top} cannot hold itself")
        known = self.children.get(name)
        if known is not None and known is not cell.script and known.lines != cell.script.lines:
            raise MagicError(f"two different cells are named {name} in {self.top}, "
                             f"and Magic cell names are global in a run")
        if instance in self.instances:
            raise MagicError(f"instance {instance} is placed twice in {self.top}")
        self.children[name] = known or cell.script
        self.instances.add(instance)

        orientation = " h" if mirror else ""
        self.emit(f"box {coordinate(x)} {coordinate(y)} {coordinate(x)} {coordinate(y)}")
        self.emit(f"getcell {name}{orientation} child 0 0 parent {coordinate(x)} {coordinate(y)}")
        self.emit(f"identify {instance}")

        placed = Placed(instance, cell, tech.snap(x), tech.snap(y), mirror, None, [])
        placed.bbox = placed.to_parent(cell.bbox)
        placed.ports = [Port(port.net, port.layer, placed.to_parent(port.rect)) for port in cell.ports]
        self.grow(placed.bbox)
        return placed

    def finish(self, step):
        """A step that the build applies to the written GDS, once however often it is asked for."""
        if step not in self.finishers:
            self.finishers.append(step)

    def cell(self):
        if self.unbounded:
            raise MagicError(f"{self.top}: no outline known for {', '.join(self.unbounded)}")
        if self.extent is None:
            raise MagicError(f"{self.top} draws nothing")
        if not self.ports:
            raise MagicError(f"{self.top} labels no port")
        return Cell(self.top, self.extent, list(self.ports), self)

    def hierarchy(self):
        """Subcell scripts below this one, each once, every child ahead of its parent."""
        order = {}
        for child in self.children.values():
            for script in child.hierarchy() + [child]:
                known = order.get(script.top)
                if known is not None and known is not script and known.lines != script.lines:
                    raise MagicError(f"two different cells are named {script.top} below {self.top}")
                order.setdefault(script.top, script)
        return list(order.values())

    def all_devices(self):
        devices = {}
        for script in self.hierarchy() + [self]:
            devices.update(script.devices)
        return devices

    def all_finishers(self):
        steps = []
        for script in self.hierarchy() + [self]:
            steps += [step for step in script.finishers if step not in steps]
        return steps

    def text(self, mag_dir, gds_path):
        subcells = self.hierarchy()
        if any(script.top == self.top for script in subcells):
            raise MagicError(f"{self.top} is also the name of one of its subcells")
        devices = self.all_devices()

        # a made device name that repeats means two parameter sets hashed alike in the kit's generator
        out = [f"cellname create {self.top}", f"load {self.top} -silent", "box 0 0 0 0", "snap internal",
               "set made {}"]
        for key, (device, params) in devices.items():
            args = " ".join(f"{name} {value}" for name, value in params.items())
            out.append(f"set dev({key}) [magic::gencell_makecell sg13g2::{device} {args}]")
            out.append(f"if {{[lsearch -exact $made $dev({key})] >= 0}} "
                       f"{{error \"device cell $dev({key}) made from two parameter sets\"}}")
            out.append(f"lappend made $dev({key})")

        # cells are created before they are loaded, so that no file of the same name is read
        for script in subcells + [self]:
            if script is not self:
                out.append(f"cellname create {script.top}")
            out.append(f"load {script.top} -silent")
            out.append("box 0 0 0 0")
            out.append("units microns")
            out.extend(script.lines)
        out.append(f"load {self.top} -silent")
        out.append(f"cd {mag_dir}")
        cells = " ".join([self.top] + [script.top for script in subcells]
                         + [f"$dev({key})" for key in devices])
        out.append(f"writeall force {cells}")
        out.append(f"gds write {gds_path}")
        body = "\n".join("    " + line for line in out)
        return (f"if {{[catch {{\n{body}\n}} err]}} {{\n"
                f"    puts stdout \"{FAILED} $err\"\n"
                f"    quit -noprompt\n}}\n"
                f"puts stdout \"{DONE}\"\nquit -noprompt\n")


def scan(output):
    faults = []
    for line in output.splitlines():
        if any(skip in line for skip in IGNORED):
            continue
        if any(pattern in line for pattern in ERROR_PATTERNS):
            faults.append(line.strip())
    if DONE not in output:
        faults.append("magic stopped before the end of the script")
    return faults


def run(script_text, run_dir, name, timeout=600):
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script_text)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(tcl)]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise MagicError(f"magic ran past {timeout} s on {tcl}") from exc
    output = result.stdout + result.stderr
    (run_dir / f"{name}.out").write_text(output)
    faults = scan(output)
    if result.returncode != 0:
        faults.append(f"magic exited with {result.returncode}")
    if faults:
        raise MagicError(f"magic failed on {tcl}:\n  " + "\n  ".join(faults[:20]))
    return output
