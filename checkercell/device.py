import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import magic, tech
from .magic import Rect


@dataclass
class Column:
    x: float
    metal1: Rect
    metal2: Rect


@dataclass
class Geometry:
    bbox: Rect
    active: Rect
    columns: list
    gates: list

    @property
    def pad_top(self):
        return max(g.y1 for g in self.gates)

    @property
    def pad_bottom(self):
        return min(g.y0 for g in self.gates)

    @property
    def metal2_top(self):
        return max(c.metal2.y1 for c in self.columns)

    @property
    def metal2_bottom(self):
        return min(c.metal2.y0 for c in self.columns)


def rects(cell, layout, layer):
    """Bounding boxes in um of the merged shapes of one GDS layer, through the hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return [Rect(b.left, b.bottom, b.right, b.top)
            for b in (p.bbox().to_dtype(layout.dbu) for p in region.each())]


def read_geometry(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    active = rects(top, layout, tech.GDS["Activ"])
    metal1 = rects(top, layout, tech.GDS["Metal1"])
    metal2 = rects(top, layout, tech.GDS["Metal2"])
    if len(active) != 1 or not metal1 or not metal2:
        raise magic.MagicError(f"{gds}: unexpected device drawing")
    active = active[0]
    columns, gates = [], []
    for rect in sorted(metal1, key=lambda r: r.cx):
        if rect.overlaps(active):
            over = [m for m in metal2 if m.overlaps(rect)]
            if len(over) != 1:
                raise magic.MagicError(f"{gds}: column at x = {rect.cx} has no metal2 pad")
            columns.append(Column(rect.cx, rect, over[0]))
        else:
            gates.append(rect)
    return Geometry(Rect(box.left, box.bottom, box.right, box.top), active, columns, gates)


def flat(rect):
    return [rect.x0, rect.y0, rect.x1, rect.y1]


def checked(geometry, device, params):
    expected = params["nf"] + 1
    if len(geometry.columns) != expected or len(geometry.gates) != params["nf"]:
        raise magic.MagicError(
            f"{device}: found {len(geometry.columns)} columns and {len(geometry.gates)} "
            f"gate pads, expected {expected} and {params['nf']}")
    return geometry


def probe(device, params, run_dir):
    """Draws one device alone and reads back where its columns and gate pads lie."""
    key = magic.device_key(device, params)
    run_dir = Path(run_dir).resolve()
    cache = run_dir / f"{key}.json"
    if cache.is_file():
        data = json.loads(cache.read_text())
        geometry = Geometry(
            Rect(*data["bbox"]), Rect(*data["active"]),
            [Column(c[0], Rect(*c[1]), Rect(*c[2])) for c in data["columns"]],
            [Rect(*g) for g in data["gates"]])
        return checked(geometry, device, params)

    # fresh probe
    script = magic.Script(f"probe_{key}")
    script.place(script.device(device, params), 0, 0, "dev")
    gds = run_dir / f"probe_{key}.gds"
    magic.run(script.text(run_dir, gds), run_dir, f"probe_{key}")
    geometry = checked(read_geometry(gds), device, params)

    # cached only once checked, so that a second call cannot skip the check
    cache.write_text(json.dumps({
        "bbox": flat(geometry.bbox), "active": flat(geometry.active),
        "columns": [[c.x, flat(c.metal1), flat(c.metal2)] for c in geometry.columns],
        "gates": [flat(g) for g in geometry.gates]}))
    return geometry


def outline(device, params, run_dir):
    """Bounding box of a kit device cell drawn alone, in its own coordinates."""
    key = magic.device_key(device, params)
    run_dir = Path(run_dir).resolve()
    cache = run_dir / f"outline_{key}.json"
    if cache.is_file():
        return Rect(*json.loads(cache.read_text()))

    script = magic.Script(f"outline_{key}")
    script.place(script.device(device, params), 0, 0, "dev")
    gds = run_dir / f"outline_{key}.gds"
    magic.run(script.text(run_dir, gds), run_dir, f"outline_{key}")
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise magic.MagicError(f"{device}: the device cell drawn alone is empty")
    rect = Rect(box.left, box.bottom, box.right, box.top)
    cache.write_text(json.dumps(flat(rect)))
    return rect
