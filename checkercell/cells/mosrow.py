import re
from dataclasses import dataclass, field

from .. import magic, netlist, ranges, tech
from ..device import probe
from ..rows import Plan, Row, Unit
from . import ring

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LETTERS = "ABCD"
ORDER = re.compile(r"[A-D]+(/[A-D]+)*")
MAX_UNITS = 16

# a full row with its two dummies is as long as the longest mirror row
ROW_UNITS = 16

ROW_GAP = 0.6
BODY_TRACK = 0.8

# the ring's tie lands its Via2 on the body track 0.9 um to 1.2 um inside the ring, which a margin
# of 1.3 um keeps clear of the spines; stacked under the body's own Via3, Magic shortens the
# body's port label to end at that stack
RING_MARGIN = 1.3


@dataclass(frozen=True)
class Member:
    """One named device of the row: its units and its drain, gate, source and body nets."""

    name: str
    units: int
    drain: str
    gate: str
    source: str
    body: str

    def text(self):
        return f"{self.name}:{self.units}:{self.drain},{self.gate},{self.source},{self.body}"


def members_text(members):
    return " ".join(member.text() for member in members)


class Members:
    name = "devices"
    meaning = "named devices, each NAME:UNITS:DRAIN,GATE,SOURCE,BODY, separated by spaces"
    follows = True
    most = len(LETTERS)

    def span(self):
        return f"1 to {self.most} devices of 1 to {MAX_UNITS} units each"

    def fail(self, text):
        raise ValueError(f"devices: {text}; a row holds {self.span()}, written NAME:UNITS:DRAIN,GATE,SOURCE,BODY")

    def check(self, value, voltage=None):
        if not isinstance(value, tuple) or not all(isinstance(member, Member) for member in value):
            self.fail(f"{value!r} is not a list of devices")
        if not 1 <= len(value) <= self.most:
            self.fail(f"{len(value)} devices is outside 1 to {self.most}")
        seen = set()
        for member in value:
            for what, text in (("device name", member.name), ("drain", member.drain), ("gate", member.gate),
                               ("source", member.source), ("body", member.body)):
                if not isinstance(text, str) or not NAME.fullmatch(text):
                    self.fail(f"{what} {text!r} is not a name (a letter, then letters, digits or _)")
            # spice names are not case-sensitive
            if member.name.lower() in seen:
                self.fail(f"{member.name} is named twice")
            seen.add(member.name.lower())
            units = member.units
            if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= MAX_UNITS:
                self.fail(f"{member.name} has units = {units!r}, outside 1 to {MAX_UNITS}")
            if member.drain == member.source:
                self.fail(f"{member.name} has its drain and source on one net {member.drain}")
        bodies = list(dict.fromkeys(member.body for member in value))
        if len(bodies) > 1:
            self.fail(f"bodies on {', '.join(bodies)}, but every device of a row sits in one well or on "
                      f"the substrate, so all share one body net")

    def parse(self, text):
        members = []
        for item in text.split():
            parts = item.split(":")
            if len(parts) != 3:
                return text
            name, units, nets = parts
            nets = nets.split(",")
            try:
                units = int(units)
            except ValueError:
                return text
            if len(nets) != 4:
                return text
            members.append(Member(name, units, *nets))
        return tuple(members) or text

    def draw(self, rng, voltage, values):
        capacity = ROW_UNITS * values["rows"]
        count = ranges.Count("count", 1, self.most, "").draw(rng)
        units = [ranges.Count("units", 1, MAX_UNITS, "").draw(rng) for _ in range(count)]
        while sum(units) > capacity:
            units[units.index(max(units))] -= 1
        units[0] += max(0, values["rows"] - sum(units))
        shared_source = rng.random() < 0.5
        shared_gate = rng.random() < 0.3
        # a pMOS in its own well may carry its body on its source
        pmos = tech.flavour(values["device"])[1] == "p"
        body = "s" if shared_source and pmos and rng.random() < 0.5 else "b"
        members = []
        for index in range(count):
            drain = f"d{index}"
            gate = "g" if shared_gate else f"g{index}"
            source = "s" if shared_source else f"s{index}"
            if index == 0 and rng.random() < 0.25:
                gate = drain
            members.append(Member(f"M{index + 1}", units[index], drain, gate, source, body))
        return tuple(members)

    def doc_range(self):
        return f"{self.span()}, at most {ROW_UNITS} units a row, one body net"

    def shown(self, default):
        return f"``{members_text(default)}``"


