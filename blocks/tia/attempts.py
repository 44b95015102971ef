import argparse
import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from checkercell import spice

from . import placement, sizing, tia

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
PATCH = ROOT / "tests" / "faults" / "c1_deleted.patch"
BENCHES = ROOT / "benches"

# the layout estimate that every attempt's bench includes, from this checkout
ESTIMATE_ROOT = ROOT
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

ROWS = ("tia_bw", "tia_loop_pm", "tia_zin", "tia_zin_alone", "tia_rin_lf", "tia_current")

# figures read from each bench, the rows' own and the ones printed beside them
FIGURES = {
    "tia_op": ("itia_ua",),
    "tia_ac": ("bw_ghz", "zt_ohm"),
    "tia_ac_g": ("bw_g_ghz",),
    "tia_zin": ("zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm"),
    "tia_loop": ("pm_deg", "fc_ghz"),
}
VARIANTS = ("with", "without")

# tia_ac read at the gate of M1, whose voltage carries M1's current, to tell the output stage's share
# of the bandwidth. It is derived from the deck so that it keeps whatever that deck places on the TIA.
GATE_BENCH = {"v(out)": "v(xdut.g)", "bw_ghz": "bw_g_ghz", "zt_ohm": "zt_g_ohm", "tia_ac:": "tia_ac_g:"}

# rows whose failure without C1 means it works as in the paper
PAPER_ROWS = ("tia_bw", "tia_zin")

TRANSISTOR_KEYS = {"w", "l", "ng"}
RESISTOR_KEYS = {"ohm", "w", "units"}
CAPACITOR_KEYS = {"farad", "units"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class AttemptError(RuntimeError):
    pass


@dataclass
class Attempt:
    idea: str
    overrides: dict = field(default_factory=dict)


# each attempt names only the parts it changes
ATTEMPTS = {
    "sized": Attempt("the sizes file as it stands, for reference"),
    "slow_m2": Attempt(
        "M2 slowed as in the paper: R1 raised to 60 kohm, so that M2 carries about 7 uA, M2 cut to the same "
        "current density, and C1 raised until it is nine tenths of the capacitance on g",
        {"R1": {"ohm": 60e3, "w": 0.5, "units": 4}, "M2": {"w": 5.0, "ng": 2},
         "C1": {"farad": 1.2e-12, "units": 4}}),
    "slow_m2_wide_m1": Attempt(
        "slow_m2 with more of the current budget in M1: M6 raised from 18 to 18.5 times MB, M1 and M5 made "
        "1.5 times wider, and C1 doubled to keep at least nine tenths of the larger capacitance on g",
        {"R1": {"ohm": 60e3, "w": 0.5, "units": 4}, "M2": {"w": 5.0, "ng": 2},
         "C1": {"farad": 2.4e-12, "units": 4}, "M6": {"w": 148.2, "ng": 38},
         "M1": {"w": 108.0, "ng": 18}, "M5": {"w": 7.5, "ng": 2}}),
    "m2_third_current": Attempt(
        "M2 biased at about a third of its current: R1 raised to 7.5 kohm, M2 cut to the same current "
        "density, and C1 lowered to 80 fF to give back the bandwidth",
        {"R1": {"ohm": 7.5e3, "w": 0.5, "units": 4}, "M2": {"w": 40.0, "ng": 8},
         "C1": {"farad": 80e-15}}),
}


# specification

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    bound: str
    limit: float

    def met(self, value):
        return value >= self.limit if self.bound == "min" else value <= self.limit


def read_limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AttemptError(f"cannot read the specification {path}: {error}") from None


def rows(spec, names=ROWS):
    found = []
    for name in names:
        entries = [entry for entry in spec.get("spec", []) if entry.get("name") == name]
        if len(entries) != 1:
            raise AttemptError(f"the specification gives row {name} {len(entries)} times, not once")
        entry = entries[0]
        bounds = [bound for bound in ("min", "max") if bound in entry]
        if len(bounds) != 1:
            raise AttemptError(f"row {name} needs exactly one of min and max")
        bench, _, figure = entry.get("figure", "").partition(".")
        if figure not in FIGURES.get(bench, ()):
            raise AttemptError(f"row {name} reads {entry.get('figure')!r}, which no bench here prints")
        found.append(Row(name, bench, figure, bounds[0], float(entry[bounds[0]])))
    return found


def corners(spec):
    found = {}
    for corner in spec.get("corner", []):
        try:
            name, process, temp, vdd = corner["name"], corner["process"], corner["temp"], corner["vdd"]
        except KeyError as error:
            raise AttemptError(f"a corner gives no {error.args[0]}") from None
        libraries = {}
        for kind in ("res", "cap"):
            value = corner.get(kind, "typ")
            if value not in ("typ", "wcs", "bcs"):
                raise AttemptError(f"corner {name} gives {kind} = {value!r}")
            libraries[kind] = f"{kind}_{value}"
        params = dict(corner.get("params", {}))
        if "vtia" not in params:
            raise AttemptError(f"corner {name} gives no vtia")
        found[name] = {"process": process, "temp": temp, "vdd": vdd, "params": params, **libraries}
    if not found:
        raise AttemptError("the specification names no corner")
    return found


def header(name, corner):
    lines = [f"* {name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {MODELS}/cornerRES.lib {corner['res']}",
             f".lib {MODELS}/cornerCAP.lib {corner['cap']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


# sizes of an attempt

def apply(sizes, overrides):
    """The sizes with an attempt's overrides, and the passives to realize again as (target, width, units)."""
    sizes = copy.deepcopy(sizes)
    parts = sizes["parts"]
    passives = {}
    for name, change in overrides.items():
        if name not in parts:
            raise AttemptError(f"no part {name} in the sizes file")
        if not isinstance(change, dict) or not change:
            raise AttemptError(f"the change of {name} is not a set of sizes: {change!r}")
        if name in tia.WIRING:
            allowed = TRANSISTOR_KEYS
        elif name.startswith("R"):
            allowed = RESISTOR_KEYS
        else:
            allowed = CAPACITOR_KEYS
        unknown = set(change) - allowed
        if unknown:
            raise AttemptError(f"{name} has no size {', '.join(sorted(unknown))}")
        for key, value in change.items():
            whole = key in ("ng", "units")
            if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)) or value <= 0:
                raise AttemptError(f"{name} {key} must be a positive {'whole ' if whole else ''}number, "
                                   f"not {value!r}")

        part = parts[name]
        if name in tia.WIRING:
            part.update({key: value if key == "ng" else float(value) for key, value in change.items()})
        elif name.startswith("R"):
            passives[name] = (float(change.get("ohm", part["target_ohm"])), float(change.get("w", part["w"])),
                              change.get("units", part["units"]))
        else:
            passives[name] = (float(change.get("farad", part["target_farad"])), None,
                              change.get("units", part["units"]))
    sizes["m1_w_um"] = parts["M1"]["w"]
    return sizes, passives


