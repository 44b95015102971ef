import cmath
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from blocks.tia import sizing, tia
from checkercell import spice

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "blocks" / "tia" / "sizes.json"
C1_DELETED = ROOT / "tests" / "faults" / "c1_deleted.patch"
CORNERS = list(sizing.corners())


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


@pytest.fixture(scope="module")
def bench_figures(netlist, tmp_path_factory):
    found = {}

    def figures_of(bench, corner):
        if (bench, corner) not in found:
            folder = tmp_path_factory.mktemp(f"{bench}_{corner}")
            found[bench, corner] = run_bench(ROOT / "benches" / f"{bench}.sp", netlist,
                                             sizing.corners()[corner], folder)
        return found[bench, corner]
    return figures_of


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


def run_loop(netlist_path, sizes_path, name, folder):
    corner = sizing.corners()[name]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(sizing.header(corner))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(spice_init(folder / "init")),
               SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
               SIGNOFF_VTIA=str(corner["vtia"]), SIGNOFF_CORNER=name)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tia_loop.py"),
                             "--sizes", str(sizes_path)], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def assert_same(fresh, committed, where="sizes"):
    if isinstance(committed, dict):
        assert isinstance(fresh, dict) and set(fresh) == set(committed), where
        for key, value in committed.items():
            assert_same(fresh[key], value, f"{where}.{key}")
    elif isinstance(committed, float):
        assert fresh == pytest.approx(committed, rel=1e-9), where
    else:
        assert fresh == committed and type(fresh) is type(committed), where


# the committed sizes file

def test_sizing_reproduces_committed_sizes(sized):
    _, _, folder = sized
    committed = json.loads(COMMITTED.read_text())
    assert_same(json.loads((folder / "sizes.json").read_text()), committed)


def test_committed_sizes_say_they_are_generated():
    generated = json.loads(COMMITTED.read_text())["generated"]
    assert generated == sizing.GENERATED
    assert "make sizing" in generated and "python3 -m blocks.tia.sizing" in generated


def test_sizing_writes_the_committed_file_by_default(monkeypatch):
    calls = []
    monkeypatch.setattr(sizing, "run", lambda run_dir, out: calls.append(Path(out)))
    assert sizing.main([]) == 0
    assert calls == [COMMITTED]


def test_sizing_closes_every_corner(sized):
    sizes, _, _ = sized
    for corner, figures in sizes["predicted"].items():
        with_c1 = figures["with_c1"]
        assert with_c1["pm_deg"] >= sizing.TARGET_PM, corner
        assert with_c1["bw_ghz"] * 1e9 >= sizing.TARGET_BW, corner
        assert with_c1["rin_1khz_ohm"] >= sizing.TARGET_RIN, corner
        assert figures["headroom"]["m6_margin_v"] >= sizing.HEADROOM, corner
        assert figures["headroom"]["r2_drop_v"] >= sizing.R2_DROP, corner
    assert set(sizes["predicted"]) == set(CORNERS)


def test_c1_trades_margin_for_bandwidth(sized):
    sizes, _, _ = sized
    for figures in sizes["predicted"].values():
        assert figures["without_c1"]["pm_deg"] < figures["with_c1"]["pm_deg"] - 10
        assert figures["without_c1"]["bw_ghz"] > figures["with_c1"]["bw_ghz"]


# targets against the model error

def spec_row(name):
    spec = tomllib.loads(sizing.LIMITS.read_text())
    return next(row for row in spec["spec"] if row["name"] == name)


def test_targets_clear_the_specification_with_the_worst_error():
    assert sizing.TARGET_PM + sizing.MARGIN_ERROR[0] >= spec_row("tia_loop_pm")["min"]
    assert spec_row("tia_bw")["unit"] == "GHz"
    least = sizing.TARGET_BW / (1 + sizing.BANDWIDTH_ERROR[1]) / 1e9
    assert round(least, 9) >= spec_row("tia_bw")["min"]


def test_limit_of_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "tia_bw"\nmin = 1.0\n')
    with pytest.raises(sizing.SizingError):
        sizing.limit("tia_loop_pm", "min", path)
    with pytest.raises(sizing.SizingError):
        sizing.limit("tia_bw", "max", path)


def test_limit_given_twice_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "tia_bw"\nmin = 1.0\n[[spec]]\nname = "tia_bw"\nmin = 1.1\n')
    with pytest.raises(sizing.SizingError):
        sizing.limit("tia_bw", "min", path)


