import argparse
import dataclasses
import json
import random
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, magic
from .cells import cmim, diffpair, hvpass, mirror, mosrow, ring, rppd

CHECKS = ("drc", "lvs")
OUT = "build/sweep"
PRIMITIVES = {"mirror": mirror, "diffpair": diffpair, "rppd": rppd, "cmim": cmim, "hvpass": hvpass,
              "mosrow": mosrow}


class SweepError(RuntimeError):
    pass


def draw_sets(seed, count, names):
    """The same seed always draws the same sets, and each primitive has its own stream."""
    sets = []
    for name in names:
        rng = random.Random(f"{seed}:{name}")
        for index in range(count):
            params = PRIMITIVES[name].draw(rng, f"sweep_{name}_{index}")
            sets.append((name, PRIMITIVES[name], params))
    return sets


def enclosed(module):
    """Draws a cell that has no ring of its own inside one that the sweep draws around it, as a
    block would, tied to the cell's body port."""

    def draw(params, run_dir):
        bare = module.layout(dataclasses.replace(params, name=f"{params.name}_bare"), run_dir)
        block = magic.Script(params.name)
        placed = block.place_cell(bare, 0.0, 0.0, "core")
        ring.around(block, placed, params.device, placed.port(module.body(params)))
        for port in placed.ports:
            block.pin(port)
        return block.cell()

    return draw


def drawing(module, params):
    return enclosed(module) if getattr(params, "guard", True) is False else None


def shown(value):
    if isinstance(value, tuple) and value and all(hasattr(item, "text") for item in value):
        return " ".join(item.text() for item in value)
    return value


def config_text(cells, out=OUT):
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return (
        "# written by python3 -m checkercell.sweep\n"
        'include = "signoff/primitives.limits.toml"\n'
        'name = "sweep"\n\n'
        "[library]\n"
        f"cells = [{listed}]\n"
         f'layout = "{out}/gds/{{cell}}.gds"\n'
        f'schematic = "{out}/spice/{{cell}}.spice"\n'
    )


def verdicts(report, cells):
    """Per cell, the drc and lvs items that did not pass; a cell missing from a check fails."""
    try:
        data = json.loads(Path(report).read_text())
        checks = data["checks"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SweepError(f"cannot read the sign-off report {report}: {exc}") from exc
    faults = {cell: [] for cell in cells}
    for check in CHECKS:
        if check not in checks or "items" not in checks[check]:
            raise SweepError(f"the sign-off report {report} has no {check} check")
        items = checks[check]["items"]
        for cell in cells:
            # items CELL or CELL/RULE
            mine = [item for item in items
                    if item.get("name") == cell or str(item.get("name")).startswith(f"{cell}/")]
            if not mine:
                faults[cell].append(f"{check}: no result")
            for item in mine:
                if item.get("status") != "pass":
                    reason = item.get("text", item.get("status"))
                    faults[cell].append(f"{check}: {item.get('name')}: {reason}")
    return faults


def summary(sets, faults, build_errors):
    lines = []
    for name in dict.fromkeys(primitive for primitive, _, _ in sets):
        mine = [(primitive, params) for primitive, _, params in sets if primitive == name]
        bad = [params for _, params in mine if build_errors.get(params.name) or faults.get(params.name)]
        lines.append(f"{name}: {len(mine) - len(bad)} of {len(mine)} clean")
        for params in bad:
            reasons = build_errors.get(params.name) or faults[params.name]
            fields = {item.name: shown(getattr(params, item.name))
                      for item in dataclasses.fields(params) if item.name != "name"}
            lines.append(f"  {params.name} {fields}")
            for reason in ([reasons] if isinstance(reasons, str) else reasons):
                lines.append(f"    {reason.splitlines()[0][:200]}")
    return lines


def run(seed, count, names, out, jobs):
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    sets = draw_sets(seed, count, names)

    # build every set
    build_errors, built = {}, []
    with ThreadPoolExecutor(jobs) as pool:
        futures = [(params, pool.submit(build.build_cell, module, params, out, drawing(module, params)))
                   for _, module, params in sets]
        for params, future in futures:
            try:
                future.result()
                built.append(params.name)
            except (magic.MagicError, ValueError) as exc:
                build_errors[params.name] = f"build: {exc}"

    # drc and lvs of the built cells
    faults = {}
    if built:
        config = out / "sweep.toml"
        config.write_text(config_text(built, out.as_posix()))
        report_dir = out / "signoff"
        command = ["signoff", "run", str(config), "--only", ",".join(CHECKS),
                   "--out", str(report_dir), "-j", str(jobs)]
        subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT)
        faults = verdicts(report_dir / "report.json", built)
    return summary(sets, faults, build_errors)


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m checkercell.sweep")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=positive, required=True)
    parser.add_argument("--primitives", nargs="*", help="default: all")
    parser.add_argument("-j", "--jobs", type=positive, default=2)
    args = parser.parse_args(argv)
    names = args.primitives or list(PRIMITIVES)
    unknown = [name for name in names if name not in PRIMITIVES]
    if unknown:
        parser.error(f"unknown primitive {', '.join(unknown)}; known: {', '.join(PRIMITIVES)}")
    try:
        lines = run(args.seed, args.count, names, OUT, args.jobs)
    except SweepError as exc:
        print(f"sweep: {exc}", file=sys.stderr)
        return 1
    print(f"sweep seed {args.seed}, {args.count} sets per primitive")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