def realize(sizes, passives, typical, folder):
    for name, (target, width, units) in passives.items():
        try:
            if name.startswith("R"):
                sizes["parts"][name] = sizing.realize_resistor(name, target, width, units, typical, folder)
            else:
                sizes["parts"][name] = sizing.realize_capacitor(name, target, units, typical, folder)
        except sizing.SizingError as error:
            raise AttemptError(f"{name} cannot be realized: {error}") from None
    return sizes


def without_c1(netlist, patched):
    """Fails unless the patched netlist is the clean one less C1 and its array."""
    start = netlist.find(".subckt tia_c1 ")
    end = netlist.find(".ends tia_c1\n", start)
    if start < 0 or end < 0 or "XC1 in in g tia_c1\n" not in netlist:
        raise AttemptError("the netlist has no C1 from in to g")
    expected = (netlist[:start] + netlist[end + len(".ends tia_c1\n"):]).replace("XC1 in in g tia_c1\n", "")
    if patched != expected:
        raise AttemptError("the patched netlist differs from the clean one by more than C1")


def generate(sizes_path, folder, patch=None):
    """Netlist of the sizes by the TIA generator of a copy of the checkout, patched if asked."""
    folder = Path(folder)
    source = folder / "source"
    shutil.rmtree(source, ignore_errors=True)
    for package in ("blocks", "checkercell"):
        shutil.copytree(ROOT / package, source / package, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        if shutil.which("patch") is None:
            raise AttemptError("patch is not on PATH")
        done = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                              cwd=source, capture_output=True, text=True)
        if done.returncode != 0:
            raise AttemptError(f"{patch.name} does not apply: {done.stdout.strip()} {done.stderr.strip()}")
    done = subprocess.run([sys.executable, "-m", "blocks.tia.tia", "--sizes", str(Path(sizes_path).resolve()),
                           "--out", "build"],
                          cwd=source, capture_output=True, text=True)
    if done.returncode != 0:
        raise AttemptError(f"the TIA generator failed: {done.stderr.strip()}")
    netlist = folder / "tia.spice"
    shutil.copyfile(source / "build" / "spice" / "tia.spice", netlist)
    shutil.rmtree(source)
    return netlist


