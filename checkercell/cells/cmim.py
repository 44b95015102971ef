from dataclasses import dataclass

from .. import magic, netlist, ranges, tech
from ..device import outline
from ..magic import Rect
from ..rows import centroid_pattern

PORTS = [("a", "inout"), ("b", "inout"), ("bot", "inout")]
DEVICE = "cap_cmim"

# TM1.a and TM1.b
TOP_WIDTH = 1.64
TOP_SPACE = 1.64

# top plate inside the MIM
PLATE_INSET = 0.2
BOTTOM_SURROUND = 0.6

# a dummy's top plate reaches the Metal5 sheet through one TopVia1 on a tab,
# kept 1.2 um from the MiM contact, which Magic wants at least 1.17 um away
TIE_GAP = 1.2
TIE_VIA = 0.62
TIE_SURROUND = 0.32
TIE_LENGTH = TIE_GAP + TIE_VIA + TIE_SURROUND

# TopMetal1 overlap onto a plate
OVERLAP = 0.5

BOT_LABEL = 0.5


# the kit's generator clamps a unit to 2 um to 30 um without a word
RANGES = ranges.Table(
    "cmim",
    ranges.Size("w", 2.0, 30.0, "unit width"),
    ranges.Size("l", 2.0, 30.0, "unit length"),
    ranges.Count("units", 2, 8, "units of each capacitor, which stand in two rows", even=True),
    ranges.Choice("dummies", ranges.FLAG, "ring of dummy units"),
)


@dataclass(frozen=True)
class CmimParams:
    name: str = "cmim_array"
    w: float = 6.0
    l: float = 6.0
    units: int = 4
    dummies: bool = True

    def __post_init__(self):
        RANGES.check(self)

    @property
    def rows(self):
        """Unit kinds row by row from the bottom, dummies as D."""
        half = self.units // 2
        bottom = centroid_pattern(half, half)
        top = bottom.translate(str.maketrans("AB", "BA"))
        rows = [bottom, top]
        if self.dummies:
            rows = ["D" * (self.units + 2)] + [f"D{row}D" for row in rows] + ["D" * (self.units + 2)]
        return rows


def size_text(value):
    return f"{netlist.number(value)}e-6"


def schematic(params):
    size = f"w={size_text(params.w)} l={size_text(params.l)} m={params.units}"
    lines = [f"XC{side.upper()} {side} bot {DEVICE} {size}" for side in ("a", "b")]
    return netlist.subckt(params.name, [name for name, _ in PORTS], lines)


def device_params(params):
    return {"w": tech.snap(params.w), "l": tech.snap(params.l), "nx": 1, "ny": 1, "doports": 0}


def plate_size(size):
    return max(size - 2 * PLATE_INSET, TOP_WIDTH)


@dataclass
class Unit:
    kind: str
    column: int
    row: int
    x: float
    y: float
    mim: Rect
    plate: Rect


@dataclass
class Plan:
    units: list
    sheet: Rect
    wires: dict
    bridges: list
    tabs: list
    ties: list
    spines: dict
    bot: Rect


def _track(y0):
    return y0, y0 + TOP_WIDTH