class Order:
    name = "order"
    meaning = ("device letters of each row from the left (A for the first device), rows from the "
               "bottom separated by /, or empty for common centroid")
    follows = True

    def check(self, value, voltage=None):
        if not isinstance(value, str) or (value and not ORDER.fullmatch(value)):
            raise ValueError(f"order = {value!r} is not {self.doc_range()}")

    def parse(self, text):
        return text

    def draw(self, rng, voltage, values):
        if rng.random() < 0.75:
            return ""
        rows = default_order(values["devices"], values["rows"])
        return "/".join("".join(rng.sample(row, len(row))) for row in rows)

    def doc_range(self):
        return "empty, or rows of the letters A to D separated by /"

    def shown(self, default):
        return "empty"


def fits(values):
    devices, rows, order = values["devices"], values["rows"], values["order"]
    total = sum(member.units for member in devices)
    if total > ROW_UNITS * rows:
        raise ValueError(f"devices: {total} units do not fit in {rows} row{'s' if rows > 1 else ''} "
                         f"of at most {ROW_UNITS} units")
    if total < rows:
        raise ValueError(f"devices: {total} unit{'s' if total > 1 else ''} cannot fill {rows} rows")
    if not order:
        return
    patterns = order.split("/")
    if len(patterns) != rows:
        raise ValueError(f"order = {order!r} has {len(patterns)} rows, not rows = {rows}")
    for index, member in enumerate(devices):
        placed = order.count(LETTERS[index])
        if placed != member.units:
            raise ValueError(f"order = {order!r} places {member.name} (letter {LETTERS[index]}) "
                             f"{placed} times, not units = {member.units}")
    unknown = sorted(set(order) - set(LETTERS[:len(devices)]) - {"/"})
    if unknown:
        raise ValueError(f"order = {order!r} names {', '.join(unknown)}, but only "
                         f"{len(devices)} device{'s are' if len(devices) > 1 else ' is'} given")
    for pattern in patterns:
        if len(pattern) > ROW_UNITS:
            raise ValueError(f"order = {order!r} has a row of {len(pattern)} units, more than {ROW_UNITS}")


RANGES = ranges.Table(
    "mosrow",
    ranges.Choice("device", tech.DEVICES, "kit device of every transistor"),
    ranges.Size("w", 0.5, 10.0, "finger width"),
    ranges.Size("l", tech.LMIN, ranges.LENGTH_MAX, "length"),
    ranges.Count("nf", 2, 8, "fingers per unit", even=True),
    ranges.Count("rows", 1, 2, "rows of units"),
    Members(),
    Order(),
    ranges.Choice("guard", ranges.FLAG, "draw the ring, tied to the body net"),
    rules=(fits,),
)


def default_devices():
    return (Member("MA", 2, "da", "ga", "s", "vss"), Member("MB", 2, "db", "gb", "s", "vss"))


@dataclass(frozen=True)
class MosrowParams:
    name: str = "mosrow"
    device: str = "sg13_lv_nmos"
    w: float = 2.0
    l: float = 0.5
    nf: int = 2
    rows: int = 1
    devices: tuple = field(default_factory=default_devices)
    order: str = ""
    guard: bool = True

    def __post_init__(self):
        RANGES.check(self)

    @property
    def body(self):
        return self.devices[0].body

    @property
    def patterns(self):
        if self.order:
            return self.order.split("/")
        return default_order(self.devices, self.rows)


