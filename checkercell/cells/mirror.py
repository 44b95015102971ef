from dataclasses import dataclass

from .. import magic, netlist, ranges, tech
from ..rows import Plan, Row, Unit, centroid_pattern
from . import ring

PORTS = [("iref", "in"), ("iout", "out"), ("vcas", "in"), ("rail", "inout")]

# a wider cascode puts the diffusion of a pMOS mirror with w = 10 um more than 20 um from
# its ring (LU.a)
RANGES = ranges.Table(
    "mirror",
    ranges.Choice("device", tech.DEVICES, "kit device of every transistor"),
    ranges.Size("w", 0.5, 10.0, "finger width of M1 and M2"),
    ranges.Size("l", tech.LMIN, ranges.LENGTH_MAX, "length of M1 and M2"),
    ranges.Count("nf", 2, 8, "fingers per unit", even=True),
    ranges.Count("units", 1, 8, "units of the reference side (M1 and M3)"),
    ranges.Count("out_units", 1, 8, "units of the output side (M2 and M4), which with units sets the ratio"),
    ranges.Size("w_cas", 0.5, 16.0, "finger width of M3 and M4"),
    ranges.Size("l_cas", tech.LMIN, ranges.LENGTH_MAX, "length of M3 and M4"),
    ranges.Choice("guard", ranges.FLAG, "draw the ring"),
)


@dataclass(frozen=True)
class MirrorParams:
    name: str = "mirror_cas"
    device: str = "sg13_lv_nmos"
    w: float = 4.0
    l: float = 4.0
    nf: int = 2
    units: int = 2
    out_units: int = 2
    w_cas: float = 16.0
    l_cas: float = 2.0
    guard: bool = True

    def __post_init__(self):
        RANGES.check(self)

    @property
    def pattern(self):
        return centroid_pattern(self.units, self.out_units)


def schematic(params):
    fingers = {"ref": params.nf * params.units, "out": params.nf * params.out_units}
    lines = [
        netlist.mos("M1", "x1", "iref", "rail", "rail", params.device,
                    params.w * fingers["ref"], params.l, fingers["ref"]),
        netlist.mos("M2", "x2", "iref", "rail", "rail", params.device,
                    params.w * fingers["out"], params.l, fingers["out"]),
        netlist.mos("M3", "iref", "vcas", "x1", "rail", params.device,
                    params.w_cas * fingers["ref"], params.l_cas, fingers["ref"]),
        netlist.mos("M4", "iout", "vcas", "x2", "rail", params.device,
                    params.w_cas * fingers["out"], params.l_cas, fingers["out"]),
    ]
    return netlist.subckt(params.name, [name for name, _ in PORTS], lines)


def rows(params):
    nets = {"A": ("x1", "iref"), "B": ("x2", "iout")}
    mirror = [Unit("mdl", "rail", "rail", "rail")]
    cascode = [Unit("cdl", "rail", "rail", "rail")]
    for index, side in enumerate(params.pattern):
        source, drain = nets[side]
        mirror.append(Unit(f"m{side.lower()}{index}", "iref", "rail", source))
        cascode.append(Unit(f"c{side.lower()}{index}", "vcas", source, drain))
    mirror.append(Unit("mdr", "rail", "rail", "rail"))
    cascode.append(Unit("cdr", "rail", "rail", "rail"))
    return (Row(params.device, params.w, params.l, params.nf, mirror),
            Row(params.device, params.w_cas, params.l_cas, params.nf, cascode))


def layout(params, run_dir):
    script = magic.Script(params.name)
    plan = Plan(script, run_dir, wide={"rail": 0.8})
    mirror, cascode = rows(params)
    top = plan.add_row(mirror, 0.0)
    plan.add_row(cascode, top + 0.6)
    plan.join(left=["rail", "x1", "iref"], right=["rail", "x2"])

    if params.guard:
        ring.enclose(script, plan, params.device, "rail")

    for net, _ in PORTS:
        script.label(net, plan.first_track(net).rect, "metal3")
    return script.cell()


def body(params):
    return "rail"


def draw(rng, name):
    return MirrorParams(name=name, **RANGES.draw(rng))


def mos_count(params):
    # gates as the guard-ring check counts them, two rows with a dummy unit at each end
    return 2 * (params.units + params.out_units + 2) * params.nf
