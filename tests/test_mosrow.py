import dataclasses
import random

import pytest

from checkercell import build, rows
from checkercell.cells import mosrow
from checkercell.cells.mosrow import Member, MosrowParams
from checkercell.checks import rings

PAIR = (Member("MA", 2, "da", "ga", "s", "vss"), Member("MB", 2, "db", "gb", "s", "vss"))


def centroid(pattern, letter):
    places = [index for index, found in enumerate(pattern) if found == letter]
    return sum(places) / len(places)


# parameter limits

PAST = [
    ("device", "sg13_lv_nfet", "device = 'sg13_lv_nfet' is not one of"),
    ("w", 0.49, "w = 0.49 um is outside 0.5 um to 10 um"),
    ("w", 10.01, "w = 10.01 um is outside 0.5 um to 10 um"),
    ("w", 2.005, "w = 2.005 um is outside 0.5 um to 10 um, in steps of 0.01 um"),
    ("w", "2", "w = '2' is not a number of um"),
    ("l", 0.12, "l = 0.12 um is outside 0.13 um to 10 um"),
    ("l", 10.01, "l = 10.01 um is outside 0.13 um to 10 um"),
    ("nf", 0, "nf = 0 is outside 2 to 8, even only"),
    ("nf", 3, "nf = 3 is outside 2 to 8, even only"),
    ("nf", 10, "nf = 10 is outside 2 to 8, even only"),
    ("nf", 2.0, "nf = 2.0 is not a whole number in 2 to 8, even only"),
    ("rows", 0, "rows = 0 is outside 1 to 2"),
    ("rows", 3, "rows = 3 is outside 1 to 2"),
    ("devices", (), "devices: 0 devices is outside 1 to 4"),
    ("devices", tuple(Member(f"M{k}", 1, f"d{k}", "g", "s", "b") for k in range(5)),
     "devices: 5 devices is outside 1 to 4"),
    ("devices", (Member("MA", 0, "d", "g", "s", "b"),), "devices: MA has units = 0, outside 1 to 16"),
    ("devices", (Member("MA", 17, "d", "g", "s", "b"),), "devices: MA has units = 17, outside 1 to 16"),
    ("devices", (Member("MA", True, "d", "g", "s", "b"),), "devices: MA has units = True, outside 1 to 16"),
    ("devices", ("MA:2:d,g,s,b",), "devices: .* is not a list of devices"),
    ("devices", (Member("1M", 1, "d", "g", "s", "b"),), "devices: device name '1M' is not a name"),
    ("devices", (Member("MA", 1, "d-1", "g", "s", "b"),), "devices: drain 'd-1' is not a name"),
    ("devices", (Member("MA", 1, "d", "g", "s", "b"), Member("ma", 1, "e", "g", "s", "b")),
     "devices: ma is named twice"),
    ("devices", (Member("MA", 1, "d", "g", "d", "b"),), "devices: MA has its drain and source on one net d"),
    ("devices", (Member("MA", 1, "d", "g", "s", "b"), Member("MB", 1, "e", "g", "s", "vdd")),
     "devices: bodies on b, vdd, but every device of a row sits in one well"),
    ("devices", (Member("MA", 9, "d", "g", "s", "b"), Member("MB", 8, "e", "g", "s", "b")),
     "devices: 17 units do not fit in 1 row of at most 16 units"),
    ("order", "ABBAC", "order = 'ABBAC' names C, but only 2 devices are given"),
    ("order", "ABBA/", "order = 'ABBA/' is not empty, or rows of the letters A to D"),
    ("order", "abba", "order = 'abba' is not empty, or rows of the letters A to D"),
    ("order", "ABB", "order = 'ABB' places MA \\(letter A\\) 1 times, not units = 2"),
    ("order", "AB/BA", "order = 'AB/BA' has 2 rows, not rows = 1"),
    ("guard", 1, "guard = 1 is not one of true, false"),
]


