import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import magic, netlist, ranges, tech
from ..device import flat, outline, rects
from ..magic import Rect
from ..rows import TRACK_SPACE, TRACK_WIDTH, centroid_pattern

PORTS = [("a1", "inout"), ("a2", "inout"), ("b1", "inout"), ("b2", "inout")]
JOINS = ("series", "parallel")
DEVICE = "rppd"
BODY = "sub!"

RISER_MAX = 0.4
TRACK_GAP = 0.3
PORT_PAD = 0.76

# room for two via2 cuts
VIA_PAIR = 0.66
LANDING = VIA_PAIR + 2 * magic.VIA_ENCLOSURE

GDS_POLYRES = tech.GDS["PolyRes"]
GDS_SALBLOCK = tech.GDS["SalBlock"]

RANGES = ranges.Table(
    "rppd",
    ranges.Size("w", 0.5, 30.0, "unit width"),
    ranges.Size("l", 0.5, 50.0, "unit length"),
    ranges.Count("units", 1, 8, "units of A"),
    ranges.Count("units_b", 1, 8, "units of B"),
    ranges.Choice("join", JOINS, "units of each resistor in series or in parallel"),
    ranges.Choice("dummies", ranges.FLAG, "a dummy unit at each end"),
)


@dataclass(frozen=True)
class RppdParams:
    name: str = "rppd_array"
    w: float = 1.0
    l: float = 5.0
    units: int = 4
    units_b: int = 4
    join: str = "series"
    dummies: bool = True

    def __post_init__(self):
        RANGES.check(self)

    @property
    def pattern(self):
        return centroid_pattern(self.units, self.units_b)

    @property
    def row(self):
        edge = "D" if self.dummies else ""
        return edge + self.pattern + edge


def device_params(params):
    return {"w": tech.snap(params.w), "l": tech.snap(params.l), "m": 1, "nx": len(params.row),
            "bar": 0, "guard": 0, "doports": 0}


def unit_line(name, end1, end2, params, m=1):
    return (f"X{name} {end1} {end2} {BODY} {DEVICE} "
            f"w={netlist.number(params.w)}u l={netlist.number(params.l)}u m={m} b=0")


def schematic(params):
    lines = []
    for side, count in (("a", params.units), ("b", params.units_b)):
        if params.join == "parallel":
            lines.append(unit_line(f"R{side.upper()}", f"{side}1", f"{side}2", params, m=count))
            continue
        nets = [f"{side}1"] + [f"{side}_{k}" for k in range(1, count)] + [f"{side}2"]
        for k in range(count):
            lines.append(unit_line(f"R{side.upper()}{k + 1}", nets[k], nets[k + 1], params))
    # bodies on the substrate
    return f".global {BODY}\n" + netlist.subckt(params.name, [name for name, _ in PORTS], lines)


@dataclass
class Column:
    body: Rect
    top: Rect
    bottom: Rect

    @property
    def cx(self):
        return self.body.cx

    def pad(self, side):
        return self.top if side == "top" else self.bottom


