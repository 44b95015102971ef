from dataclasses import dataclass, field

from . import magic, tech
from .device import probe
from .magic import Rect

TRACK_LAYER = "metal3"
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.3
RISER_WIDTH = 0.28
SPINE_LAYER = "metal4"
SPINE_WIDTH = 0.4
SPINE_SPACE = 0.4
CUT_WIDTH = 0.3


@dataclass
class Unit:
    name: str
    gate: str
    source: str
    drain: str


@dataclass
class Row:
    device: str
    w: float
    l: float
    nf: int
    units: list
    gap: float = 0.6

    def __post_init__(self):
        if self.nf % 2:
            raise ValueError(f"fingers per unit must be even so that a unit starts and ends "
                             f"on its source, got {self.nf}")

    @property
    def params(self):
        return magic.device_params(self.device, self.w, self.l, self.nf)

    def source_drain_nets(self):
        nets = []
        for unit in self.units:
            for net in (unit.source, unit.drain):
                if net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for unit in self.units:
            if unit.gate not in nets:
                nets.append(unit.gate)
        return nets


@dataclass
class Track:
    net: str
    rect: Rect
    cuts: list = field(default_factory=list)

    def pieces(self):
        edges = [self.rect.x0]
        for x in sorted(self.cuts):
            edges += [x - CUT_WIDTH / 2, x + CUT_WIDTH / 2]
        edges.append(self.rect.x1)
        return [Rect(x0, self.rect.y0, x1, self.rect.y1) for x0, x1 in zip(edges[::2], edges[1::2])]