@pytest.mark.parametrize("field, value, message", PAST)
def test_parameter_just_past_limit_fails(field, value, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.").replace(r"\.*", ".*")):
        MosrowParams(**{field: value})


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("value", [0.44, 5.01])
def test_hv_length_just_past_limit_fails(device, value):
    with pytest.raises(ValueError, match=rf"l = {value} um is outside 0\.45 um to 5 um"):
        MosrowParams(device=device, l=value)


def test_two_rows_hold_at_most_thirty_two_units():
    devices = (Member("MA", 16, "d", "g", "s", "b"), Member("MB", 16, "e", "g", "s", "b"))
    assert MosrowParams(rows=2, devices=devices).patterns[0].count("A") == 8
    with pytest.raises(ValueError, match="33 units do not fit in 2 rows of at most 16 units"):
        MosrowParams(rows=2, devices=devices + (Member("MC", 1, "f", "g", "s", "b"),))


def test_one_unit_cannot_fill_two_rows():
    with pytest.raises(ValueError, match="1 unit cannot fill 2 rows"):
        MosrowParams(rows=2, devices=(Member("MA", 1, "d", "g", "s", "b"),))


def test_row_of_an_order_longer_than_sixteen_units_fails():
    devices = (Member("MA", 9, "d", "g", "s", "b"), Member("MB", 9, "e", "g", "s", "b"))
    with pytest.raises(ValueError, match="has a row of 17 units, more than 16"):
        MosrowParams(rows=2, devices=devices, order="A" * 9 + "B" * 8 + "/B")


@pytest.mark.parametrize("values", [
    dict(device="sg13_lv_pmos", w=0.5, l=0.13, nf=2, rows=1, devices=(Member("M", 1, "d", "g", "s", "b"),),
         guard=False),
    dict(device="sg13_lv_nmos", w=10.0, l=10.0, nf=8, rows=2,
         devices=tuple(Member(f"M{k}", 8, f"d{k}", "g", "s", "b") for k in range(4))),
    dict(device="sg13_hv_nmos", l=5.0, devices=(Member("M", 16, "d", "g", "s", "b"),)),
    dict(device="sg13_hv_pmos", l=0.45, order="BAAB"),
])
def test_parameters_at_limits_pass(values):
    MosrowParams(**values)


def test_out_of_range_set_writes_nothing(tmp_path):
    params = MosrowParams()
    object.__setattr__(params, "nf", 3)
    with pytest.raises(ValueError, match="nf = 3"):
        build.build_cell(mosrow, params, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_set_that_breaks_a_rule_writes_nothing(tmp_path):
    params = MosrowParams()
    object.__setattr__(params, "order", "AB")
    with pytest.raises(ValueError, match="places MA"):
        build.build_cell(mosrow, params, tmp_path)
    assert list(tmp_path.iterdir()) == []


# text of the devices

def test_devices_read_from_text():
    entry = mosrow.RANGES.entries[5]
    assert entry.parse("MA:2:da,ga,s,vss MB:2:db,gb,s,vss") == PAIR
    assert mosrow.members_text(PAIR) == "MA:2:da,ga,s,vss MB:2:db,gb,s,vss"


@pytest.mark.parametrize("text", ["MA:2:da,ga,s", "MA:two:da,ga,s,vss", "MA:2", "", "MA:2:da,ga,s,vss:x"])
def test_garbled_devices_text_is_refused(text):
    entry = mosrow.RANGES.entries[5]
    value = entry.parse(text)
    with pytest.raises(ValueError, match="devices: .* is not a list of devices"):
        entry.check(value)


# order

@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (1, 1), (3, 1), (1, 3), (6, 2), (5, 3), (8, 8)])
def test_two_devices_follow_the_centroid_pattern_of_the_other_primitives(counts):
    assert mosrow.centroid_order(list(counts)) == rows.centroid_pattern(*counts)


@pytest.mark.parametrize("counts", [(2, 2, 2), (4, 2, 2), (2, 4, 6, 2), (4, 4, 4, 4), (8, 2, 4)])
def test_even_counts_share_one_centre(counts):
    pattern = mosrow.centroid_order(list(counts))
    middle = (len(pattern) - 1) / 2
    for index, count in enumerate(counts):
        letter = mosrow.LETTERS[index]
        assert pattern.count(letter) == count
        assert centroid(pattern, letter) == pytest.approx(middle)


@pytest.mark.parametrize("counts", [(3, 3, 2), (1, 1, 1, 1), (5, 2, 1), (9, 1, 1)])
def test_odd_counts_lie_within_two_places_of_the_centre(counts):
    pattern = mosrow.centroid_order(list(counts))
    middle = (len(pattern) - 1) / 2
    for index, count in enumerate(counts):
        assert abs(centroid(pattern, mosrow.LETTERS[index]) - middle) <= 1.5


def test_two_rows_split_each_device_and_mirror():
    devices = (Member("MA", 4, "d", "g", "s", "b"), Member("MB", 4, "e", "g", "s", "b"))
    assert MosrowParams(rows=2, devices=devices).patterns == ["ABBA", "ABBA"]
    odd = (Member("MA", 3, "d", "g", "s", "b"), Member("MB", 3, "e", "g", "s", "b"))
    patterns = MosrowParams(rows=2, devices=odd).patterns
    assert sorted(len(pattern) for pattern in patterns) == [3, 3]
    assert "".join(patterns).count("A") == 3


def test_given_order_is_kept():
    params = MosrowParams(order="AABB")
    assert params.patterns == ["AABB"]
    assert [unit.gate for unit in mosrow.rows(params)[0].units] == ["vss", "ga", "ga", "gb", "gb", "vss"]


