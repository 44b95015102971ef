import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.tia import sizing, tia
from checkercell import spice

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "blocks" / "tia" / "sizes.json"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    sizes, ops = sizing.run(folder / "run", folder / "sizes.json", quiet=True)
    return sizes, ops, folder


@pytest.fixture(scope="module")
def netlist(sized):
    sizes, _, folder = sized
    path = folder / "tia.spice"
    path.write_text(tia.schematic(sizes))
    return path


def spice_init(folder):
    return spice.write_init(folder)


def run_bench(bench, netlist_path, corner, folder):
    """A bench deck with the kit's models at one corner, as the sign-off assembles it."""
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(bench).read_text().split("\n", 1)[1]
    deck = (f"* {Path(bench).stem} at {corner['process']}\n{sizing.header(corner)}"
            f".param vdd=3.3\n.param vtia={corner['vtia']}\n.include {netlist_path}\n{body}")
    output = spice.run(deck, folder, "bench").check().output
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


# sizing against its committed result

def test_sizing_reproduces_committed_sizes(sized):
    sizes, _, _ = sized
    committed = json.loads(COMMITTED.read_text())
    for name, part in committed["parts"].items():
        fresh = sizes["parts"][name]
        for key, value in part.items():
            if isinstance(value, float) and key in ("ohm", "farad"):
                assert fresh[key] == pytest.approx(value, rel=0.01), (name, key)
            else:
                assert fresh[key] == value, (name, key)
    for corner, figures in committed["predicted"].items():
        for key, value in figures["with_c1"].items():
            assert sizes["predicted"][corner]["with_c1"][key] == pytest.approx(value, rel=0.01)


def test_sizing_closes_every_corner(sized):
    sizes, _, _ = sized
    for corner, figures in sizes["predicted"].items():
        with_c1 = figures["with_c1"]
        assert with_c1["pm_deg"] >= sizing.TARGET_PM, corner
        assert with_c1["bw_ghz"] * 1e9 >= sizing.TARGET_BW, corner
        assert with_c1["rin_1khz_ohm"] >= sizing.TARGET_RIN, corner
    cold = sizes["predicted"]["ss_cold"]["headroom"]
    assert cold["m6_margin_v"] >= sizing.HEADROOM
    assert cold["r2_drop_v"] >= sizing.R2_DROP


def test_c1_trades_margin_for_bandwidth(sized):
    sizes, _, _ = sized
    for figures in sizes["predicted"].values():
        assert figures["without_c1"]["pm_deg"] < figures["with_c1"]["pm_deg"] - 10
        assert figures["without_c1"]["bw_ghz"] > figures["with_c1"]["bw_ghz"]


# predictions against a second simulation

def test_predicted_loop_against_tia_loop(sized, netlist, tmp_path):
    sizes, _, folder = sized
    corner = sizing.corners()["tt"]
    header = tmp_path / "header.sp"
    header.write_text(sizing.header(corner))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(spice_init(tmp_path / "init")),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VTIA=str(corner["vtia"]), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tia_loop.py"),
                             "--sizes", str(folder / "sizes.json")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    measured = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    predicted = sizes["predicted"]["tt"]["with_c1"]
    assert predicted["fc_ghz"] == pytest.approx(measured["fc_ghz"], rel=0.2)
    assert abs(predicted["pm_deg"] - measured["pm_deg"]) <= 10


def test_predicted_rin_against_operating_point(sized):
    sizes, ops, _ = sized
    predicted = sizes["predicted"]["tt"]["with_c1"]["rin_1khz_ohm"]
    assert predicted == pytest.approx(ops["tt"]["rin"]["op"], rel=0.2)


def test_headroom_against_bench_operating_point(sized, netlist, tmp_path):
    sizes, ops, _ = sized
    corner = sizing.corners()["ss_cold"]
    figures = run_bench(ROOT / "benches" / "tia_op.sp", netlist, corner, tmp_path)
    assert figures["vin_v"] == pytest.approx(ops["ss_cold"]["v"]["in"], abs=0.002)
    margin = corner["vtia"] - figures["vin_v"] - ops["ss_cold"]["M6"]["vdss"]
    assert margin == pytest.approx(sizes["predicted"]["ss_cold"]["headroom"]["m6_margin_v"], abs=0.002)
    assert margin >= sizing.HEADROOM


