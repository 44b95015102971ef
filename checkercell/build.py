import argparse
import shutil
import sys
from pathlib import Path

from . import magic, symbol
from .cells import cmim, diffpair, hvpass, mirror, mosrow, rppd
from .cells.mosrow import Member, MosrowParams

CELLS = {
    "mirror_cas": (mirror, mirror.MirrorParams()),
    "mirror_cas_p": (mirror, mirror.MirrorParams(name="mirror_cas_p", device="sg13_lv_pmos")),
    "mirror_cas_hvn": (mirror, mirror.MirrorParams(name="mirror_cas_hvn", device="sg13_hv_nmos")),
    "mirror_cas_hvp": (mirror, mirror.MirrorParams(name="mirror_cas_hvp", device="sg13_hv_pmos")),
    "diffpair_cc": (diffpair, diffpair.DiffpairParams()),
    "diffpair_abba_n": (diffpair, diffpair.DiffpairParams(name="diffpair_abba_n", style="abba")),
    "diffpair_abba_p": (diffpair, diffpair.DiffpairParams(
        name="diffpair_abba_p", device="sg13_lv_pmos", style="abba")),
    "diffpair_cc_hvn": (diffpair, diffpair.DiffpairParams(name="diffpair_cc_hvn", device="sg13_hv_nmos")),
    "diffpair_abba_hvp": (diffpair, diffpair.DiffpairParams(
        name="diffpair_abba_hvp", device="sg13_hv_pmos", style="abba")),
    "rppd_array": (rppd, rppd.RppdParams()),
    "cmim_array": (cmim, cmim.CmimParams()),
    "hvpass_array": (hvpass, hvpass.HvpassParams()),
    "mosrow_pair": (mosrow, MosrowParams(name="mosrow_pair")),
    "mosrow_well": (mosrow, MosrowParams(name="mosrow_well", device="sg13_lv_pmos", w=5.0, l=0.13, nf=4,
                                         devices=(Member("MP", 3, "d", "g", "s", "s"),))),
}


def build_cell(module, params, out, draw=None):
    """Writes every view of a primitive; draw, if given, draws the layout in place of the module's own."""
    module.RANGES.check(params)

    # fresh folders
    out = Path(out)
    name = params.name
    run_dir = out / "run" / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    mag_dir = out / "mag" / name
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    for folder in (run_dir, mag_dir, out / "gds", out / "spice", out / "xschem"):
        folder.mkdir(parents=True, exist_ok=True)

    # netlist and symbol
    (out / "spice" / f"{name}.spice").write_text(module.schematic(params))
    symbol.write_symbol(out / "xschem" / f"{name}.sym", name, ports(module, params),
                        out / "spice" / f"{name}.spice")

    cell = (draw or module.layout)(params, run_dir)
    if cell.name != name:
        raise magic.MagicError(f"the layout of {name} is drawn as {cell.name}")
    return write_layout(cell, out, run_dir)


def ports(module, params):
    """Port names and directions of a primitive, in the order of its subcircuit."""
    listed = getattr(module, "ports", None)
    return listed(params) if listed is not None else module.PORTS


def write_layout(cell, out, run_dir):
    """Runs the cell's script, subcells and all, in one Magic run; writes mag/NAME/ and gds/NAME.gds."""
    out = Path(out)
    mag_dir = out / "mag" / cell.name
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    for folder in (Path(run_dir), mag_dir, out / "gds"):
        folder.mkdir(parents=True, exist_ok=True)
    gds = (out / "gds" / f"{cell.name}.gds").resolve()
    if gds.exists():
        gds.unlink()
    magic.run(cell.script.text(mag_dir.resolve(), gds), run_dir, cell.name)
    if not gds.is_file():
        raise magic.MagicError(f"magic wrote no {gds}")

    # layers magic leaves out
    for step in cell.script.all_finishers():
        step(gds)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m checkercell.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("--devices", action="store_true",
                        help="print each cell's GDS with its MOS device count, as the ring check takes them, and stop")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(CELLS))
        return 0
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    if args.devices:
        stated = []
        for name in names:
            module, params = CELLS[name]
            stated.append(f"{Path(args.out) / 'gds' / name}.gds:{module.mos_count(params)}")
        print(" ".join(stated))
        return 0
    for name in names:
        module, params = CELLS[name]
        try:
            gds = build_cell(module, params, args.out)
        except (magic.MagicError, ValueError) as exc:
            print(f"{name}: {exc}", file=sys.stderr)
            return 1
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
