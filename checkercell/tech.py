import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# least channel length and finger width the kit's models accept
LMIN = {"lv": 0.13, "hv": 0.45}
WMIN = 0.15

# metals bottom up by Magic type, m6 and m7 being TopMetal1 and TopMetal2
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "m6", "m7")
METAL_GDS = dict(zip(METALS, ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")))

# metal rules in um: width, spacing, least area (M1.a/b/d, Mn.a/b/d, TM1.a/b, TM2.a/b); the
# top metals have no least area
METAL = {
    "metal1": (0.16, 0.18, 0.09),
    "metal2": (0.20, 0.21, 0.144),
    "metal3": (0.20, 0.21, 0.144),
    "metal4": (0.20, 0.21, 0.144),
    "metal5": (0.20, 0.21, 0.144),
    "m6": (1.64, 1.64, 0.0),
    "m7": (2.00, 2.00, 0.0),
}


@dataclass(frozen=True)
class ViaRule:
    """Cut size and spacing, each metal's enclosure of a cut, and the border Magic leaves inside a via area."""

    below: str
    above: str
    cut: float
    space: float
    enclosure_below: float
    enclosure_above: float
    border: float


# V1.a/b/c1, Vn.a/b/c1 and Mn.c1, TV1.a/b/c/d, TV2.a/b/c/d; the end-of-line enclosure of 0.05 um
# is taken on every side
VIAS = {
    "via1": ViaRule("metal1", "metal2", 0.19, 0.22, 0.05, 0.05, 0.005),
    "via2": ViaRule("metal2", "metal3", 0.19, 0.22, 0.05, 0.05, 0.005),
    "via3": ViaRule("metal3", "metal4", 0.19, 0.22, 0.05, 0.05, 0.005),
    "via4": ViaRule("metal4", "metal5", 0.19, 0.22, 0.05, 0.05, 0.005),
    "via5": ViaRule("metal5", "m6", 0.42, 0.42, 0.10, 0.42, 0.10),
    "via6": ViaRule("m6", "m7", 0.90, 1.06, 0.50, 0.50, 0.50),
}

# spacing of metal wider than 0.3 um and longer than 1 um
WIDE_SPACE = 0.24

# a via area of one cut
VIA_SIZE = 0.2

# tap rules
CONTACT = 0.16
CONTACT_PITCH = 0.36
TAP_WIDTH = 0.36
TAP_CONTACT_SURROUND = 0.07
NWELL_OVER_NTAP = 0.24
NWELL_OVER_NTAP_HV = 0.62
PTAP_TO_NWELL = 0.24
TAP_TO_GATE = 0.33

GDS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# datatypes of pins and port labels on any layer
GDS_PIN = 2
# Magic writes port labels on the kit's text datatype, not on its label datatype (1)
GDS_LABEL = 25


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if kit != KIT or not path.is_dir():
        raise KitError(f"process kit {kit} not found under {pdk_root()}")
    return path


def magicrc(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"magic rc file missing: {path}")
    return path


def flavour(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}, expected one of {', '.join(DEVICES)}")
    voltage = device.split("_")[1]
    polarity = "n" if device.endswith("nmos") else "p"
    return voltage, polarity


def size(value):
    """A device size on the 10 nm grid that the kit's generators draw."""
    return round(value, 2)


def snap(value):
    return round(round(value / GRID) * GRID, 4)
