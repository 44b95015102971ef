from dataclasses import dataclass

from .. import magic, netlist, ranges, tech
from ..magic import Rect

KINDS = ("p", "n")


RANGES = ranges.Table(
    "ring",
    ranges.Choice("kind", KINDS, "p for a substrate ring, n for a ring in nwell"),
    ranges.Choice("hv", ranges.FLAG, "hv tap layers"),
    ranges.Size("width", 2.0, 1000.0, "opening inside the ring, across"),
    ranges.Size("height", 2.0, 1000.0, "opening inside the ring, up"),
    ranges.Size("tap", tech.TAP_WIDTH, 2.0, "ring width"),
)


@dataclass(frozen=True)
class RingParams:
    name: str = "ring"
    kind: str = "p"
    hv: bool = False
    width: float = 10.0
    height: float = 10.0
    tap: float = tech.TAP_WIDTH

    def __post_init__(self):
        RANGES.check(self)


def layers(kind, hv):
    prefix = "hv" if hv else ""
    return f"{prefix}{kind}sd", f"{prefix}{kind}sc"


def sides(outer, width):
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]


def draw(script, inner, kind, hv=False, tap=tech.TAP_WIDTH):
    """Closed tap ring around inner, contacted all round; returns the outer edge."""
    diffusion, contact = layers(kind, hv)
    outer = inner.grown(tap)
    inset = tech.TAP_CONTACT_SURROUND
    for side in sides(outer, tap):
        script.paint(diffusion, side)
    for side in sides(outer.grown(-inset), tap - 2 * inset):
        script.paint(contact, side)
    for side in sides(outer, tap):
        script.paint("metal1", side)
    if kind == "n":
        margin = tech.NWELL_OVER_NTAP_HV if hv else tech.NWELL_OVER_NTAP
        script.paint("nwell", outer.grown(margin))
    return outer


def tie(script, outer, tap, track, side="left"):
    """Ties the ring to a metal3 track that runs across it, through a metal1 tab inside the ring."""
    if side == "left":
        tab = Rect(outer.x0 + tap - 0.01, track.y0, outer.x0 + tap + 1.2, track.y1)
        via1 = Rect(tab.x0 + 0.2, tab.y0, tab.x0 + 0.5, tab.y1)
        via2 = Rect(tab.x1 - 0.3, tab.y0, tab.x1, tab.y1)
    else:
        tab = Rect(outer.x1 - tap - 1.2, track.y0, outer.x1 - tap + 0.01, track.y1)
        via1 = Rect(tab.x1 - 0.5, tab.y0, tab.x1 - 0.2, tab.y1)
        via2 = Rect(tab.x0, tab.y0, tab.x0 + 0.3, tab.y1)
    via1 = via1.grown(-0.05)
    via2 = via2.grown(-0.05)
    script.paint("metal1", tab)
    script.via("via1", via1)
    script.paint("metal2", via1.union(via2))
    script.via("via2", via2)
    return tab


def enclose(script, plan, device, net, margin=0.8):
    """Rings the rows of a plan with the tap kind that the device's body needs, tied to net."""
    kind, hv = kind_for(device)
    outer = draw(script, plan.extent.grown(margin), kind, hv=hv)
    track = plan.first_track(net)
    track.rect = Rect(outer.x0, track.rect.y0, outer.x1, track.rect.y1)
    script.paint("metal3", track.rect)
    tie(script, outer, tech.TAP_WIDTH, track.rect, "left")
    tie(script, outer, tech.TAP_WIDTH, track.rect, "right")
    return outer


def kind_for(device):
    """The tap that a device's body needs, and whether it takes the hv layers."""
    voltage, polarity = tech.flavour(device)
    return ("p" if polarity == "n" else "n"), voltage == "hv"


def around(script, placed, device, port, margin=0.8):
    """Rings a placed cell as a block does, and ties the ring to one of its ports on the left.

    The port is reached by a wire on the port's metal, as tall as the port, that runs left to the
    ring, where a via stack takes it down to the ring's Metal1.
    """
    from .. import routing

    kind, hv = kind_for(device)
    outer = draw(script, placed.bbox.grown(margin), kind, hv=hv)
    side = tech.TAP_WIDTH
    rect = port.rect
    routing.wire(script, port.layer, rect, (outer.x0 + side / 2, rect.cy), rect.height)
    if port.layer != "metal1":
        inset = magic.VIA_ENCLOSURE
        routing.via_stack(script, Rect(outer.x0, rect.y0 + inset, outer.x0 + side, rect.y1 - inset),
                          "metal1", port.layer)
    return outer


PORTS = [("tie", "inout")]


def schematic(params):
    return netlist.subckt(params.name, ["tie"], ["* a ring alone holds no device"])


def layout(params, run_dir):
    script = magic.Script(params.name)
    outer = draw(script, Rect(0, 0, params.width, params.height), params.kind, params.hv, params.tap)
    script.label("tie", Rect(outer.x0, outer.y0, outer.x1, outer.y0 + params.tap), "metal1")
    return script.cell()


def mos_count(params):
    return 0
