import random
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from checkercell import build
from checkercell.cells import hvpass
from checkercell.checks import rings

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches/hvpass_dc.sp"
ACTIV = (1, 0)
GATPOLY = (5, 0)
METALS = [8, 10, 30, 50, 67]
LABEL_DATATYPE = 25


# parameter limits

@pytest.mark.parametrize("field, value, message", [
    ("w", 0.59, "w = 0.59 um is outside 0.6 um to 10 um"),
    ("w", 10.01, "w = 10.01 um is outside 0.6 um to 10 um"),
    ("w", 0.905, "w = 0.905 um is outside 0.6 um to 10 um, in steps of 0.01 um"),
    ("l", 0.44, "l = 0.44 um is outside 0.45 um to 1 um"),
    ("l", 1.01, "l = 1.01 um is outside 0.45 um to 1 um"),
    ("l", 0.455, "l = 0.455 um is outside 0.45 um to 1 um"),
    ("nf", 0, "nf = 0 is outside 2 to 16, even only"),
    ("nf", 18, "nf = 18 is outside 2 to 16, even only"),
    ("nf", 3, "nf = 3 is outside 2 to 16, even only"),
    ("nf", 2.5, "nf = 2.5 is not a whole number in 2 to 16, even only"),
    ("rows", 0, "rows = 0 is outside 1 to 6"),
    ("rows", 7, "rows = 7 is outside 1 to 6"),
    ("rows", 1.5, "rows = 1.5 is not a whole number in 1 to 6"),
])
def test_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        hvpass.HvpassParams(**{field: value})


@pytest.mark.parametrize("w, l, nf, rows", [(0.6, 0.45, 2, 1), (10.0, 1.0, 16, 6)])
def test_parameters_at_limits_pass(w, l, nf, rows):
    params = hvpass.HvpassParams(w=w, l=l, nf=nf, rows=rows)
    assert params.fingers == nf * rows


def test_draw_stays_in_range():
    first = [hvpass.draw(random.Random(7), f"hvp{index}") for index in range(3)]
    again = [hvpass.draw(random.Random(7), f"hvp{index}") for index in range(3)]
    assert first == again
    for params in (hvpass.draw(random.Random(seed), "hvp") for seed in range(50)):
        assert 0.6 <= params.w <= 10.0
        assert 0.45 <= params.l <= 1.0
        assert 2 <= params.nf <= 16 and params.nf % 2 == 0
        assert 1 <= params.rows <= 6


# ports

def test_drain_is_an_output():
    assert dict(hvpass.PORTS) == {"s": "inout", "d": "out", "g": "in", "well": "inout"}


def test_committed_symbol_has_the_drain_as_output():
    text = (REPO / "xschem" / "hvpass_array.sym").read_text()
    assert re.search(r"^B 5 .*\{name=d dir=out pinnumber=2\}$", text, re.M)


# netlist and bench

def test_reference_netlist():
    assert hvpass.schematic(hvpass.HvpassParams()).splitlines() == [
        ".subckt hvpass_array s d g well",
        "XM1 d g s well sg13_hv_pmos w=7.2u l=0.45u ng=8 m=1",
        ".ends hvpass_array",
    ]


def test_bench_follows_reference_size():
    params = hvpass.HvpassParams()
    text = BENCH.read_text()
    kit = re.findall(r"^Xref .* sg13_hv_pmos w=([\d.]+)u l=([\d.]+)u ng=(\d+) m=1$", text, re.M)
    assert len(kit) == 1, "the bench must hold exactly one kit reference device"
    w, l, ng = kit[0]
    assert (float(w), float(l), int(ng)) == pytest.approx((params.width, params.l, params.fingers))
    ports = " ".join(name for name, _ in hvpass.PORTS)
    assert re.search(rf"^Xdut {ports} {params.name}$", text, re.M)


# built layout

@pytest.fixture(scope="module")
def reference_gds(tmp_path_factory):
    return build.build_cell(hvpass, hvpass.HvpassParams(), tmp_path_factory.mktemp("build"))


def test_port_labels_in_top_cell(reference_gds):
    layout = kdb.Layout()
    layout.read(str(reference_gds))
    top = layout.top_cell()
    names = []
    for metal in METALS:
        index = layout.find_layer(metal, LABEL_DATATYPE)
        if index is not None:
            names += [s.text_string for s in top.shapes(index).each() if s.is_text()]
    assert sorted(names) == ["d", "g", "s", "well"]


def test_passes_ring_check(reference_gds):
    assert rings.check(reference_gds, hvpass.mos_count(hvpass.HvpassParams())) == []


def test_finger_count(reference_gds):
    layout = kdb.Layout()
    layout.read(str(reference_gds))
    top = layout.top_cell()
    gates = (kdb.Region(top.begin_shapes_rec(layout.find_layer(*ACTIV)))
             & kdb.Region(top.begin_shapes_rec(layout.find_layer(*GATPOLY))))
    assert gates.merged().count() == hvpass.HvpassParams().fingers