# benches

def figures_of(output, bench, where):
    printed = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match[1]] = match[2]
    found = {}
    for name in FIGURES[bench]:
        if name not in printed:
            raise AttemptError(f"{bench} printed no {name} {where}")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AttemptError(f"{bench} printed {name} = {printed[name]!r} {where}")
        found[name] = value
    return found


def deck_body(bench):
    if bench != "tia_ac_g":
        body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
        if "estimate" in body:
            raise AttemptError(f"{bench}.sp names the layout estimate, which the attempts add themselves")
        return f".include {ESTIMATE_ROOT}/blocks/tia/estimate.sp\n{body}"
    body = deck_body("tia_ac")
    for old, new in GATE_BENCH.items():
        if old not in body:
            raise AttemptError(f"tia_ac no longer holds {old}, so it cannot be read at g")
        body = body.replace(old, new)
    return body


def run_deck(bench, netlist, name, corner, folder):
    body = deck_body(bench)
    deck = f"* {bench} at {name}\n{header(name, corner)}.include {netlist}\n{body}"
    try:
        run = spice.run(deck, folder, bench, timeout=300)
    except spice.SpiceError as error:
        raise AttemptError(str(error)) from None
    if run.failed:
        # the bench says why it printed nothing on a line of its own
        said = [line.strip() for line in run.output.splitlines() if line.startswith(f"{bench}:")]
        try:
            run.check()
        except spice.SpiceError as error:
            raise AttemptError(" ".join(said + [str(error)])) from None
    return run.output


