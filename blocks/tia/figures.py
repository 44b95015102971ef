import argparse
import json
import math
import re
import sys
from pathlib import Path

# a figure as the benches print it, one to a line
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# logs of deck and command benches in a sign-off run folder
LOGS = ("run.log", "command.log")


class FiguresError(RuntimeError):
    pass


def read_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FiguresError(f"{path}: {name} = {text!r} is no number") from None
        if not math.isfinite(value):
            raise FiguresError(f"{path}: {name} = {text!r} is not finite")
        figures[name] = value
    return figures


def collect(run, benches):
    """Figures of every corner of every bench in a sign-off run folder: {bench: {corner: {name: value}}}."""
    spec = Path(run) / "spec"
    table = {}
    for bench in benches:
        folder = spec / bench
        if not folder.is_dir():
            raise FiguresError(f"no run of {bench} in {spec}")
        table[bench] = {}
        for corner in sorted(path.name for path in folder.iterdir() if path.is_dir()):
            logs = [folder / corner / name for name in LOGS if (folder / corner / name).is_file()]
            if not logs:
                raise FiguresError(f"no log of {bench} at {corner} in {folder}")
            figures = {}
            for log in logs:
                figures.update(read_log(log))
            if not figures:
                raise FiguresError(f"{bench} printed no figure at {corner} in {folder}")
            table[bench][corner] = figures
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.figures")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/frontend")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--names", help="figures to print, comma separated; all by default")
    parser.add_argument("--json", help="write every figure to this file")
    args = parser.parse_args(argv)
    try:
        table = collect(args.run, args.benches)
    except (OSError, FiguresError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    names = args.names.split(",") if args.names else None
    for bench, corners in table.items():
        for corner, figures in corners.items():
            shown = {name: figures[name] for name in (names or figures) if name in figures}
            print(f"{bench:12s} {corner:20s} " + "  ".join(f"{name} {value:.4g}" for name, value in shown.items()))
    if args.json:
        Path(args.json).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
