import argparse
import sys
from pathlib import Path

from . import build, magic, ranges, symbol
from .primitives import PRIMITIVES

PROG = "python3 -m checkercell"
USAGE = f"{PROG} PRIMITIVE --PARAM VALUE ... --name NAME [--out DIR]"


def usage_text():
    lines = [f"usage: {USAGE}", "",
             "Builds one primitive at the given size with its views: .mag, GDS, netlist and symbol.",
             "", "primitives:"]
    for name, (module, _) in PRIMITIVES.items():
        lines.append(f"  {name:10} {', '.join('--' + entry.name for entry in module.RANGES.entries)}")
    lines += ["", f"{PROG} PRIMITIVE --help lists the range and default of every parameter."]
    return "\n".join(lines)


def parser_for(name):
    module, params_class = PRIMITIVES[name]
    defaults = params_class()
    parser = argparse.ArgumentParser(prog=f"{PROG} {name}", allow_abbrev=False,
                                     description=f"Builds a {name} with its views.")
    for entry in module.RANGES.entries:
        default = ranges.plain(entry, getattr(defaults, entry.name))
        parser.add_argument(f"--{entry.name}", metavar="VALUE",
                            help=f"{entry.meaning}; {entry.doc_range()} (default {default})")
    parser.add_argument("--name", required=True, help="cell name, also the name of every view")
    parser.add_argument("--out", default="build", help="folder of the views (default build)")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-"):
        if argv and argv[0] in ("-h", "--help"):
            print(usage_text())
            return 0
        print(usage_text(), file=sys.stderr)
        return 2
    name = argv[0]
    if name not in PRIMITIVES:
        print(f"{PROG}: unknown primitive {name}; known: {', '.join(PRIMITIVES)}", file=sys.stderr)
        return 2
    module, params_class = PRIMITIVES[name]
    args = parser_for(name).parse_args(argv[1:])

    if not symbol.CELL_PATTERN.fullmatch(args.name):
        print(f"{name}: name {args.name!r} is not a cell name (a letter or _, then letters, digits or _)",
              file=sys.stderr)
        return 2
    values = {}
    for entry in module.RANGES.entries:
        text = getattr(args, entry.name)
        if text is not None:
            values[entry.name] = entry.parse(text)
    try:
        params = params_class(name=args.name, **values)
    except ValueError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 2

    try:
        build.build_cell(module, params, args.out)
    except (magic.MagicError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    out = Path(args.out)
    for view in (out / "mag" / args.name / f"{args.name}.mag", out / "gds" / f"{args.name}.gds",
                 out / "spice" / f"{args.name}.spice", out / "xschem" / f"{args.name}.sym"):
        print(view)
    return 0


if __name__ == "__main__":
    sys.exit(main())
