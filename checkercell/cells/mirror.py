from dataclasses import dataclass

from .. import magic, netlist, tech
from ..rows import Plan, Row, Unit, centroid_pattern
from . import ring

PORTS = [("iref", "in"), ("iout", "out"), ("vcas", "in"), ("rail", "inout")]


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
        tech.flavour(self.device)
        magic.device_params(self.device, self.w, self.l, self.nf)
        magic.device_params(self.device, self.w_cas, self.l_cas, self.nf)
        if self.units < 1 or self.out_units < 1:
            raise ValueError("reference and output need at least one unit each")

    @property
    def pattern(self):
        return centroid_pattern(self.units, self.out_units)


def schematic(p):
    unit = p.w * p.nf
    lines = [
        netlist.mos("M1", "x1", "iref", "rail", "rail", p.device, unit * p.units, p.l, p.nf * p.units),
        netlist.mos("M2", "x2", "iref", "rail", "rail", p.device, unit * p.out_units, p.l,
                    p.nf * p.out_units),
        netlist.mos("M3", "iref", "vcas", "x1", "rail", p.device, p.w_cas * p.nf * p.units,
                    p.l_cas, p.nf * p.units),
        netlist.mos("M4", "iout", "vcas", "x2", "rail", p.device, p.w_cas * p.nf * p.out_units,
                    p.l_cas, p.nf * p.out_units),
    ]
    return netlist.subckt(p.name, [name for name, _ in PORTS], lines)


def rows(p):
    nets = {"A": ("x1", "iref"), "B": ("x2", "iout")}
    mirror = [Unit("mdl", "rail", "rail", "rail")]
    cascode = [Unit("cdl", "rail", "rail", "rail")]
    for index, side in enumerate(p.pattern):
        source, drain = nets[side]
        mirror.append(Unit(f"m{side.lower()}{index}", "iref", "rail", source))
        cascode.append(Unit(f"c{side.lower()}{index}", "vcas", source, drain))
    mirror.append(Unit("mdr", "rail", "rail", "rail"))
    cascode.append(Unit("cdr", "rail", "rail", "rail"))
    return Row(p.device, p.w, p.l, p.nf, mirror), Row(p.device, p.w_cas, p.l_cas, p.nf, cascode)


def layout(p, run_dir):
    script = magic.Script(p.name)
    plan = Plan(script, run_dir, wide={"rail": 0.8})
    mirror, cascode = rows(p)
    top = plan.add_row(mirror, 0.0)
    plan.add_row(cascode, top + 0.6)
    plan.join(left=["rail", "x1", "iref"], right=["rail", "x2"])

    if p.guard:
        ring.enclose(script, plan, p.device, "rail")

    for net, _ in PORTS:
        script.label(net, plan.first_track(net).rect, "metal3")
    return script


def draw(rng, name):
    """Random parameters within the datasheet's ranges, for the sweep."""
    device = rng.choice(tech.DEVICES)
    lmin = tech.LMIN[tech.flavour(device)[0]]
    return MirrorParams(
        name=name, device=device,
        w=tech.size(rng.uniform(1.0, 8.0)), l=tech.size(rng.uniform(lmin, 4.0)),
        nf=rng.choice((2, 4)), units=rng.randint(1, 3), out_units=rng.randint(1, 3),
        w_cas=tech.size(rng.uniform(1.0, 16.0)), l_cas=tech.size(rng.uniform(lmin, 4.0)))


def mos_count(p):
    # gates as the guard-ring check counts them, two rows with a dummy unit at each end
    return 2 * (p.units + p.out_units + 2) * p.nf
