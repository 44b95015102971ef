from dataclasses import dataclass

from .. import magic, netlist, tech
from ..rows import Plan, Row, Unit, centroid_pattern
from . import ring

PORTS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("tail", "inout"), ("body", "inout")]
STYLES = ("quad", "abba")
NETS = {"A": ("inp", "outp"), "B": ("inn", "outn")}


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
        magic.device_params(self.device, self.w, self.l, self.nf)
        if self.style not in STYLES:
            raise ValueError(f"style must be one of {', '.join(STYLES)}, not {self.style!r}")
        if self.units < 1:
            raise ValueError("each side needs at least one unit")
        if self.style == "quad" and self.units % 2:
            raise ValueError("a cross-coupled quad needs an even number of units per side")


def schematic(p):
    width = p.w * p.nf * p.units
    fingers = p.nf * p.units
    lines = [
        netlist.mos("MA", "outp", "inp", "tail", "body", p.device, width, p.l, fingers),
        netlist.mos("MB", "outn", "inn", "tail", "body", p.device, width, p.l, fingers),
    ]
    return netlist.subckt(p.name, [name for name, _ in PORTS], lines)


def unit(side, index):
    gate, drain = NETS[side]
    return Unit(f"m{side.lower()}{index}", gate, "tail", drain)


def dummy(name):
    return Unit(name, "body", "body", "body")


def rows(p):
    """Units of each row, dummies at both ends.

    The quad puts A B over B A, so that the cell is mirror-symmetric about its
    vertical axis with A and B exchanged, and every wire of A has its twin in B.
    """
    if p.style == "abba":
        order = [centroid_pattern(p.units, p.units)]
    else:
        half = p.units // 2
        top = "AB" * half
        order = [top, top[::-1]]
    result = []
    for number, pattern in enumerate(order):
        units = [dummy(f"d{number}l")]
        units += [unit(side, f"{number}{index}") for index, side in enumerate(pattern)]
        units.append(dummy(f"d{number}r"))
        result.append(Row(p.device, p.w, p.l, p.nf, units))
    return result


def layout(p, run_dir):
    script = magic.Script(p.name)
    plan = Plan(script, run_dir, wide={"tail": 0.8, "body": 0.8})
    y = 0.0
    for row in rows(p):
        y = plan.add_row(row, y) + 0.6

    # abba: every A B pair on its own piece of tail strap, fed in the gap between the two
    if p.style == "abba":
        matched = rows(p)[0].units[1:-1]
        pairs = list(zip(matched[::2], matched[1::2]))
        if any({a.gate, b.gate} != {"inp", "inn"} for a, b in pairs):
            raise ValueError(f"{p.name}: the row does not fall into A B pairs")
        feeds = [plan.gap_between(a.name, b.name) for a, b in pairs]
        plan.cut("tail", [plan.gap_between(left[1].name, right[0].name)
                          for left, right in zip(pairs, pairs[1:])])
    plan.join(left=["body", "tail", "outp", "inp"], right=["body", "tail", "outn", "inn"])
    ports = {net: (plan.first_track(net).rect, "metal3") for net, _ in PORTS}
    if p.style == "abba":
        ports["tail"] = (plan.feed("tail", feeds), "metal4")

    if p.guard:
        ring.enclose(script, plan, p.device, "body")

    # a short label at the middle of each track keeps the port where the mirror image puts it
    middle = (plan.extent.x0 + plan.extent.x1) / 2
    for net, _ in PORTS:
        rect, layer = ports[net]
        label = magic.Rect(max(rect.x0, middle - 0.5), rect.y0, min(rect.x1, middle + 0.5), rect.y1)
        script.label(net, label, layer)
    return script


def draw(rng, name):
    """Random parameters within the datasheet's ranges, for the sweep."""
    device = rng.choice(tech.DEVICES)
    lmin = tech.LMIN[tech.flavour(device)[0]]
    style = rng.choice(STYLES)
    units = rng.choice((2, 4)) if style == "quad" else rng.randint(1, 4)
    return DiffpairParams(
        name=name, device=device, style=style, units=units, nf=rng.choice((2, 4)),
        w=tech.size(rng.uniform(1.0, 8.0)), l=tech.size(rng.uniform(lmin, 4.0)))


def mos_count(p):
    # gates as the guard-ring check counts them, a dummy unit at each end of every row
    if p.style == "abba":
        return (2 * p.units + 2) * p.nf
    return 2 * (p.units + 2) * p.nf