def test_every_row_ends_in_dummies_on_the_body():
    devices = (Member("M1", 5, "d", "g", "s", "b"),)
    for row in mosrow.rows(MosrowParams(rows=2, devices=devices)):
        for dummy in (row.units[0], row.units[-1]):
            assert dummy.gate == dummy.source == dummy.drain == "b"


# netlist and ports

def test_netlist_holds_one_device_each():
    params = MosrowParams(device="sg13_lv_pmos", w=4.0, l=0.32, nf=2, devices=(
        Member("M6", 9, "in", "ibias", "vdd", "vdd"), Member("MB", 1, "ibias", "ibias", "vdd", "vdd")))
    assert mosrow.schematic(params).splitlines() == [
        ".subckt mosrow in ibias vdd",
        "XM6 in ibias vdd vdd sg13_lv_pmos w=72u l=0.32u ng=18 m=1",
        "XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.32u ng=2 m=1",
        ".ends mosrow",
    ]


def test_ports_list_every_net_with_gates_as_inputs():
    assert mosrow.ports(MosrowParams()) == [("da", "inout"), ("ga", "in"), ("s", "inout"), ("vss", "inout"),
                                            ("db", "inout"), ("gb", "in")]


def test_count_of_gates():
    assert mosrow.mos_count(MosrowParams()) == 12
    devices = (Member("M1", 9, "d", "g", "s", "b"), Member("M2", 2, "e", "g", "s", "b"))
    assert mosrow.mos_count(MosrowParams(nf=4, rows=2, devices=devices)) == (11 + 4) * 4


# drawn cells

BUILT = {
    "row_pair": MosrowParams(name="row_pair"),
    "row_own_well": MosrowParams(name="row_own_well", device="sg13_lv_pmos", w=5.0, l=0.13, nf=4,
                                 devices=(Member("M2", 3, "g", "p", "in", "in"),)),
    "row_mirror": MosrowParams(name="row_mirror", device="sg13_lv_pmos", w=2.0, l=0.32, rows=2, devices=(
        Member("M6", 9, "in", "ibias", "vdd", "vdd"), Member("MB", 1, "ibias", "ibias", "vdd", "vdd"),
        Member("M9", 1, "p", "ibias", "vdd", "vdd"))),
    "row_hv": MosrowParams(name="row_hv", device="sg13_hv_nmos", w=1.0, l=0.45, nf=2, order="ABAB"),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mosrow")
    return {name: build.build_cell(mosrow, params, out) for name, params in BUILT.items()}


@pytest.mark.parametrize("name", list(BUILT))
def test_drawn_cell_passes_the_ring_check_with_its_count(built, name):
    report = rings.inspect(str(built[name]), mosrow.mos_count(BUILT[name]))
    assert report.faults == []
    assert [ring.ports for ring in report.rings] == [[BUILT[name].body]]


def test_pmos_in_its_own_well_ties_well_and_ring_to_its_source(built):
    report = rings.inspect(str(built["row_own_well"]), mosrow.mos_count(BUILT["row_own_well"]))
    assert [(ring.kind, ring.ports) for ring in report.rings] == [("n+", ["in"])]


def test_every_net_has_a_port(tmp_path):
    params = BUILT["row_mirror"]
    cell = mosrow.layout(params, tmp_path)
    assert sorted(cell.nets()) == sorted(net for net, _ in mosrow.ports(params))
    assert all(port.layer == "metal3" for port in cell.ports)


def test_cell_without_ring_keeps_one_well(tmp_path):
    cell = mosrow.layout(MosrowParams(name="bare", device="sg13_lv_pmos", guard=False), tmp_path)
    wells = [line for line in cell.script.lines if line == "paint nwell"]
    assert len(wells) == 1


# sweep draws

def test_draws_stay_in_range_and_reach_both_ends():
    rng = random.Random(2027)
    sets = [mosrow.draw(rng, f"sweep_mosrow_{index}") for index in range(80)]
    counts = {len(params.devices) for params in sets}
    units = {member.units for params in sets for member in params.devices}
    assert counts == {1, 2, 3, 4}
    assert 1 in units and 16 in units
    assert {params.rows for params in sets} == {1, 2}
    assert any(params.order for params in sets) and any(not params.order for params in sets)
    assert any(params.body == params.devices[0].source for params in sets)


def test_same_seed_draws_the_same_sets():
    first = [mosrow.draw(random.Random(5), "a") for _ in range(3)]
    assert first == [mosrow.draw(random.Random(5), "a") for _ in range(3)]


def test_datasheet_default_shows_the_devices_as_text():
    table = mosrow.RANGES.doc(MosrowParams)
    assert "``MA:2:da,ga,s,vss MB:2:db,gb,s,vss``" in table


def test_replaced_set_is_checked_again():
    with pytest.raises(ValueError, match="places MA"):
        dataclasses.replace(MosrowParams(), order="AB")