def read_columns(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bodies = sorted(rects(top, layout, GDS_POLYRES), key=lambda r: r.cx)
    pads = rects(top, layout, tech.GDS["Metal2"])
    columns = []
    for body in bodies:
        mine = [pad for pad in pads if body.x0 <= pad.cx <= body.x1]
        above = [pad for pad in mine if pad.cy > body.y1]
        below = [pad for pad in mine if pad.cy < body.y0]
        if len(above) != 1 or len(below) != 1:
            raise magic.MagicError(f"{gds}: resistor at x = {body.cx} has no single Metal2 pad at each end")
        columns.append(Column(body, above[0], below[0]))
    return columns


def checked(columns, count):
    if len(columns) != count:
        raise magic.MagicError(f"{DEVICE}: found {len(columns)} resistor bodies, expected {count}")
    return columns


def probe(params, run_dir):
    """Draws the row of units alone and reads back where each body and its end pads lie."""
    settings = device_params(params)
    key = magic.device_key(DEVICE, settings)
    run_dir = Path(run_dir).resolve()
    cache = run_dir / f"{key}.json"
    if cache.is_file():
        columns = [Column(*(Rect(*rect) for rect in column)) for column in json.loads(cache.read_text())]
        return checked(columns, settings["nx"])

    # fresh probe
    script = magic.Script(f"probe_{key}")
    script.place(script.device(DEVICE, settings), 0, 0, "row")
    gds = run_dir / f"probe_{key}.gds"
    magic.run(script.text(run_dir, gds), run_dir, f"probe_{key}")
    columns = checked(read_columns(gds), settings["nx"])
    cache.write_text(json.dumps([[flat(c.body), flat(c.top), flat(c.bottom)] for c in columns]))
    return columns


def connections(params):
    """Links between unit ends, and the ends or nets that reach each port, by column of the row."""
    offset = 1 if params.dummies else 0
    places = {"A": [], "B": []}
    for index, side in enumerate(params.pattern):
        places[side].append(index + offset)

    links, ends, shared = [], [], []
    for side, columns in places.items():
        first, last = f"{side.lower()}1", f"{side.lower()}2"
        if params.join == "parallel":
            shared.append(("top", first, columns))
            shared.append(("bottom", last, columns))
            continue
        # zigzag chain
        ends.append(("bottom", columns[0], first))
        for k, (here, there) in enumerate(zip(columns, columns[1:])):
            links.append(("top" if k % 2 == 0 else "bottom", here, there))
        ends.append(("top" if len(columns) % 2 else "bottom", columns[-1], last))
    return links, ends, shared


def pack(intervals):
    """Puts intervals of columns on as few tracks as can hold them without overlap."""
    tracks, placed = [], []
    for interval in sorted(intervals, key=lambda item: (min(item[1:]), max(item[1:]))):
        low, high = min(interval[1:]), max(interval[1:])
        for index, reach in enumerate(tracks):
            # a free column between two links keeps their via landings apart
            if reach + 1 < low:
                tracks[index] = high
                placed.append((index, interval))
                break
        else:
            tracks.append(high)
            placed.append((len(tracks) - 1, interval))
    return len(tracks), placed


def track_rect(columns, side, index, x0, x1):
    if side == "top":
        y0 = max(c.top.y1 for c in columns) + TRACK_GAP + index * (TRACK_WIDTH + TRACK_SPACE)
    else:
        y0 = (min(c.bottom.y0 for c in columns) - TRACK_GAP - TRACK_WIDTH
              - index * (TRACK_WIDTH + TRACK_SPACE))
    return Rect(x0, y0, x1, y0 + TRACK_WIDTH)


def riser(script, column, side, track, width):
    pad = column.pad(side)
    inner = pad.y0 + 0.1 if side == "top" else pad.y1 - 0.1
    script.paint("metal2", Rect(column.cx - width / 2, inner, column.cx + width / 2, track.cy))
    script.via("via2", Rect(column.cx - VIA_PAIR / 2, track.y0 + magic.VIA_ENCLOSURE,
                            column.cx + VIA_PAIR / 2, track.y1 - magic.VIA_ENCLOSURE))


def layout(params, run_dir):
    script = magic.Script(params.name)
    columns = probe(params, run_dir)
    settings = device_params(params)
    script.place(script.device(DEVICE, settings, outline(DEVICE, settings, run_dir)), 0, 0, "row")
    script.finish(add_extblock)
    width = min(RISER_MAX, min(c.top.width for c in columns))
    links, ends, shared = connections(params)

    # dummies shorted over their body and tied to the top end of their neighbour, since a net
    # that only a shorted resistor holds has no DC path and leaves ngspice a singular matrix
    if params.dummies:
        for dummy, neighbour in ((columns[0], columns[1]), (columns[-1], columns[-2])):
            script.paint("metal2", Rect(dummy.cx - width / 2, dummy.bottom.y0,
                                        dummy.cx + width / 2, dummy.top.y1))
            script.paint("metal2", dummy.top.union(neighbour.top))

    # series links
    depth = {}
    for side in ("top", "bottom"):
        count, placed = pack([link for link in links if link[0] == side])
        depth[side] = count
        for index, (_, here, there) in placed:
            left, right = sorted((columns[here], columns[there]), key=lambda c: c.cx)
            track = track_rect(columns, side, index, left.cx - LANDING / 2, right.cx + LANDING / 2)
            script.paint("metal3", track)
            riser(script, columns[here], side, track, width)
            riser(script, columns[there], side, track, width)

    # parallel nets
    if shared:
        active = [i for i, kind in enumerate(params.row) if kind != "D"]
        x0 = columns[active[0]].cx - LANDING / 2
        x1 = columns[active[-1]].cx + LANDING / 2
        order = {"a1": 0, "b1": 1, "b2": 0, "a2": 1}
        for side, port, places in shared:
            track = track_rect(columns, side, order[port], x0, x1)
            script.paint("metal3", track)
            for place in places:
                riser(script, columns[place], side, track, width)
            middle = (x0 + x1) / 2
            script.label(port, Rect(middle - width / 2, track.y0, middle + width / 2, track.y1), "metal3")

    # series ends to ports
    zone = max(depth.values())
    reach = TRACK_GAP + zone * (TRACK_WIDTH + TRACK_SPACE) + TRACK_GAP
    for side, place, port in ends:
        column = columns[place]
        pad = column.pad(side)
        if side == "top":
            strap = Rect(column.cx - width / 2, pad.y0 + 0.1, column.cx + width / 2, pad.y1 + reach + PORT_PAD)
            end = Rect(strap.x0, strap.y1 - PORT_PAD, strap.x1, strap.y1)
        else:
            strap = Rect(column.cx - width / 2, pad.y0 - reach - PORT_PAD, column.cx + width / 2, pad.y1 - 0.1)
            end = Rect(strap.x0, strap.y0, strap.x1, strap.y0 + PORT_PAD)
        script.paint("metal2", strap)
        script.via("via2", Rect(end.x0 + magic.VIA_ENCLOSURE, end.cy - VIA_PAIR / 2,
                                end.x1 - magic.VIA_ENCLOSURE, end.cy + VIA_PAIR / 2))
        script.label(port, end, "metal3")
    return script.cell()


def finish_gds(params, gds):
    add_extblock(gds)


def add_extblock(gds):
    """Adds EXTBlock over every resistor, where the kit's own rppd cell draws it: SalBlock and pSD together."""
    layout = kdb.Layout()
    layout.read(str(gds))
    found = {name: layout.find_layer(*layer) for name, layer in
             (("body", GDS_POLYRES), ("salblock", GDS_SALBLOCK), ("psd", tech.GDS["pSD"]))}
    if any(index is None for index in found.values()):
        raise magic.MagicError(f"{gds}: no resistor drawn, so there is nothing to put EXTBlock on")
    extblock = layout.layer(*tech.GDS["EXTBlock"])

    covered = 0
    for cell in layout.each_cell():
        bodies = kdb.Region(cell.shapes(found["body"]))
        if bodies.is_empty():
            continue
        cover = (kdb.Region(cell.shapes(found["salblock"])) + kdb.Region(cell.shapes(found["psd"]))).merged()
        cover = cover.interacting(bodies)
        if not (bodies - cover).is_empty():
            raise magic.MagicError(f"{gds}: a resistor body in {cell.name} lies outside its SalBlock and pSD")
        cell.shapes(extblock).insert(cover)
        covered += bodies.count()
    if not covered:
        raise magic.MagicError(f"{gds}: no resistor body found")
    layout.write(str(gds))


def draw(rng, name):
    return RppdParams(name=name, **RANGES.draw(rng))


def mos_count(params):
    return 0
