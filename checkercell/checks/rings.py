import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy

from ..tech import GDS, GDS_LABEL

# farthest a point of a ring's centre line may be from a contact on the ring (um)
CONTACT_REACH = 1.0

# the centre line is sampled in steps no longer than this (um), and again in steps of
# FINE_STEP database units wherever it comes near the reach, so that the middle of a
# gap between two contacts on one line is hit exactly
SAMPLE_STEP = 0.01
FINE_STEP = 0.5

# samples taken at once along one edge
CHUNK = 4096

LAYERS = {"activ": "Activ", "gatpoly": "GatPoly", "cont": "Cont", "psd": "pSD",
          "nwell": "NWell", "thickgateox": "ThickGateOx", "polyres": "PolyRes"}

# via k joins METALS[k] to METALS[k + 1]
METALS = [GDS[name] for name in
          ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]
VIAS = [GDS[name] for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")]

PTAP = "p+"
NTAP = "n+"


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    region: db.Region
    location: tuple

    @property
    def name(self):
        return f"{self.kind} at ({self.location[0]:.3f}, {self.location[1]:.3f})"

    @property
    def required(self):
        return NTAP if self.kind.endswith("pMOS") else PTAP


@dataclass
class Ring:
    kind: str
    region: db.Region
    holes: db.Region
    well: db.Region
    box: tuple
    ports: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def name(self):
        x1, y1, x2, y2 = self.box
        return f"{self.kind} ring ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f})"


@dataclass
class Report:
    cell: str = ""
    stated_devices: int = None
    stated_rings: int = None
    devices: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    faults: list = field(default_factory=list)


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise CheckError("no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"klayout cannot read it ({reason})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"no cell named {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError("no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError(f"{len(tops)} top cells ({names}), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise CheckError(f"cell {cell.name} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def port_labels(layout, cell, metal):
    index = layout.find_layer(metal[0], GDS_LABEL)
    if index is None:
        return db.Texts()

    # ports of the checked cell only, not those of its subcells
    shapes = cell.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def hole_region(polygon):
    holes = db.Region()
    for n in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
    return holes


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def straddles(region, layer):
    """Whether region lies inside layer, and whether it lies partly inside it."""
    inside = not region.inside(layer).is_empty()
    outside = not region.outside(layer).is_empty()
    return inside, not inside and not outside


def find_devices(layers, dbu):
    gates = ((layers["gatpoly"] & layers["activ"]) - layers["polyres"]).merged()
    devices = []
    faults = []
    for polygon in gates.each():
        region = db.Region(polygon)
        in_well, partly_in_well = straddles(region, layers["nwell"])
        thick, partly_thick = straddles(region, layers["thickgateox"])
        kind = "pMOS" if in_well else "nMOS"
        if thick:
            kind = "hv " + kind

        center = polygon.bbox().center()
        device = Device(kind, region, (center.x * dbu, center.y * dbu))
        devices.append(device)
        if partly_in_well:
            faults.append(f"{device.name}: gate lies partly in NWell")
        if partly_thick:
            faults.append(f"{device.name}: gate lies partly under ThickGateOx")

    devices.sort(key=lambda device: (device.location[1], device.location[0]))
    return devices, faults


def ring_diffusions(layers):
    bare = layers["activ"] - layers["gatpoly"]
    ptap = (bare & layers["psd"]) - layers["nwell"]
    ntap = (bare - layers["psd"]) & layers["nwell"]
    return {PTAP: ptap.merged(), NTAP: ntap.merged()}


def nearest_contact(edge, shares, boxes):
    x1, y1, x2, y2 = edge
    left, bottom, right, top = boxes
    distances = []
    for start in range(0, len(shares), CHUNK):
        share = shares[start:start + CHUNK]
        xs = (x1 + (x2 - x1) * share)[:, None]
        ys = (y1 + (y2 - y1) * share)[:, None]
        dx = numpy.maximum(numpy.maximum(left - xs, 0), xs - right)
        dy = numpy.maximum(numpy.maximum(bottom - ys, 0), ys - top)
        distances.append(numpy.hypot(dx, dy).min(axis=1))
    return numpy.concatenate(distances)


def farthest_from_contacts(polygon, holes, contacts, dbu):
    boxes = [contact.bbox() for contact in contacts.each()]
    if not boxes:
        return None, math.inf

    # a ring of even width w has area w * (outer + inner perimeter) / 2, and its
    # centre line is each hole grown by w / 2
    width = 2 * polygon.area() / polygon.perimeter()
    grow = round(width / 2)
    step = SAMPLE_STEP / dbu
    reach = CONTACT_REACH / dbu

    worst_point, worst = None, -1.0
    for hole in holes.each():
        for edge in hole.sized(grow).each_edge():
            x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            near = [
                box for box in boxes
                if box.left - reach <= max(x1, x2) and box.right + reach >= min(x1, x2)
                and box.bottom - reach <= max(y1, y2) and box.top + reach >= min(y1, y2)
            ] or boxes
            sides = tuple(numpy.array([getattr(box, side) for box in near], float)
                          for side in ("left", "bottom", "right", "top"))
            length = edge.length()
            count = max(1, math.ceil(length / step))
            shares = numpy.arange(count + 1) / count
            distances = nearest_contact((x1, y1, x2, y2), shares, sides)

            # a coarse sample reads at most half its spacing below the points it stands for,
            # so every sample that close to the reach is sampled again
            floor = reach - length / count / 2
            windows = [shares]
            for share in shares[distances >= floor]:
                low, high = max(0.0, share - 0.5 / count), min(1.0, share + 0.5 / count)
                points = max(2, math.ceil((high - low) * length / FINE_STEP) + 1)
                windows.append(numpy.linspace(low, high, points))
            shares = numpy.concatenate(windows)
            distances = nearest_contact((x1, y1, x2, y2), shares, sides)

            index = int(distances.argmax())
            if distances[index] > worst:
                worst = float(distances[index])
                share = shares[index]
                worst_point = ((x1 + (x2 - x1) * share) * dbu, (y1 + (y2 - y1) * share) * dbu)
    return worst_point, worst * dbu


def flood_ports(seed, layers, labels):
    nets = [db.Region() for _ in METALS]
    nets[0] = layers["metals"][0].overlapping(seed)
    while True:
        grown = []
        for k, metal in enumerate(layers["metals"]):
            links = seed.dup() if k == 0 else db.Region()
            if k > 0:
                links += layers["vias"][k - 1].overlapping(nets[k - 1])
            if k < len(VIAS):
                links += layers["vias"][k].overlapping(nets[k + 1])
            grown.append(metal.overlapping(links))
        if [net.count() for net in grown] == [net.count() for net in nets]:
            break
        nets = grown

    ports = set()
    for net, texts in zip(nets, labels):
        ports.update(text.string for text in texts.interacting(net).each())
    return sorted(ports)


def find_rings(layers, labels, dbu):
    rings = []
    for kind, diffusion in ring_diffusions(layers).items():
        for polygon in diffusion.each():
            if polygon.holes() == 0:
                continue
            region = db.Region(polygon)
            holes = hole_region(polygon)
            well = layers["nwell"].interacting(region) if kind == NTAP else db.Region()
            ring = Ring(kind, region, holes, well, um_box(polygon.bbox(), dbu))

            # metal loop
            metal = (layers["metals"][0] & region).merged()
            metal_holes = db.Region()
            for loop in metal.each():
                metal_holes += hole_region(loop)
            if metal.is_empty():
                ring.faults.append("has no Metal1 on it")
            elif not (holes - metal_holes).is_empty():
                ring.faults.append("Metal1 on it is not a closed loop")

            # contacts along the centre line
            contacts = layers["cont"].inside(region).inside(layers["metals"][0])
            point, distance = farthest_from_contacts(polygon, holes, contacts, dbu)
            if point is None:
                ring.faults.append("has no contact under Metal1")
            elif distance > CONTACT_REACH:
                ring.faults.append(
                    f"centre line at ({point[0]:.3f}, {point[1]:.3f}) is {distance:.3f} um "
                    f"from the nearest contact (limit {CONTACT_REACH:.3f} um)"
                )

            # port tie
            if not metal.is_empty():
                ring.ports = flood_ports(metal, layers, labels)
            if not ring.ports:
                ring.faults.append("is tied to no port label")

            rings.append(ring)

    rings.sort(key=lambda ring: (ring.box[1], ring.box[0], ring.kind))
    return rings


def judge(device, rings, diffusions):
    # a faulty ring still counts as around the device, because its faults are reported on their own
    around = [ring for ring in rings if not device.region.inside(ring.holes).is_empty()]
    right = [ring for ring in around if ring.kind == device.required]
    for ring in right:
        if ring.kind == PTAP or not device.region.inside(ring.well).is_empty():
            return []
    if right:
        return [f"{device.name}: {ring.name} sits on another NWell than the device" for ring in right]

    if around:
        kinds = " and ".join(sorted({ring.kind for ring in around}))
        return [f"{device.name}: inside a {kinds} ring only, wrong kind (needs {device.required})"]

    box = device.region.bbox()
    for polygon in diffusions[device.required].each():
        if polygon.holes() == 0 and box.inside(polygon.bbox()):
            return [f"{device.name}: {device.required} ring around it is not closed"]
    return [f"{device.name}: no {device.required} ring around it"]


def whole_number(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def stated_fault(devices, rings):
    if devices is None:
        return "no stated MOS device count"
    if not whole_number(devices):
        return f"stated MOS device count {devices!r} is not a whole number"
    if rings is not None and not whole_number(rings):
        return f"stated ring count {rings!r} is not a whole number"
    return None


def count_faults(report):
    faults = []
    found, stated = len(report.devices), report.stated_devices
    if found == 0 and stated > 0:
        faults.append(f"no MOS device found, {stated} stated")
    elif found != stated:
        faults.append(f"holds {plural(found, 'MOS device')}, {stated} stated")

    found, stated = len(report.rings), report.stated_rings
    if stated is not None and found != stated:
        faults.append(f"holds {plural(found, 'ring')}, {stated} stated")
    return faults


def inspect(path, devices, rings=None, cell_name=None):
    report = Report(stated_devices=devices, stated_rings=rings)
    fault = stated_fault(devices, rings)
    if fault:
        report.faults.append(fault)
        return report
    try:
        layout, cell = load(path, cell_name)
    except CheckError as error:
        report.faults.append(str(error))
        return report

    report.cell = cell.name
    dbu = layout.dbu
    layers = {name: flat_region(layout, cell, GDS[layer]) for name, layer in LAYERS.items()}
    layers["metals"] = [flat_region(layout, cell, metal) for metal in METALS]
    layers["vias"] = [flat_region(layout, cell, via) for via in VIAS]
    labels = [port_labels(layout, cell, metal) for metal in METALS]

    report.devices, report.faults = find_devices(layers, dbu)
    report.rings = find_rings(layers, labels, dbu)
    for ring in report.rings:
        report.faults += [f"{ring.name} {fault}" for fault in ring.faults]
    diffusions = ring_diffusions(layers)
    for device in report.devices:
        report.faults += judge(device, report.rings, diffusions)
    report.faults += count_faults(report)
    return report


def check(path, devices, rings=None, cell=None):
    try:
        return inspect(path, devices, rings, cell).faults
    except Exception as error:
        # a crash in the check is a failure, never a pass
        return [f"check stopped: {type(error).__name__}: {error}"]


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def parse_target(text):
    """Splits FILE.gds:DEVICES[:RINGS] into the path and the stated counts."""
    path, *counts = text.split(":")
    if not counts:
        return path, [], "no stated MOS device count (write FILE.gds:DEVICES)"
    if len(counts) > 2 or not all(count.isascii() and count.isdigit() for count in counts):
        return path, [], (f"cannot read the stated counts in {text!r} "
                          f"(write FILE.gds:DEVICES or FILE.gds:DEVICES:RINGS)")
    return path, [int(count) for count in counts], None


def summary(report):
    devices = f"{plural(len(report.devices), 'MOS device')} ({report.stated_devices} stated)"
    rings = plural(len(report.rings), "ring")
    if report.stated_rings is not None:
        rings += f" ({report.stated_rings} stated)"
    return f"{devices}, {rings}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m checkercell.checks.rings",
        description="Check that a cell holds the MOS devices it states and that every one sits in a "
                    "closed, contacted guard ring tied to a port.",
    )
    parser.add_argument(
        "targets", nargs="+", metavar="FILE.gds:DEVICES[:RINGS]",
        help="layout with the number of MOS devices (one per gate, dummies included) that its cell "
             "holds, and optionally the number of rings it carries")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)

    status = 0
    for target in args.targets:
        path, counts, fault = parse_target(target)
        name = os.path.basename(path)
        if fault:
            report = Report(faults=[fault])
        else:
            try:
                report = inspect(path, *counts, cell_name=args.cell)
            except Exception as error:
                report = Report(faults=[f"check stopped: {type(error).__name__}: {error}"])

        for ring in report.rings:
            tie = ", ".join(ring.ports) if ring.ports else "no port"
            print(f"{name}: {ring.name} tied to {tie}")
        for fault in report.faults:
            print(f"{name}: {fault}")

        verdict = "FAIL" if report.faults else "pass"
        if report.cell:
            print(f"{name}: {summary(report)}, {verdict}")
        else:
            print(f"{name}: not checked, {verdict}")
        if report.faults:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
