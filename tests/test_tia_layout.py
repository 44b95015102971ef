import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blocks.tia import layout, placement, tia
from checkercell import tech
from checkercell.checks import rings as checks
from checkercell.cells import mosrow

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "tia_layout" / "sizes.json"
PORTS = ["in", "out", "vdd", "vss", "ibias"]
PROBES = ["g", "p"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def command(*arguments):
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def sizes_with(**changes):
    sizes = tia.load(SIZES)
    for name, change in changes.items():
        sizes["parts"][name].update(change)
    return sizes


def write_sizes(folder, sizes):
    path = folder / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tia_layout")
    done = command("blocks.tia.layout", "--sizes", str(SIZES), "--out", str(out))
    assert done.returncode == 0, done.stderr
    stated = command("blocks.tia.layout", "--sizes", str(SIZES), "--out", str(out), "--devices")
    assert stated.returncode == 0, stated.stderr
    return out / "gds" / "tia.gds", stated.stdout.strip()


# counts against the guard-ring check

def test_stated_counts_are_what_the_ring_check_finds(built):
    gds, stated = built
    path, devices, rings = stated.split(":")
    assert Path(path) == gds
    assert (int(devices), int(rings)) == (layout.mos_count(tia.load(SIZES)), layout.ring_count())

    done = command("checkercell.checks.rings", stated)
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines()[-1] == (f"tia.gds: {devices} MOS devices ({devices} stated), "
                                            f"{rings} rings ({rings} stated), pass")


def test_counts_one_off_fail_the_ring_check(built):
    gds, stated = built
    _, devices, rings = stated.split(":")
    devices, rings = int(devices), int(rings)
    report = checks.inspect(gds, devices, rings)
    assert (len(report.devices), len(report.rings), report.faults) == (devices, rings, [])
    for wrong in ((devices + 1, rings), (devices - 1, rings), (devices, rings + 1), (devices, rings - 1)):
        stated_wrong = dataclasses.replace(report, stated_devices=wrong[0], stated_rings=wrong[1])
        assert len(checks.count_faults(stated_wrong)) == 1, wrong


# labels in the top cell

def top_labels(gds):
    """Each text of the top cell on a metal's label layer, with its layer and whether it sits on that metal."""
    read = db.Layout()
    read.read(str(gds))
    assert len(read.top_cells()) == 1
    top = read.top_cell()
    found = {}
    for name in METALS:
        number, _ = tech.GDS[name]
        label_layer = read.find_layer(number, tech.GDS_LABEL)
        if label_layer is None:
            continue
        drawn_layer = read.find_layer(number, 0)
        drawn = db.Region() if drawn_layer is None else db.Region(top.begin_shapes_rec(drawn_layer))
        for shape in top.shapes(label_layer).each():
            if not shape.is_text():
                continue
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found.setdefault(text.string, []).append((name, not (drawn & spot).is_empty()))
    return found


def test_ports_and_probes_labelled_on_metal_in_the_top_cell(built):
    gds, _ = built
    found = top_labels(gds)
    for net in PORTS + PROBES:
        assert found.get(net), f"{net} has no label in the top cell: {sorted(found)}"
        assert all(on_metal for _, on_metal in found[net]), f"{net} is labelled off its metal: {found[net]}"


# units of a group

@pytest.mark.parametrize("part, cell, fingers, width", [
    ("M4", "tia_load", 62, 310.0),
    ("M2", "tia_m2", 14, 140.0),
    ("M7", "tia_output", 3, 1.5),
], ids=["M4_by_6", "M2_by_4", "M7_by_2"])
def test_fingers_off_the_unit_fail(part, cell, fingers, width):
    sizes = sizes_with(**{part: {"ng": fingers, "w": width}})
    with pytest.raises(placement.PlacementError, match=f"{fingers} fingers cannot be drawn as units of"):
        placement.row_params(cell, sizes)
    with pytest.raises(placement.PlacementError, match=f"{fingers} fingers cannot be drawn as units of"):
        placement.check_units(sizes)


def test_fingers_on_the_unit_pass():
    # 66 fingers are eleven units of six, and tia_load draws all of them
    sizes = sizes_with(M4={"ng": 66, "w": 330.0})
    placement.check_units(sizes)
    assert sum(member.units for member in placement.row_params("tia_load", sizes).devices) == 11


# each change leaves the first or the other member of the group as the odd one
@pytest.mark.parametrize("changes, cells", [
    ({"M5": {"w": 4.0002}}, ["tia_input", "tia_m5"]),
    ({"M1": {"w": 72.0036}}, ["tia_input", "tia_m5"]),
    ({"M8": {"w": 2.4}}, ["tia_output"]),
    ({"M7": {"w": 1.2}}, ["tia_output"]),
    ({"M10": {"w": 121.0}}, ["tia_clamp", "tia_mirror"]),
    ({"MB": {"w": 9.0}}, ["tia_clamp", "tia_mirror"]),
    ({"M5": {"l": 0.14}}, ["tia_input", "tia_m5"]),
    ({"M1": {"l": 0.14}}, ["tia_input", "tia_m5"]),
], ids=["M5_wider", "M1_wider", "M8_wider", "M7_wider", "M10_wider", "MB_wider", "M5_longer", "M1_longer"])
def test_unequal_units_of_a_group_fail(changes, cells):
    sizes = sizes_with(**changes)
    for cell in cells:
        with pytest.raises(placement.PlacementError, match="is drawn as units of"):
            placement.row_params(cell, sizes)


def test_equal_units_of_a_group_pass():
    # 0.04 nm a finger is below the 0.1 nm to which a unit width is rounded
    sizes = sizes_with(M5={"w": 4.00008})
    assert placement.row_params("tia_m5", sizes).w == placement.row_params("tia_input", sizes).w == 2.0


# every unit drawn exactly once

def drawn_units(sizes):
    units = {}
    for cell in placement.ROW_CELLS:
        for member in placement.row_params(cell, sizes).devices:
            part = member.name if member.name in tia.WIRING else member.name[:-1]
            assert part in tia.WIRING and member.name[len(part):] in ("", "a", "b", "c", "d"), member.name
            units[part] = units.get(part, 0) + member.units
    return units


def test_every_unit_drawn_once():
    sizes = tia.load(SIZES)
    placement.check_units(sizes)
    unit_fingers = {part: fingers for members, fingers in placement.GROUPS.values() for part in members}
    expected = {part: sizes["parts"][part]["ng"] // unit_fingers[part] for part in tia.WIRING}
    assert drawn_units(sizes) == expected


@pytest.mark.parametrize("changes, message", [
    ({"M7": {"ng": 3, "w": 1.5}}, "3 fingers cannot be drawn"),
    ({"M7": {"ng": 4, "w": 2.0}}, "M7 has 2 units of 2 fingers, the row cells draw 1"),
    ({"M8": {"ng": 2, "w": 1.0}}, "M8 has 1 units of 2 fingers, the row cells draw 2"),
    ({"M6": {"ng": 38, "w": 152.0}}, "M6 has 19 units of 2 fingers, the row cells draw 18"),
    ({"M3": {"ng": 12, "w": 60.0}}, "M3 has 3 units of 4 fingers, the row cells draw 2"),
], ids=["M7_one_finger_more", "M7_one_unit_more", "M8_one_unit_less", "M6_split_one_more", "M3_one_unit_more"])
def test_units_not_drawn_once_fail(changes, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.check_units(sizes_with(**changes))


def test_all_units_cell_follows_the_sizes():
    # nineteen units of M1 are more than a row device takes, so they split ten and nine
    sizes = sizes_with(M1={"ng": 38, "w": 76.0})
    placement.check_units(sizes)
    assert [member.units for member in placement.row_params("tia_input", sizes).devices] == [10, 9]
    assert drawn_units(sizes)["M1"] == 19


def test_layout_of_a_sizes_file_with_one_more_finger_fails(tmp_path):
    path = write_sizes(tmp_path, sizes_with(M7={"ng": 3, "w": 1.5}))
    done = command("blocks.tia.layout", "--sizes", str(path), "--out", str(tmp_path / "out"))
    assert done.returncode == 1
    assert done.stderr.startswith("tia layout: ") and "3 fingers cannot be drawn" in done.stderr
    assert not (tmp_path / "out" / "gds" / "tia.gds").exists()
    done = command("blocks.tia.layout", "--sizes", str(path), "--out", str(tmp_path / "out"), "--devices")
    assert done.returncode == 1 and done.stdout == ""


def test_layout_of_a_sizes_file_with_one_more_unit_fails(tmp_path):
    path = write_sizes(tmp_path, sizes_with(M7={"ng": 4, "w": 2.0}))
    done = command("blocks.tia.layout", "--sizes", str(path), "--out", str(tmp_path / "out"))
    assert done.returncode == 1
    assert "M7 has 2 units of 2 fingers, the row cells draw 1" in done.stderr
    assert not (tmp_path / "out" / "gds" / "tia.gds").exists()


def test_devices_of_a_sizes_file_with_one_more_unit_fail(tmp_path):
    path = write_sizes(tmp_path, sizes_with(M7={"ng": 4, "w": 2.0}))
    done = command("blocks.tia.layout", "--sizes", str(path), "--out", str(tmp_path / "out"), "--devices")
    assert done.returncode == 1 and done.stdout == ""


# the estimate file

def good_estimate(**changes):
    farad = {node: 1e-14 for node in placement.NODES}
    farad.update(changes)
    return {"farad": farad}


def write_estimate(folder, data):
    path = folder / "estimate.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("data", [
    '{"farad": ',
    {"farads": good_estimate()["farad"]},
    {"farad": {node: 1e-14 for node in placement.NODES if node != "s78"}},
    good_estimate(g=-1e-18),
    good_estimate(p="nan"),
    good_estimate(p="5f"),
    good_estimate(o5=math.nan),
    good_estimate(o5=math.inf),
    good_estimate(out=True),
    good_estimate(out=None),
    good_estimate(**{"in": 1e-12}),
    good_estimate(**{"in": 2e-12}),
], ids=["garbled", "no_farad", "missing_node", "negative", "nan_string", "unit_string", "nan", "infinite",
        "boolean", "null", "one_pf", "two_pf"])
def test_estimate_garbled_or_out_of_range_fails(tmp_path, data):
    with pytest.raises(placement.PlacementError):
        placement.load(write_estimate(tmp_path, data))


def test_estimate_missing_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="cannot read the layout estimate"):
        placement.load(tmp_path / "none.json")


