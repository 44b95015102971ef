import klayout.db as db

from checkercell.tech import GDS, GDS_LABEL, GDS_PIN

LAYERS = {name.lower(): layer for name, layer in GDS.items()}
for metal in ("Metal1", "Metal2"):
    LAYERS[f"{metal.lower()}.pin"] = (GDS[metal][0], GDS_PIN)
    LAYERS[f"{metal.lower()}.label"] = (GDS[metal][0], GDS_LABEL)

CONTACT = 0.16
RING_WIDTH = 0.6
METAL_WIDTH = 0.4


def dbu_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


class Drawing:
    def __init__(self, layers=None):
        # layers maps a layer name to another GDS layer, to draw on a wrong number
        self.layers = {**LAYERS, **(layers or {})}
        self.regions = {}
        self.texts = []
        self.instances = []

    def box(self, layer, x1, y1, x2, y2):
        self.regions.setdefault(layer, db.Region()).insert(dbu_box(x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width):
        # four sides of a square loop, centred on the given rectangle
        half = width / 2
        self.box(layer, x1 - half, y1 - half, x2 + half, y1 + half)
        self.box(layer, x1 - half, y2 - half, x2 + half, y2 + half)
        self.box(layer, x1 - half, y1 - half, x1 + half, y2 + half)
        self.box(layer, x2 - half, y1 - half, x2 + half, y2 + half)

    def cut(self, layers, x1, y1, x2, y2):
        for layer in layers:
            if layer in self.regions:
                self.regions[layer] -= db.Region(dbu_box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def place(self, drawing, name, x=0.0, y=0.0):
        self.instances.append((drawing, name, x, y))

    def fill(self, layout, cell):
        for layer, region in self.regions.items():
            cell.shapes(layout.layer(*self.layers[layer])).insert(region)
        for layer, text, x, y in self.texts:
            trans = db.Trans(round(x * 1000), round(y * 1000))
            cell.shapes(layout.layer(*self.layers[layer])).insert(db.Text(text, trans))
        for drawing, name, x, y in self.instances:
            child = layout.create_cell(name)
            drawing.fill(layout, child)
            trans = db.Trans(round(x * 1000), round(y * 1000))
            cell.insert(db.CellInstArray(child.cell_index(), trans))

    def write(self, path, name="TOP"):
        layout = db.Layout()
        layout.dbu = 0.001
        self.fill(layout, layout.create_cell(name))
        layout.write(str(path))
        return path


def mos(drawing, kind, x=0.0, y=0.0, well=False, hv=False):
    drawing.box("activ", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
    drawing.box("gatpoly", x - 0.065, y - 0.43, x + 0.065, y + 0.43)
    drawing.box("psd" if kind == "p" else "nsd", x - 0.7, y - 0.45, x + 0.7, y + 0.45)
    if well:
        drawing.box("nwell", x - 1.0, y - 0.75, x + 1.0, y + 0.75)
    if hv:
        drawing.box("thickgateox", x - 0.9, y - 0.65, x + 0.9, y + 0.65)


def stations(start, end, pitch):
    places = []
    place = start
    while place <= end + 1e-9:
        places.append(place)
        place += pitch
    if end - places[-1] > 1e-9:
        places.append(end)
    return places


def ring(
    drawing, kind, x1=-2.16, y1=-1.8, x2=2.16, y2=1.8,
    pitch=0.36, sides="bottom left top right", label="VSS", places=None, hv=False,
):
    """Draw a guard ring whose centre line is the rectangle (x1, y1)-(x2, y2).

    Contacts sit on the centre line at the given pitch, starting at each corner of
    the listed sides. places maps a side to its own contact positions along it,
    in place of the pitch. The port label is placed on the middle of the bottom side.
    """
    drawing.frame("activ", x1, y1, x2, y2, RING_WIDTH)
    drawing.frame("psd" if kind == "p" else "nsd", x1, y1, x2, y2, RING_WIDTH + 0.2)
    drawing.frame("metal1", x1, y1, x2, y2, METAL_WIDTH)
    if hv:
        drawing.frame("thickgateox", x1, y1, x2, y2, RING_WIDTH + 0.4)

    places = places or {}
    half = CONTACT / 2
    for side in sides.split():
        if side in ("bottom", "top"):
            y = y1 if side == "bottom" else y2
            points = [(x, y) for x in places.get(side) or stations(x1, x2, pitch)]
        else:
            x = x1 if side == "left" else x2
            points = [(x, y) for y in places.get(side) or stations(y1, y2, pitch)]
        for x, y in points:
            drawing.box("cont", x - half, y - half, x + half, y + half)

    if label:
        middle = (x1 + x2) / 2
        drawing.box("metal1.pin", middle - 0.2, y1 - 0.2, middle + 0.2, y1 + 0.2)
        drawing.label("metal1.label", label, middle, y1)


def ring_well(drawing, x1=-2.16, y1=-1.8, x2=2.16, y2=1.8, margin=0.3, filled=True):
    """NWell under an n+ ring, either filling the ring or only under its loop."""
    reach = RING_WIDTH / 2 + margin
    if filled:
        drawing.box("nwell", x1 - reach, y1 - reach, x2 + reach, y2 + reach)
    else:
        drawing.frame("nwell", x1, y1, x2, y2, 2 * reach)
