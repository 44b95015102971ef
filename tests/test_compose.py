import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from checkercell import build, magic, netlist, routing, sweep, tech
from checkercell.cells import mosrow, rppd
from checkercell.cells.mosrow import Member, MosrowParams
from checkercell.magic import Port, Rect, Script

ROOT = Path(__file__).resolve().parents[1]


def small_cell(name="leaf", lines=None):
    script = Script(name)
    script.paint("metal3", Rect(1.0, 0.0, 3.0, 0.4))
    script.label("a", Rect(1.0, 0.0, 3.0, 0.4), "metal3")
    if lines:
        script.lines.extend(lines)
    return script.cell()


# the cell of a script

def test_cell_holds_what_the_script_draws_and_labels():
    cell = small_cell()
    assert cell.name == "leaf"
    assert cell.bbox == Rect(1.0, 0.0, 3.0, 0.4)
    assert cell.ports == [Port("a", "metal3", Rect(1.0, 0.0, 3.0, 0.4))]
    assert cell.port("a").layer == "metal3"


def test_unknown_port_fails():
    with pytest.raises(magic.MagicError, match="leaf has no port b; its ports are a"):
        small_cell().port("b")


def test_cell_without_port_fails():
    script = Script("bare")
    script.paint("metal1", Rect(0, 0, 1, 1))
    with pytest.raises(magic.MagicError, match="labels no port"):
        script.cell()


def test_cell_with_a_device_of_unknown_outline_fails():
    script = Script("top")
    script.place(script.device("sg13_lv_nmos", magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)), 0, 0, "m1")
    script.label("a", Rect(0, 0, 1, 1), "metal1")
    with pytest.raises(magic.MagicError, match="no outline known for m1"):
        script.cell()


def test_placed_device_grows_the_extent_by_its_outline():
    script = Script("top")
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    key = script.device("sg13_lv_nmos", params, Rect(-1.0, -0.5, 1.0, 2.0))
    script.place(key, 10.0, 5.0, "m1")
    script.label("a", Rect(10, 5, 11, 6), "metal1")
    assert script.cell().bbox == Rect(9.0, 4.5, 11.0, 7.0)


def test_tap_types_grow_the_extent_as_the_gds_does():
    script = Script("top")
    script.paint("psd", Rect(0, 0, 1, 1))
    assert script.extent == Rect(-0.03, -0.03, 1.03, 1.03)
    script.paint("hvnsd", Rect(0, 0, 1, 1))
    assert script.extent == Rect(-0.27, -0.27, 1.27, 1.27)


# placing

def test_placed_cell_moves_its_ports():
    block = Script("block")
    placed = block.place_cell(small_cell(), 10.0, 5.0, "x1")
    assert placed.bbox == Rect(11.0, 5.0, 13.0, 5.4)
    assert placed.port("a").rect == Rect(11.0, 5.0, 13.0, 5.4)
    assert block.lines[-2:] == ["getcell leaf child 0 0 parent 10.000 5.000", "identify x1"]


def test_mirrored_cell_flips_about_its_origin():
    block = Script("block")
    placed = block.place_cell(small_cell(), 10.0, 5.0, "x1", mirror=True)
    assert placed.bbox == Rect(7.0, 5.0, 9.0, 5.4)
    assert placed.port("a").rect == Rect(7.0, 5.0, 9.0, 5.4)
    assert block.lines[-2] == "getcell leaf h child 0 0 parent 10.000 5.000"
    assert block.extent == Rect(7.0, 5.0, 9.0, 5.4)


def test_same_cell_placed_twice_is_one_subcell():
    block = Script("block")
    cell = small_cell()
    block.place_cell(cell, 0, 0, "x1")
    block.place_cell(small_cell(), 5, 0, "x2")
    assert list(block.children) == ["leaf"]
    assert block.hierarchy() == [cell.script]


def test_two_cells_of_one_name_fail():
    block = Script("block")
    block.place_cell(small_cell(), 0, 0, "x1")
    with pytest.raises(magic.MagicError, match="two different cells are named leaf"):
        block.place_cell(small_cell(lines=["box 0 0 1 1"]), 5, 0, "x2")


def test_two_cells_of_one_name_deeper_down_fail():
    first, second = Script("mid1"), Script("mid2")
    first.place_cell(small_cell(), 0, 0, "x1")
    second.place_cell(small_cell(lines=["box 0 0 1 1"]), 0, 0, "x1")
    for script in (first, second):
        script.label("b", Rect(0, 0, 1, 1), "metal1")
    block = Script("block")
    block.place_cell(first.cell(), 0, 0, "y1")
    block.place_cell(second.cell(), 10, 0, "y2")
    with pytest.raises(magic.MagicError, match="two different cells are named leaf below block"):
        block.text("mag", "out.gds")