def run_loop(netlist, sizes_path, name, corner, folder):
    netlist, sizes_path, folder = (Path(path).resolve() for path in (netlist, sizes_path, folder))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(name, corner))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(path),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VTIA=str(corner["params"]["vtia"]),
                       SIGNOFF_CORNER=name)
    try:
        done = subprocess.run([sys.executable, str(BENCHES / "tia_loop.py"), "--sizes", str(sizes_path),
                               "--estimate", str(ESTIMATE_ROOT / "blocks" / "tia" / "estimate.sp")],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise AttemptError(f"tia_loop ran past 300 s in {folder}") from None
    if done.returncode != 0:
        raise AttemptError(f"tia_loop failed: {done.stderr.strip()}")
    return done.stdout


def run_bench(bench, netlist, sizes_path, name, corner, folder):
    where = f"at {name} in {folder}"
    if bench == "tia_loop":
        output = run_loop(netlist, sizes_path, name, corner, folder)
    else:
        output = run_deck(bench, netlist, name, corner, folder)
    return figures_of(output, bench, where)


# hand estimate

def estimate(op, sizes, layout=None):
    """M1 diode-connected through the divider of C1 and the rest of g, driving the input node.

    Its share of the input current is t / (1 + t) / (1 + s / wp), with t = gm1 k / g_in and
    wp = (gm1 k + g_in) / (c_in + k c_g), and the pole can never pass gm1 / (c_in + c_g).
    The layout estimate, when given, adds its capacitance of in and g.
    """
    def value(device, key):
        return op[device][key]

    layout = layout or {}
    c_g = layout.get("g", 0.0)
    c_1 = 0.0
    c_in = sizing.CIN + layout.get("in", 0.0)
    g_in = gm1 = 0.0
    for name, (drain, gate, source, _) in tia.WIRING.items():
        overlap = value(name, "cgdol")
        if gate == "g" and drain == "in":
            gm1 += value(name, "gm")
            c_g += value(name, "cgg") + value(name, "cgsol")
            c_1 += overlap
        elif gate == "g":
            c_g += value(name, "cgg") + value(name, "cgsol") + overlap
        if drain == "in":
            c_in += value(name, "cdd") + value(name, "cjd") + (0.0 if gate == "g" else overlap)
            g_in += value(name, "gds")
        elif drain == "g":
            c_g += value(name, "cdd") + value(name, "cjd") + overlap
        if source == "in":
            c_in += value(name, "css")
            g_in += value(name, "gm") + value(name, "gds")
    if gm1 <= 0 or g_in <= 0:
        raise AttemptError("no device with its gate on g sinks current from in")
    c_1 += sizes["parts"]["C1"]["farad"]

    k = c_1 / (c_1 + c_g)
    t_mid = gm1 * k / g_in
    pole = (gm1 * k + g_in) / (2 * math.pi * (c_in + k * c_g))
    shelf = t_mid / (1 + t_mid)
    # a shelf below 0.707 is already past the -3 dB point, so C1 alone carries no bandwidth
    bandwidth = pole * math.sqrt(2 * shelf ** 2 - 1) / 1e9 if shelf > math.sqrt(0.5) else None
    return {"gm1_ms": gm1 * 1e3, "c_in_ff": c_in * 1e15, "c_g_ff": c_g * 1e15, "k": k, "t_mid": t_mid,
            "ceiling_ghz": gm1 / (2 * math.pi * (c_in + c_g)) / 1e9,
            "bw_hand_ghz": bandwidth}


def hand(sizes, all_corners, folder):
    try:
        layout = placement.load()
    except placement.PlacementError as error:
        raise AttemptError(str(error)) from None
    found = {}
    for name, corner in all_corners.items():
        point = {"process": corner["process"], "temp": corner["temp"], "vtia": corner["params"]["vtia"],
                 "res": corner["res"], "cap": corner["cap"]}
        try:
            op = sizing.operating_point(sizes, point, folder, name, layout)
        except sizing.SizingError as error:
            raise AttemptError(f"operating point at {name}: {error}") from None
        found[name] = estimate(op, sizes, layout)
    return found


# judging

def worst(values, bound):
    """(corner, value) of the least value for a lower bound, the greatest for an upper one."""
    pick = min if bound == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def judge(results, limits):
    """For each row and each variant: the worst corner, its value and whether the row holds there."""
    verdict = {}
    for row in limits:
        verdict[row.name] = {}
        for variant in VARIANTS:
            values = {corner: figures[row.bench][row.figure] for corner, figures in results[variant].items()}
            corner, value = worst(values, row.bound)
            verdict[row.name][variant] = (corner, value, row.met(value))
    return verdict


def conclusion(verdict):
    misses = [name for name, entry in verdict.items() if not entry["with"][2]]
    caught = [name for name in PAPER_ROWS if name in verdict and not verdict[name]["without"][2]]
    return misses, caught


def describe(part):
    if "device" in part:
        return f"{part['w']:g} um / {part['l']:g} um, {part['ng']} fingers"
    value = f"{part['ohm']:.1f} ohm" if "ohm" in part else f"{part['farad'] * 1e15:.1f} fF"
    return f"{value} (2 x {part['units']} units of {part['w']} um x {part['l']} um)"


def table(name, attempt, sizes, results, limits, corner_names, estimates=None):
    lines = [f"attempt {name}: {attempt.idea}"]
    for part in attempt.overrides:
        lines.append(f"  {part:3s} {describe(sizes['parts'][part])}")
    width = max(9, *(len(corner) + 2 for corner in corner_names))
    lines.append(f"  {'figure':16s} {'limit':>8s} {'C1':8s}"
                 + "".join(f"{corner:>{width}s}" for corner in corner_names) + f"  {'worst':18s}")
    bounds = {(row.bench, row.figure): row for row in limits}
    verdict = judge(results, limits)
    for bench, figures in FIGURES.items():
        for figure in figures:
            row = bounds.get((bench, figure))
            limit = "" if row is None else f"{'>=' if row.bound == 'min' else '<='} {row.limit:g}"
            for variant in VARIANTS:
                cells = "".join(f"{results[variant][corner][bench][figure]:{width}.4g}" for corner in corner_names)
                end = ""
                if row is not None:
                    corner, value, met = verdict[row.name][variant]
                    end = f"  {value:.4g} at {corner}" + ("" if met else "  fails")
                label = figure if variant == "with" else ""
                lines.append(f"  {label:16s} {limit if variant == 'with' else '':>8s} {variant:8s}{cells}{end}")
    if estimates:
        lines.append("  hand estimate with C1 as a feedforward path")
        for key in ("gm1_ms", "c_in_ff", "c_g_ff", "k", "t_mid", "ceiling_ghz", "bw_hand_ghz"):
            cells = "".join(f"{'none':>{width}s}" if estimates[corner][key] is None
                            else f"{estimates[corner][key]:{width}.4g}" for corner in corner_names)
            lines.append(f"  {key:16s} {'':>8s} {'':8s}{cells}")
    misses, caught = conclusion(verdict)
    if misses:
        lines.append("  with C1, missed: " + ", ".join(
            f"{row} ({verdict[row]['with'][1]:.4g} at {verdict[row]['with'][0]})" for row in misses))
    else:
        lines.append("  with C1, every row of the TIA holds at every corner")
    if caught:
        lines.append("  C1 works as in the paper: without it " + ", ".join(
            f"{row} fails ({verdict[row]['without'][1]:.4g} at {verdict[row]['without'][0]})" for row in caught))
    else:
        lines.append("  C1 does not work as in the paper: without it tia_bw and tia_zin still hold")
    return "\n".join(lines)


# a whole attempt

def prepare(name, attempt, base, typical, folder):
    folder = Path(folder).resolve()
    sizes, passives = apply(base, attempt.overrides)
    sizes = realize(sizes, passives, typical, folder / "passives")
    sizes["generated"] = f"attempt {name} of python3 -m blocks.tia.attempts, not the design's sizes"
    sizes.pop("predicted", None)
    path = folder / "sizes.json"
    path.write_text(json.dumps(sizes, indent=1, sort_keys=True) + "\n")
    netlists = {"with": generate(path, folder / "with"), "without": generate(path, folder / "without", PATCH)}
    without_c1(netlists["with"].read_text(), netlists["without"].read_text())
    return sizes, path, netlists


def simulate(path, netlists, all_corners, folder, jobs):
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for variant, netlist in netlists.items():
            for corner, data in all_corners.items():
                for bench in FIGURES:
                    where = folder / variant / corner / bench
                    tasks[variant, corner, bench] = pool.submit(run_bench, bench, netlist, path, corner, data, where)
    results = {variant: {corner: {} for corner in all_corners} for variant in VARIANTS}
    errors = []
    for (variant, corner, bench), task in tasks.items():
        try:
            results[variant][corner][bench] = task.result()
        except AttemptError as error:
            errors.append(f"{variant} C1, {corner}, {bench}: {error}")
    if errors:
        raise AttemptError("; ".join(errors))
    return results


def commit():
    done = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                          capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or done.returncode != 0:
        raise AttemptError("git cannot name the commit of this run")
    return head.stdout.strip() + (" with uncommitted changes" if done.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.attempts",
                                     description="Attempts at C1 as in the paper: every TIA bench at every "
                                                 "corner, with C1 and without it.")
    parser.add_argument("names", nargs="*", help=f"attempts to run, of {', '.join(ATTEMPTS)}; all by default")
    parser.add_argument("--sizes", default=str(tia.SIZES))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--run", default=str(ROOT / "build" / "tia" / "attempts"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        unknown = [name for name in args.names if name not in ATTEMPTS]
        if unknown:
            raise AttemptError(f"no attempt {', '.join(unknown)}")
        spec = read_limits(args.limits)
        limits = rows(spec)
        all_corners = corners(spec)
        try:
            base = tia.load(args.sizes)
        except ValueError as error:
            raise AttemptError(str(error)) from None
        typical = sizing.corners(args.limits).get("tt")
        if typical is None:
            raise AttemptError(f"{args.limits} has no corner tt, at which the passives are realized")
        print(f"commit {commit()}, sizes {args.sizes}")
    except AttemptError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1

    failed = False
    summary = {}
    run = Path(args.run).resolve()
    for name in args.names or list(ATTEMPTS):
        attempt = ATTEMPTS[name]
        folder = run / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        try:
            sizes, path, netlists = prepare(name, attempt, base, typical, folder)
            results = simulate(path, netlists, all_corners, folder, args.jobs)
            estimates = hand(sizes, all_corners, folder / "op")
        except AttemptError as error:
            print(f"attempt {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(table(name, attempt, sizes, results, limits, list(all_corners), estimates))
        print()
        summary[name] = {"sizes": sizes["parts"], "results": results, "hand": estimates}
    (run / "results.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