def test_estimate_just_inside_its_range_loads(tmp_path):
    loaded = placement.load(write_estimate(tmp_path, good_estimate(g=0.0, **{"in": 0.999e-12})))
    assert loaded["g"] == 0.0 and loaded["in"] == 0.999e-12
    assert list(loaded) == list(placement.NODES)


def test_estimate_of_the_floor_plan_is_deterministic(tmp_path):
    # two processes with their own string hashing, so that no set order can slip into the file
    runs = []
    for seed in (1, 2):
        folder = tmp_path / f"run{seed}"
        arguments = ["blocks.tia.placement", "--sizes", str(SIZES), "--out", str(folder / "estimate.json"),
                     "--include", str(folder / "estimate.sp"), "--run", str(folder / "cells")]
        folder.mkdir()
        runs.append((folder, subprocess.Popen([sys.executable, "-m", *arguments], cwd=ROOT,
                                              env=dict(os.environ, PYTHONHASHSEED=str(seed)),
                                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                              stderr=subprocess.PIPE, text=True)))
    for folder, process in runs:
        _, error = process.communicate()
        assert process.returncode == 0, error
    first, second = (folder for folder, _ in runs)
    assert (first / "estimate.json").read_text() == (second / "estimate.json").read_text()
    assert (first / "estimate.sp").read_text() == (second / "estimate.sp").read_text()
    placement.load(first / "estimate.json")


# device and ring counts by hand

def test_mos_count_of_a_row_cell_by_hand():
    sizes = tia.load(SIZES)
    # tia_output has one row of units of two fingers: M7 one unit, M8 two, and a dummy unit at each end
    assert mosrow.mos_count(placement.row_params("tia_output", sizes)) == 1 * 2 + 2 * 2 + 2 * 2


def test_mos_count_is_fingers_and_dummies():
    sizes = tia.load(SIZES)
    fingers = sum(sizes["parts"][part]["ng"] for part in tia.WIRING)
    dummies = sum(2 * rows * placement.GROUPS[group][1] for group, rows, _ in placement.ROW_CELLS.values())
    # the case's sizes have 194 fingers, and the 13 rows a dummy unit at each end, of six fingers in the
    # two rows of tia_load, of four in tia_m2 and tia_m3 and of two in the other nine
    assert fingers == 194
    assert dummies == 76
    assert layout.mos_count(sizes) == fingers + dummies == 270


def test_ring_count_by_hand():
    # a ring around each of the nine row cells, and the p+ and n+ rings around the block
    assert len(placement.ROW_CELLS) == 9
    assert layout.ring_count() == 11