def test_jitter_against_second_method(netlist, tmp_path):
    corner = sizing.corners()["tt"]
    figures = run_bench(ROOT / "benches" / "tia_jitter.sp", netlist, corner, tmp_path)
    assert figures["noise_sum_uv"] == pytest.approx(figures["noise_uv"], rel=0.02)
    assert figures["slope_fit_v_per_ns"] == pytest.approx(figures["slope_v_per_ns"], rel=0.05)
    # uV over V/ns is fs, so ps takes a factor of 1000
    hand = figures["noise_uv"] / figures["slope_v_per_ns"] / 1000
    assert figures["jitter_ps"] == pytest.approx(hand, rel=0.01)


# netlist

def test_netlist_ports_and_primitives():
    text = tia.schematic(tia.load())
    assert ".subckt tia in out vdd vss ibias\n" in text
    for name in ("tia_r1", "tia_r2", "tia_rl", "tia_r3", "tia_c1", "tia_c2", "tia_c3"):
        assert f".subckt {name} " in text
    assert "XC1 in in g tia_c1" in text
    assert "XM2 g p in in sg13_lv_pmos" in text


def test_netlist_without_c1():
    text = tia.schematic(tia.load(), without=("C1",))
    assert "XC1 " not in text and ".subckt tia_c1 " not in text


def test_sizes_missing_part_fails(tmp_path):
    sizes = json.loads(COMMITTED.read_text())
    del sizes["parts"]["M1"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(ValueError):
        tia.load(path)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"parts": ')
    with pytest.raises(ValueError):
        tia.load(path)


# the sizing's own checks

def figures(**change):
    base = {"pm_deg": 60.0, "bw_ghz": 1.2, "zin_max_ohm": 200.0, "zin_tia_max_ohm": 200.0,
            "rin_1khz_ohm": 20.0}
    base.update(change)
    return base


@pytest.mark.parametrize("change", [
    {"pm_deg": sizing.TARGET_PM - 0.01}, {"bw_ghz": sizing.TARGET_BW / 1e9 - 0.001},
    {"zin_max_ohm": sizing.TARGET_ZIN + 0.1}, {"zin_tia_max_ohm": sizing.TARGET_ZIN + 0.1},
    {"rin_1khz_ohm": sizing.TARGET_RIN - 0.01}, {"bw_ghz": None},
])
def test_checks_just_past_each_target(change):
    assert len(sizing.checks({}, {"tt": figures(**change)})) == 1


def test_checks_at_each_target():
    at = figures(pm_deg=sizing.TARGET_PM, bw_ghz=sizing.TARGET_BW / 1e9,
                 zin_max_ohm=sizing.TARGET_ZIN, rin_1khz_ohm=sizing.TARGET_RIN)
    assert sizing.checks({}, {"tt": at}) == []


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_margins_take_the_least_crossing(order):
    # two crossings, one with 80 degrees and one with 40, in either order along the sweep
    phases = {1: -100, 2: -140}
    first, second = order
    values = []
    for magnitude, phase in ((2, phases[first]), (0.5, phases[first]), (2, phases[second]),
                             (0.5, phases[second])):
        values.append(magnitude * complex(*[f(phase / 57.29577951308232) for f in (
            __import__("math").cos, __import__("math").sin)]))
    found = sizing.margins(values, [1, 2, 3, 4])
    assert min(found)[0] == pytest.approx(40)


def test_loop_that_never_crosses_fails():
    assert sizing.margins([0.5, 0.4, 0.3], [1, 2, 3]) == []


def test_headroom_just_past_the_limit():
    op = {"v": {"in": 0.9, "s3": 0.99}, "M6": {"vdss": 0.19}}
    room = sizing.headroom(op, 1.14)
    assert room["m6_margin_v"] == pytest.approx(0.05)
    assert room["r2_drop_v"] == pytest.approx(0.15)


def test_predicted_bandwidth_and_zin_against_benches(sized, netlist, tmp_path):
    sizes, _, _ = sized
    corner = sizing.corners()["tt"]
    predicted = sizes["predicted"]["tt"]["with_c1"]
    ac = run_bench(ROOT / "benches" / "tia_ac.sp", netlist, corner, tmp_path / "ac")
    zin = run_bench(ROOT / "benches" / "tia_zin.sp", netlist, corner, tmp_path / "zin")
    assert predicted["bw_ghz"] == pytest.approx(ac["bw_ghz"], rel=0.2)
    assert predicted["zt_ohm"] == pytest.approx(ac["zt_ohm"], rel=0.05)
    assert predicted["zin_max_ohm"] == pytest.approx(zin["zin_max_ohm"], rel=0.2)
    assert predicted["zin_tia_max_ohm"] == pytest.approx(zin["zin_tia_max_ohm"], rel=0.2)
    assert predicted["rin_1khz_ohm"] == pytest.approx(zin["rin_1khz_ohm"], rel=0.2)
