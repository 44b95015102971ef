import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from checkercell.checks import rings
from checkercell.tech import GDS, GDS_PIN
from ringlayouts import Drawing, mos, ring, ring_well

REPO = str(Path(__file__).resolve().parents[1])

# centre lines of the two loops of a double ring
INNER = dict(x1=-2.16, y1=-1.8, x2=2.16, y2=1.8)
OUTER = dict(x1=-3.76, y1=-3.4, x2=3.76, y2=3.4)


def only(faults, text):
    assert faults, "expected a fault"
    assert all(text in fault for fault in faults), faults


# good rings

def test_p_ring_around_nmos_passes(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    path = drawing.write(tmp_path / "good.gds")

    report = rings.inspect(str(path), 1)
    assert report.faults == []
    assert [device.kind for device in report.devices] == ["nMOS"]
    assert [(ring.kind, ring.ports) for ring in report.rings] == [("p+", ["VSS"])]


def test_n_ring_in_nwell_around_pmos_passes(tmp_path):
    drawing = Drawing()
    mos(drawing, "p")
    ring(drawing, "n", label="VDD")
    ring_well(drawing)
    path = drawing.write(tmp_path / "good_n.gds")

    report = rings.inspect(str(path), 1)
    assert report.faults == []
    assert [device.kind for device in report.devices] == ["pMOS"]
    assert [(ring.kind, ring.ports) for ring in report.rings] == [("n+", ["VDD"])]


def test_port_on_metal2_through_via1_passes(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p", label=None)
    drawing.box("via1", -0.1, -1.9, 0.1, -1.7)
    drawing.box("metal2", -0.2, -4.0, 0.2, -1.6)
    drawing.label("metal2.label", "VSS", 0.0, -3.8)
    path = drawing.write(tmp_path / "via.gds")

    assert rings.check(str(path), 1) == []


def test_one_ring_holds_many_devices(tmp_path):
    drawing = Drawing()
    mos(drawing, "n", x=-0.8)
    mos(drawing, "n", x=0.8)
    ring(drawing, "p")
    path = drawing.write(tmp_path / "pair.gds")

    report = rings.inspect(str(path), 2)
    assert report.faults == []
    assert len(report.devices) == 2 and len(report.rings) == 1


def test_devices_in_a_subcell_are_counted(tmp_path):
    devices = Drawing()
    mos(devices, "n", x=-0.8)
    mos(devices, "n", x=0.8)
    drawing = Drawing()
    drawing.place(devices, "devices")
    ring(drawing, "p")
    path = drawing.write(tmp_path / "subcell.gds")

    assert rings.check(str(path), 2) == []


# stated device count

def test_empty_device_subcell_fails(tmp_path):
    drawing = Drawing()
    drawing.place(Drawing(), "devices")
    ring(drawing, "p")
    path = drawing.write(tmp_path / "empty_devices.gds")

    assert rings.check(str(path), 2) == ["no MOS device found, 2 stated"]


@pytest.mark.parametrize("layers", [
    {"gatpoly": (GDS["GatPoly"][0], GDS_PIN)},
    {"activ": (GDS["Activ"][0] + 1, 0)},
], ids=["gatpoly_on_pin_datatype", "activ_on_layer_2"])
def test_devices_on_a_wrong_layer_fail(tmp_path, layers):
    devices = Drawing(layers=layers)
    mos(devices, "n", x=-0.8)
    mos(devices, "n", x=0.8)
    drawing = Drawing()
    drawing.place(devices, "devices")
    ring(drawing, "p")
    path = drawing.write(tmp_path / "wrong_layer.gds")

    assert rings.check(str(path), 2) == ["no MOS device found, 2 stated"]


@pytest.mark.parametrize("drawn, stated", [(2, 3), (3, 2), (1, 2), (2, 1)])
def test_count_one_off_fails(tmp_path, drawn, stated):
    drawing = Drawing()
    for x in (-1.2, 0.0, 1.2)[:drawn]:
        mos(drawing, "n", x=x)
    ring(drawing, "p", x1=-2.76, x2=2.76)
    path = drawing.write(tmp_path / "count.gds")

    noun = "device" if drawn == 1 else "devices"
    assert rings.check(str(path), stated) == [f"holds {drawn} MOS {noun}, {stated} stated"]


def test_device_stated_none_found_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, "p")
    path = drawing.write(tmp_path / "ring_only.gds")

    assert rings.check(str(path), 1) == ["no MOS device found, 1 stated"]


def test_no_device_stated_none_found_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.box("metal1", 0, 0, 1, 1)
    path = drawing.write(tmp_path / "metal.gds")

    assert rings.main([f"{path}:0"]) == 0
    assert capsys.readouterr().out == "metal.gds: 0 MOS devices (0 stated), 0 rings, pass\n"


def test_no_device_stated_one_found_fails(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    path = drawing.write(tmp_path / "unstated.gds")

    assert rings.check(str(path), 0) == ["holds 1 MOS device, 0 stated"]


# stated ring count

def double_ring(drawing, inner_kind):
    """Ring of inner_kind around one device, inside a ring of the other kind."""
    outer_kind = "n" if inner_kind == "p" else "p"
    labels = {"p": "VSS", "n": "VDD"}
    mos(drawing, "n" if inner_kind == "p" else "p")
    ring(drawing, inner_kind, label=labels[inner_kind], **INNER)
    ring(drawing, outer_kind, label=labels[outer_kind], **OUTER)
    if inner_kind == "n":
        ring_well(drawing, **INNER)
    else:
        ring_well(drawing, filled=False, **OUTER)


@pytest.mark.parametrize("inner_kind", ["p", "n"])
def test_double_ring_passes(tmp_path, inner_kind):
    drawing = Drawing()
    double_ring(drawing, inner_kind)
    path = drawing.write(tmp_path / "double.gds")

    report = rings.inspect(str(path), 1, 2)
    assert report.faults == []
    assert sorted(ring.kind for ring in report.rings) == ["n+", "p+"]


@pytest.mark.parametrize("inner_kind", ["p", "n"])
@pytest.mark.parametrize("stated", [1, 3])
def test_double_ring_with_another_ring_count_fails(tmp_path, inner_kind, stated):
    drawing = Drawing()
    double_ring(drawing, inner_kind)
    path = drawing.write(tmp_path / "double.gds")

    assert rings.check(str(path), 1, stated) == [f"holds 2 rings, {stated} stated"]


@pytest.mark.parametrize("inner_kind", ["p", "n"])
@pytest.mark.parametrize("how", ["removed", "opened"])
def test_double_ring_without_its_outer_ring_fails(tmp_path, inner_kind, how):
    drawing = Drawing()
    if how == "removed":
        mos(drawing, "n" if inner_kind == "p" else "p")
        ring(drawing, inner_kind, label="VSS" if inner_kind == "p" else "VDD", **INNER)
        if inner_kind == "n":
            ring_well(drawing, **INNER)
    else:
        double_ring(drawing, inner_kind)
        drawing.cut(["activ", "metal1", "cont"], 3.4, -0.18, 4.2, 0.18)
    path = drawing.write(tmp_path / "single.gds")

    assert rings.check(str(path), 1) == []
    assert rings.check(str(path), 1, 2) == ["holds 1 ring, 2 stated"]


# faulty rings that no device needs

@pytest.mark.parametrize("inner_kind", ["p", "n"])
@pytest.mark.parametrize("faulty", ["inner", "outer"])
@pytest.mark.parametrize("fault, says", [
    ("open metal", "Metal1 on it is not a closed loop"),
    ("one contacted side", "from the nearest contact"),
    ("no port", "is tied to no port label"),
])
def test_double_ring_with_one_faulty_ring_fails(tmp_path, inner_kind, faulty, fault, says):
    outer_kind = "n" if inner_kind == "p" else "p"
    kinds = {"inner": inner_kind, "outer": outer_kind}
    centres = {"inner": INNER, "outer": OUTER}
    labels = {"p": "VSS", "n": "VDD"}

    drawing = Drawing()
    mos(drawing, "n" if inner_kind == "p" else "p")
    for which in ("inner", "outer"):
        kind = kinds[which]
        options = dict(label=labels[kind], **centres[which])
        if which == faulty and fault == "one contacted side":
            options["sides"] = "bottom"
        if which == faulty and fault == "no port":
            options["label"] = None
        ring(drawing, kind, **options)
    if inner_kind == "n":
        ring_well(drawing, **INNER)
    else:
        ring_well(drawing, filled=False, **OUTER)
    if fault == "open metal":
        x2 = centres[faulty]["x2"]
        drawing.cut(["metal1", "cont"], x2 - 0.36, -0.18, x2 + 0.44, 0.18)
    path = drawing.write(tmp_path / "faulty.gds")

    faults = rings.check(str(path), 1, 2)
    only(faults, says)
    assert all(fault.startswith(f"{kinds[faulty]}+ ring") for fault in faults), faults


def test_faulty_ring_without_devices_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, "p")
    drawing.cut(["metal1", "cont"], 1.8, -0.18, 2.6, 0.18)
    path = drawing.write(tmp_path / "lone.gds")

    only(rings.check(str(path), 0, 1), "p+ ring (-2.460, -2.100)-(2.460, 2.100) Metal1 on it is not a closed loop")


def test_good_ring_without_devices_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, "n", label="VDD")
    ring_well(drawing, filled=False)
    path = drawing.write(tmp_path / "lone.gds")

    assert rings.check(str(path), 0, 1) == []