@pytest.mark.parametrize("text", [None, '[[spec]]\nname = "tia_bw"\nmin = \n'])
def test_limits_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.limit("tia_bw", "min", path)


# model error at every corner, against the schematic benches

@pytest.mark.parametrize("corner", CORNERS)
def test_margin_error_inside_band(sized, netlist, tmp_path, corner):
    sizes, _, folder = sized
    measured = run_loop(netlist, folder / "sizes.json", corner, tmp_path)
    predicted = sizes["predicted"][corner]["with_c1"]
    error = measured["pm_deg"] - predicted["pm_deg"]
    low, high = sizing.MARGIN_ERROR
    assert low <= error <= high, (measured["pm_deg"], predicted["pm_deg"])
    assert predicted["fc_ghz"] == pytest.approx(measured["fc_ghz"], rel=0.2)


@pytest.mark.parametrize("corner", CORNERS)
def test_bandwidth_error_inside_band(sized, bench_figures, corner):
    sizes, _, _ = sized
    measured = bench_figures("tia_ac", corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    error = predicted["bw_ghz"] / measured["bw_ghz"] - 1
    low, high = sizing.BANDWIDTH_ERROR
    assert low <= error <= high, (measured["bw_ghz"], predicted["bw_ghz"])


PASSIVES_AT_TT = pytest.mark.xfail(
    strict=True, reason="the model takes every resistor and capacitor at its tt value at 27 C, "
    "so its transimpedance follows RL at tt and reads 8 % to 9 % off tia_ac at the other corners")


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=PASSIVES_AT_TT) if name != "tt" else name for name in CORNERS])
def test_predicted_transimpedance_against_tia_ac(sized, bench_figures, corner):
    sizes, _, _ = sized
    measured = bench_figures("tia_ac", corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    assert predicted["zt_ohm"] == pytest.approx(measured["zt_ohm"], rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_zin_against_tia_zin(sized, bench_figures, corner):
    sizes, _, _ = sized
    measured = bench_figures("tia_zin", corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    for key in ("zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm"):
        assert predicted[key] == pytest.approx(measured[key], rel=0.2), key


# predictions against a second simulation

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


def generated_netlist(folder, patch=None):
    for part in ("blocks", "checkercell"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True,
                       capture_output=True, text=True)
    result = subprocess.run([sys.executable, "-m", "blocks.tia.tia", "--out", "build"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return (folder / "build" / "spice" / "tia.spice").read_text()


def test_c1_deleted_patch_removes_only_c1(tmp_path):
    assert C1_DELETED.read_text().startswith("Deliberate test bug:")
    clean = generated_netlist(tmp_path / "clean")
    patched = generated_netlist(tmp_path / "patched", C1_DELETED)

    assert "XC1 in in g tia_c1" in clean and ".subckt tia_c1 " in clean
    assert "tia_c1" not in patched
    start = clean.index(".subckt tia_c1 ")
    end = clean.index(".ends tia_c1\n", start) + len(".ends tia_c1\n")
    assert patched == (clean[:start] + clean[end:]).replace("XC1 in in g tia_c1\n", "")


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


def test_checks_just_inside_each_target():
    inside = figures(pm_deg=sizing.TARGET_PM + 0.01, bw_ghz=sizing.TARGET_BW / 1e9 + 0.001,
                     zin_max_ohm=sizing.TARGET_ZIN - 0.1, zin_tia_max_ohm=sizing.TARGET_ZIN - 0.1,
                     rin_1khz_ohm=sizing.TARGET_RIN + 0.01)
    assert sizing.checks({}, {"tt": inside}) == []


def phasor(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


@pytest.mark.parametrize("order", [(-100, -140), (-140, -100)])
def test_margins_at_every_crossing(order):
    first, second = order
    values = [phasor(2, first), phasor(0.5, first), phasor(2, second), phasor(0.5, second)]
    found = sizing.margins(values, [1, 2, 3, 4])
    # the rising crossing lies a third of the way from 0.5 to 2, where the phase is blended
    expected = [180 + first, 180 + first + (second - first) / 3, 180 + second]
    assert [margin for margin, _ in found] == pytest.approx(expected)
    assert [f for _, f in found] == pytest.approx([1 + 2 / 3, 2 + 1 / 3, 3 + 2 / 3])


def test_loop_that_never_crosses_has_no_margin():
    assert sizing.margins([0.5, 0.4, 0.3], [1, 2, 3]) == []


# predict, with the small-signal model stubbed

class TwoCrossings:
    """Loop gain above unity from 2 MHz to 500 MHz only, with its phase set by band."""

    phases = (-100.0, -140.0)
    crossings = (2e6, 500e6)

    def __init__(self, op, sizes, c1=True):
        pass

    def loop(self, f):
        low, high = self.crossings
        magnitude = 2.0 if low < f < high else 0.5
        return phasor(magnitude, self.phases[0] if f < math.sqrt(low * high) else self.phases[1])

    def zt(self, f):
        return 40.0 / (1 + 1j * f / 1.2e9)

    def zin(self, f, cin=None):
        return 100.0 + 1j * f / 1e8


@pytest.mark.parametrize("phases", [(-100.0, -140.0), (-140.0, -100.0)])
def test_predict_takes_the_least_margin(monkeypatch, phases):
    model = type("Model", (TwoCrossings,), {"phases": phases})
    monkeypatch.setattr(sizing, "Model", model)
    predicted = sizing.predict({}, {})
    assert predicted["pm_deg"] == pytest.approx(40.0)
    at = TwoCrossings.crossings[phases.index(-140.0)]
    assert predicted["fc_ghz"] * 1e9 == pytest.approx(at, rel=0.025)
    assert predicted["bw_ghz"] == pytest.approx(1.2, rel=0.025)


def test_predict_without_crossing_fails(monkeypatch):
    model = type("Model", (TwoCrossings,), {"loop": lambda self, f: phasor(0.5, -100.0)})
    monkeypatch.setattr(sizing, "Model", model)
    with pytest.raises(sizing.SizingError):
        sizing.predict({}, {})


# run, with operating points, passives and predictions stubbed

VDSS = 0.2


def stub_run(monkeypatch, margins, drops):
    """Stub every simulation of run so that each corner has the M6 margin and R2 drop given."""
    vtia = {name: corner["vtia"] for name, corner in sizing.corners().items()}

    def resistor(name, target, w, units, typical, run_dir):
        return {"w": w, "l": 1.0, "units": units, "ohm": target, "target_ohm": target}

    def capacitor(name, target, units, typical, run_dir):
        return {"w": 5.0, "l": 5.0, "units": units, "farad": target, "target_farad": target}

    def operating_point(sizes, corner, run_dir, name):
        return {"M6": {"vdss": VDSS},
                "v": {"in": vtia[name] - VDSS - margins.get(name, 0.2), "g": 0.4, "p": 0.3,
                      "s3": vtia[name] - drops.get(name, 0.3)},
                "i": {"vdd": 400e-6}, "rin": {"op": 20.0}}

    def predict(op, sizes, c1=True):
        return figures(pm_deg=60.0, bw_ghz=1.2, fc_ghz=0.9, zt_ohm=40.0)

    monkeypatch.setattr(sizing, "realize_resistor", resistor)
    monkeypatch.setattr(sizing, "realize_capacitor", capacitor)
    monkeypatch.setattr(sizing, "operating_point", operating_point)
    monkeypatch.setattr(sizing, "predict", predict)


@pytest.mark.parametrize("corner", ["ss_cold", "tt"])
@pytest.mark.parametrize("fault", ["M6", "R2"])
def test_run_just_past_each_headroom_limit_fails(monkeypatch, tmp_path, corner, fault):
    if fault == "M6":
        stub_run(monkeypatch, {corner: sizing.HEADROOM - 1e-4}, {})
    else:
        stub_run(monkeypatch, {}, {corner: sizing.R2_DROP - 1e-4})
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match=rf"{corner}: {fault}"):
        sizing.run(tmp_path / "run", out, quiet=True)
    assert not out.exists()


@pytest.mark.parametrize("corner", ["ss_cold", "tt"])
def test_run_just_inside_each_headroom_limit_passes(monkeypatch, tmp_path, corner):
    stub_run(monkeypatch, {corner: sizing.HEADROOM + 1e-4}, {corner: sizing.R2_DROP + 1e-4})
    out = tmp_path / "sizes.json"
    sizing.run(tmp_path / "run", out, quiet=True)
    room = json.loads(out.read_text())["predicted"][corner]["headroom"]
    assert room["m6_margin_v"] == pytest.approx(sizing.HEADROOM + 1e-4)
    assert room["r2_drop_v"] == pytest.approx(sizing.R2_DROP + 1e-4)
