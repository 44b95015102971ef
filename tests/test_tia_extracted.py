import json
from pathlib import Path

import pytest

from blocks.tia import extracted, placement

ROOT = Path(__file__).resolve().parents[1]

CASE = ROOT / "tests" / "cases" / "tia_extracted" / "tia.spice"


def test_pieces_add_up_by_hand():
    found = extracted.node_farad(CASE.read_text())
    # 1 fF to vss, 0.25 fF twice to in, 0.1 pF to an unnamed piece; 7 fF between pieces of g is no load
    assert found["g"]["ground"] == pytest.approx(1e-15)
    assert found["g"]["coupling"] == pytest.approx(0.5e-15 + 100e-15)
    assert found["in"]["coupling"] == pytest.approx(0.5e-15)
    assert found["p"]["ground"] == pytest.approx(4e-15)
    assert found["out"]["ground"] == pytest.approx(1e-15)


@pytest.mark.parametrize("first, second", [("g__label6xn38", "in__label10xt0"), ("in__label10xt0", "g__label6xn38")])
def test_coupling_counts_on_both_nets_in_either_order(first, second):
    text = "\n".join(f"C{i} {node} vss 1f" for i, node in enumerate(placement.NODES))
    found = extracted.node_farad(text + f"\nCx {first} {second} 2f\n")
    assert found["g"]["coupling"] == pytest.approx(2e-15)
    assert found["in"]["coupling"] == pytest.approx(2e-15)


@pytest.mark.parametrize("text, value", [("1e-15", 1e-15), ("2.5f", 2.5e-15), ("0.1p", 1e-13), ("300a", 3e-16),
                                         ("4fF", 4e-15)])
def test_values(text, value):
    assert extracted.farad(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["x1f", "", "nan", "-1f", "1e999", "1.5q"])
def test_garbled_value_fails(text):
    with pytest.raises(extracted.ExtractionError):
        extracted.farad(text)


def test_short_capacitor_line_fails():
    with pytest.raises(extracted.ExtractionError, match="line 2"):
        extracted.node_farad("* x\nCw1 g vss\n")


def test_missing_node_fails():
    text = "\n".join(f"C{i} {node} vss 1f" for i, node in enumerate(placement.NODES) if node != "s78")
    with pytest.raises(extracted.ExtractionError, match="s78"):
        extracted.node_farad(text)


def test_command_prints_every_node_beside_the_estimate(capsys):
    assert extracted.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    for node in placement.NODES:
        assert any(line.split()[0] == node for line in out.splitlines()[1:])


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert extracted.main([str(tmp_path / "none.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_split_puts_pairs_apart_and_the_rest_on_ground():
    ground, pairs = extracted.split(CASE.read_text())
    assert ground["g"] == pytest.approx(1e-15 + 100e-15)
    assert pairs[("in", "g")] == pytest.approx(0.5e-15)
    assert ground["in"] == pytest.approx(1e-15)
    assert ground["p"] == pytest.approx(4e-15)


@pytest.mark.parametrize("first, second", [("g__label6xn38", "in__label10xt0"), ("in__label10xt0", "g__label6xn38")])
def test_pair_key_follows_the_node_order_in_either_order(first, second):
    text = "\n".join(f"C{i} {node} vss 1f" for i, node in enumerate(placement.NODES))
    _, pairs = extracted.split(text + f"\nCx {first} {second} 2f\n")
    assert list(pairs) == [("in", "g")]


def test_written_file_loads_and_its_include_matches(tmp_path):
    out, include = tmp_path / "x.json", tmp_path / "x.sp"
    assert extracted.main([str(CASE), "--write", "--out", str(out), "--include", str(include)]) == 0
    loaded = extracted.load(out)
    assert loaded["g"] == pytest.approx(101e-15)
    assert loaded["pairs"][("in", "g")] == pytest.approx(0.5e-15)
    text = include.read_text()
    assert "Cext_in_g in xdut.g 0.5f" in text
    assert "Cext_g xdut.g 0 101f" in text


@pytest.mark.parametrize("change", [
    lambda d: d["ground"].pop("o5"),
    lambda d: d["ground"].update(g=-1e-15),
    lambda d: d["ground"].update(g=1e-12),
    lambda d: d["ground"].update(g="5f"),
    lambda d: d["pairs"].append(["in", "nowhere", 1e-15]),
    lambda d: d["pairs"].append(["in", "g"]),
    lambda d: d.pop("pairs"),
])
def test_garbled_extracted_file_fails(tmp_path, change):
    out = tmp_path / "x.json"
    extracted.main([str(CASE), "--write", "--out", str(out), "--include", str(tmp_path / "x.sp")])
    data = json.loads(out.read_text())
    change(data)
    out.write_text(json.dumps(data))
    with pytest.raises(extracted.ExtractionError):
        extracted.load(out)


@pytest.mark.parametrize("twice", [
    ["in", "g", 1e-15], ["g", "in", 1e-15]])
def test_extracted_file_with_a_pair_given_twice_fails(tmp_path, twice):
    out = tmp_path / "x.json"
    extracted.main([str(CASE), "--write", "--out", str(out), "--include", str(tmp_path / "x.sp")])
    data = json.loads(out.read_text())
    assert ["in", "g", 0.5e-15] in data["pairs"]
    data["pairs"].append(twice)
    out.write_text(json.dumps(data))
    with pytest.raises(extracted.ExtractionError):
        extracted.load(out)


def test_missing_extracted_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractionError, match="cannot read"):
        extracted.load(tmp_path / "none.json")


# the committed files

def test_committed_include_is_written_from_the_committed_values():
    data = json.loads(extracted.EXTRACTED.read_text())
    assert data["generated"] == extracted.GENERATED
    pairs = {(first, second): value for first, second, value in data["pairs"]}
    assert extracted.INCLUDE.read_text() == extracted.include_text(data["ground"], pairs, data["source"])


def test_committed_file_loads_with_every_node():
    loaded = extracted.load()
    assert set(loaded) == set(placement.NODES) | {"pairs"}
    assert loaded["pairs"][("in", "g")] > 0
