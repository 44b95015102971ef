import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from checkercell import build, device, magic, ranges, tech
from checkercell.cells import cmim, diffpair, hvpass, mirror, ring, rppd
from checkercell.checks import rings
from checkercell.magic import Rect
from checkercell.rows import Row, Unit, centroid_pattern

ROOT = Path(__file__).resolve().parents[1]


def centroid(pattern, side):
    places = [i for i, s in enumerate(pattern) if s == side]
    return sum(places) / len(places)


@pytest.mark.parametrize("a, b", [(2, 2), (4, 4), (2, 4), (4, 2), (6, 2)])
def test_centroid_pattern_shares_centre(a, b):
    pattern = centroid_pattern(a, b)
    assert pattern.count("A") == a and pattern.count("B") == b
    assert centroid(pattern, "A") == pytest.approx(centroid(pattern, "B"))


@pytest.mark.parametrize("a, b", [(1, 1), (3, 3), (3, 1), (1, 3)])
def test_centroid_pattern_of_odd_counts_within_one_place(a, b):
    pattern = centroid_pattern(a, b)
    assert pattern.count("A") == a and pattern.count("B") == b
    assert abs(centroid(pattern, "A") - centroid(pattern, "B")) <= 1.0


def test_centroid_pattern_of_two_pairs():
    assert centroid_pattern(2, 2) == "ABBA"
    assert centroid_pattern(4, 4) == "ABABBABA"


def test_centroid_pattern_needs_units():
    with pytest.raises(ValueError):
        centroid_pattern(0, 2)


def test_rect_snaps_and_orders():
    rect = Rect(1.0012, 2.0, 0.0, -1.0031)
    assert (rect.x0, rect.y0, rect.x1, rect.y1) == (0.0, -1.005, 1.0, 2.0)


@pytest.mark.parametrize("device, l", [("sg13_lv_nmos", 0.12), ("sg13_hv_pmos", 0.44)])
def test_length_below_kit_minimum_fails(device, l):
    with pytest.raises(ValueError):
        magic.device_params(device, 1.0, l, 2)


def test_length_at_kit_minimum_passes():
    assert magic.device_params("sg13_hv_nmos", 1.0, 0.45, 2)["l"] == 0.45


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="device = 'nokit_nmos' is not one of sg13_lv_nmos"):
        mirror.MirrorParams(device="nokit_nmos")


def test_unknown_kit_fails():
    with pytest.raises(tech.KitError):
        tech.kit_dir("nokit")


def test_odd_fingers_per_unit_fail():
    with pytest.raises(ValueError):
        Row("sg13_lv_nmos", 1.0, 0.13, 3, [Unit("u", "g", "s", "d")])


def test_mirror_netlist_sums_units():
    text = mirror.schematic(mirror.MirrorParams())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 4
    assert "XM1 x1 iref rail rail sg13_lv_nmos w=16u l=4u ng=4 m=1" in lines
    assert "XM4 iout vcas x2 rail sg13_lv_nmos w=64u l=2u ng=4 m=1" in lines
    assert text.startswith(".subckt mirror_cas iref iout vcas rail\n")


def test_mirror_rows_interleave_both_rows():
    bottom, top = mirror.rows(mirror.MirrorParams())
    assert [u.drain for u in bottom.units] == ["rail", "x1", "x2", "x2", "x1", "rail"]
    assert [u.drain for u in top.units] == ["rail", "iref", "iout", "iout", "iref", "rail"]
    assert all(u.gate == u.source == u.drain == "rail" for u in (bottom.units[0], top.units[-1]))


def test_scan_flags_magic_faults():
    clean = f"Loading\n{magic.DONE}\n"
    assert magic.scan(clean) == []
    assert magic.scan("Loading\n") == ["magic stopped before the end of the script"]
    assert magic.scan(f"Unrecognized layer: metal9\n{magic.DONE}\n")


def test_garbled_script_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        magic.run("box 0 0 1 1\npaint\n}{ garbled\n", tmp_path, "garbled")


def test_paint_of_unknown_type_fails():
    script = magic.Script("top")
    with pytest.raises(magic.MagicError):
        script.paint("metal9", Rect(0, 0, 1, 1))
    with pytest.raises(magic.MagicError):
        script.paint("metal1", Rect(0, 0, 0, 1))


def test_paint_reaches_the_top_metal():
    script = magic.Script("top")
    script.paint("m6", Rect(0, 0, 2, 2))
    script.paint("via5", Rect(0.5, 0.5, 1.5, 1.5))
    assert script.lines[-1] == "paint via5"


