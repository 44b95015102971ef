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
from checkercell import magic, tech
from checkercell.checks import rings as checks
from checkercell.cells import mosrow
from checkercell.magic import Rect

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
    ({"M5": {"w": 8.0004}}, ["tia_input", "tia_m5"]),
    ({"M1": {"w": 72.0036}}, ["tia_input", "tia_m5"]),
    ({"M8": {"w": 1.2}}, ["tia_output"]),
    ({"M7": {"w": 1.4}}, ["tia_output"]),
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
    sizes = sizes_with(M5={"w": 8.00016})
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
    ({"M8": {"ng": 4, "w": 2.0}}, "M8 has 2 units of 2 fingers, the row cells draw 1"),
    ({"M5": {"ng": 2, "w": 4.0}}, "M5 has 1 units of 2 fingers, the row cells draw 2"),
    ({"M6": {"ng": 38, "w": 152.0}}, "M6 has 19 units of 2 fingers, the row cells draw 18"),
    ({"M3": {"ng": 12, "w": 60.0}}, "M3 has 3 units of 4 fingers, the row cells draw 2"),
], ids=["M7_one_finger_more", "M7_one_unit_more", "M8_one_unit_more", "M5_one_unit_less", "M6_split_one_more",
        "M3_one_unit_more"])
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
    # tia_output has one row of units of two fingers: M8 and M7 one unit each, and a dummy unit at each end
    assert mosrow.mos_count(placement.row_params("tia_output", sizes)) == 1 * 2 + 1 * 2 + 2 * 2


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


# room around the fast nodes

def test_lanes_of_slow_nets_keep_the_least_pitch():
    depths, total = placement.lane_depths(["vdd", "s78", "vss"])
    assert depths == pytest.approx({"vdd": 0.7, "s78": 1.4, "vss": 2.1})
    assert total == pytest.approx(4 * placement.LANE_PITCH)


@pytest.mark.parametrize("nets", [["vdd", "out", "vss"], ["vss", "out", "vdd"]], ids=["vdd_first", "vss_first"])
def test_a_fast_lane_keeps_its_room_either_side(nets):
    depths, total = placement.lane_depths(nets)
    track, space, room = placement.TRACK, placement.SPACE, placement.FAST_SPACE
    assert depths[nets[1]] - depths[nets[0]] == pytest.approx(track + room)
    assert depths[nets[2]] - depths[nets[1]] == pytest.approx(track + room)
    assert total == pytest.approx(track + space + 2 * (track + room) + placement.LANE_PITCH)


@pytest.mark.parametrize("one, other, expected", [
    ("vdd", "vss", placement.SPACE), ("g", "vss", placement.FAST_SPACE), ("vss", "g", placement.FAST_SPACE),
    ("in", "g", placement.FAST_SPACE), (None, "p", placement.SPACE), ("o1", None, placement.FAST_SPACE),
])
def test_room_between_neighbours(one, other, expected):
    assert placement.room(one, other) == expected


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    return placement.floorplan(tia.load(SIZES), tmp_path_factory.mktemp("tia_plan"))


def test_channel_trunks_keep_the_room_of_the_fast_nodes(plan):
    trunks = sorted(plan.trunks.items(), key=lambda item: item[1][0])
    assert trunks[0][1][0] == pytest.approx(placement.room(None, trunks[0][0]))
    for (one, (_, right)), (other, (left, _)) in zip(trunks, trunks[1:]):
        assert left - right == pytest.approx(placement.room(one, other)), (one, other)


def test_output_stage_keeps_o5_and_o1_off_the_channel(plan):
    assert "o5" not in plan.trunks and "o1" not in plan.trunks
    assert {"in", "g", "out"} <= set(plan.trunks)


# the track a host taps

def track_at(net, y):
    return magic.Port(net, "metal3", Rect(0.0, y, 10.0, y + 0.4))


HOST = placement.Placed("host", 0.0, 0.0, Rect(0.0, 0.0, 10.0, 10.0), [])


@pytest.mark.parametrize("heights", [(1.0, 8.0), (8.0, 1.0)], ids=["low_first", "high_first"])
def test_track_within_the_reach_of_the_other_taps_comes_first(heights):
    ports = [track_at("g", y) for y in heights]
    # the track at 8 lies 3 um from the middle and the one at 1 lies 3.8 um from it
    assert placement.tracks_by_preference(ports, HOST)[0].rect.y0 == 8.0
    assert placement.tracks_by_preference(ports, HOST, (-20.0, 2.0))[0].rect.y0 == 1.0
    assert placement.tracks_by_preference(ports, HOST, (7.0, 30.0))[0].rect.y0 == 8.0
    # both within the reach: the one nearer the middle
    assert placement.tracks_by_preference(ports, HOST, (-20.0, 30.0))[0].rect.y0 == 8.0
    # both outside: the one nearer the reach
    assert placement.tracks_by_preference(ports, HOST, (-20.0, -10.0))[0].rect.y0 == 1.0


