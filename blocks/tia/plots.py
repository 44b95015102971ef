import argparse
import importlib.util
import math
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from xml.sax.saxutils import escape, quoteattr

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
COLOURS = {"tt": "#222222", "ss_hot": "#c0392b", "ff_cold": "#2471a3", "ss_cold": "#1e8449"}
FREQUENCY_TOLERANCE = 1e-6

# quenches of the edge bench, as the own configuration's run names its folders, and the part shown
EDGE_CASES = ["tfall_0.1n", "tfall_1n"]
EDGE_STOP_NS = 60.0

# page layout in px
WIDTH = 640
LEFT, RIGHT, TOP = 72, 16, 34
PANEL_HEIGHT = 190
PANEL_GAP = 18
BOTTOM = 44
# curves are thinned to this distance from the full polyline
TOLERANCE_PX = 0.2

SI = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


class PlotError(Exception):
    pass


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tia_loop = load_bench("tia_loop")
tia_edge = load_bench("tia_edge")


# axes

def si_label(value):
    if value == 0:
        return "0"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3 + 1e-9)
    exponent = min(max(exponent, min(SI)), max(SI))
    return f"{value / 10 ** exponent:g}{SI[exponent]}"


def nice_step(span, count=6):
    raw = span / count
    decade = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * decade >= raw:
            return factor * decade
    return 10 * decade


