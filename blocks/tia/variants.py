import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from checkercell import magic

from . import placement, sizing, tia

ROOT = sizing.ROOT
TABLES = {"transistor": sizing.TRANSISTORS, "resistor": sizing.RESISTORS, "capacitor": sizing.CAPACITORS}

# Each variant changes entries of the sizing's tables, one idea at a time. C1 keeps its sized
# value unless the variant names it, so that the change alone moves the figures.
VARIANTS = {
    "sized": ("the sizes file as it stands", {}),
    "former": ("the sizes of the former sizing, before the crossings were held",
               {"M2": ("sg13_lv_pmos", 168.0, 0.13, 28), "M6": ("sg13_lv_pmos", 152.0, 0.32, 38),
                "RL": (400.0, 2.0, 1), "C1": (175e-15, 2)}),
    "m2_168": ("M2 at the 168 um of the former sizing", {"M2": ("sg13_lv_pmos", 168.0, 0.13, 28)}),
    "m6_19": ("M6 at the 19 times MB of the former sizing", {"M6": ("sg13_lv_pmos", 152.0, 0.32, 38)}),
    "mirror_long": ("MB, M6, M9 and M10 at 0.5 um with the sized W/L, to lower the output conductance of M6",
                    {"MB": ("sg13_lv_pmos", 12.5, 0.5, 2), "M6": ("sg13_lv_pmos", 225.0, 0.5, 36),
                     "M9": ("sg13_lv_pmos", 1.56, 0.5, 2), "M10": ("sg13_lv_pmos", 187.5, 0.5, 30)}),
    "mirror_short": ("MB, M6 and M10 at 0.25 um with the sized W/L, for less capacitance of M6 on in and the bias node",
                     {"MB": ("sg13_lv_pmos", 6.26, 0.25, 2), "M6": ("sg13_lv_pmos", 112.68, 0.25, 36),
                      "M10": ("sg13_lv_pmos", 93.9, 0.25, 30)}),
    "mirror_short_c1_140": ("mirror_short with C1 lowered to 140 fF, to spend the margin it gains on bandwidth",
                            {"MB": ("sg13_lv_pmos", 6.26, 0.25, 2), "M6": ("sg13_lv_pmos", 112.68, 0.25, 36),
                             "M10": ("sg13_lv_pmos", 93.9, 0.25, 30), "C1": (140e-15, 2)}),
    "r1_2200": ("R1 lowered to 2.2 kohm, to give M2 more of the current of M6", {"R1": (2200.0, 1.0, 2)}),
    "c1_175": ("C1 at the 175 fF of the former sizing", {"C1": (175e-15, 2)}),
    "rl_470": ("RL raised to 470 ohm, for a higher transimpedance", {"RL": (470.0, 2.0, 1)}),
    "m5_5p5": ("M5 widened to 5.5 um, for a higher transimpedance", {"M5": ("sg13_lv_nmos", 5.5, 0.13, 2)}),
}

# figures of the sizing's benches, with the sense in which each is worst
WORST = {"itia_ua": max, "bw_ghz": min, "zt_ohm": min, "pm_deg": min, "zin_max_ohm": max,
         "zin_tia_max_ohm": max, "rin_1khz_ohm": min, "surge_1ns_ua": max}


class VariantError(RuntimeError):
    pass


def table_of(part):
    for kind, table in TABLES.items():
        if part in table:
            return kind, table
    raise VariantError(f"no part {part} in the sizing's tables")


def changed(changes):
    """The sizing's tables with a variant's entries, each of the shape of the entry it replaces."""
    tables = {kind: dict(table) for kind, table in TABLES.items()}
    for part, entry in changes.items():
        kind, table = table_of(part)
        if not isinstance(entry, tuple) or len(entry) != len(table[part]):
            raise VariantError(f"{part} needs an entry like {table[part]!r}, not {entry!r}")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0
               for value in entry if not isinstance(value, str)):
            raise VariantError(f"{part}: every size must be a positive number: {entry!r}")
        tables[kind][part] = entry
    return tables


def sizes_of(changes, committed, typical, folder):
    tables = changed(changes)
    passives = {}
    for name, (target, w, units) in tables["resistor"].items():
        passives[name] = sizing.realize_resistor(name, target, w, units, typical, folder)
    for name, (target, units) in tables["capacitor"].items():
        if name == "C1" and "C1" not in changes:
            passives[name] = dict(committed["parts"]["C1"])
        else:
            passives[name] = sizing.realize_capacitor(name, target, units, typical, folder)
    parts = {name: {"device": device, "w": w, "l": l, "ng": ng}
             for name, (device, w, l, ng) in tables["transistor"].items()}
    parts.update(passives)
    return {"generated": sizing.GENERATED, "ibias": sizing.IBIAS, "m1_w_um": parts["M1"]["w"], "parts": parts}


def worst(benched, key):
    """(corner, value) of the worst corner of one figure."""
    pick = WORST[key]
    values = {}
    for corner, figures in benched.items():
        value = figures.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VariantError(f"{corner}: no figure {key}")
        values[corner] = value
    corner = pick(values, key=values.get)
    return corner, values[corner]


