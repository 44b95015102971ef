import argparse
import sys
from pathlib import Path

from checkercell import build, magic, tech
from checkercell.cells import mosrow, ring
from checkercell.magic import Rect

from . import placement, tia

ROOT = Path(__file__).resolve().parents[2]
NAME = "tia"


def band(script, inner, kind):
    """A closed tap ring around inner, contacted all round; an n+ ring gets an n-well band of its own."""
    outer = ring.draw(script, inner, kind) if kind == "p" else None
    if kind == "n":
        diffusion, contact = ring.layers("n", False)
        outer = inner.grown(tech.TAP_WIDTH)
        inset = tech.TAP_CONTACT_SURROUND
        for side in ring.sides(outer, tech.TAP_WIDTH):
            script.paint(diffusion, side)
            script.paint("metal1", side)
        for side in ring.sides(outer.grown(-inset), tech.TAP_WIDTH - 2 * inset):
            script.paint(contact, side)
        margin = tech.NWELL_OVER_NTAP
        for side in ring.sides(outer.grown(margin), tech.TAP_WIDTH + 2 * margin):
            script.paint("nwell", side)
    return outer


def draw(plan):
    script = magic.Script(NAME)
    for name, placed in plan.places.items():
        script.place_cell(plan.cells[name], placed.x, placed.y, f"x{name.lower()}")
    for shape in plan.shapes:
        script.paint(shape.layer, shape.rect)
    for cut in plan.cuts:
        script.paint(cut.layer, cut.rect)
    band(script, plan.rings["p"], "p")
    band(script, plan.rings["n"], "n")
    for net, layer, rect, port in plan.labels:
        script.label(net, rect, layer, port=port)
    return script.cell()


def mos_count(sizes):
    placement.check_units(sizes)
    return sum(mosrow.mos_count(placement.row_params(name, sizes)) for name in placement.ROW_CELLS)


def ring_count():
    return len(placement.ROW_CELLS) + 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.layout")
    parser.add_argument("--sizes", default=str(tia.SIZES))
    parser.add_argument("--out", default="build")
    parser.add_argument("--devices", action="store_true",
                        help="print the GDS with its MOS device and ring counts, as the ring check takes them, and stop")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        sizes = tia.load(args.sizes)
        if args.devices:
            print(f"{out / 'gds' / NAME}.gds:{mos_count(sizes)}:{ring_count()}")
            return 0
        run_dir = (out / "run" / NAME).resolve()
        plan = placement.floorplan(sizes, run_dir)
        gds = build.write_layout(draw(plan), out, run_dir)
    except (ValueError, KeyError, placement.PlacementError, magic.MagicError) as exc:
        print(f"tia layout: {exc}", file=sys.stderr)
        return 1
    print(f"tia: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