def test_reach_of_a_net_no_other_host_holds_is_none():
    host = placement.Placed("host", 0.0, 0.0, Rect(0.0, 0.0, 10.0, 10.0), [track_at("g", 1.0)])
    other = placement.Placed("other", 0.0, 0.0, Rect(0.0, -20.0, 10.0, -10.0), [track_at("g", -15.0)])
    assert placement.reach_of({"host": host}, {}, set(), "host", "g") is None
    low, high = placement.reach_of({"host": host, "other": other}, {}, set(), "host", "g")
    assert low == high == pytest.approx(-14.8)


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")], ids=["lower_first", "upper_first"])
def test_reach_spans_the_other_hosts_in_either_order(order):
    placed = {"one": placement.Placed("one", 0.0, 0.0, Rect(0.0, -20.0, 10.0, -10.0), [track_at("g", -15.0)]),
              "two": placement.Placed("two", 0.0, 0.0, Rect(0.0, 20.0, 10.0, 30.0), [track_at("g", 25.0)]),
              "host": placement.Placed("host", 0.0, 0.0, Rect(0.0, 0.0, 10.0, 10.0), [track_at("g", 1.0)])}
    hosts = {name: placed[name] for name in (*order, "host")}
    assert placement.reach_of(hosts, {}, set(), "host", "g") == pytest.approx((-14.8, 25.2))


# sidewall coupling in the estimate

def wire(x0, y0, x1, y1):
    return Rect(x0, y0, x1, y1)


def by_hand(layer, length, gap):
    cap, offset = placement.SIDEWALL[layer]
    return cap / (gap + offset) * length * 1e-18


@pytest.mark.parametrize("layer", ["metal3", "metal4"])
def test_two_parallel_wires_by_hand(layer):
    one, other = wire(0.0, 0.0, 10.0, 0.4), wire(0.0, 0.7, 10.0, 1.1)
    assert placement.sidewall_farad([one], [other], layer) == pytest.approx(by_hand(layer, 10.0, 0.3), rel=1e-6)


def test_unequal_wires_give_the_facing_length_in_both_orders():
    long, short = wire(0.0, 0.0, 10.0, 0.4), wire(4.0, 1.4, 10.0, 1.8)
    expected = by_hand("metal3", 6.0, 1.0)
    assert placement.sidewall_farad([long], [short], "metal3") == pytest.approx(expected, rel=1e-6)
    assert placement.sidewall_farad([short], [long], "metal3") == pytest.approx(expected, rel=1e-6)


def test_vertical_wires_by_hand():
    one, other = wire(0.0, 0.0, 0.4, 5.0), wire(1.6, -2.0, 2.0, 3.0)
    assert placement.sidewall_farad([one], [other], "metal4") == pytest.approx(by_hand("metal4", 3.0, 1.2), rel=1e-6)


@pytest.mark.parametrize("shield, clear", [
    (wire(0.0, 0.9, 5.0, 1.1), 5.0),
    (wire(5.0, 0.9, 10.0, 1.1), 5.0),
    (wire(-1.0, 0.9, 11.0, 1.1), 0.0),
    (wire(2.0, 0.9, 4.0, 1.1), 8.0),
], ids=["left_half", "right_half", "whole", "middle_fifth"])
def test_a_shape_in_between_shields_its_stretch(shield, clear):
    one, other = wire(0.0, 0.0, 10.0, 0.4), wire(0.0, 1.6, 10.0, 2.0)
    found = placement.sidewall_farad([one], [other, shield], "metal3")
    # the shield itself faces the wire 0.5 um away along its own length
    near = by_hand("metal3", min(shield.x1, 10.0) - max(shield.x0, 0.0), 0.5)
    assert found == pytest.approx(by_hand("metal3", clear, 1.2) + near, rel=1e-6)


@pytest.mark.parametrize("gap, counted", [(7.99, True), (8.01, False)], ids=["inside_halo", "past_halo"])
def test_halo_of_the_sidewall_rule(gap, counted):
    one, other = wire(0.0, 0.0, 10.0, 0.4), wire(0.0, 0.4 + gap, 10.0, 0.8 + gap)
    found = placement.sidewall_farad([one], [other], "metal3")
    assert found == (pytest.approx(by_hand("metal3", 10.0, gap), rel=1e-6) if counted else 0.0)


def test_no_neighbour_couples_nothing():
    assert placement.sidewall_farad([wire(0.0, 0.0, 10.0, 0.4)], [], "metal3") == 0.0
    assert placement.sidewall_farad([], [wire(0.0, 0.0, 10.0, 0.4)], "metal3") == 0.0


@pytest.mark.parametrize("layer", ["metal9", "", "sheet"])
def test_layer_without_a_sidewall_rule_fails(layer):
    with pytest.raises(placement.PlacementError, match="no sidewall rule"):
        placement.sidewall_farad([wire(0.0, 0.0, 10.0, 0.4)], [wire(0.0, 0.7, 10.0, 1.1)], layer)


@pytest.mark.parametrize("intervals, covered", [
    ([(0.0, 2.0), (1.0, 3.0)], 3.0), ([(1.0, 3.0), (0.0, 2.0)], 3.0),
    ([(0.0, 1.0), (2.0, 3.0)], 2.0), ([(2.0, 3.0), (0.0, 1.0)], 2.0),
    ([(0.0, 5.0), (1.0, 2.0)], 5.0), ([(1.0, 2.0), (0.0, 5.0)], 5.0),
    ([], 0.0),
], ids=["overlap", "overlap_reversed", "apart", "apart_reversed", "inside", "inside_reversed", "none"])
def test_spans_by_hand(intervals, covered):
    assert placement.spans_of(intervals) == pytest.approx(covered)


def test_estimate_counts_the_sidewall_of_the_fast_nodes(tmp_path):
    result = placement.estimate(tia.load(SIZES), tmp_path / "run")
    for node in ("in", "g", "o5", "o1", "out"):
        terms = result["terms"][node]
        assert terms.get("metal3_side", 0.0) > 0, node
        assert result["farad"][node] == pytest.approx(
            sum(value for key, value in terms.items() if not key.endswith("_um2")), rel=1e-3)