def plan(params):
    """Places the units and draws out every wire, bottom row first, A wired above each row and B below."""
    rows = params.rows
    plate_w, plate_l = plate_size(params.w), plate_size(params.l)
    pitch_x = plate_w + TOP_SPACE
    active = [index for index, row in enumerate(rows) if set(row) != {"D"}]

    # row centres
    centres, y = [], 0.0
    for index in range(len(rows)):
        centres.append(y)
        if index + 1 < len(rows):
            tracks = 2 if index in active and index + 1 in active else 1
            y += plate_l + TOP_SPACE + tracks * (TOP_WIDTH + TOP_SPACE)

    units = []
    for index, row in enumerate(rows):
        for column, kind in enumerate(row):
            x, y = column * pitch_x, centres[index]
            mim = Rect(x - params.w / 2, y - params.l / 2, x + params.w / 2, y + params.l / 2)
            plate = Rect(x - plate_w / 2, y - plate_l / 2, x + plate_w / 2, y + plate_l / 2)
            units.append(Unit(kind, column, index, x, y, mim, plate))

    def plate_of(column, index):
        return next(u.plate for u in units if u.column == column and u.row == index)

    left = units[0].plate.x0
    right = max(u.plate.x1 for u in units)

    # dummy ties, pointing outward
    tabs, ties = [], []
    if params.dummies:
        last_row = len(rows) - 1
        for unit in units:
            if unit.kind != "D":
                continue
            plate = unit.plate
            if unit.row in (0, last_row):
                sign = -1 if unit.row == 0 else 1
                edge = plate.y0 if sign < 0 else plate.y1
                tab = Rect(unit.x - TOP_WIDTH / 2, edge - sign * OVERLAP,
                           unit.x + TOP_WIDTH / 2, edge + sign * TIE_LENGTH)
                tie = Rect(unit.x - TIE_VIA / 2, edge + sign * TIE_GAP,
                           unit.x + TIE_VIA / 2, edge + sign * (TIE_GAP + TIE_VIA))
            else:
                sign = -1 if unit.column == 0 else 1
                edge = plate.x0 if sign < 0 else plate.x1
                tab = Rect(edge - sign * OVERLAP, unit.y - TOP_WIDTH / 2,
                           edge + sign * TIE_LENGTH, unit.y + TOP_WIDTH / 2)
                tie = Rect(edge + sign * TIE_GAP, unit.y - TIE_VIA / 2,
                           edge + sign * (TIE_GAP + TIE_VIA), unit.y + TIE_VIA / 2)
            tabs.append(tab)
            ties.append(tie)

    outer_left = min([left] + [t.x0 for t in tabs])
    outer_right = max([right] + [t.x1 for t in tabs])
    spine_a_x1 = outer_left - TOP_SPACE
    spine_b_x0 = outer_right + TOP_SPACE

    wires, bridges = {}, []
    for order, index in enumerate(active):
        first = plate_of(0, index)
        above = _track(first.y1 + TOP_SPACE)
        below = _track(first.y0 - TOP_SPACE - TOP_WIDTH)
        wires[f"a{order}"] = ("a", Rect(spine_a_x1 - TOP_WIDTH, above[0], right, above[1]))
        wires[f"b{order}"] = ("b", Rect(left, below[0], spine_b_x0 + TOP_WIDTH, below[1]))
        for unit in units:
            if unit.row != index or unit.kind == "D":
                continue
            half = TOP_WIDTH / 2
            if unit.kind == "A":
                bridges.append(("a", Rect(unit.x - half, unit.plate.y1 - OVERLAP, unit.x + half, above[1])))
            else:
                bridges.append(("b", Rect(unit.x - half, below[0], unit.x + half, unit.plate.y0 + OVERLAP)))

    a_wires = [rect for net, rect in wires.values() if net == "a"]
    b_wires = [rect for net, rect in wires.values() if net == "b"]
    spines = {
        "a": Rect(spine_a_x1 - TOP_WIDTH, min(r.y0 for r in a_wires), spine_a_x1, max(r.y1 for r in a_wires)),
        "b": Rect(spine_b_x0, min(r.y0 for r in b_wires), spine_b_x0 + TOP_WIDTH, max(r.y1 for r in b_wires)),
    }

    sheet = units[0].mim.grown(BOTTOM_SURROUND)
    for rect in [u.mim.grown(BOTTOM_SURROUND) for u in units] + ties:
        sheet = sheet.union(rect)

    # bot label mid-array
    lower, upper = active[len(active) // 2 - 1], active[len(active) // 2]
    gap_y0 = plate_of(0, lower).y1 + TOP_SPACE + TOP_WIDTH
    gap_y1 = plate_of(0, upper).y0 - TOP_SPACE - TOP_WIDTH
    middle_x = (units[0].x + max(u.x for u in units)) / 2
    middle_y = (gap_y0 + gap_y1) / 2
    bot = Rect(middle_x - BOT_LABEL / 2, middle_y - BOT_LABEL / 2,
               middle_x + BOT_LABEL / 2, middle_y + BOT_LABEL / 2)
    return Plan(units, sheet, wires, bridges, tabs, ties, spines, bot)


def layout(params, run_dir):
    script = magic.Script(params.name)
    drawn = plan(params)
    settings = device_params(params)
    key = script.device(DEVICE, settings, outline(DEVICE, settings, run_dir))
    for unit in drawn.units:
        name = f"{unit.kind.lower()}_{unit.column}_{unit.row}"
        script.place(key, unit.x, unit.y, name)

    # shared bottom plate
    script.paint("metal5", drawn.sheet)

    # dummy ties
    for tab in drawn.tabs:
        script.paint("m6", tab)
    for tie in drawn.ties:
        script.paint("via5", tie)

    # top-plate wiring
    for _, rect in drawn.bridges:
        script.paint("m6", rect)
    for _, rect in drawn.wires.values():
        script.paint("m6", rect)
    for rect in drawn.spines.values():
        script.paint("m6", rect)

    for net in ("a", "b"):
        spine = drawn.spines[net]
        pad = Rect(spine.x0, spine.cy - TOP_WIDTH / 2, spine.x1, spine.cy + TOP_WIDTH / 2)
        script.label(net, pad, "m6")
    script.label("bot", drawn.bot, "metal5")
    return script.cell()


def draw(rng, name):
    return CmimParams(name=name, **RANGES.draw(rng))


def mos_count(params):
    return 0