def test_instance_placed_twice_fails():
    block = Script("block")
    block.place_cell(small_cell(), 0, 0, "x1")
    with pytest.raises(magic.MagicError, match="instance x1 is placed twice"):
        block.place_cell(small_cell(), 5, 0, "x1")


def test_cell_cannot_hold_itself():
    with pytest.raises(magic.MagicError, match="cannot hold itself"):
        Script("leaf").place_cell(small_cell(), 0, 0, "x1")


def test_subcells_are_drawn_ahead_of_their_parent():
    block = Script("block")
    block.place_cell(small_cell(), 0, 0, "x1")
    block.label("a", Rect(0, 0, 1, 1), "metal1")
    lines = [line.strip() for line in block.text("mag", "out.gds").splitlines()]
    assert lines.index("cellname create leaf") < lines.index("load leaf -silent") < lines.index("load block -silent", 3)
    assert "writeall force block leaf" in lines


def test_device_shared_by_two_subcells_is_made_once(tmp_path):
    left = mosrow.layout(MosrowParams(name="share_left"), tmp_path)
    right = mosrow.layout(MosrowParams(name="share_right", devices=(Member("MC", 2, "d", "g", "vss", "vss"),)),
                          tmp_path)
    block = Script("share")
    block.place_cell(left, 0, 0, "x1")
    block.place_cell(right, 30, 0, "x2")
    text = block.text(tmp_path / "mag", tmp_path / "share.gds")
    assert len(block.all_devices()) == 1
    assert text.count("gencell_makecell") == 1


def test_device_cells_of_one_name_stop_the_run(tmp_path):
    # two keys for one parameter set make the kit's generator return one name twice, which is
    # what two parameter sets that hash alike would do
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    script = Script("twice")
    script.devices = {"first": ("sg13_lv_nmos", params), "second": ("sg13_lv_nmos", params)}
    script.paint("metal1", Rect(0, 0, 1, 1))
    with pytest.raises(magic.MagicError, match="made from two parameter sets"):
        magic.run(script.text(tmp_path, tmp_path / "twice.gds"), tmp_path, "twice")


def test_block_writes_one_top_cell_and_runs_the_steps_of_its_subcells(tmp_path):
    resistor = rppd.layout(rppd.RppdParams(name="block_r"), tmp_path / "run")
    block = Script("block_of_r")
    placed = block.place_cell(resistor, 0, 0, "r1")
    block.place_cell(resistor, placed.bbox.width + 4, 0, "r2", mirror=True)
    block.pin(placed.port("a1"))
    gds = build.write_layout(block.cell(), tmp_path, tmp_path / "run")

    layout = kdb.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["block_of_r"]
    assert layout.cell("block_r") is not None
    extblock = layout.find_layer(*tech.GDS["EXTBlock"])
    assert extblock is not None
    assert kdb.Region(layout.top_cell().begin_shapes_rec(extblock)).count() > 0


def test_finishing_step_is_kept_once():
    script = Script("top")
    script.finish(rppd.add_extblock)
    script.finish(rppd.add_extblock)
    assert script.finishers == [rppd.add_extblock]


# routing

@pytest.mark.parametrize("layer, width", [("metal1", 0.155), ("metal3", 0.195), ("m6", 1.635), ("m7", 1.995)])
def test_wire_just_narrower_than_the_kit_allows_fails(layer, width):
    with pytest.raises(routing.RoutingError, match=f"a {layer} wire of {width:g} um is narrower"):
        routing.wire(Script("top"), layer, (0, 0), (10, 0), width)


@pytest.mark.parametrize("layer, width", [("metal1", 0.16), ("metal3", 0.2), ("m6", 1.64), ("m7", 2.0)])
def test_wire_as_narrow_as_the_kit_allows_passes(layer, width):
    rects = routing.wire(Script("top"), layer, (0, 0), (10, 0), width)
    assert rects == [Rect(-width / 2, -width / 2, 10 + width / 2, width / 2)]


@pytest.mark.parametrize("width", [0.205, 0.333])
def test_wire_off_the_grid_fails(width):
    with pytest.raises(routing.RoutingError, match=f"a wire of {width:g} um is not a multiple of 0.01 um"):
        routing.wire(Script("top"), "metal3", (0, 0), (10, 0), width)