def test_build_of_unknown_cell_fails():
    result = subprocess.run([sys.executable, "-m", "checkercell.build", "nokit_cell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown cell" in result.stderr


@pytest.fixture(scope="module")
def mirror_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    gds = build.build_cell(mirror, mirror.MirrorParams(), out)
    return out, gds


def test_mirror_ports_on_metal_in_top_cell(mirror_build):
    _, gds = mirror_build
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(30, 25)
    names = {s.text_string for s in top.shapes(index).each() if s.is_text()}
    assert names == {"iref", "iout", "vcas", "rail"}


def test_mirror_passes_ring_check(mirror_build):
    _, gds = mirror_build
    assert rings.check(gds, mirror.mos_count(mirror.MirrorParams())) == []


def test_mirror_finger_count(mirror_build):
    _, gds = mirror_build
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    gate = (kdb.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
            & kdb.Region(top.begin_shapes_rec(layout.find_layer(5, 0))))
    # four devices of two units and four dummy units, two fingers each
    assert gate.merged().count() == 24


def test_mirror_without_ring_fails_ring_check(tmp_path):
    params = mirror.MirrorParams(guard=False)
    gds = build.build_cell(mirror, params, tmp_path)
    assert any("no p+ ring" in fault for fault in rings.check(gds, mirror.mos_count(params)))


def test_ring_cell_alone(tmp_path):
    params = ring.RingParams(name="ring_n", kind="n")
    gds = build.build_cell(ring, params, tmp_path)
    assert rings.check(gds, ring.mos_count(params), 1) == []
    assert ".subckt ring_n tie" in (tmp_path / "spice" / "ring_n.spice").read_text()


def test_ring_kind_must_be_known():
    with pytest.raises(ValueError, match="kind = 'x' is not one of p, n"):
        ring.RingParams(kind="x")


@pytest.mark.parametrize("w, l", [(1.005, 0.5), (1.0, 0.335)])
def test_size_off_the_10nm_grid_fails(w, l):
    with pytest.raises(ValueError):
        magic.device_params("sg13_lv_pmos", w, l, 2)


def test_size_on_the_10nm_grid_passes():
    assert magic.device_params("sg13_lv_pmos", 1.01, 0.34, 2)["l"] == 0.34


# parameter ranges

MIRROR_PAST = [
    ("device", "sg13_lv_nfet", "device = 'sg13_lv_nfet' is not one of"),
    ("w", 0.49, "w = 0.49 um is outside 0.5 um to 10 um"),
    ("w", 10.01, "w = 10.01 um is outside 0.5 um to 10 um"),
    ("w", 4.005, "w = 4.005 um is outside 0.5 um to 10 um, in steps of 0.01 um"),
    ("l", 0.12, "l = 0.12 um is outside 0.13 um to 10 um"),
    ("l", 10.01, "l = 10.01 um is outside 0.13 um to 10 um"),
    ("nf", 0, "nf = 0 is outside 2 to 8, even only"),
    ("nf", 3, "nf = 3 is outside 2 to 8, even only"),
    ("nf", 10, "nf = 10 is outside 2 to 8, even only"),
    ("units", 0, "units = 0 is outside 1 to 8"),
    ("units", 9, "units = 9 is outside 1 to 8"),
    ("units", 1.5, "units = 1.5 is not a whole number in 1 to 8"),
    ("out_units", 0, "out_units = 0 is outside 1 to 8"),
    ("out_units", 9, "out_units = 9 is outside 1 to 8"),
    ("w_cas", 0.49, "w_cas = 0.49 um is outside 0.5 um to 16 um"),
    ("w_cas", 16.01, "w_cas = 16.01 um is outside 0.5 um to 16 um"),
    ("l_cas", 0.12, "l_cas = 0.12 um is outside 0.13 um to 10 um"),
    ("l_cas", 10.01, "l_cas = 10.01 um is outside 0.13 um to 10 um"),
    ("guard", 1, "guard = 1 is not one of true, false"),
]


@pytest.mark.parametrize("field, value, message", MIRROR_PAST)
def test_mirror_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        mirror.MirrorParams(**{field: value})


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("field", ["l", "l_cas"])
@pytest.mark.parametrize("value", [0.44, 5.01])
def test_mirror_hv_length_just_past_limit_fails(device, field, value):
    with pytest.raises(ValueError, match=rf"{field} = {value} um is outside 0\.45 um to 5 um"):
        mirror.MirrorParams(device=device, **{field: value})


@pytest.mark.parametrize("values", [
    dict(device="sg13_lv_pmos", w=0.5, l=0.13, nf=2, units=1, out_units=1, w_cas=0.5, l_cas=0.13, guard=False),
    dict(device="sg13_lv_nmos", w=10.0, l=10.0, nf=8, units=8, out_units=8, w_cas=16.0, l_cas=10.0),
    dict(device="sg13_hv_nmos", w=10.0, l=5.0, nf=8, units=8, out_units=8, w_cas=16.0, l_cas=5.0),
    dict(device="sg13_hv_pmos", l=0.45, l_cas=0.45),
])
def test_mirror_parameters_at_limits_pass(values):
    mirror.MirrorParams(**values)


DIFFPAIR_PAST = [
    ("device", "nokit_nmos", "device = 'nokit_nmos' is not one of"),
    ("w", 0.49, "w = 0.49 um is outside 0.5 um to 10 um"),
    ("w", 10.01, "w = 10.01 um is outside 0.5 um to 10 um"),
    ("l", 0.12, "l = 0.12 um is outside 0.13 um to 10 um"),
    ("l", 10.01, "l = 10.01 um is outside 0.13 um to 10 um"),
    ("l", 4.005, "l = 4.005 um is outside 0.13 um to 10 um, in steps of 0.01 um"),
    ("nf", 0, "nf = 0 is outside 2 to 8, even only"),
    ("nf", 3, "nf = 3 is outside 2 to 8, even only"),
    ("nf", 10, "nf = 10 is outside 2 to 8, even only"),
    ("units", 0, "units = 0 is outside 2 to 8, even only"),
    ("units", 10, "units = 10 is outside 2 to 8, even only"),
    ("units", 3, "units = 3 is outside 2 to 8, even only"),
    ("style", "abab", "style = 'abab' is not one of quad, abba"),
    ("guard", "yes", "guard = 'yes' is not one of true, false"),
]


@pytest.mark.parametrize("field, value, message", DIFFPAIR_PAST)
def test_diffpair_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        diffpair.DiffpairParams(**{field: value})


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("value", [0.44, 5.01])
def test_diffpair_hv_length_just_past_limit_fails(device, value):
    with pytest.raises(ValueError, match=rf"l = {value} um is outside 0\.45 um to 5 um"):
        diffpair.DiffpairParams(device=device, l=value)


@pytest.mark.parametrize("units", [1, 3, 5])
def test_abba_of_odd_units_fails(units):
    with pytest.raises(ValueError, match=f"units = {units} is odd, and an ABBA row is common-centroid only"):
        diffpair.DiffpairParams(style="abba", units=units)


@pytest.mark.parametrize("style", ["quad", "abba"])
def test_diffpair_parameters_at_limits_pass(style):
    diffpair.DiffpairParams(style=style, w=0.5, l=0.13, nf=2, units=2)
    diffpair.DiffpairParams(style=style, device="sg13_lv_pmos", w=10.0, l=10.0, nf=8, units=8, guard=False)
    diffpair.DiffpairParams(style=style, device="sg13_hv_pmos", w=10.0, l=5.0, nf=8, units=8)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_abba_rows_share_centroid(units):
    row = diffpair.rows(diffpair.DiffpairParams(style="abba", units=units))[0]
    pattern = "".join(unit.name[1].upper() for unit in row.units[1:-1])
    assert centroid(pattern, "A") == pytest.approx(centroid(pattern, "B"))


RING_PAST = [
    ("kind", "pn", "kind = 'pn' is not one of p, n"),
    ("hv", 0, "hv = 0 is not one of true, false"),
    ("width", 1.99, "width = 1.99 um is outside 2 um to 1000 um"),
    ("width", 1000.01, "width = 1000.01 um is outside 2 um to 1000 um"),
    ("height", 1.99, "height = 1.99 um is outside 2 um to 1000 um"),
    ("height", 1000.01, "height = 1000.01 um is outside 2 um to 1000 um"),
    ("tap", 0.35, "tap = 0.35 um is outside 0.36 um to 2 um"),
    ("tap", 2.01, "tap = 2.01 um is outside 0.36 um to 2 um"),
]


@pytest.mark.parametrize("field, value, message", RING_PAST)
def test_ring_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        ring.RingParams(**{field: value})


def test_ring_parameters_at_limits_pass():
    ring.RingParams(kind="n", hv=True, width=2.0, height=1000.0, tap=2.0)
    ring.RingParams(width=1000.0, height=2.0, tap=0.36)


@pytest.mark.parametrize("value", ["4", float("nan"), float("inf"), None, True])
def test_size_that_is_no_number_fails(value):
    with pytest.raises(ValueError, match="w = .* is not a number of um"):
        mirror.MirrorParams(w=value)


@pytest.mark.parametrize("value", [True, "2", 2.5, 2.0, None])
def test_count_that_is_no_whole_number_fails(value):
    with pytest.raises(ValueError, match="nf = .* is not a whole number in 2 to 8, even only"):
        mirror.MirrorParams(nf=value)


# every cell refuses an out-of-range set before it writes a file

OUT_OF_RANGE = [
    (mirror, mirror.MirrorParams(), "nf", 3),
    (diffpair, diffpair.DiffpairParams(), "units", 10),
    (rppd, rppd.RppdParams(), "units", 40),
    (cmim, cmim.CmimParams(), "w", 31),
    (hvpass, hvpass.HvpassParams(), "rows", 7),
    (ring, ring.RingParams(), "tap", 0.3),
]


@pytest.mark.parametrize("module, params, field, value", OUT_OF_RANGE,
                         ids=[case[0].__name__.split(".")[-1] for case in OUT_OF_RANGE])
def test_out_of_range_set_writes_nothing(tmp_path, module, params, field, value):
    # the frozen set is forced past its limit, as a set edited after construction would be
    object.__setattr__(params, field, value)
    with pytest.raises(ValueError, match=f"{field} = {value}"):
        build.build_cell(module, params, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("module, params, field, value", OUT_OF_RANGE,
                         ids=[case[0].__name__.split(".")[-1] for case in OUT_OF_RANGE])
def test_out_of_range_set_fails_at_construction(module, params, field, value):
    with pytest.raises(ValueError, match=f"{field} = {value}"):
        dataclasses.replace(params, **{field: value})


# datasheet tables

DOC = Path(__file__).resolve().parents[1] / "doc" / "primitives.rst"


def test_datasheet_tables_follow_the_ranges():
    text = DOC.read_text()
    assert ranges.update_doc(text, ranges.tables()) == text


def test_datasheet_without_a_table_fails():
    text = DOC.read_text().replace(ranges.DOC_END.format(primitive="cmim"), "")
    with pytest.raises(ValueError, match="no single parameter table of cmim"):
        ranges.update_doc(text, ranges.tables())


def test_datasheet_with_a_table_twice_fails():
    start = ranges.DOC_START.format(primitive="ring")
    end = ranges.DOC_END.format(primitive="ring")
    text = DOC.read_text() + f"\n{start}\n\n{end}\n"
    with pytest.raises(ValueError, match="no single parameter table of ring"):
        ranges.update_doc(text, ranges.tables())


# device probe

def fake_probe(monkeypatch, columns):
    calls = []

    def run(script_text, run_dir, name, timeout=600):
        calls.append(name)

    def geometry(gds):
        column = device.Column(0.0, Rect(0, 0, 1, 1), Rect(0, 0, 1, 1))
        return device.Geometry(Rect(0, 0, 4, 4), Rect(0, 0, 4, 4), [column] * columns,
                               [Rect(0, 3, 1, 4)] * 2)

    monkeypatch.setattr(magic, "run", run)
    monkeypatch.setattr(device, "read_geometry", geometry)
    return calls


def test_probe_that_fails_its_check_fails_again(tmp_path, monkeypatch):
    calls = fake_probe(monkeypatch, columns=2)
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    for _ in range(2):
        with pytest.raises(magic.MagicError, match="found 2 columns and 2 gate pads, expected 3 and 2"):
            device.probe("sg13_lv_nmos", params, tmp_path)
    assert len(calls) == 2
    assert list(tmp_path.glob("*.json")) == []


def test_probe_that_passes_is_drawn_once(tmp_path, monkeypatch):
    calls = fake_probe(monkeypatch, columns=3)
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    first = device.probe("sg13_lv_nmos", params, tmp_path)
    assert device.probe("sg13_lv_nmos", params, tmp_path) == first
    assert len(calls) == 1


def test_probe_cache_of_a_wrong_device_fails(tmp_path, monkeypatch):
    calls = fake_probe(monkeypatch, columns=3)
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    device.probe("sg13_lv_nmos", params, tmp_path)
    cache = tmp_path / f"{magic.device_key('sg13_lv_nmos', params)}.json"
    data = json.loads(cache.read_text())
    data["columns"] = data["columns"][:2]
    cache.write_text(json.dumps(data))
    with pytest.raises(magic.MagicError, match="found 2 columns"):
        device.probe("sg13_lv_nmos", params, tmp_path)
    assert len(calls) == 1


def test_garbled_probe_cache_fails(tmp_path, monkeypatch):
    fake_probe(monkeypatch, columns=3)
    params = magic.device_params("sg13_lv_nmos", 1.0, 0.13, 2)
    (tmp_path / f"{magic.device_key('sg13_lv_nmos', params)}.json").write_text('{"bbox": [0, 0')
    with pytest.raises(ValueError):
        device.probe("sg13_lv_nmos", params, tmp_path)