def centroid_order(counts):
    """Letters of a row in which each device's units share one centre where their counts allow.

    Half of each even share goes left, mirrored on the right, and the odd units sit in the middle.
    """
    half = []
    placed = [0] * len(counts)
    wanted = [count // 2 for count in counts]
    while placed != wanted:
        # the device that lags its final share most goes next
        choice = min((index for index in range(len(counts)) if placed[index] < wanted[index]),
                     key=lambda index: placed[index] / counts[index])
        half.append(LETTERS[choice])
        placed[choice] += 1
    middle = "".join(LETTERS[index] for index, count in enumerate(counts) if count % 2)
    return "".join(half) + middle + "".join(reversed(half))


def default_order(devices, rows):
    """Each device's units spread over the rows, every row in common centroid, odd rows reversed."""
    shares = [[0] * len(devices) for _ in range(rows)]
    for index, member in enumerate(devices):
        base, extra = divmod(member.units, rows)
        for row in range(rows):
            shares[row][index] = base
        # odd units go to the shortest rows
        for _ in range(extra):
            row = min(range(rows), key=lambda number: (sum(shares[number]), number))
            shares[row][index] += 1
    patterns = []
    for number, counts in enumerate(shares):
        present = [index for index, count in enumerate(counts) if count]
        letters = centroid_order([counts[index] for index in present])
        pattern = "".join(LETTERS[present[LETTERS.index(letter)]] for letter in letters)
        patterns.append(pattern[::-1] if number % 2 else pattern)
    return patterns


def nets(params):
    found = []
    for member in params.devices:
        for net in (member.drain, member.gate, member.source, member.body):
            if net not in found:
                found.append(net)
    return found


def ports(params):
    channels = {net for member in params.devices for net in (member.drain, member.source, member.body)}
    return [(net, "inout" if net in channels else "in") for net in nets(params)]


def schematic(params):
    lines = []
    for member in params.devices:
        fingers = params.nf * member.units
        lines.append(netlist.mos(member.name, member.drain, member.gate, member.source, member.body,
                                 params.device, params.w * fingers, params.l, fingers))
    return netlist.subckt(params.name, nets(params), lines)


def rows(params):
    body = params.body
    result = []
    for number, pattern in enumerate(params.patterns):
        units = [Unit(f"d{number}l", body, body, body)]
        for index, letter in enumerate(pattern):
            member = params.devices[LETTERS.index(letter)]
            units.append(Unit(f"{member.name.lower()}_{number}_{index}", member.gate, member.source,
                              member.drain))
        units.append(Unit(f"d{number}r", body, body, body))
        result.append(Row(params.device, params.w, params.l, params.nf, units))
    return result


def spines(plan, body):
    """Nets on more than one track, the body on both sides and the others shared out between them."""
    counts = {}
    for track in plan.tracks:
        counts[track.net] = counts.get(track.net, 0) + 1
    left, right = [], []
    for net in plan.nets_with_tracks():
        if counts[net] < 2:
            continue
        if net == body:
            left.append(net)
            right.append(net)
        elif len(left) <= len(right):
            left.append(net)
        else:
            right.append(net)
    return left, right


def layout(params, run_dir):
    script = magic.Script(params.name)
    body = params.body
    plan = Plan(script, run_dir, wide={body: BODY_TRACK})
    drawn = rows(params)
    geometry = probe(params.device, drawn[0].params, run_dir)
    pitch = geometry.bbox.width + drawn[0].gap

    # shorter rows are centred
    longest = max(len(row.units) for row in drawn)
    y = 0.0
    for row in drawn:
        y = plan.add_row(row, y, (longest - len(row.units)) * pitch / 2) + ROW_GAP
    left, right = spines(plan, body)
    plan.join(left=left, right=right)

    # without the ring a pMOS row still gets one well, which the block's ring must tie
    _, polarity = tech.flavour(params.device)
    if params.guard:
        ring.enclose(script, plan, params.device, body, margin=RING_MARGIN)
    elif polarity == "p":
        script.paint("nwell", plan.extent)

    for track in plan.tracks:
        script.label(track.net, track.rect, "metal3")
    return script.cell()


def body(params):
    return params.body


def draw(rng, name):
    return MosrowParams(name=name, **RANGES.draw(rng))


def mos_count(params):
    # gates as the guard-ring check counts them, a dummy unit at each end of every row
    units = sum(member.units for member in params.devices) + 2 * params.rows
    return units * params.nf