def test_wire_on_the_grid_keeps_its_width():
    [rect] = routing.wire(Script("top"), "metal3", (0, 0), (10, 0), 0.21)
    assert rect.height == pytest.approx(0.21)


def test_wire_below_least_area_fails():
    with pytest.raises(routing.RoutingError, match="below the least area of 0.144 um2"):
        routing.wire(Script("top"), "metal2", (0, 0), (0.495, 0), 0.2)


def test_wire_at_least_area_passes():
    routing.wire(Script("top"), "metal2", (0, 0), (0.52, 0), 0.2)


def test_wire_with_a_bend_covers_its_corner():
    script = Script("top")
    across, up = routing.wire(script, "metal4", Rect(0, 0, 1, 1), (10.5, 20.5), 0.4)
    assert across == Rect(0.3, 0.3, 10.7, 0.7)
    assert up == Rect(10.3, 0.3, 10.7, 20.7)
    first_up, then_across = routing.wire(script, "metal4", (0.5, 0.5), (10.5, 20.5), 0.4, bend="y")
    assert first_up == Rect(0.3, 0.3, 0.7, 20.7)
    assert then_across == Rect(0.3, 20.3, 10.7, 20.7)


@pytest.mark.parametrize("layer", ["metal9", "poly"])
def test_wire_on_no_metal_fails(layer):
    with pytest.raises(routing.RoutingError, match=f"{layer} is not a metal"):
        routing.wire(Script("top"), layer, (0, 0), (10, 0), 1.0)


def test_wire_with_an_unknown_bend_fails():
    with pytest.raises(routing.RoutingError, match="bend must be x or y"):
        routing.wire(Script("top"), "metal2", (0, 0), (10, 10), 0.5, bend="z")


def test_via_stack_from_metal1_to_topmetal2():
    script = Script("top")
    pads = routing.via_stack(script, Rect(0, 0, 2, 2), "metal1", "m7")
    painted = [line.split()[1] for line in script.lines if line.startswith("paint")]
    assert painted[-6:] == ["via1", "via2", "via3", "via4", "via5", "via6"]
    assert pads["metal1"] == Rect(-0.05, -0.05, 2.05, 2.05)
    assert pads["metal5"] == Rect(-0.1, -0.1, 2.1, 2.1)
    # TopMetal1 is held at the TopVia1 enclosure, 0.42 um
    assert pads["m6"] == Rect(-0.5, -0.5, 2.5, 2.5)
    assert pads["m7"] == Rect(-0.5, -0.5, 2.5, 2.5)


def test_via_stack_widens_a_top_metal_pad_to_its_least_width():
    pads = routing.via_stack(Script("top"), Rect(0, 0, 0.62, 0.62), "metal5", "m6")
    assert pads["m6"] == Rect(-0.51, -0.51, 1.13, 1.13)


def test_via_stack_in_either_direction_is_the_same():
    down, up = Script("down"), Script("up")
    routing.via_stack(down, Rect(0, 0, 1, 1), "m6", "metal3")
    routing.via_stack(up, Rect(0, 0, 1, 1), "metal3", "m6")
    assert down.lines == up.lines


@pytest.mark.parametrize("kind, start, end, side", [
    ("via1", "metal1", "metal2", 0.195), ("via4", "metal4", "metal5", 0.195),
    ("via5", "metal5", "m6", 0.615), ("via6", "m6", "m7", 1.895)])
def test_via_over_too_small_a_rect_fails(kind, start, end, side):
    with pytest.raises(routing.RoutingError, match=f"{kind} over {side:g} um x {side:g} um holds no cut"):
        routing.via_stack(Script("top"), Rect(0, 0, side, side), start, end)


@pytest.mark.parametrize("start, end, side", [
    ("metal1", "metal2", 0.2), ("metal4", "metal5", 0.2), ("metal5", "m6", 0.62), ("m6", "m7", 1.9)])
def test_via_over_the_least_rect_passes(start, end, side):
    routing.via_stack(Script("top"), Rect(0, 0, side, side), start, end)


def test_via_stack_with_a_pad_below_least_area_fails():
    with pytest.raises(routing.RoutingError, match="metal2 pad of 0.1369 um2 .* below the least area of 0.144"):
        routing.via_stack(Script("top"), Rect(0, 0, 0.27, 0.27), "metal1", "metal3")