# open and wrong rings

def test_gap_in_one_side_fails(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    drawing.cut(["activ", "metal1", "cont"], 1.8, -0.18, 2.6, 0.18)
    path = drawing.write(tmp_path / "gap.gds")

    only(rings.check(str(path), 1), "not closed")


def test_gap_in_metal1_only_fails(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    drawing.cut(["metal1", "cont"], 1.8, -0.18, 2.6, 0.18)
    path = drawing.write(tmp_path / "metal_gap.gds")

    only(rings.check(str(path), 1), "not a closed loop")


def test_n_ring_around_nmos_is_wrong_kind(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "n")
    ring_well(drawing, filled=False)
    path = drawing.write(tmp_path / "wrong_n.gds")

    only(rings.check(str(path), 1), "wrong kind")


def test_p_ring_around_pmos_is_wrong_kind(tmp_path):
    drawing = Drawing()
    mos(drawing, "p", well=True)
    ring(drawing, "p")
    path = drawing.write(tmp_path / "wrong_p.gds")

    only(rings.check(str(path), 1), "wrong kind")


def test_n_ring_on_another_nwell_fails(tmp_path):
    drawing = Drawing()
    mos(drawing, "p", well=True)
    ring(drawing, "n", label="VDD")
    ring_well(drawing, filled=False)
    path = drawing.write(tmp_path / "split_well.gds")

    only(rings.check(str(path), 1), "another NWell")


def test_no_ring_fails(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    path = drawing.write(tmp_path / "bare.gds")

    faults = rings.check(str(path), 1)
    only(faults, "no p+ ring")
    assert "(0.000, 0.000)" in faults[0]


# hv devices and wells

@pytest.mark.parametrize("hv", [False, True], ids=["lv", "hv"])
@pytest.mark.parametrize("kind, ring_kind, says", [
    ("n", "p", None),
    ("p", "n", None),
    ("n", None, "no p+ ring around it"),
    ("p", None, "no n+ ring around it"),
    ("n", "n", "inside a n+ ring only, wrong kind (needs p+)"),
    ("p", "p", "inside a p+ ring only, wrong kind (needs n+)"),
])
def test_hv_device_judged_like_its_lv_twin(tmp_path, hv, kind, ring_kind, says):
    drawing = Drawing()
    filled = kind == "p" and ring_kind == "n"
    mos(drawing, kind, well=kind == "p" and not filled, hv=hv)
    if ring_kind:
        ring(drawing, ring_kind, label="VSS" if ring_kind == "p" else "VDD", hv=hv)
    if ring_kind == "n":
        ring_well(drawing, filled=filled)
    path = drawing.write(tmp_path / "twin.gds")

    report = rings.inspect(str(path), 1)
    name = f"{'hv ' if hv else ''}{kind}MOS"
    assert [device.kind for device in report.devices] == [name]
    assert report.faults == ([] if says is None else [f"{name} at (0.000, 0.000): {says}"])


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("half", ["upper", "lower"])
def test_gate_partly_in_nwell_fails(tmp_path, kind, half):
    drawing = Drawing()
    mos(drawing, kind)
    ring(drawing, "p")
    y1, y2 = (0.0, 0.6) if half == "upper" else (-0.6, 0.0)
    drawing.box("nwell", -0.3, y1, 0.3, y2)
    path = drawing.write(tmp_path / "straddle.gds")

    assert rings.check(str(path), 1) == ["nMOS at (0.000, 0.000): gate lies partly in NWell"]


@pytest.mark.parametrize("half", ["left", "right"])
def test_gate_partly_under_thick_oxide_fails(tmp_path, half):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    x1, x2 = (-0.6, 0.0) if half == "left" else (0.0, 0.6)
    drawing.box("thickgateox", x1, -0.6, x2, 0.6)
    path = drawing.write(tmp_path / "half_thick.gds")

    assert rings.check(str(path), 1) == ["nMOS at (0.000, 0.000): gate lies partly under ThickGateOx"]


@pytest.mark.parametrize("layer", ["thickgateox", "nwell"])
def test_layer_touching_a_gate_leaves_it_alone(tmp_path, layer):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p")
    drawing.box(layer, 0.065, -0.6, 0.4, 0.6)
    path = drawing.write(tmp_path / "touching.gds")

    report = rings.inspect(str(path), 1)
    assert report.faults == []
    assert [device.kind for device in report.devices] == ["nMOS"]


# port tie

@pytest.mark.parametrize("where", ["off the metal", "absent"])
def test_ring_without_port_fails(tmp_path, where):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p", label=None)
    if where == "off the metal":
        drawing.label("metal1.label", "VSS", 0.0, -3.0)
    path = drawing.write(tmp_path / "floating.gds")

    only(rings.check(str(path), 1), "tied to no port")


# contact spacing

def test_contacts_on_one_side_only_fail(tmp_path):
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p", sides="bottom")
    path = drawing.write(tmp_path / "one_side.gds")

    only(rings.check(str(path), 1), "from the nearest contact")


@pytest.mark.parametrize("pitch, passes", [(2.14, True), (2.18, False)])
def test_contact_spacing_at_the_limit(tmp_path, pitch, passes):
    # contacts at the corners and side middles, 0.99 um or 1.01 um from the gap middle
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p", x1=-pitch, y1=-pitch, x2=pitch, y2=pitch, pitch=pitch)
    path = drawing.write(tmp_path / "spacing.gds")

    faults = rings.check(str(path), 1)
    if passes:
        assert faults == []
    else:
        only(faults, "is 1.010 um from the nearest contact")


@pytest.mark.parametrize("gaps, passes", [
    ((1.9, 2.165), False),
    ((2.165, 1.9), False),
    ((2.0, 2.17), False),
    ((2.17, 2.0), False),
    ((1.9, 2.16), True),
    ((2.16, 1.9), True),
], ids=lambda value: "_".join(map(str, value)) if isinstance(value, tuple) else ("passes" if value else "fails"))
def test_unequal_contact_gaps_along_a_side(tmp_path, gaps, passes):
    # contact pitches along the bottom side; 2.16 um leaves exactly 1 um to the nearest
    # contact, 2.165 um one 5 nm grid step more
    x1 = -2.04
    places = [x1, round(x1 + gaps[0], 3), round(x1 + sum(gaps), 3)]
    drawing = Drawing()
    mos(drawing, "n")
    ring(drawing, "p", x1=x1, x2=places[-1], places={"bottom": places})
    path = drawing.write(tmp_path / "gaps.gds")

    faults = rings.check(str(path), 1)
    if passes:
        assert faults == []
        return
    assert len(faults) == 1
    point = re.search(r"centre line at \(([-0-9.]+), ([-0-9.]+)\) is ([0-9.]+) um", faults[0])
    x, y, distance = map(float, point.groups())
    wide = 0 if gaps[0] > gaps[1] else 1
    assert places[wide] < x < places[wide + 1] and y == -1.8
    assert distance == pytest.approx((max(gaps) - 0.16) / 2, abs=0.0006)


# devices in and out of the ring

@pytest.mark.parametrize("outside_first", [True, False])
def test_device_outside_the_ring_fails(tmp_path, outside_first):
    drawing = Drawing()
    if outside_first:
        mos(drawing, "n", x=5.0)
    mos(drawing, "n")
    ring(drawing, "p")
    if not outside_first:
        mos(drawing, "n", x=5.0)
    path = drawing.write(tmp_path / "stray.gds")

    faults = rings.check(str(path), 2)
    assert len(faults) == 1
    assert faults[0].startswith("nMOS at (5.000, 0.000): no p+ ring")


# unusable input

def test_missing_file_fails(tmp_path):
    only(rings.check(str(tmp_path / "absent.gds"), 1), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    only(rings.check(str(path), 1), "cannot read")


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    only(rings.check(str(path), 0), "is empty")


def test_two_top_cells_need_a_cell_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*GDS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    only(rings.check(str(path), 0), "2 top cells")
    assert rings.check(str(path), 0, cell="B") == []
    only(rings.check(str(path), 0, cell="C"), "no cell named C")


@pytest.mark.parametrize("devices, rings_stated, says", [
    (None, None, "no stated MOS device count"),
    (-1, None, "stated MOS device count -1 is not a whole number"),
    (1.5, None, "stated MOS device count 1.5 is not a whole number"),
    ("1", None, "stated MOS device count '1' is not a whole number"),
    (True, None, "stated MOS device count True is not a whole number"),
    (1, -1, "stated ring count -1 is not a whole number"),
    (1, "1", "stated ring count '1' is not a whole number"),
])
def test_missing_or_garbled_stated_count_fails(tmp_path, devices, rings_stated, says):
    good, _ = good_and_bad(tmp_path)
    assert rings.check(str(good), devices, rings_stated) == [says]


# command line

def good_and_bad(tmp_path):
    good = Drawing()
    mos(good, "n")
    ring(good, "p")
    bad = Drawing()
    mos(bad, "n")
    return good.write(tmp_path / "good.gds"), bad.write(tmp_path / "bad.gds")


def run(*targets):
    command = [sys.executable, "-m", "checkercell.checks.rings", *map(str, targets)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def test_command_line_passes_good_file(tmp_path):
    good, _ = good_and_bad(tmp_path)
    result = run(f"{good}:1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "good.gds: p+ ring (-2.460, -2.100)-(2.460, 2.100) tied to VSS",
        "good.gds: 1 MOS device (1 stated), 1 ring, pass",
    ]


def test_command_line_states_rings(tmp_path):
    good, _ = good_and_bad(tmp_path)
    result = run(f"{good}:1:1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "good.gds: 1 MOS device (1 stated), 1 ring (1 stated), pass"

    result = run(f"{good}:1:2")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-2:] == [
        "good.gds: holds 1 ring, 2 stated",
        "good.gds: 1 MOS device (1 stated), 1 ring (2 stated), FAIL",
    ]


def test_command_line_fails_bad_file(tmp_path):
    good, bad = good_and_bad(tmp_path)
    result = run(f"{good}:1", f"{bad}:1")
    assert result.returncode == 1
    assert "bad.gds: 1 MOS device (1 stated), 0 rings, FAIL" in result.stdout.splitlines()
    assert result.stderr == ""


@pytest.mark.parametrize("suffix, says", [
    ("", "no stated MOS device count (write FILE.gds:DEVICES)"),
    (":", "cannot read the stated counts"),
    (":x", "cannot read the stated counts"),
    (":-1", "cannot read the stated counts"),
    (":1.0", "cannot read the stated counts"),
    (":1:", "cannot read the stated counts"),
    (":1:1:1", "cannot read the stated counts"),
    (": 1", "cannot read the stated counts"),
    (":\u0661", "cannot read the stated counts"),
])
def test_command_line_fails_without_a_readable_count(tmp_path, suffix, says):
    good, _ = good_and_bad(tmp_path)
    result = run(f"{good}{suffix}")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith(f"good.gds: {says}"), lines
    assert lines[1] == "good.gds: not checked, FAIL"


def test_command_line_needs_a_file():
    result = run()
    assert result.returncode == 2
    assert "required" in result.stderr


def test_summary_lines_for_every_file(tmp_path, capsys):
    good, bad = good_and_bad(tmp_path)
    assert rings.main([f"{good}:1", f"{bad}:1", f"{tmp_path / 'absent.gds'}:1", str(good)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "good.gds: p+ ring (-2.460, -2.100)-(2.460, 2.100) tied to VSS",
        "good.gds: 1 MOS device (1 stated), 1 ring, pass",
        "bad.gds: nMOS at (0.000, 0.000): no p+ ring around it",
        "bad.gds: 1 MOS device (1 stated), 0 rings, FAIL",
        "absent.gds: no such file",
        "absent.gds: not checked, FAIL",
        "good.gds: no stated MOS device count (write FILE.gds:DEVICES)",
        "good.gds: not checked, FAIL",
    ]


# counts stated by the library

def test_library_states_a_count_for_every_cell():
    command = [sys.executable, "-m", "checkercell.build"]
    names = subprocess.run(command + ["--list"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.split()
    targets = subprocess.run(command + ["--devices"], cwd=REPO, capture_output=True, text=True,
                             check=True).stdout.split()

    stated = {}
    for target in targets:
        path, counts, fault = rings.parse_target(target)
        assert fault is None, fault
        stated[Path(path).stem] = counts
        assert path == f"build/gds/{Path(path).stem}.gds"
    assert list(stated) == names
    assert stated["rppd_array"] == [0] and stated["cmim_array"] == [0]
    assert stated["mirror_cas"] == [24] and stated["hvpass_array"] == [8]


def test_library_listing_refuses_an_unknown_cell():
    command = [sys.executable, "-m", "checkercell.build", "--devices", "no_such_cell"]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