@dataclass
class Axis:
    low: float
    high: float
    start: float
    end: float
    log: bool = False
    step: float = 0.0

    def position(self, value):
        value = np.asarray(value, dtype=float)
        if self.log:
            if np.any(value <= 0):
                raise PlotError("a value on a log axis is not positive")
            fraction = (np.log10(value) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        else:
            fraction = (value - self.low) / (self.high - self.low)
        return self.start + fraction * (self.end - self.start)

    def ticks(self):
        if self.log:
            first = round(math.log10(self.low))
            last = round(math.log10(self.high))
            return [10.0 ** power for power in range(first, last + 1)]
        count = round((self.high - self.low) / self.step)
        digits = max(0, -math.floor(math.log10(self.step)) + 1)
        return [round(self.low + index * self.step, digits) for index in range(count + 1)]

    def minor_ticks(self):
        if not self.log:
            return []
        return [decade * factor for decade in self.ticks()[:-1] for factor in range(2, 10)]


def log_axis(values, start, end):
    """Whole decades around the values."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise PlotError("a value on a log axis is not positive")
    low = math.floor(math.log10(values.min()) + 1e-9)
    high = math.ceil(math.log10(values.max()) - 1e-9)
    if high <= low:
        high = low + 1
    return Axis(10.0 ** low, 10.0 ** high, start, end, log=True)


def linear_axis(values, start, end, step=None):
    """Whole steps around the values, the step chosen for about six intervals unless given."""
    values = np.asarray(values, dtype=float)
    least, most = float(values.min()), float(values.max())
    if most - least < 1e-12 * max(1.0, abs(most)):
        least, most = least - max(abs(least) * 0.1, 1.0), most + max(abs(most) * 0.1, 1.0)
    step = step or nice_step(most - least)
    low = math.floor(least / step + 1e-9) * step
    high = math.ceil(most / step - 1e-9) * step
    return Axis(low, high, start, end, step=step)


# curves

def simplify(points, tolerance=TOLERANCE_PX):
    """The points that keep the polyline within tolerance of the full one, first and last always kept."""
    keep = np.zeros(len(points), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        segment = points[last] - points[first]
        inner = points[first + 1:last] - points[first]
        length = math.hypot(*segment)
        if length == 0:
            distance = np.hypot(inner[:, 0], inner[:, 1])
        else:
            distance = np.abs(segment[0] * inner[:, 1] - segment[1] * inner[:, 0]) / length
        index = int(np.argmax(distance))
        if distance[index] > tolerance:
            middle = first + 1 + index
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return points[keep]


@dataclass
class Panel:
    name: str
    label: str
    curves: dict
    log: bool = False
    step: float = None
    x: Axis = None
    y: Axis = None

    def points(self, corner):
        x, y = self.curves[corner]
        return np.column_stack([self.x.position(x), self.y.position(y)])


@dataclass
class Figure:
    panels: list
    x_label: str
    x_log: bool = False
    x_range: tuple = None
    height: float = field(init=False)

    def __post_init__(self):
        right = WIDTH - RIGHT
        every_x = np.concatenate([curve[0] for panel in self.panels for curve in panel.curves.values()])
        top = TOP
        for panel in self.panels:
            if self.x_range:
                panel.x = linear_axis(np.array(self.x_range), LEFT, right)
            elif self.x_log:
                panel.x = log_axis(every_x, LEFT, right)
            else:
                panel.x = linear_axis(every_x, LEFT, right)
            values = np.concatenate([curve[1] for curve in panel.curves.values()])
            bottom = top + PANEL_HEIGHT
            if panel.log:
                panel.y = log_axis(values, bottom, top)
            else:
                panel.y = linear_axis(values, bottom, top, panel.step)
            top = bottom + PANEL_GAP
        self.height = top - PANEL_GAP + BOTTOM

    def panel(self, name):
        return next(panel for panel in self.panels if panel.name == name)

    def svg(self, note):
        lines = [
            '<?xml version="1.0" encoding="UTF-8"?>',
            f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{self.height:g}" '
            f'viewBox="0 0 {WIDTH} {self.height:g}" font-family="sans-serif" font-size="11">',
            f"<!-- {escape(note).replace('--', '- -')} -->",
            f'<rect width="{WIDTH}" height="{self.height:g}" fill="white"/>',
        ]

        # legend
        x = LEFT
        for corner in CORNERS:
            lines.append(f'<line x1="{x}" y1="14" x2="{x + 22}" y2="14" stroke="{COLOURS[corner]}" stroke-width="1.5"/>')
            lines.append(f'<text x="{x + 27}" y="18">{corner}</text>')
            x += 90

        for number, panel in enumerate(self.panels):
            lines += panel_svg(panel, last=number == len(self.panels) - 1, x_label=self.x_label)
        lines.append("</svg>")
        return "\n".join(lines) + "\n"


def coordinates(points):
    return " ".join(f"{x:.2f},{y:.2f}" for x, y in points)


def panel_svg(panel, last, x_label):
    x, y = panel.x, panel.y
    top, bottom = y.end, y.start
    lines = [f'<g id="{panel.name}">']

    # grid
    minor = [f"M{x.position(value):.2f} {top}V{bottom}" for value in x.minor_ticks()]
    minor += [f"M{x.start} {y.position(value):.2f}H{x.end}" for value in y.minor_ticks()]
    if minor:
        lines.append(f'<path d="{"".join(minor)}" stroke="#eeeeee" fill="none"/>')
    major = [f"M{x.position(value):.2f} {top}V{bottom}" for value in x.ticks()]
    major += [f"M{x.start} {y.position(value):.2f}H{x.end}" for value in y.ticks()]
    lines.append(f'<path d="{"".join(major)}" stroke="#cccccc" fill="none"/>')
    lines.append(f'<rect x="{x.start}" y="{top}" width="{x.end - x.start}" height="{bottom - top}" '
                 'stroke="#444444" fill="none"/>')

    # tick labels and names
    for value in y.ticks():
        text = si_label(value) if y.log else f"{value:g}"
        lines.append(f'<text x="{x.start - 5}" y="{y.position(value) + 4:.2f}" text-anchor="end">{text}</text>')
    middle = (top + bottom) / 2
    lines.append(f'<text x="16" y="{middle:.2f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {middle:.2f})">{escape(panel.label)}</text>')
    if last:
        for value in x.ticks():
            text = si_label(value) if x.log else f"{value:g}"
            lines.append(f'<text x="{x.position(value):.2f}" y="{bottom + 15}" text-anchor="middle">{text}</text>')
        lines.append(f'<text x="{(x.start + x.end) / 2:g}" y="{bottom + 34}" text-anchor="middle">'
                     f'{escape(x_label)}</text>')

    # one curve a corner
    for corner in CORNERS:
        points = simplify(panel.points(corner))
        lines.append(f'<polyline id={quoteattr(f"{panel.name}-{corner}")} fill="none" stroke="{COLOURS[corner]}" '
                     f'stroke-width="1.2" points="{coordinates(points)}"/>')
    lines.append("</g>")
    return lines


# run folders

def corner_folder(run, bench, corner):
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    benches = run / "spec" / bench
    if not benches.is_dir():
        raise PlotError(f"{run} holds no run of {bench} (no folder {benches})")
    folder = benches / corner
    if not folder.is_dir():
        raise PlotError(f"{bench} has no run at {corner} in {run} (no folder {folder})")
    return folder


def read_sweep(path, vector):
    """Frequency and complex value of one vector in the wrdata file of an ac sweep."""
    names = ["frequency", vector, vector]
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != names:
        raise PlotError(f"{path} does not have the columns {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(text) for text in line.split()]
        except ValueError:
            raise PlotError(f"line {number} of {path} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(names):
            raise PlotError(f"line {number} of {path} holds {len(row)} values, not {len(names)}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    data = np.array(rows)
    unfinished = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if len(unfinished):
        raise PlotError(f"line {unfinished[0] + 2} of {path} holds a value that is not finite")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"the frequency of {path} does not rise from above zero")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def same_frequencies(sweeps, what):
    """Fails unless every sweep has the frequencies of the first, the sweeps keyed by where they were run."""
    first, *others = sweeps
    reference = sweeps[first][0]
    for name in others:
        frequency = sweeps[name][0]
        if len(frequency) != len(reference):
            raise PlotError(f"{what} has {len(frequency)} frequencies at {name} and {len(reference)} at {first}")
        off = np.flatnonzero(~np.isclose(frequency, reference, rtol=FREQUENCY_TOLERANCE, atol=0))
        if len(off):
            raise PlotError(f"{what} has {frequency[off[0]]:g} Hz at {name} where it has "
                            f"{reference[off[0]]:g} Hz at {first} (row {off[0] + 1})")


def loop_sweep(folder):
    """Frequency and loop gain from the two ac runs of the loop probe."""
    try:
        voltage = tia_loop.read_columns(folder / "voltage.txt", tia_loop.VOLTAGE_COLUMNS)
        current = tia_loop.read_columns(folder / "current.txt", tia_loop.CURRENT_COLUMNS)
        return tia_loop.loop_gain(voltage, current)
    except tia_loop.ProbeError as error:
        raise PlotError(f"{folder}: {error}") from None


def edge_waves(folder):
    """Time, out, in and the supply current of the edge bench."""
    path = folder / "edge.txt"
    try:
        heading = path.read_text(errors="replace").split("\n", 1)[0].split()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    fixed = [name.lower() for name in tia_edge.FIXED]
    if [name.lower() for name in heading[:len(fixed)]] != fixed:
        raise PlotError(f"{path} does not begin with the columns {' '.join(tia_edge.FIXED)}")
    try:
        waves = tia_edge.read_waves(path, heading[len(fixed):])
    except tia_edge.EdgeError as error:
        raise PlotError(f"{folder}: {error}") from None
    return waves["time"], waves["v(out)"], waves["v(in)"], -waves["i(vtia)"]


def phase_deg(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.round(phase[0] / 360)


# figures

def loop_figure(sweeps):
    same_frequencies(sweeps, "tia_loop")
    magnitude = {corner: (f, 20 * np.log10(np.abs(gain))) for corner, (f, gain) in sweeps.items()}
    phase = {corner: (f, phase_deg(gain)) for corner, (f, gain) in sweeps.items()}
    return Figure([Panel("magnitude", "loop gain (dB)", magnitude, step=20),
                   Panel("phase", "loop phase (deg)", phase, step=45)],
                  "frequency (Hz)", x_log=True)


def transimpedance_figure(sweeps):
    same_frequencies(sweeps, "tia_ac")
    curves = {corner: (f, np.abs(value)) for corner, (f, value) in sweeps.items()}
    return Figure([Panel("transimpedance", "|v(out) / i(in)| (ohm)", curves, log=True)],
                  "frequency (Hz)", x_log=True)


def zin_figure(loaded, alone):
    same_frequencies(loaded, "tia_zin with 0.5 pF")
    same_frequencies(alone, "tia_zin alone")
    same_frequencies({"tt with 0.5 pF": loaded["tt"], "tt alone": alone["tt"]}, "tia_zin")
    return Figure([Panel("zin", "|Zin| with 0.5 pF (ohm)",
                         {corner: (f, np.abs(value)) for corner, (f, value) in loaded.items()}, log=True),
                   Panel("zin_alone", "|Zin| of the TIA alone (ohm)",
                         {corner: (f, np.abs(value)) for corner, (f, value) in alone.items()}, log=True)],
                  "frequency (Hz)", x_log=True)


def edge_figure(waves, stop_ns=EDGE_STOP_NS):
    out, into, supply = {}, {}, {}
    for corner, (time, vout, vin, current) in waves.items():
        shown = time * 1e9 <= stop_ns
        if np.count_nonzero(shown) < 2:
            raise PlotError(f"tia_edge at {corner} has fewer than two points before {stop_ns:g} ns")
        nanoseconds = time[shown] * 1e9
        out[corner] = (nanoseconds, vout[shown])
        into[corner] = (nanoseconds, vin[shown])
        supply[corner] = (nanoseconds, current[shown] * 1e3)
    return Figure([Panel("out", "v(out) (V)", out),
                   Panel("in", "v(in) (V)", into),
                   Panel("supply", "supply current (mA)", supply)],
                  "time (ns)", x_range=(0.0, stop_ns))


def collect(run, edge_run, loop_run, edge_cases=EDGE_CASES):
    """Every curve at every corner, read and checked before anything is drawn."""
    loop, ac, zin, zin_alone = {}, {}, {}, {}
    edges = {case: {} for case in edge_cases}
    for corner in CORNERS:
        loop[corner] = loop_sweep(corner_folder(loop_run, "tia_loop", corner))
        ac[corner] = read_sweep(corner_folder(run, "tia_ac", corner) / "transimpedance.txt", "v(out)")
        folder = corner_folder(run, "tia_zin", corner)
        zin[corner] = read_sweep(folder / "zin.txt", "v(in)")
        zin_alone[corner] = read_sweep(folder / "zin_alone.txt", "v(in)")
        for case, edge in edges.items():
            edge[corner] = edge_waves(corner_folder(edge_run, "tia_edge", f"{corner}_{case}" if case else corner))
    figures = {
        "loop_gain": loop_figure(loop),
        "transimpedance": transimpedance_figure(ac),
        "zin": zin_figure(zin, zin_alone),
    }
    for case, edge in edges.items():
        figures[f"edge_{case}" if case else "edge"] = edge_figure(edge)
    return figures


def checkout():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {result.stdout.strip()}"


def command_line(options):
    """The command as a comment may hold it, since XML comments cannot hold a double hyphen."""
    words = ["python3", "-m", "blocks.tia.plots", options.run, options.edge_run, "-o", options.out]
    if options.loop_run:
        words += ["-l", options.loop_run]
    if options.edge_case:
        for case in options.edge_case:
            words += ["-e", case]
    return shlex.join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.plots",
                                     description="SVG plots of the TIA at the four corners of the specification.")
    parser.add_argument("run", help="run folder of signoff/frontend.toml, e.g. build/signoff/frontend")
    parser.add_argument("edge_run", help="run folder with tia_edge at the four corners, "
                                         "e.g. build/signoff/frontend_own")
    parser.add_argument("-l", "--loop-run", help="run folder to take tia_loop from, the first run folder by default")
    parser.add_argument("-e", "--edge-case", action="append",
                        help="suffix of the edge bench's corner folders, one plot each, '' for none "
                             f"(default {' and '.join(EDGE_CASES)})")
    parser.add_argument("-o", "--out", default="doc/tia_plots", help="folder for the SVG files")
    options = parser.parse_args(argv)

    try:
        figures = collect(options.run, options.edge_run, options.loop_run or options.run,
                          options.edge_case or EDGE_CASES)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    note = (f"generated by {command_line(options)} at {checkout()} from the run folders {options.run} "
            f"(tia_loop from {options.loop_run or options.run}) and {options.edge_run}")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        (out / f"{name}.svg").write_text(figure.svg(note))
        print(f"plots: wrote {out / name}.svg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
