import json

import klayout.db as kdb
import pytest

from checkercell import build, magic
from checkercell.cells import rppd
from checkercell.magic import Rect

BODY = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
METAL2 = (10, 0)
METAL3_LABEL = (30, 25)


def centroid(places):
    return sum(places) / len(places)


# parameter limits

@pytest.mark.parametrize("field, value, message", [
    ("w", 0.49, "w = 0.49 um is outside 0.5 um to 30 um"),
    ("w", 30.01, "w = 30.01 um is outside 0.5 um to 30 um"),
    ("w", 1.005, "w = 1.005 um is outside 0.5 um to 30 um, in steps of 0.01 um"),
    ("l", 0.49, "l = 0.49 um is outside 0.5 um to 50 um"),
    ("l", 50.01, "l = 50.01 um is outside 0.5 um to 50 um"),
    ("units", 0, "units = 0 is outside 1 to 8"),
    ("units", 9, "units = 9 is outside 1 to 8"),
    ("units", 40, "units = 40 is outside 1 to 8"),
    ("units", 1.5, "units = 1.5 is not a whole number in 1 to 8"),
    ("units_b", 0, "units_b = 0 is outside 1 to 8"),
    ("units_b", 9, "units_b = 9 is outside 1 to 8"),
    ("join", "ladder", "join = 'ladder' is not one of series, parallel"),
    ("dummies", 0, "dummies = 0 is not one of true, false"),
])
def test_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        rppd.RppdParams(**{field: value})


def test_parameters_at_limits_pass():
    params = rppd.RppdParams(w=0.5, l=0.5, units=1, units_b=1)
    assert params.row == "DABD"
    assert rppd.RppdParams(w=30.0, l=50.0, units=8, units_b=8, join="parallel", dummies=False).row == \
        "ABABABABBABABABA"


# probe

def fake_probe(monkeypatch, bodies):
    calls = []

    def run(script_text, run_dir, name, timeout=600):
        calls.append(name)

    def columns(gds):
        body = Rect(0, 0, 1, 5)
        return [rppd.Column(body, Rect(0, 5.5, 1, 6), Rect(0, -1, 1, -0.5))] * bodies

    monkeypatch.setattr(magic, "run", run)
    monkeypatch.setattr(rppd, "read_columns", columns)
    return calls


def test_probe_that_fails_its_check_fails_again(tmp_path, monkeypatch):
    calls = fake_probe(monkeypatch, bodies=9)
    for _ in range(2):
        with pytest.raises(magic.MagicError, match="found 9 resistor bodies, expected 10"):
            rppd.probe(rppd.RppdParams(), tmp_path)
    assert len(calls) == 2
    assert list(tmp_path.glob("*.json")) == []


def test_probe_that_passes_is_drawn_once(tmp_path, monkeypatch):
    calls = fake_probe(monkeypatch, bodies=10)
    first = rppd.probe(rppd.RppdParams(), tmp_path)
    assert rppd.probe(rppd.RppdParams(), tmp_path) == first
    assert len(calls) == 1


def test_probe_cache_of_a_wrong_row_fails(tmp_path, monkeypatch):
    fake_probe(monkeypatch, bodies=10)
    rppd.probe(rppd.RppdParams(), tmp_path)
    cache = next(tmp_path.glob("*.json"))
    cache.write_text(json.dumps(json.loads(cache.read_text())[:9]))
    with pytest.raises(magic.MagicError, match="found 9 resistor bodies"):
        rppd.probe(rppd.RppdParams(), tmp_path)


# netlist

