import math
from dataclasses import dataclass

from .. import magic, netlist, ranges, tech
from ..device import probe
from ..magic import Rect
from . import ring

PORTS = [("s", "inout"), ("d", "out"), ("g", "in"), ("well", "inout")]
DEVICE = "sg13_hv_pmos"

STRAP_LAYERS = ("metal3", "metal4", "metal5")
STRAP_VIAS = ("via3", "via4")
STRAP_HEIGHT = 1.6
SPINE_WIDTH = 1.6
STRIPE_WIDTH = 0.5
STRIPE_GAP = 0.3
SPACE = 0.4
GATE_WIDTH = 0.5
MARGIN = 0.8

# below w = 0.6 um a column's Metal2 is under the least area (M2.d), and above l = 1 um
# the largest arrays place P+ diffusion more than 20 um from the ring (LU.a)
RANGES = ranges.Table(
    "hvpass",
    ranges.Size("w", 0.6, 10.0, "finger width"),
    ranges.Size("l", tech.LMIN["hv"], 1.0, "length"),
    ranges.Count("nf", 2, 16, "fingers per row", even=True),
    ranges.Count("rows", 1, 6, "rows"),
)


@dataclass(frozen=True)
class HvpassParams:
    name: str = "hvpass_array"
    w: float = 0.9
    l: float = 0.45
    nf: int = 4
    rows: int = 2

    def __post_init__(self):
        RANGES.check(self)

    @property
    def fingers(self):
        return self.nf * self.rows

    @property
    def width(self):
        return tech.snap(self.w * self.fingers)


def draw(rng, name):
    return HvpassParams(name=name, **RANGES.draw(rng))


def schematic(params):
    line = netlist.mos("M1", "d", "g", "s", "well", DEVICE, params.width, params.l, params.fingers)
    return netlist.subckt(params.name, [name for name, _ in PORTS], [line])


def strap(script, rect, via_area=None):
    """Metal3 to Metal5 over rect, joined by via3 and via4 over via_area (default: all of it)."""
    for layer in STRAP_LAYERS:
        script.paint(layer, rect)
    area = (via_area or rect).grown(-magic.VIA_ENCLOSURE)
    for via in STRAP_VIAS:
        script.paint(via, area)


def layout(params, run_dir):
    script = magic.Script(params.name)
    settings = magic.device_params(DEVICE, params.w, params.l, params.nf)
    geometry = probe(DEVICE, settings, run_dir)
    key = script.device(DEVICE, settings, geometry.bbox)

    sources = geometry.columns[0::2]
    drains = geometry.columns[1::2]
    row_x0 = geometry.columns[0].x - STRIPE_WIDTH / 2
    row_x1 = geometry.columns[-1].x + STRIPE_WIDTH / 2

    # straps, relative to a row
    source_y0 = max(c.metal2.y1 for c in drains) + STRIPE_GAP
    drain_y1 = min(c.metal2.y0 for c in sources) - STRIPE_GAP
    source_strap = Rect(row_x0, source_y0, row_x1, source_y0 + STRAP_HEIGHT)
    drain_strap = Rect(row_x0, drain_y1 - STRAP_HEIGHT, row_x1, drain_y1)
    pitch = source_strap.y1 - drain_strap.y0 + SPACE

    # spines widen with the rows
    spine = SPINE_WIDTH * math.ceil(params.rows / 2)

    extent = None
    source_straps, drain_straps, gate_bars = [], [], []
    for row in range(params.rows):
        origin_y = row * pitch - drain_strap.y0
        script.place(key, 0.0, origin_y, f"m{row}")
        box = geometry.bbox.moved(0, origin_y)
        extent = box if extent is None else extent.union(box)

        # columns up to Metal3 stripes
        for index, column in enumerate(geometry.columns):
            pad = column.metal2.moved(0, origin_y)
            script.via("via2", Rect(pad.x0, pad.y0 + magic.VIA_ENCLOSURE,
                                    pad.x1, pad.y1 - magic.VIA_ENCLOSURE))
            x0, x1 = column.x - STRIPE_WIDTH / 2, column.x + STRIPE_WIDTH / 2
            if index % 2 == 0:
                stripe = Rect(x0, pad.y0, x1, origin_y + source_strap.cy)
            else:
                stripe = Rect(x0, origin_y + drain_strap.cy, x1, pad.y1)
            script.paint("metal3", stripe)

        source_straps.append(source_strap.moved(0, origin_y))
        drain_straps.append(drain_strap.moved(0, origin_y))

        # gate bar over the pads
        pads = [g.moved(0, origin_y) for g in geometry.gates]
        gate_bars.append(Rect(min(g.x0 for g in pads), min(g.y0 for g in pads),
                              max(g.x1 for g in pads), max(g.y1 for g in pads)))

    # spines and straps
    left = Rect(row_x0 - SPACE - spine, drain_straps[0].y0, row_x0 - SPACE, drain_straps[-1].y1)
    right = Rect(row_x1 + SPACE, source_straps[0].y0, row_x1 + SPACE + spine, source_straps[-1].y1)
    for rect in drain_straps:
        strap(script, Rect(left.x0, rect.y0, rect.x1, rect.y1), rect)
    for rect in source_straps:
        strap(script, Rect(rect.x0, rect.y0, right.x1, rect.y1), rect)
    strap(script, left)
    strap(script, right)

    # gate bus to the right of the source spine, so that it adds no gate-drain overlap
    gate_x0 = right.x1 + SPACE
    middle = (gate_bars[0].cy + gate_bars[-1].cy) / 2
    gate = Rect(gate_x0, min(gate_bars[0].y0, middle - 0.5),
                gate_x0 + GATE_WIDTH, max(gate_bars[-1].y1, middle + 0.5))
    for bar in gate_bars:
        script.paint("metal1", Rect(bar.x0, bar.y0, gate.x1, bar.y1))
    script.paint("metal1", gate)

    for rect in [left, right, gate] + source_straps + drain_straps:
        extent = extent.union(rect)
    outer = ring.draw(script, extent.grown(MARGIN), "n", hv=True)

    # ports mid-spine
    def port(spine):
        return Rect(spine.x0, spine.cy - 0.5, spine.x1, spine.cy + 0.5)

    script.label("s", port(right), "metal3")
    script.label("d", port(left), "metal3")
    script.label("g", Rect(gate.x0, middle - 0.5, gate.x1, middle + 0.5), "metal1")
    script.label("well", Rect(outer.cx - 0.5, outer.y0, outer.cx + 0.5, outer.y0 + tech.TAP_WIDTH),
                 "metal1")
    return script.cell()


def mos_count(params):
    # gates as the guard-ring check counts them
    return params.rows * params.nf