def test_via_stack_with_a_pad_at_least_area_passes():
    pads = routing.via_stack(Script("top"), Rect(0, 0, 0.28, 0.28), "metal1", "metal3")
    assert pads["metal2"] == Rect(-0.05, -0.05, 0.33, 0.33)


def test_via_stack_on_one_metal_fails():
    with pytest.raises(routing.RoutingError, match="needs two metals"):
        routing.via_stack(Script("top"), Rect(0, 0, 1, 1), "metal3", "metal3")


def test_landing_on_a_track_stays_inside_it():
    port = Port("a", "metal3", Rect(0, 0, 10, 0.4))
    rect = routing.landing(port, 0.5, "metal5")
    assert rect == Rect(4.75, 0.05, 5.25, 0.35)


def test_landing_on_a_port_too_small_for_the_via_takes_the_via_area():
    port = Port("a", "metal3", Rect(0, 0, 10, 0.4))
    assert routing.landing(port, 0.5, "m7") == Rect(4.05, -0.75, 5.95, 1.15)


def test_route_stacks_down_to_each_port():
    script = Script("top")
    routing.route(script, Port("a", "metal3", Rect(0, 0, 2, 0.4)), Port("b", "metal5", Rect(10, 5, 12, 5.4)),
                  "metal5", 0.4)
    painted = [line.split()[1] for line in script.lines if line.startswith("paint")]
    assert painted.count("via3") == painted.count("via4") == 1


# a block of two primitives and its sign-off

def stack_wire(script, start, end, layer, width):
    """A metal5 wire from start out to end, where it rises to layer."""
    routing.wire(script, "metal5", start, end, 0.5, bend="y")
    side = 2.0
    x, y = end
    routing.via_stack(script, Rect(x - side / 2, y - side / 2, x + side / 2, y + side / 2), "metal5", layer)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    run = out / "run" / "pair_block"
    left_params = MosrowParams(name="pair_left")
    right_params = MosrowParams(name="pair_right", devices=(Member("MC", 2, "dc", "gc", "vss", "vss"),))
    left = mosrow.layout(left_params, run)
    right = mosrow.layout(right_params, run)

    script = Script("pair_block")
    one = script.place_cell(left, 0.0, 0.0, "x1")
    two = script.place_cell(right, one.bbox.x1 + 4.0 + right.bbox.x1, 0.0, "x2", mirror=True)

    # drain of one to the gate of the other
    routing.route(script, one.port("da"), two.port("gc"), "metal5", 0.5)

    # the bodies joined over TopMetal2 below both cells
    low = min(one.bbox.y0, two.bbox.y0) - 4.0
    ends = []
    for placed in (one, two):
        port = placed.port("vss")
        routing.via_stack(script, routing.landing(port, 0.5, "metal5"), "metal3", "metal5")
        ends.append((port.rect.cx, low))
        stack_wire(script, port, ends[-1], "m7", 0.5)
    routing.wire(script, "m7", ends[0], ends[1], 2.0)

    for placed, net, name in ((one, "ga", "ga"), (one, "s", "s"), (one, "db", "db"), (one, "gb", "gb"),
                              (two, "dc", "dc"), (one, "vss", "vss")):
        script.pin(placed.port(net), name)
    gds = build.write_layout(script.cell(), out, run)

    (out / "spice").mkdir()
    lines = ["X1 x ga s vss db gb pair_left", "X2 dc x vss pair_right"]
    (out / "spice" / "pair_block.spice").write_text(
        mosrow.schematic(left_params) + mosrow.schematic(right_params)
        + netlist.subckt("pair_block", ["ga", "s", "db", "gb", "dc", "vss"], lines))
    return out, gds


def test_block_holds_one_top_cell(block):
    _, gds = block
    layout = kdb.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["pair_block"]
    assert {inst.cell.name for inst in layout.top_cell().each_inst()} == {"pair_left", "pair_right"}


def test_block_is_drc_and_lvs_clean(block):
    out, _ = block
    config = out / "pair.toml"
    config.write_text(
        'include = "signoff/primitives.limits.toml"\n'
        'name = "pair"\n\n'
        "[library]\n"
        'cells = ["pair_block"]\n'
        f'layout = "{out}/gds/{{cell}}.gds"\n'
        f'schematic = "{out}/spice/{{cell}}.spice"\n')
    report = out / "signoff"
    result = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "--out", str(report), "-j", "2"],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert sweep.verdicts(report / "report.json", ["pair_block"]) == {"pair_block": []}, result.stdout