@dataclass
class Plan:
    """Rows stacked bottom up, each with its source/drain tracks below and gate tracks above."""

    script: magic.Script
    run_dir: str
    tracks: list = field(default_factory=list)
    extent: Rect = None
    wide: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)

    def grow(self, rect):
        self.extent = rect if self.extent is None else self.extent.union(rect)

    def track_width(self, net):
        return self.wide.get(net, TRACK_WIDTH)

    def stack_tracks(self, nets, y, x0, x1):
        placed = {}
        for net in nets:
            width = self.track_width(net)
            rect = Rect(x0, y, x1, y + width)
            self.tracks.append(Track(net, rect))
            placed[net] = rect
            y = rect.y1 + TRACK_SPACE
        return placed, y - TRACK_SPACE

    def add_row(self, row, y, x0=0.0):
        geometry = probe(row.device, row.params, self.run_dir)
        key = self.script.device(row.device, row.params, geometry.bbox)
        pitch = geometry.bbox.width + row.gap
        width = pitch * len(row.units) - row.gap

        # source and drain tracks below the row
        below, top = self.stack_tracks(row.source_drain_nets(), y, x0, x0 + width)
        origin_y = top + 0.5 - geometry.bbox.y0
        bar_via_y0 = max(geometry.pad_bottom,
                         geometry.metal2_top + tech.METAL["metal2"][1] + magic.VIA_ENCLOSURE + 0.02)
        bar_top = bar_via_y0 + RISER_WIDTH
        gates_y = origin_y + bar_top + 0.5
        above, top = self.stack_tracks(row.gate_nets(), gates_y, x0, x0 + width)

        for index, unit in enumerate(row.units):
            origin_x = x0 + index * pitch - geometry.bbox.x0
            self.script.place(key, origin_x, origin_y, unit.name)
            self.spans[unit.name] = (origin_x + geometry.bbox.x0, origin_x + geometry.bbox.x1)

            # source and drain columns down to their tracks
            for column_index, column in enumerate(geometry.columns):
                net = unit.source if column_index % 2 == 0 else unit.drain
                pad = column.metal2.moved(origin_x, origin_y)
                track = below[net]
                self.script.paint("metal2", Rect(pad.x0, track.cy, pad.x1, pad.y0 + 0.1))
                self.script.via("via2", Rect(pad.x0 + 0.0, track.y0 + 0.05, pad.x1, track.y1 - 0.05))

            # gate bar over the pads, riser up to the gate track
            pads = [g.moved(origin_x, origin_y) for g in geometry.gates]
            bar = Rect(min(p.x0 for p in pads), min(p.y0 for p in pads),
                       max(p.x1 for p in pads), origin_y + bar_top)
            self.script.paint("metal1", bar)
            centre = origin_x + geometry.active.cx
            via = Rect(centre - RISER_WIDTH / 2, origin_y + bar_via_y0,
                       centre + RISER_WIDTH / 2, origin_y + bar_top)
            self.script.via("via1", via)
            track = above[unit.gate]
            self.script.paint("metal2", Rect(via.x0, via.cy, via.x1, track.cy))
            self.script.via("via2", Rect(via.x0, track.y0 + 0.05, via.x1, track.y1 - 0.05))

        self.grow(Rect(x0, y, x0 + width, top))
        return top

    def nets_with_tracks(self):
        nets = []
        for track in self.tracks:
            if track.net not in nets:
                nets.append(track.net)
        return nets

    def join(self, left, right):
        """Joins the tracks of each net by metal4 spines in channels on both sides."""
        x_left = self.extent.x0 - SPINE_SPACE
        x_right = self.extent.x1 + SPINE_SPACE
        spans = {}
        for side, nets in (("left", left), ("right", right)):
            for net in nets:
                if side == "left":
                    spine = Rect(x_left - SPINE_WIDTH, 0, x_left, 1)
                    x_left -= SPINE_WIDTH + SPINE_SPACE
                else:
                    spine = Rect(x_right, 0, x_right + SPINE_WIDTH, 1)
                    x_right += SPINE_WIDTH + SPINE_SPACE
                spans.setdefault(net, []).append(spine)
        x0 = x_left + SPINE_SPACE
        x1 = x_right - SPINE_SPACE

        # tracks run across both channels
        for track in self.tracks:
            track.rect = Rect(x0, track.rect.y0, x1, track.rect.y1)
            for piece in track.pieces():
                self.script.paint(TRACK_LAYER, piece)
        for net, spines in spans.items():
            rects = [track.rect for track in self.tracks if track.net == net]
            if not rects:
                raise magic.MagicError(f"net {net} has no track to join")
            for spine in spines:
                rect = Rect(spine.x0, min(r.y0 for r in rects), spine.x1, max(r.y1 for r in rects))
                self.script.paint(SPINE_LAYER, rect)
                for track in rects:
                    self.script.via("via3", Rect(spine.x0 + 0.05, track.y0 + 0.05,
                                                 spine.x1 - 0.05, track.y1 - 0.05))
        self.grow(Rect(x0, self.extent.y0, x1, self.extent.y1))

    def gap_between(self, left, right):
        """Middle of the gap between two placed units."""
        return (self.spans[left][1] + self.spans[right][0]) / 2

    def cut(self, net, xs):
        """Splits the first track of net at each x; call before join."""
        self.first_track(net).cuts.extend(xs)

    def feed(self, net, xs):
        """Ties the first track of net to a metal4 bar at each x; returns the bar."""
        track = self.first_track(net).rect
        half = tech.VIA_SIZE / 2
        for x in xs:
            self.script.via("via3", Rect(x - half, track.y0 + 0.05, x + half, track.y1 - 0.05))
        reach = half + magic.VIA_ENCLOSURE
        bar = Rect(min(xs) - reach, track.y0, max(xs) + reach, track.y1)
        self.script.paint(SPINE_LAYER, bar)
        return bar

    def first_track(self, net):
        for track in self.tracks:
            if track.net == net:
                return track
        raise magic.MagicError(f"net {net} has no track")


def centroid_pattern(a, b):
    """Common-centroid order of a units of A and b units of B, mirror-symmetric where it can be."""
    if a < 1 or b < 1:
        raise ValueError("both devices need at least one unit")
    half = []
    left_a, left_b = a // 2, b // 2
    while left_a or left_b:
        # keep the running share of each close to its final share
        take_a = left_a and (not left_b or (a // 2 - left_a) * b <= (b // 2 - left_b) * a)
        if take_a:
            half.append("A")
            left_a -= 1
        else:
            half.append("B")
            left_b -= 1
    middle = ("A" if a % 2 else "") + ("B" if b % 2 else "")
    return "".join(half) + middle + "".join(reversed(half))
