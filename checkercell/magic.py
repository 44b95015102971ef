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
    "metal1", "metal2", "metal3", "metal4", "metal5", "m6",
    "via1", "via2", "via3", "via4", "via5",
    "psd", "nsd", "psc", "nsc", "hvpsd", "hvnsd", "hvpsc", "hvnsc",
    "nwell", "poly", "polycont",
}


VIA_METALS = {
    "via1": ("metal1", "metal2"),
    "via2": ("metal2", "metal3"),
    "via3": ("metal3", "metal4"),
    "via4": ("metal4", "metal5"),
}
VIA_ENCLOSURE = 0.05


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
class Script:
    top: str
    lines: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)

    def emit(self, line):
        self.lines.append(line)

    def paint(self, layer, rect):
        if layer not in PAINT_TYPES:
            raise MagicError(f"paint type {layer} is not one checkercell draws")
        if rect.width <= 0 or rect.height <= 0:
            raise MagicError(f"empty {layer} rectangle {rect.tcl()} in {self.top}")
        self.emit(f"box {rect.tcl()}")
        self.emit(f"paint {layer}")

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

    def device(self, device, params):
        key = device_key(device, params)
        if key not in self.devices:
            self.devices[key] = (device, params)
        return key

    def place(self, key, x, y, instance):
        self.emit(f"box {coordinate(x)} {coordinate(y)} {coordinate(x)} {coordinate(y)}")
        self.emit(f"getcell $dev({key}) child 0 0 parent {coordinate(x)} {coordinate(y)}")
        self.emit(f"identify {instance}")

    def text(self, mag_dir, gds_path):
        out = [f"load {self.top} -silent", "box 0 0 0 0", "snap internal"]
        for key, (device, params) in self.devices.items():
            args = " ".join(f"{name} {value}" for name, value in params.items())
            out.append(f"set dev({key}) [magic::gencell_makecell sg13g2::{device} {args}]")
        out.append(f"load {self.top} -silent")
        out.append("box 0 0 0 0")
        out.append("units microns")
        out.extend(self.lines)
        out.append(f"cd {mag_dir}")
        cells = " ".join([self.top] + [f"$dev({key})" for key in self.devices])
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