def run(name, folder, jobs, committed_path=tia.SIZES):
    if name not in VARIANTS:
        raise VariantError(f"no variant {name}; the variants are {', '.join(VARIANTS)}")
    _, changes = VARIANTS[name]
    folder = Path(folder).resolve() / name
    everywhere = sizing.all_corners()
    try:
        committed = tia.load(committed_path)
    except (ValueError, KeyError) as exc:
        raise VariantError(str(exc)) from None
    sizes = sizes_of(changes, committed, everywhere["tt"], folder / "passives")

    # A placement of the variant's own sizes, so that the estimate follows its parts. Sizes that
    # the floor plan cannot place are returned as not drawable, so that the other variants still run.
    lacking = sizing.drawable(sizes["parts"])
    if not lacking:
        try:
            placed = placement.estimate(sizes, folder / "placement")
        except placement.PlacementError as exc:
            lacking = [str(exc)]
    if lacking:
        return {"sizes": sizes, "not_drawable": lacking}
    farad = {node: float(value) for node, value in placed["farad"].items()}
    include = folder / "estimate.sp"
    include.write_text(placement.include_text(farad))

    ops = {corner: sizing.operating_point(sizes, everywhere[corner], folder / "op", corner, farad)
           for corner in everywhere}
    rooms = {corner: sizing.headroom(op, everywhere[corner]["vtia"]) for corner, op in ops.items()}
    netlist = folder / "tia.spice"
    netlist.write_text(tia.schematic(sizes))
    supply = sizing.write_ldo(folder)
    with ThreadPoolExecutor(jobs) as pool:
        runs = {corner: pool.submit(sizing.simulate, netlist, sizes, corner, settings, folder / "benches",
                                    farad, include, supply)
                for corner, settings in everywhere.items()}
        benched = {corner: job.result() for corner, job in runs.items()}
    faults = sizing.bench_faults(benched, {corner: settings["vtia"] for corner, settings in everywhere.items()})
    faults += sizing.room_faults(rooms)
    return {"sizes": sizes, "estimate": farad, "benches": benched, "headroom": rooms, "faults": faults,
            "operating_points": ops}


def points(result, corners):
    """Current, saturation margin and gm of every transistor at the corners given."""
    missing = [corner for corner in corners if corner not in result["operating_points"]]
    if missing:
        raise VariantError(f"no corner {', '.join(missing)}")
    lines = [f"  {'device':6s}" + "".join(f"{corner:>30s}" for corner in corners),
             f"  {'':6s}" + "".join(f"{'uA  vds-vdss mV  gm mS':>30s}" for _ in corners)]
    for device in tia.WIRING:
        cells = ""
        for corner in corners:
            op = result["operating_points"][corner][device]
            room = (abs(op["vds"]) - abs(op["vdss"])) * 1e3
            cells += f"{abs(op['ids']) * 1e6:14.1f}{room:9.0f}{op['gm'] * 1e3:7.2f}"
        lines.append(f"  {device:6s}{cells}")
    lines.append(f"  {'supply':6s}" + "".join(
        f"{result['operating_points'][corner]['i']['vdd'] * 1e6:14.1f}{'':16s}" for corner in corners))
    for node in ("in", "g", "p", "o5"):
        lines.append(f"  v({node:3s})" + "".join(
            f"{result['operating_points'][corner]['v'][node]:14.3f}{'':16s}" for corner in corners))
    return "\n".join(lines)


def report(name, result):
    idea, changes = VARIANTS[name]
    lines = [f"variant {name}: {idea}"]
    for part in changes:
        entry = result["sizes"]["parts"][part]
        if "device" in entry:
            lines.append(f"  {part:3s} {entry['w']:g} um / {entry['l']:g} um, {entry['ng']} fingers")
        elif "ohm" in entry:
            lines.append(f"  {part:3s} {entry['ohm']:.1f} ohm")
        else:
            lines.append(f"  {part:3s} {entry['farad'] * 1e15:.1f} fF")
    if "not_drawable" in result:
        lines.append("  not drawable: " + "; ".join(result["not_drawable"]))
        return "\n".join(lines)
    lines.append(f"  C1 {result['sizes']['parts']['C1']['farad'] * 1e15:.1f} fF, in {result['estimate']['in'] * 1e15:.1f} fF "
                 f"of layout estimate")
    for key in WORST:
        corner, value = worst(result["benches"], key)
        lines.append(f"  {key:16s} {value:10.4g}  at {corner}")
    tt = result["benches"].get("tt")
    if tt is not None:
        lines.append(f"  {'zt_ohm at tt':16s} {tt['zt_ohm']:10.4g}")
    corner, room = min(result["headroom"].items(), key=lambda item: item[1]["m6_margin_v"])
    lines.append(f"  {'m6_margin_mv':16s} {room['m6_margin_v'] * 1e3:10.4g}  at {corner}")
    lines.append("  short of the sizing: " + ("; ".join(result["faults"]) if result["faults"] else "nothing"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.variants",
                                     description="the sizing's benches at every corner and crossing for "
                                                 "single changes of the sized TIA")
    parser.add_argument("names", nargs="*", help=f"variants to run, of {', '.join(VARIANTS)}; all by default")
    parser.add_argument("--run", default=str(ROOT / "build" / "tia" / "variants"))
    parser.add_argument("--out", help="a json file for every figure of every variant")
    parser.add_argument("-j", "--jobs", type=int, default=sizing.JOBS)
    parser.add_argument("--points", help="corners, comma separated, at which to print the operating point "
                                         "of every transistor")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.points.split(",") if args.points else []
    results = {}
    try:
        unknown = [corner for corner in corners if corner not in sizing.all_corners()]
        if unknown:
            raise VariantError(f"no corner {', '.join(unknown)}")
        for name in args.names or VARIANTS:
            results[name] = run(name, args.run, args.jobs)
            print(report(name, results[name]), flush=True)
            if corners and "not_drawable" not in results[name]:
                print(points(results[name], corners), flush=True)
    except (VariantError, sizing.SizingError, placement.PlacementError, magic.MagicError) as exc:
        print(f"variants: {exc}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    lacking = [name for name, result in results.items() if "not_drawable" in result]
    if lacking:
        print(f"variants: not drawable: {', '.join(lacking)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
