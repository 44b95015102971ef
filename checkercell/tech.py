import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# least channel length and finger width the kit's models accept
LMIN = {"lv": 0.13, "hv": 0.45}
WMIN = 0.15

# metal rules in um: width, spacing, least area
METAL = {
    "metal1": (0.16, 0.18, 0.09),
    "metal2": (0.20, 0.21, 0.144),
    "metal3": (0.20, 0.21, 0.144),
    "metal4": (0.20, 0.21, 0.144),
    "metal5": (0.20, 0.21, 0.144),
}

# spacing of metal wider than 0.3 um and longer than 1 um
WIDE_SPACE = 0.24

# magic contact types between a metal and the one above it
VIA_UP = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
VIA_SIZE = 0.2
VIA_PITCH = 0.42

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
