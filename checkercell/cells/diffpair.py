from dataclasses import dataclass

from .. import magic, netlist, ranges, tech
from ..rows import Plan, Row, Unit, centroid_pattern
from . import ring

PORTS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("tail", "inout"), ("body", "inout")]
STYLES = ("quad", "abba")
NETS = {"A": ("inp", "outp"), "B": ("inn", "outn")}

RANGES = ranges.Table(
    "diffpair",
    ranges.Choice("device", tech.DEVICES, "kit device of both transistors"),
    ranges.Size("w", 0.5, 10.0, "finger width"),
    ranges.Size("l", tech.LMIN, ranges.LENGTH_MAX, "length"),
    ranges.Count("nf", 2, 8, "fingers per unit", even=True),
    ranges.Count("units", 2, 8, "units per side, even since an ABBA row of odd units is not "
                 "common-centroid", even=True),
    ranges.Choice("style", STYLES, "two rows (A B over B A) or one row (A B B A)"),
    ranges.Choice("guard", ranges.FLAG, "draw the ring"),
)


@dataclass(frozen=True)
class DiffpairParams:
    name: str = "diffpair_cc"
    device: str = "sg13_lv_nmos"
    w: float = 4.0
    l: float = 4.0
    nf: int = 2
    units: int = 2
    style: str = "quad"
    guard: bool = True

    def __post_init__(self):
        if self.style == "abba" and isinstance(self.units, int) and self.units % 2:
            raise ValueError(f"units = {self.units} is odd, and an ABBA row is common-centroid "
                             f"only with an even number of units per side")
        RANGES.check(self)


def schematic(params):
    width = params.w * params.nf * params.units
    fingers = params.nf * params.units
    lines = [
        netlist.mos("MA", "outp", "inp", "tail", "body", params.device, width, params.l, fingers),
        netlist.mos("MB", "outn", "inn", "tail", "body", params.device, width, params.l, fingers),
    ]
    return netlist.subckt(params.name, [name for name, _ in PORTS], lines)


def unit(side, index):
    gate, drain = NETS[side]
    return Unit(f"m{side.lower()}{index}", gate, "tail", drain)


def dummy(name):
    return Unit(name, "body", "body", "body")


def rows(params):
    """Units of each row, dummies at both ends.

    The quad puts A B over B A, so that the cell is mirror-symmetric about its
    vertical axis with A and B exchanged, and every wire of A has its twin in B.
    """
    if params.style == "abba":
        order = [centroid_pattern(params.units, params.units)]
    else:
        half = params.units // 2
        top = "AB" * half
        order = [top, top[::-1]]
    result = []
    for number, pattern in enumerate(order):
        units = [dummy(f"d{number}l")]
        units += [unit(side, f"{number}{index}") for index, side in enumerate(pattern)]
        units.append(dummy(f"d{number}r"))
        result.append(Row(params.device, params.w, params.l, params.nf, units))
    return result


def layout(params, run_dir):
    script = magic.Script(params.name)
    plan = Plan(script, run_dir, wide={"tail": 0.8, "body": 0.8})
    y = 0.0
    for row in rows(params):
        y = plan.add_row(row, y) + 0.6

    # abba: every A B pair on its own piece of tail strap, fed in the gap between the two
    if params.style == "abba":
        matched = rows(params)[0].units[1:-1]
        pairs = list(zip(matched[::2], matched[1::2]))
        if any({a.gate, b.gate} != {"inp", "inn"} for a, b in pairs):
            raise ValueError(f"{params.name}: the row does not fall into A B pairs")
        feeds = [plan.gap_between(a.name, b.name) for a, b in pairs]
        plan.cut("tail", [plan.gap_between(left[1].name, right[0].name)
                          for left, right in zip(pairs, pairs[1:])])
    plan.join(left=["body", "tail", "outp", "inp"], right=["body", "tail", "outn", "inn"])
    ports = {net: (plan.first_track(net).rect, "metal3") for net, _ in PORTS}
    if params.style == "abba":
        ports["tail"] = (plan.feed("tail", feeds), "metal4")

    if params.guard:
        ring.enclose(script, plan, params.device, "body")

    # a short label at the middle of each track keeps the port where the mirror image puts it
    middle = (plan.extent.x0 + plan.extent.x1) / 2
    for net, _ in PORTS:
        rect, layer = ports[net]
        label = magic.Rect(max(rect.x0, middle - 0.5), rect.y0, min(rect.x1, middle + 0.5), rect.y1)
        script.label(net, label, layer)
    return script.cell()


def body(params):
    return "body"


def draw(rng, name):
    return DiffpairParams(name=name, **RANGES.draw(rng))


def mos_count(params):
    # gates as the guard-ring check counts them, a dummy unit at each end of every row
    if params.style == "abba":
        return (2 * params.units + 2) * params.nf
    return 2 * (params.units + 2) * params.nf
