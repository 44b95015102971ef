import random

import klayout.db as kdb
import pytest

from checkercell import build
from checkercell.cells import cmim

MIM = (36, 0)
TOPVIA1 = (125, 0)
LABELS = {"a": (126, 25), "b": (126, 25), "bot": (67, 25)}


def centroid(places):
    return tuple(sum(axis) / len(places) for axis in zip(*places))


def places(params):
    found = {"A": [], "B": [], "D": []}
    for row, kinds in enumerate(params.rows):
        for column, kind in enumerate(kinds):
            found[kind].append((column, row))
    return found


# parameter limits

@pytest.mark.parametrize("field, value, message", [
    ("w", 1.99, "w = 1.99 um is outside 2 um to 30 um"),
    ("w", 30.01, "w = 30.01 um is outside 2 um to 30 um"),
    ("w", 6.005, "w = 6.005 um is outside 2 um to 30 um, in steps of 0.01 um"),
    ("l", 1.99, "l = 1.99 um is outside 2 um to 30 um"),
    ("l", 30.01, "l = 30.01 um is outside 2 um to 30 um"),
    ("units", 0, "units = 0 is outside 2 to 8, even only"),
    ("units", 3, "units = 3 is outside 2 to 8, even only"),
    ("units", 10, "units = 10 is outside 2 to 8, even only"),
    ("units", 2.5, "units = 2.5 is not a whole number in 2 to 8, even only"),
    ("dummies", "no", "dummies = 'no' is not one of true, false"),
])
def test_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        cmim.CmimParams(**{field: value})


def test_parameters_at_limits_pass():
    params = cmim.CmimParams(w=2.0, l=30.0, units=2, dummies=False)
    assert params.rows == ["AB", "BA"]
    assert cmim.CmimParams(w=30.0, l=2.0, units=8).units == 8


def test_no_own_paint():
    assert not hasattr(cmim, "paint")


# netlist

def test_reference_netlist():
    assert cmim.schematic(cmim.CmimParams()).splitlines() == [
        ".subckt cmim_array a b bot",
        "XCA a bot cap_cmim w=6e-6 l=6e-6 m=4",
        "XCB b bot cap_cmim w=6e-6 l=6e-6 m=4",
        ".ends cmim_array",
    ]


def test_odd_sizes_in_netlist():
    assert "XCB b bot cap_cmim w=7.31e-6 l=2.5e-6 m=6" in cmim.schematic(cmim.CmimParams(w=7.31, l=2.5, units=6))


# placement and wiring plan

def test_reference_pattern():
    assert cmim.CmimParams().rows == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]


@pytest.mark.parametrize("units", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [True, False])
def test_pattern_shares_centroid(units, dummies):
    params = cmim.CmimParams(units=units, dummies=dummies)
    found = places(params)
    assert len(found["A"]) == len(found["B"]) == units
    assert centroid(found["A"]) == pytest.approx(centroid(found["B"]))
    if dummies:
        columns, rows = len(params.rows[0]), len(params.rows)
        ring = [(c, r) for c in range(columns) for r in range(rows) if c in (0, columns - 1) or r in (0, rows - 1)]
        assert sorted(found["D"]) == sorted(ring)
    else:
        assert found["D"] == []


@pytest.mark.parametrize("units", [2, 4, 6])
def test_wiring_of_a_and_b_alike(units):
    drawn = cmim.plan(cmim.CmimParams(units=units))
    shapes = {"a": [], "b": []}
    for net, rect in list(drawn.wires.values()) + drawn.bridges + list(drawn.spines.items()):
        shapes[net].append((round(rect.width, 3), round(rect.height, 3)))
    assert sorted(shapes["a"]) == sorted(shapes["b"])
    assert len([net for net, _ in drawn.bridges if net == "a"]) == units


def test_four_units_wired_as_b_turned_half_round():
    drawn = cmim.plan(cmim.CmimParams())
    box = drawn.sheet

    def turned(rect):
        return (round(box.x0 + box.x1 - rect.x1, 3), round(box.y0 + box.y1 - rect.y1, 3),
                round(box.x0 + box.x1 - rect.x0, 3), round(box.y0 + box.y1 - rect.y0, 3))

    def plain(rect):
        return (round(rect.x0, 3), round(rect.y0, 3), round(rect.x1, 3), round(rect.y1, 3))

    a = [rect for net, rect in list(drawn.wires.values()) + drawn.bridges if net == "a"] + [drawn.spines["a"]]
    b = [rect for net, rect in list(drawn.wires.values()) + drawn.bridges if net == "b"] + [drawn.spines["b"]]
    assert sorted(turned(rect) for rect in a) == sorted(plain(rect) for rect in b)


# built layout

@pytest.fixture(scope="module")
def reference_gds(tmp_path_factory):
    return build.build_cell(cmim, cmim.CmimParams(), tmp_path_factory.mktemp("build"))


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_port_labels_in_top_cell(reference_gds):
    layout, top = read(reference_gds)
    for name, layer in LABELS.items():
        texts = [s.text.string for s in top.shapes(layout.find_layer(*layer)).each() if s.is_text()]
        assert name in texts, f"{name} not labelled on {layer}"


def test_mim_units_and_dummy_ties(reference_gds):
    layout, top = read(reference_gds)
    mims = kdb.Region(top.begin_shapes_rec(layout.find_layer(*MIM))).merged()
    assert mims.count() == 24
    sizes = {(round(box.width(), 3), round(box.height(), 3))
             for box in (poly.bbox().to_dtype(layout.dbu) for poly in mims.each())}
    assert sizes == {(6.0, 6.0)}
    assert kdb.Region(top.begin_shapes_rec(layout.find_layer(*TOPVIA1))).count() == 16


# sweep

def test_draw_stays_in_range():
    rng = random.Random(7)
    for index in range(50):
        params = cmim.draw(rng, f"sweep_cmim_{index}")
        assert 2.0 <= params.w <= 30.0 and 2.0 <= params.l <= 30.0
        assert params.units in (2, 4, 6, 8)
