from . import tech
from .magic import Port, Rect


class RoutingError(ValueError):
    pass


def level(layer):
    if layer not in tech.METALS:
        raise RoutingError(f"{layer} is not a metal of the kit; the metals are {', '.join(tech.METALS)}")
    return tech.METALS.index(layer)


def centre(end):
    """The point a wire runs to: a point itself, or the centre of a rectangle or port."""
    if isinstance(end, Port):
        end = end.rect
    if isinstance(end, Rect):
        return end.cx, end.cy
    x, y = end
    return tech.snap(x), tech.snap(y)


def area(rects):
    """Area of one rectangle or of two that may overlap."""
    total = sum(rect.width * rect.height for rect in rects)
    if len(rects) == 2:
        a, b = rects
        overlap_x = min(a.x1, b.x1) - max(a.x0, b.x0)
        overlap_y = min(a.y1, b.y1) - max(a.y0, b.y0)
        if overlap_x > 0 and overlap_y > 0:
            total -= overlap_x * overlap_y
    return total


def widened(layer, rect):
    """A pad grown about its centre to the least width of its metal where it is narrower."""
    least = tech.METAL[layer][0]
    grow_x = max(0.0, least - rect.width) / 2
    grow_y = max(0.0, least - rect.height) / 2
    return Rect(rect.x0 - grow_x, rect.y0 - grow_y, rect.x1 + grow_x, rect.y1 + grow_y)


def wire(script, layer, start, end, width, bend="x"):
    """A wire on one metal between two points, rectangles or ports, straight or with one bend.

    bend "x" runs across first and then up or down, "y" the other way round. Both ends and the
    bend are squared off by half the width, so that the wire covers each end point fully.
    """
    level(layer)
    least_width, _, least_area = tech.METAL[layer]
    if width < least_width - 1e-9:
        raise RoutingError(f"a {layer} wire of {width:g} um is narrower than {least_width:g} um")
    # half the width must lie on the grid, or the edges would snap inward
    if abs(width / (2 * tech.GRID) - round(width / (2 * tech.GRID))) > 1e-6:
        raise RoutingError(f"a wire of {width:g} um is not a multiple of {2 * tech.GRID:g} um")
    if bend not in ("x", "y"):
        raise RoutingError(f"bend must be x or y, not {bend!r}")
    (x0, y0), (x1, y1) = centre(start), centre(end)
    half = width / 2
    corner = (x1, y0) if bend == "x" else (x0, y1)
    rects = []
    for (ax, ay), (bx, by) in (((x0, y0), corner), (corner, (x1, y1))):
        if (ax, ay) == (bx, by):
            continue
        rects.append(Rect(min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))
    if not rects:
        rects.append(Rect(x0 - half, y0 - half, x0 + half, y0 + half))
    if area(rects) < least_area - 1e-9:
        raise RoutingError(f"a {layer} wire of {area(rects):.4f} um2 is below the least area of {least_area:g} um2")
    for rect in rects:
        script.paint(layer, rect)
    return rects


def via_stack(script, rect, start, end):
    """Vias from one metal to another over rect, with every metal between them padded around it.

    Each metal is painted over rect grown by its enclosure of the vias that land on it, and widened
    to its least width. Returns the pad of every metal of the stack.
    """
    low, high = sorted((level(start), level(end)))
    if low == high:
        raise RoutingError(f"a via stack needs two metals, and both ends are {start}")
    pads, kinds = {}, []
    for index in range(low, high):
        below, above = tech.METALS[index], tech.METALS[index + 1]
        kind = next(name for name, rule in tech.VIAS.items() if rule.below == below)
        rule = tech.VIAS[kind]
        least = rule.cut + 2 * rule.border
        if rect.width < least - 1e-9 or rect.height < least - 1e-9:
            raise RoutingError(f"{kind} over {rect.width:g} um x {rect.height:g} um holds no cut; "
                               f"it needs {least:g} um each way")
        for metal, enclosure in ((below, rule.enclosure_below), (above, rule.enclosure_above)):
            pad = rect.grown(enclosure)
            pads[metal] = pad if metal not in pads else pads[metal].union(pad)
        kinds.append(kind)

    pads = {metal: widened(metal, pad) for metal, pad in pads.items()}
    for metal in tech.METALS[low + 1:high]:
        least_area = tech.METAL[metal][2]
        if area([pads[metal]]) < least_area - 1e-9:
            raise RoutingError(f"the {metal} pad of {area([pads[metal]]):.4f} um2 in a via stack over "
                               f"{rect.width:g} um x {rect.height:g} um is below the least area of "
                               f"{least_area:g} um2")

    for metal, pad in pads.items():
        script.paint(metal, pad)
    for kind in kinds:
        script.paint(kind, rect)
    return pads


def landing(port, width, layer):
    """The via area under a wire's end on a port: as wide as the wire, or as the largest via area that
    the stack needs, and kept inside the port by the port metal's enclosure where the port allows."""
    low, high = sorted((level(port.layer), level(layer)))
    rules = [next(rule for rule in tech.VIAS.values() if rule.below == tech.METALS[index])
             for index in range(low, high)]
    need = max(rule.cut + 2 * rule.border for rule in rules)
    side = max(width, need)
    first = rules[0] if level(port.layer) == low else rules[-1]
    enclosure = first.enclosure_below if level(port.layer) == low else first.enclosure_above
    inner = port.rect.grown(-enclosure)
    half_x = max(need, min(side, inner.width)) / 2
    half_y = max(need, min(side, inner.height)) / 2
    return Rect(port.rect.cx - half_x, port.rect.cy - half_y, port.rect.cx + half_x, port.rect.cy + half_y)


def route(script, start, end, layer, width, bend="x"):
    """A wire on layer between two ports, with a via stack down to each port that lies on another metal."""
    for port in (start, end):
        if port.layer != layer:
            via_stack(script, landing(port, width, layer), port.layer, layer)
    return wire(script, layer, start, end, width, bend)