def test_reference_netlist():
    text = rppd.schematic(rppd.RppdParams())
    assert text.splitlines() == [
        ".global sub!",
        ".subckt rppd_array a1 a2 b1 b2",
        "XRA1 a1 a_1 sub! rppd w=1u l=5u m=1 b=0",
        "XRA2 a_1 a_2 sub! rppd w=1u l=5u m=1 b=0",
        "XRA3 a_2 a_3 sub! rppd w=1u l=5u m=1 b=0",
        "XRA4 a_3 a2 sub! rppd w=1u l=5u m=1 b=0",
        "XRB1 b1 b_1 sub! rppd w=1u l=5u m=1 b=0",
        "XRB2 b_1 b_2 sub! rppd w=1u l=5u m=1 b=0",
        "XRB3 b_2 b_3 sub! rppd w=1u l=5u m=1 b=0",
        "XRB4 b_3 b2 sub! rppd w=1u l=5u m=1 b=0",
        ".ends rppd_array",
    ]


def test_parallel_netlist_multiplies():
    text = rppd.schematic(rppd.RppdParams(join="parallel", units=2, units_b=3))
    assert "XRA a1 a2 sub! rppd w=1u l=5u m=2 b=0" in text
    assert "XRB b1 b2 sub! rppd w=1u l=5u m=3 b=0" in text


# placement and wiring plan

@pytest.mark.parametrize("units, units_b", [(4, 4), (2, 2), (2, 4), (4, 2)])
def test_interleave_shares_centroid(units, units_b):
    row = rppd.RppdParams(units=units, units_b=units_b).row
    assert row[0] == row[-1] == "D"
    places = {side: [i for i, kind in enumerate(row) if kind == side] for side in "AB"}
    assert len(places["A"]) == units and len(places["B"]) == units_b
    assert centroid(places["A"]) == pytest.approx(centroid(places["B"]))


def test_reference_chain():
    links, ends, shared = rppd.connections(rppd.RppdParams())
    assert rppd.RppdParams().row == "DABABBABAD"
    assert ends == [("bottom", 1, "a1"), ("bottom", 8, "a2"), ("bottom", 2, "b1"), ("bottom", 7, "b2")]
    assert links == [("top", 1, 3), ("bottom", 3, 6), ("top", 6, 8),
                     ("top", 2, 4), ("bottom", 4, 5), ("top", 5, 7)]
    assert shared == []


def test_odd_chain_ends_at_top():
    params = rppd.RppdParams(units=3, units_b=1)
    _, ends, _ = rppd.connections(params)
    assert params.row == "DAABAD"
    assert [end for end in ends if end[2] in ("a2", "b2")] == [("top", 4, "a2"), ("top", 3, "b2")]


# built layout

@pytest.fixture(scope="module")
def reference_gds(tmp_path_factory):
    return build.build_cell(rppd, rppd.RppdParams(), tmp_path_factory.mktemp("build"))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer}"
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_extblock_over_every_body(reference_gds):
    layout, top = read(reference_gds)
    bodies = region(layout, top, BODY)
    assert bodies.count() == 10
    extblock = region(layout, top, EXTBLOCK)
    assert (bodies - extblock).is_empty()

    # the kit's rule Rppd.d wants 0.18 um of EXTBlock around the whole poly, heads too
    poly = (bodies + region(layout, top, GATPOLY)).merged()
    grown = poly.sized(int(round(0.18 / layout.dbu)))
    assert (grown - extblock).is_empty()


def test_port_labels_in_top_cell(reference_gds):
    layout, top = read(reference_gds)
    texts = [shape.text for shape in top.shapes(layout.find_layer(*METAL3_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == ["a1", "a2", "b1", "b2"]


def test_ports_have_alike_wiring(reference_gds):
    layout, top = read(reference_gds)
    straps = [box for box in (shape.bbox() for shape in top.shapes(layout.find_layer(*METAL2)).each())]
    sizes = set()
    for shape in top.shapes(layout.find_layer(*METAL3_LABEL)).each():
        point = shape.text.trans.disp.to_p()
        found = [box for box in straps if box.contains(point)]
        assert len(found) == 1, shape.text.string
        sizes.add((found[0].width(), found[0].height()))
    assert len(sizes) == 1


def test_finish_without_resistor_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*METAL2)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(magic.MagicError):
        rppd.finish_gds(rppd.RppdParams(), gds)
