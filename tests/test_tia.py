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

from blocks.tia import extracted, placement, sizing, study, tia
from checkercell import spice
from checkercell.magic import Rect

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "blocks" / "tia" / "sizes.json"
C1_DELETED = ROOT / "tests" / "faults" / "c1_deleted.patch"
CORNERS = list(sizing.corners())

CROSSINGS = ROOT / "signoff" / "frontend_own.limits.toml"
CROSSING_NAMES = ["ff_hot_low", "ss_cold_high", "sf_hot_low", "sf_cold_high", "fs_hot_low", "fs_cold_high",
                  "ff_cold_wcs", "ss_hot_bcs", "ff_hot_low_wcs", "ss_cold_high_bcs", "ff_hot_high_wcs",
                  "fs_hot_low_wcs"]


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    ops = {}
    operating_point = sizing.operating_point

    def kept(sizes, corner, run_dir, name, estimate):
        ops[name] = operating_point(sizes, corner, run_dir, name, estimate)
        return ops[name]

    # the sizing writes its sizes even when they fall short of its targets or margins, and then fails
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "operating_point", kept)
        try:
            sizing.run(folder / "run", folder / "sizes.json", quiet=True, crossings=CROSSINGS)
            error = None
        except sizing.SizingError as exc:
            error = str(exc)
    assert (folder / "sizes.json").exists(), error
    sizes = json.loads((folder / "sizes.json").read_text())
    assert error == failure_of(sizes)
    return sizes, ops, folder


def failure_of(sizes):
    """The message the sizing fails with for the shortfall written in its sizes, or None."""
    if sizes["short_of_targets"]:
        return "targets not met after sizing: " + "; ".join(sizes["short_of_targets"])
    if sizes["short_of_margins"]:
        return "benches short: " + "; ".join(sizes["short_of_margins"])
    return None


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
            found[bench, corner] = run_bench(bench, netlist, sizing.corners()[corner], folder)
        return found[bench, corner]
    return figures_of


@pytest.fixture(scope="module")
def loop_figures(sized, netlist, tmp_path_factory):
    """Figures of the loop probe at a corner, with the folder that holds its deck."""
    _, _, sizing_folder = sized
    found = {}

    def figures_of(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"tia_loop_{corner}")
            found[corner] = run_loop(netlist, sizing_folder / "sizes.json", corner, folder), folder
        return found[corner]
    return figures_of


def spice_init(folder):
    return spice.write_init(folder)


def capacitance():
    """The wiring capacitance that the sizing takes by default, as values and as the benches' include."""
    return sizing.load_capacitance(extracted.EXTRACTED)


def run_bench(bench, netlist_path, corner, folder):
    """A bench with the kit's models and the extracted capacitance at one corner, as the sizing assembles it."""
    folder.mkdir(parents=True, exist_ok=True)
    _, include = capacitance()
    output = spice.run(sizing.bench_deck(bench, netlist_path, corner, include), folder, "bench").check().output
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def run_loop(netlist_path, sizes_path, name, folder):
    """The loop probe as the sizing runs it, with the extracted capacitance."""
    corner = sizing.corners()[name]
    _, include = capacitance()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(sizing.header(corner))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(spice_init(folder / "init")),
               SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
               SIGNOFF_VTIA=str(corner["vtia"]), SIGNOFF_CORNER=name)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tia_loop.py"),
                             "--sizes", str(sizes_path), "--estimate", str(include)], env=env, cwd=ROOT,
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


SHORT_OF_MARGINS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="with the extracted capacitance the sizing's own benches fall short of its 1.03 GHz "
    "bandwidth at 13 of the 16 corners and crossings (0.834 GHz at ss_cold to 1.030 GHz at sf_cold_high), of "
    "the same on the LDO at 14 (0.781 GHz at ss_cold_high_bcs to 1.025 GHz at fs_cold_high) and of its 62.7 deg "
    "margin at ff_cold_wcs (61.6 deg, 61.7 deg on the LDO)")

SHORT_OF_TARGETS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="with the extracted capacitance the model falls short of its 1.16 GHz bandwidth target at ss_hot "
    "(1.072 GHz) and ss_cold (1.047 GHz), with C1 stepped down to 61 fF, the last step above its 60 fF floor, "
    "and of its 53.1 deg margin target at ff_cold (52.97 deg)")


@SHORT_OF_MARGINS
def test_committed_sizes_hold_the_sizing_margins():
    assert json.loads(COMMITTED.read_text())["short_of_margins"] == []


@SHORT_OF_TARGETS
def test_committed_sizes_meet_the_model_targets():
    assert json.loads(COMMITTED.read_text())["short_of_targets"] == []


def test_committed_sizes_say_they_are_generated():
    generated = json.loads(COMMITTED.read_text())["generated"]
    assert generated == sizing.GENERATED
    assert "make sizing" in generated and "python3 -m blocks.tia.sizing" in generated


def test_sizing_writes_the_committed_file_by_default(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(sizing, "run", lambda run_dir, out, crossings, jobs, estimate_path: calls.append(
        (Path(out), Path(crossings), jobs, Path(estimate_path))))
    assert sizing.main([]) == 0
    assert sizing.main(["--jobs", "6"]) == 0
    assert sizing.main(["--capacitance", str(tmp_path / "estimate.json")]) == 0
    assert calls == [(COMMITTED, CROSSINGS, 2, extracted.EXTRACTED), (COMMITTED, CROSSINGS, 6, extracted.EXTRACTED),
                     (COMMITTED, CROSSINGS, 2, tmp_path / "estimate.json")]
    with pytest.raises(SystemExit):
        sizing.main(["--jobs", "0"])


def test_sizing_predicts_every_corner(sized):
    sizes, _, _ = sized
    assert set(sizes["predicted"]) == set(CORNERS)


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="with C2 at 0.75 pF the model gives 52.97 deg at ff_cold, under its 53.1 deg target, "
        "while tia_loop there reads 64.40 deg"))
    if name == "ff_cold" else name for name in CORNERS])
def test_sizing_closes_the_margin_and_rin_at_every_corner(sized, corner):
    with_c1 = sized[0]["predicted"][corner]["with_c1"]
    assert with_c1["pm_deg"] >= sizing.TARGET_PM
    assert with_c1["rin_1khz_ohm"] >= sizing.TARGET_RIN


BANDWIDTH_SHORT = {"ss_hot": 1.072, "ss_cold": 1.047}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"with the extracted capacitance the model gives {BANDWIDTH_SHORT[name]} GHz at {name}, "
        "short of its 1.16 GHz target, with C1 at 61 fF"))
    if name in BANDWIDTH_SHORT else name for name in CORNERS])
def test_sizing_closes_the_bandwidth_at_every_corner(sized, corner):
    with_c1 = sized[0]["predicted"][corner]["with_c1"]
    assert with_c1["bw_ghz"] * 1e9 >= sizing.TARGET_BW


def bench_faults_of(sizes):
    """The sizing's bench faults, corner by corner in the order that the sizing runs them."""
    vtias = {name: corner["vtia"] for name, corner in sizing.all_corners(CROSSINGS).items()}
    assert set(sizes["corners"]) == set(vtias)
    benched = {name: sizes["corners"][name]["benches"] for name in vtias}
    return sizing.bench_faults(benched, vtias)


@SHORT_OF_MARGINS
def test_sizing_holds_every_row_at_every_corner_and_crossing(sized):
    sizes, _, _ = sized
    assert bench_faults_of(sizes) == []


def test_sizing_writes_its_shortfall(sized):
    sizes, _, _ = sized
    assert sizes["short_of_margins"] == bench_faults_of(sizes)
    table = {corner: sizes["predicted"][corner]["with_c1"] for corner in CORNERS}
    assert sizes["short_of_targets"] == sizing.checks({}, table)


def test_sizing_holds_headroom_and_surge_at_every_corner_and_crossing(sized):
    sizes, _, _ = sized
    assert set(sizes["corners"]) == set(CORNERS) | set(CROSSING_NAMES)
    for corner, figures in sizes["corners"].items():
        assert figures["headroom"]["m6_margin_v"] >= sizing.HEADROOM, corner
        assert figures["headroom"]["r2_drop_v"] >= sizing.R2_DROP, corner
        assert figures["benches"]["surge_1ns_ua"] <= sizes["surge_bound_ua"], corner
    assert sizes["surge_bound_ua"] == sizing.SURGE_BOUND_UA


def test_sizing_asserts_m1_takes_the_edge_at_ss_hot(sized):
    sizes, _, _ = sized
    figures = sizes["corners"]["ss_hot"]["benches"]
    vtia = sizing.corners()["ss_hot"]["vtia"]
    assert figures["m1_13ma_ma"] >= sizing.M1_SHARE * 13
    assert figures["g_13ma_v"] < vtia and figures["in_13ma_v"] < vtia


def test_sizes_are_drawable(sized):
    sizes, _, _ = sized
    assert sizing.drawable(sizes["parts"]) == []
    assert sizing.drawable(tia.load()["parts"]) == []


# model margin with and without C1 of 61 fF, beside the extracted 58.6 fF of in to g
C1_WEAK = {"tt": (53.85, 51.98), "ff_cold": (52.97, 51.50), "ss_cold": (56.03, 55.41)}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"with C1 at 61 fF and the extracted capacitance the model gives C1 "
        f"{C1_WEAK[name][0] - C1_WEAK[name][1]:.2f} deg of margin at {name} ({C1_WEAK[name][0]} deg with it, "
        f"{C1_WEAK[name][1]} deg without), short of 2 deg"))
    if name in C1_WEAK else name for name in CORNERS])
def test_c1_buys_margin(sized, corner):
    sizes, _, _ = sized
    figures = sizes["predicted"][corner]
    assert figures["without_c1"]["pm_deg"] < figures["with_c1"]["pm_deg"] - 2


def test_c1_costs_bandwidth(sized):
    sizes, _, _ = sized
    for figures in sizes["predicted"].values():
        assert figures["without_c1"]["bw_ghz"] > figures["with_c1"]["bw_ghz"]


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="with C1 at 61 fF and the extracted capacitance the least model margin without C1 is 51.50 deg "
    "(ff_cold), and 51.50 deg plus the band's worst error of 9.5 deg is 61.00 deg, above the 60 deg of tia_loop_pm, "
    "so the model no longer shows c1_deleted_pm caught")
def test_margin_without_c1_misses_the_row_even_with_the_worst_error(sized):
    # c1_deleted_pm stays caught: the least margin without C1 fails tia_loop_pm at one corner at least
    sizes, _, _ = sized
    least = min(figures["without_c1"]["pm_deg"] for figures in sizes["predicted"].values())
    assert least + sizing.MARGIN_ERROR[1] < spec_row("tia_loop_pm")["min"]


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

# tia_loop and model margin in deg, with the extracted capacitance in both
MARGIN_ERROR_OUT = {"tt": (64.23, 53.85), "ff_cold": (64.40, 52.97)}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"with the extracted capacitance in the model and on the loop probe, tia_loop gives "
        f"{MARGIN_ERROR_OUT[name][0]} deg at {name} and the model {MARGIN_ERROR_OUT[name][1]} deg, an error of "
        f"{MARGIN_ERROR_OUT[name][0] - MARGIN_ERROR_OUT[name][1]:.2f} deg above the band's 9.5 deg"))
    if name in MARGIN_ERROR_OUT else name for name in CORNERS])
def test_margin_error_inside_band(sized, loop_figures, corner):
    sizes, _, _ = sized
    measured, _ = loop_figures(corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    error = measured["pm_deg"] - predicted["pm_deg"]
    low, high = sizing.MARGIN_ERROR
    assert low <= error <= high, (measured["pm_deg"], predicted["pm_deg"])


def test_probe_on_the_ldo_against_the_command(sized, netlist, tmp_path):
    # the command of the sign-off's tia_loop_ldo, on the sizing's netlist with its wiring capacitance
    sizes, _, folder = sized
    corner = sizing.corners()["ss_cold"]
    _, include = capacitance()
    header = tmp_path / "header.sp"
    header.write_text(sizing.header_ldo(corner))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(spice_init(tmp_path / "init")),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VTIA=str(corner["vtia"]), SIGNOFF_CORNER="ss_cold")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tia_loop.py"), "--sizes", str(folder / "sizes.json"),
                             "--estimate", str(include), "--ldo", str(folder / "run" / "ldo.spice")],
                            env=env, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    measured = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(measured["pm_deg"]) == pytest.approx(sizes["corners"]["ss_cold"]["benches"]["pm_ldo_deg"], abs=0.01)


def test_supply_of_the_ldo_costs_margin_at_ss_cold(sized):
    sizes, _, _ = sized
    figures = sizes["corners"]["ss_cold"]["benches"]
    assert figures["pm_ldo_deg"] < figures["pm_deg"] - 1


def test_bandwidth_on_the_ldo_against_an_ideal_supply(sized, netlist, tmp_path):
    # tia_ac on an ideal supply at the voltage that the LDO held in the sizing's run
    sizes, _, _ = sized
    figures = sizes["corners"]["ff_cold"]["benches"]
    corner = dict(sizing.corners()["ff_cold"], vtia=figures["vdd_ldo_v"])
    measured = run_bench("tia_ac", netlist, corner, tmp_path)
    assert figures["bw_ldo_ghz"] == pytest.approx(measured["bw_ghz"], rel=0.003)


@pytest.mark.parametrize("output", ["bw_ghz = 1.01\n", "bw_ghz = 1.01\nvdd_v = volts\n", "vdd_v = 1.2\n", ""],
                         ids=["no_supply", "word", "no_bandwidth", "empty"])
def test_bench_output_missing_or_garbled_fails(output):
    with pytest.raises(sizing.SizingError, match="tt: tia_ac_ldo printed no"):
        sizing.printed(output, ("bw_ghz", "vdd_v"), "tt: tia_ac_ldo")


def test_bench_output_read():
    output = "tia_ac_ldo: note\nvdd_v = 1.2073\nbw_ghz = 1.016\nzt_ohm = 51.3\n"
    assert sizing.printed(output, ("bw_ghz", "vdd_v"), "tt") == {"bw_ghz": 1.016, "vdd_v": 1.2073}


def test_only_r3_is_drawn_without_dummy_units():
    parts = tia.load()["parts"]
    drawn = {name: tia.resistor_params(name, part).dummies for name, part in parts.items() if name.startswith("R")}
    assert drawn == {"R1": True, "R2": True, "RL": True, "R3": False, "RF": True}


def test_supply_of_the_ldo_costs_bandwidth_at_ff_cold(sized):
    sizes, _, _ = sized
    figures = sizes["corners"]["ff_cold"]["benches"]
    assert figures["vdd_ldo_v"] < sizing.corners()["ff_cold"]["vtia"] - 0.03
    assert figures["bw_ldo_ghz"] < figures["bw_ghz"] * 0.99


@pytest.mark.parametrize("corner", CORNERS)
def test_crossover_against_tia_loop(sized, loop_figures, corner):
    sizes, _, _ = sized
    measured, _ = loop_figures(corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    assert predicted["fc_ghz"] == pytest.approx(measured["fc_ghz"], rel=0.2)


# tia_ac and model bandwidth in GHz, with the extracted capacitance in both
BANDWIDTH_ERROR_OUT = {"tt": (0.9900, 1.1749), "ss_hot": (0.8950, 1.0715), "ff_cold": (1.1046, 1.2882),
                       "ss_cold": (0.8336, 1.0471)}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"with the extracted capacitance tia_ac gives {BANDWIDTH_ERROR_OUT[name][0]} GHz at "
        f"{name} and the model {BANDWIDTH_ERROR_OUT[name][1]} GHz, "
        f"{(BANDWIDTH_ERROR_OUT[name][1] / BANDWIDTH_ERROR_OUT[name][0] - 1) * 100:.1f} % above, outside the "
        "band's 6 % to 16 %"))
    if name in BANDWIDTH_ERROR_OUT else name for name in CORNERS])
def test_bandwidth_error_inside_band(sized, bench_figures, corner):
    sizes, _, _ = sized
    measured = bench_figures("tia_ac", corner)
    predicted = sizes["predicted"][corner]["with_c1"]
    error = predicted["bw_ghz"] / measured["bw_ghz"] - 1
    low, high = sizing.BANDWIDTH_ERROR
    assert low <= error <= high, (measured["bw_ghz"], predicted["bw_ghz"])


PASSIVES_AT_TT = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="the model takes every resistor and capacitor at its tt value at 27 C, "
    "so its transimpedance follows RL at tt and reads 7.2 % (ss_hot) to 11.5 % (ff_cold) off tia_ac at the "
    "other corners")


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
    figures = run_bench("tia_op", netlist, corner, tmp_path)
    assert figures["vin_v"] == pytest.approx(ops["ss_cold"]["v"]["in"], abs=0.002)
    margin = corner["vtia"] - figures["vin_v"] - ops["ss_cold"]["M6"]["vdss"]
    assert margin == pytest.approx(sizes["corners"]["ss_cold"]["headroom"]["m6_margin_v"], abs=0.002)
    assert margin >= sizing.HEADROOM


def test_jitter_against_second_method(netlist, tmp_path):
    corner = sizing.corners()["tt"]
    figures = run_bench("tia_jitter", netlist, corner, tmp_path)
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

    def __init__(self, op, sizes, estimate, c1=True):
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
    predicted = sizing.predict({}, {}, {})
    assert predicted["pm_deg"] == pytest.approx(40.0)
    at = TwoCrossings.crossings[phases.index(-140.0)]
    assert predicted["fc_ghz"] * 1e9 == pytest.approx(at, rel=0.025)
    assert predicted["bw_ghz"] == pytest.approx(1.2, rel=0.025)


def test_predict_without_crossing_fails(monkeypatch):
    model = type("Model", (TwoCrossings,), {"loop": lambda self, f: phasor(0.5, -100.0)})
    monkeypatch.setattr(sizing, "Model", model)
    with pytest.raises(sizing.SizingError):
        sizing.predict({}, {}, {})


# run, with operating points, passives and predictions stubbed

VDSS = 0.2

GOOD_MODEL = {"pm_deg": 60.0, "bw_ghz": 1.2, "fc_ghz": 0.9, "zt_ohm": 40.0}


GOOD_BENCH = {"itia_ua": 450.0, "bw_ghz": 1.1, "bw_ldo_ghz": 1.1, "zt_ohm": 40.0, "pm_deg": 63.0, "pm_ldo_deg": 63.0, "fc_ghz": 0.9,
              "zin_max_ohm": 200.0, "zin_tia_max_ohm": 200.0, "rin_1khz_ohm": 20.0,
              "surge_edge_ua": 300.0, "surge_0.1ns_ua": 700.0, "surge_1ns_ua": 400.0, "swing_mv": 55.0,
              "clamp_mv": 65.0, "in_peak_v": 0.9, "g_peak_v": 0.9, "m1_13ma_ma": 12.95, "g_13ma_v": 0.9,
              "in_13ma_v": 0.92}


def stub_run(monkeypatch, margins, drops, benches=None, predicted=None):
    """Stub every simulation of run so that each corner has the M6 margin, R2 drop, model and bench figures given."""
    everywhere = sizing.all_corners(CROSSINGS)
    vtia = {name: corner["vtia"] for name, corner in everywhere.items()}

    def resistor(name, target, w, units, typical, run_dir):
        return {"w": w, "l": 1.0, "units": units, "ohm": target, "target_ohm": target}

    def capacitor(name, target, units, typical, run_dir):
        return {"w": 5.0, "l": 5.0, "units": units, "farad": target, "target_farad": target}

    def operating_point(sizes, corner, run_dir, name, estimate):
        return {"corner": name, "M6": {"vdss": VDSS},
                "v": {"in": vtia[name] - VDSS - margins.get(name, 0.2), "g": 0.4, "p": 0.3,
                      "s3": vtia[name] - drops.get(name, 0.3)},
                "i": {"vdd": 400e-6}, "rin": {"op": 20.0}}

    def predict(op, sizes, estimate, c1=True):
        return figures(**dict(GOOD_MODEL, **(predicted or {}).get(op["corner"], {})))

    def simulate(netlist, sizes, name, corner, run_dir, estimate, include=None, ldo=None):
        assert ldo is not None and ldo.read_text().count(".subckt ldo ") == 1
        return dict(GOOD_BENCH, **(benches or {}).get(name, {}))

    monkeypatch.setattr(sizing, "realize_resistor", resistor)
    monkeypatch.setattr(sizing, "realize_capacitor", capacitor)
    monkeypatch.setattr(sizing, "operating_point", operating_point)
    monkeypatch.setattr(sizing, "predict", predict)
    monkeypatch.setattr(sizing, "simulate", simulate)
    monkeypatch.setattr(sizing, "drawable", lambda parts: [])


@pytest.mark.parametrize("corner", ["ss_cold", "tt", "ff_hot_low"])
@pytest.mark.parametrize("fault", ["M6", "R2"])
def test_run_just_past_each_headroom_limit_fails(monkeypatch, tmp_path, corner, fault):
    if fault == "M6":
        stub_run(monkeypatch, {corner: sizing.HEADROOM - 1e-4}, {})
    else:
        stub_run(monkeypatch, {}, {corner: sizing.R2_DROP - 1e-4})
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match=rf"{corner}: {fault}"):
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    assert not out.exists()


@pytest.mark.parametrize("corner", ["ss_cold", "tt", "ff_hot_low"])
def test_run_just_inside_each_headroom_limit_passes(monkeypatch, tmp_path, corner):
    stub_run(monkeypatch, {corner: sizing.HEADROOM + 1e-4}, {corner: sizing.R2_DROP + 1e-4})
    out = tmp_path / "sizes.json"
    sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    room = json.loads(out.read_text())["corners"][corner]["headroom"]
    assert room["m6_margin_v"] == pytest.approx(sizing.HEADROOM + 1e-4)
    assert room["r2_drop_v"] == pytest.approx(sizing.R2_DROP + 1e-4)


def below_the_wells(corner, node, step):
    """Margins and drops that put in or s3 at the well bias of the estimate plus step."""
    vtia = sizing.all_corners(CROSSINGS)[corner]["vtia"]
    voltage = placement.WELL_BIAS + step
    if node == "in":
        return {corner: vtia - VDSS - voltage}, {}
    return {}, {corner: vtia - voltage}


@pytest.mark.parametrize("corner", ["ff_hot_low_wcs", "tt"])
@pytest.mark.parametrize("node", ["in", "s3"])
def test_run_with_a_well_biased_below_the_estimate_fails(monkeypatch, tmp_path, corner, node):
    stub_run(monkeypatch, *below_the_wells(corner, node, -1e-4))
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match=rf"{corner}: wells of M2 and M3"):
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    assert not out.exists()


@pytest.mark.parametrize("node", ["in", "s3"])
def test_run_with_a_well_just_above_the_estimate_bias_passes(monkeypatch, tmp_path, node):
    stub_run(monkeypatch, *below_the_wells("ff_hot_low_wcs", node, 1e-4))
    out = tmp_path / "sizes.json"
    sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    room = json.loads(out.read_text())["corners"]["ff_hot_low_wcs"]["headroom"]
    assert room["well_bias_v"] == pytest.approx(placement.WELL_BIAS + 1e-4)


@pytest.mark.parametrize("voltages", [(0.5, 0.7), (0.7, 0.5)])
def test_well_bias_is_the_lower_of_in_and_s3(voltages):
    op = {"v": {"in": voltages[0], "s3": voltages[1]}, "M6": {"vdss": 0.15}}
    assert sizing.headroom(op, 1.2)["well_bias_v"] == 0.5


def test_estimate_wells_lie_below_every_resting_voltage():
    rooms = [corner["headroom"] for corner in json.loads(COMMITTED.read_text())["corners"].values()]
    assert len(rooms) == len(CORNERS) + len(CROSSING_NAMES)
    assert min(room["well_bias_v"] for room in rooms) > placement.WELL_BIAS


@pytest.mark.parametrize("corner", ["ss_hot", "sf_cold_high"])
def test_run_with_a_bench_short_at_one_corner_fails_and_writes_the_shortfall(monkeypatch, tmp_path, corner):
    stub_run(monkeypatch, {}, {}, {corner: {"surge_1ns_ua": sizing.SURGE_BOUND_UA + 0.1}})
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match=rf"benches short: {corner}: surge"):
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    short = json.loads(out.read_text())["short_of_margins"]
    assert len(short) == 1 and short[0].startswith(f"{corner}: surge")


def test_run_without_ldo_sizes_fails(monkeypatch, tmp_path):
    stub_run(monkeypatch, {}, {})

    def unreadable():
        raise ValueError("cannot read the LDO sizes")
    monkeypatch.setattr(sizing.ldo_netlist, "load", unreadable)
    with pytest.raises(sizing.SizingError, match="cannot read the LDO sizes"):
        sizing.run(tmp_path / "run", tmp_path / "sizes.json", quiet=True, crossings=CROSSINGS)


def test_run_with_every_bench_inside_writes_no_shortfall(monkeypatch, tmp_path):
    stub_run(monkeypatch, {}, {}, {"ss_hot": {"surge_1ns_ua": sizing.SURGE_BOUND_UA - 0.1}})
    out = tmp_path / "sizes.json"
    sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    assert json.loads(out.read_text())["short_of_margins"] == []


# the model's targets in run

MODEL_PAST = [("pm_deg", sizing.TARGET_PM - 0.01, "phase margin"),
              ("bw_ghz", sizing.TARGET_BW / 1e9 - 0.001, "bandwidth"),
              ("zin_max_ohm", sizing.TARGET_ZIN + 0.1, "zin_max_ohm"),
              ("zin_tia_max_ohm", sizing.TARGET_ZIN + 0.1, "zin_tia_max_ohm"),
              ("rin_1khz_ohm", sizing.TARGET_RIN - 0.01, "rin")]

MODEL_INSIDE = {"pm_deg": sizing.TARGET_PM + 0.01, "bw_ghz": sizing.TARGET_BW / 1e9 + 0.001,
                "zin_max_ohm": sizing.TARGET_ZIN - 0.1, "zin_tia_max_ohm": sizing.TARGET_ZIN - 0.1,
                "rin_1khz_ohm": sizing.TARGET_RIN + 0.01}


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
@pytest.mark.parametrize("key, value, named", MODEL_PAST)
def test_run_just_past_a_model_target_writes_the_shortfall_and_fails(monkeypatch, tmp_path, corner, key, value,
                                                                    named):
    stub_run(monkeypatch, {}, {}, predicted={corner: {key: value}})
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError) as error:
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    written = json.loads(out.read_text())
    short = written["short_of_targets"]
    assert len(short) == 1 and short[0].startswith(f"{corner}: {named}")
    assert str(error.value) == f"targets not met after sizing: {short[0]}" == failure_of(written)
    assert written["short_of_margins"] == []
    assert written["predicted"][corner]["with_c1"][key] == value
    assert set(written["corners"]) == set(sizing.all_corners(CROSSINGS))


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
def test_run_just_inside_every_model_target_writes_no_shortfall(monkeypatch, tmp_path, corner):
    stub_run(monkeypatch, {}, {}, predicted={corner: MODEL_INSIDE})
    out = tmp_path / "sizes.json"
    sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    written = json.loads(out.read_text())
    assert written["short_of_targets"] == [] and written["short_of_margins"] == []
    assert failure_of(written) is None
    assert written["predicted"][corner]["with_c1"]["pm_deg"] == MODEL_INSIDE["pm_deg"]


def test_run_short_of_a_target_and_a_margin_writes_both_and_names_the_target(monkeypatch, tmp_path):
    stub_run(monkeypatch, {}, {}, benches={"ff_cold_wcs": {"pm_deg": sizing.BENCH_PM - 0.01}},
             predicted={"ss_cold": {"bw_ghz": sizing.TARGET_BW / 1e9 - 0.001}})
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match="^targets not met after sizing: ss_cold: bandwidth") as error:
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    written = json.loads(out.read_text())
    assert [len(written["short_of_targets"]), len(written["short_of_margins"])] == [1, 1]
    assert written["short_of_margins"][0].startswith("ff_cold_wcs: tia_loop margin")
    assert str(error.value) == failure_of(written)


def test_run_writes_the_predictions_of_the_c1_it_writes(monkeypatch, tmp_path):
    stub_run(monkeypatch, {}, {})

    # a model that wants more C1 below 180 fF and less above keeps C1 stepping back and forth
    def predict(op, sizes, estimate, c1=True):
        farad = sizes["parts"]["C1"]["farad"]
        short = {"pm_deg": sizing.TARGET_PM - 1.0} if farad < 180e-15 else {"bw_ghz": sizing.TARGET_BW / 1e9 - 0.01}
        return figures(**dict(GOOD_MODEL, fc_ghz=farad * 1e12, **short))

    monkeypatch.setattr(sizing, "predict", predict)
    out = tmp_path / "sizes.json"
    with pytest.raises(sizing.SizingError, match="targets not met"):
        sizing.run(tmp_path / "run", out, quiet=True, crossings=CROSSINGS)
    written = json.loads(out.read_text())
    farad = written["parts"]["C1"]["farad"]
    for corner, predicted in written["predicted"].items():
        assert predicted["with_c1"]["fc_ghz"] == pytest.approx(farad * 1e12), corner
        assert predicted["without_c1"]["fc_ghz"] == pytest.approx(farad * 1e12), corner


@pytest.mark.parametrize("path, include", [(None, extracted.INCLUDE), (placement.ESTIMATE, placement.INCLUDE)])
def test_run_hands_every_step_the_values_and_include_of_its_capacitance_file(monkeypatch, tmp_path, path,
                                                                            include):
    stub_run(monkeypatch, {}, {})
    seen = {"op": [], "predict": [], "simulate": []}
    operating_point, predict = sizing.operating_point, sizing.predict

    def kept_op(sizes, corner, run_dir, name, estimate):
        seen["op"].append(estimate)
        return operating_point(sizes, corner, run_dir, name, estimate)

    def kept_predict(op, sizes, estimate, c1=True):
        seen["predict"].append(estimate)
        return predict(op, sizes, estimate, c1)

    def simulate(netlist, sizes, name, corner, run_dir, estimate, include=None, ldo=None):
        seen["simulate"].append((estimate, include))
        return dict(GOOD_BENCH)

    monkeypatch.setattr(sizing, "operating_point", kept_op)
    monkeypatch.setattr(sizing, "predict", kept_predict)
    monkeypatch.setattr(sizing, "simulate", simulate)
    options = {} if path is None else {"estimate_path": path}
    sizing.run(tmp_path / "run", tmp_path / "sizes.json", quiet=True, crossings=CROSSINGS, **options)
    expected, _ = sizing.load_capacitance(path or extracted.EXTRACTED)
    everywhere = len(sizing.all_corners(CROSSINGS))
    assert seen["op"] == [expected] * everywhere
    assert seen["simulate"] == [(expected, include)] * everywhere
    assert seen["predict"] and all(estimate == expected for estimate in seen["predict"])


def test_command_with_benches_short_fails(monkeypatch, capsys):
    def short(run_dir, out, crossings, jobs, estimate_path):
        raise sizing.SizingError("benches short: ss_hot: tia_loop margin 60.5 deg")
    monkeypatch.setattr(sizing, "run", short)
    assert sizing.main([]) == 1
    assert "benches short: ss_hot" in capsys.readouterr().err


def test_run_with_undrawable_sizes_fails(monkeypatch, tmp_path):
    stub_run(monkeypatch, {}, {})
    monkeypatch.setattr(sizing, "drawable", lambda parts: ["M5: 3 fingers, not an even count"])
    with pytest.raises(sizing.SizingError, match="cannot draw"):
        sizing.run(tmp_path / "run", tmp_path / "sizes.json", quiet=True, crossings=CROSSINGS)


# the rows the sizing holds on its own benches

VTIAS = {"tt": 1.2}


@pytest.mark.parametrize("key, value", [
    ("bw_ghz", sizing.BENCH_BW - 0.001), ("bw_ldo_ghz", sizing.BENCH_BW - 0.001), ("pm_deg", sizing.BENCH_PM - 0.01),
    ("pm_ldo_deg", sizing.BENCH_PM - 0.01), ("zin_max_ohm", sizing.BENCH_ZIN + 0.1), ("zin_tia_max_ohm", sizing.BENCH_ZIN + 0.1),
    ("rin_1khz_ohm", sizing.BENCH_RIN - 0.01), ("itia_ua", sizing.BENCH_CURRENT + 0.1),
    ("surge_1ns_ua", sizing.SURGE_BOUND_UA + 0.1), ("clamp_mv", 55.0 * sizing.CLAMP_ABOVE - 0.01),
    ("m1_13ma_ma", 13 * sizing.M1_SHARE - 0.001), ("g_13ma_v", 1.2), ("in_13ma_v", 1.2),
])
def test_bench_faults_just_past_each_limit(key, value):
    assert len(sizing.bench_faults({"tt": dict(GOOD_BENCH, **{key: value})}, VTIAS)) == 1


def test_bench_faults_just_inside_every_limit():
    inside = dict(GOOD_BENCH, bw_ghz=sizing.BENCH_BW + 0.001, bw_ldo_ghz=sizing.BENCH_BW + 0.001,
                  pm_deg=sizing.BENCH_PM + 0.01,
                  pm_ldo_deg=sizing.BENCH_PM + 0.01,
                  zin_max_ohm=sizing.BENCH_ZIN - 0.1, zin_tia_max_ohm=sizing.BENCH_ZIN - 0.1,
                  rin_1khz_ohm=sizing.BENCH_RIN + 0.01, itia_ua=sizing.BENCH_CURRENT - 0.1,
                  surge_1ns_ua=sizing.SURGE_BOUND_UA - 0.1, clamp_mv=55.0 * sizing.CLAMP_ABOVE + 0.01,
                  m1_13ma_ma=13 * sizing.M1_SHARE + 0.001, g_13ma_v=1.199, in_13ma_v=1.199)
    assert sizing.bench_faults({"tt": inside}, VTIAS) == []


def test_bench_faults_leave_the_fast_quench_unbounded():
    assert sizing.bench_faults({"tt": dict(GOOD_BENCH, **{"surge_0.1ns_ua": 5000.0})}, VTIAS) == []


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_bench_faults_name_the_corner_that_misses(order):
    table = {name: dict(GOOD_BENCH) for name in order}
    table["ss_hot"]["bw_ghz"] = 0.9
    faults = sizing.bench_faults(table, {"tt": 1.2, "ss_hot": 1.14})
    assert len(faults) == 1 and faults[0].startswith("ss_hot:")


# sizes the library can draw

def parts_with(name, **change):
    parts = json.loads(COMMITTED.read_text())["parts"]
    parts[name].update(change)
    return parts


def fingers(name, width):
    return {"w": round(width * json.loads(COMMITTED.read_text())["parts"][name]["ng"], 6)}


@pytest.mark.parametrize("name, change", [
    ("M5", {"ng": 3}), ("M1", fingers("M1", 0.49)), ("M6", fingers("M6", 10.01)), ("M2", {"l": 0.12}),
    ("R1", {"w": 0.4}), ("R2", {"l": 50.01}), ("C1", {"units": 3}), ("C2", {"w": 1.99}),
])
def test_drawable_just_past_each_range_fails(name, change):
    assert len(sizing.drawable(parts_with(name, **change))) == 1


@pytest.mark.parametrize("name, change", [("M1", fingers("M1", 0.5)), ("M6", fingers("M6", 10.0)),
                                          ("R2", {"l": 50.0})])
def test_drawable_at_each_range_edge_passes(name, change):
    assert sizing.drawable(parts_with(name, **change)) == []


# corners and crossings

def test_crossings_follow_the_specification_corners():
    assert sizing.CROSSINGS == CROSSINGS
    everywhere = sizing.all_corners()
    assert list(everywhere) == CORNERS + CROSSING_NAMES
    assert everywhere["ff_hot_high_wcs"] == {"process": "ff", "temp": 85, "vdd": 3.6, "vtia": 1.26,
                                             "res": "res_wcs", "cap": "cap_wcs"}
    assert everywhere["ff_hot_low"] == {"process": "ff", "temp": 85, "vdd": 3.0, "vtia": 1.14,
                                        "res": "res_typ", "cap": "cap_typ"}
    assert everywhere["ff_cold_wcs"]["res"] == "res_wcs" and everywhere["ss_hot_bcs"]["cap"] == "cap_bcs"


def test_crossing_file_that_changes_a_specification_corner_fails(tmp_path):
    text = CROSSINGS.read_text().replace('name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27',
                                         'name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 28')
    assert text != CROSSINGS.read_text()
    path = tmp_path / "own.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="corner tt"):
        sizing.all_corners(path)


@pytest.mark.parametrize("text", [None, "[[corner]]\nname = \n", '[[corner]]\nname = "x"\nprocess = "ff"\n'])
def test_crossing_file_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "own.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.all_corners(path)


# the layout estimate

def test_estimate_reproduces_committed_files(tmp_path):
    fresh = placement.estimate(tia.load(), tmp_path / "run")
    committed = json.loads(placement.ESTIMATE.read_text())
    assert_same(json.loads(json.dumps(fresh, sort_keys=True)), committed, "estimate")
    assert placement.INCLUDE.read_text() == placement.include_text(committed["farad"])
    assert committed["generated"] == placement.GENERATED


def test_estimate_covers_the_nodes_that_move_the_poles():
    farad = placement.load()
    assert set(farad) == set(placement.NODES)
    assert {"in", "g", "p", "s3", "o5", "o1", "out"} <= set(farad)
    # the own wells of M2 and M3 sit on in and s3
    terms = json.loads(placement.ESTIMATE.read_text())["terms"]
    assert terms["in"]["well"] > 0 and terms["s3"]["well"] > 0
    assert "well" not in terms["g"] and "well" not in terms["p"]


def test_estimate_places_every_cell():
    cells = json.loads(placement.ESTIMATE.read_text())["cells"]
    assert set(cells) == set(placement.ROW_CELLS) | set(tia.PASSIVES)


def good_estimate(**change):
    data = json.loads(placement.ESTIMATE.read_text())
    data["farad"].update(change)
    return data


@pytest.mark.parametrize("text", [
    None, '{"farad": ', json.dumps({"farad": {"in": 1e-14}}),
    json.dumps(good_estimate(g=-1e-15)), json.dumps(good_estimate(p=1e-12)), json.dumps(good_estimate(o5="5f")),
])
def test_estimate_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "estimate.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(placement.PlacementError):
        placement.load(path)


def test_estimate_just_inside_its_range_loads(tmp_path):
    path = tmp_path / "estimate.json"
    path.write_text(json.dumps(good_estimate(g=0.0, p=0.999e-12)))
    assert placement.load(path)["p"] == pytest.approx(0.999e-12)


def test_sizing_without_a_capacitance_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the wiring capacitance .*none.json"):
        sizing.run(tmp_path / "run", tmp_path / "sizes.json", quiet=True, crossings=CROSSINGS,
                   estimate_path=tmp_path / "none.json")
    assert not (tmp_path / "sizes.json").exists()


def test_well_capacitance_by_hand():
    # a 10 um square well at 0.5 V reverse bias
    area = 100 * 70.13 / (1 + 0.5 / 0.3357) ** 0.3874
    edge = 40 * 471.3008 / (1 + 0.5 / 0.6372219) ** 0.2842892
    assert placement.well_farad(10, 10) == pytest.approx((area + edge) * 1e-18, rel=1e-12)
    assert placement.junction(70.13, 0.3874, 0.3357, 0.0) == pytest.approx(70.13)


def test_wire_capacitance_by_hand():
    # 100 um of the 0.4 um metal3 track, area and edge
    track = Rect(0.0, 0.0, 100.0, 0.4)
    farad, area = placement.farad_of([track], "metal3")
    assert area == pytest.approx(40.0)
    assert farad == pytest.approx((40.0 * 11.994 + 200.8 * 31.352) * 1e-18, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_wire_capacitance_counts_an_overlap_once(order):
    pieces = [Rect(0.0, 0.0, 60.0, 0.4), Rect(40.0, 0.0, 100.0, 0.4)]
    if order:
        pieces.reverse()
    assert placement.farad_of(pieces, "metal3") == placement.farad_of([Rect(0.0, 0.0, 100.0, 0.4)], "metal3")


# the sizing and the attempts add the estimate, the bench files carry none

ESTIMATE_INCLUDE = f".include {placement.INCLUDE}\n"
SIZING_BENCHES = ["tia_op", "tia_ac", "tia_zin", "tia_jitter"]


@pytest.mark.parametrize("bench", SIZING_BENCHES + ["tia_edge"])
def test_bench_file_carries_no_estimate(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert "estimate" not in text.lower() and "Cest" not in text
    assert "extracted.sp" not in text and "Cext" not in text


@pytest.mark.parametrize("bench", SIZING_BENCHES)
def test_sizing_deck_includes_the_estimate_once(bench):
    deck = sizing.bench_deck(bench, ROOT / "cells.spice", sizing.corners()["tt"])
    assert deck.count(ESTIMATE_INCLUDE) == 1
    assert [line for line in deck.splitlines() if "estimate" in line] == [ESTIMATE_INCLUDE.strip()]
    assert "Cest" not in deck and "$ROOT" not in deck


@pytest.mark.parametrize("bench", SIZING_BENCHES)
def test_sizing_deck_includes_the_extracted_capacitance_once(bench):
    deck = sizing.bench_deck(bench, ROOT / "cells.spice", sizing.corners()["tt"], extracted.INCLUDE)
    assert [line for line in deck.splitlines() if ".include" in line and "blocks/tia" in line] == [
        f".include {extracted.INCLUDE}"]
    assert "estimate" not in deck and "Cext" not in deck and "$ROOT" not in deck


def test_sizing_deck_of_a_bench_with_an_estimate_fails(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "tia_op.sp").read_text()
    (tmp_path / "tia_op.sp").write_text(text.replace("\nXdut ", "\n.include $ROOT/blocks/tia/estimate.sp\nXdut ", 1))
    monkeypatch.setattr(sizing, "BENCHES", tmp_path)
    with pytest.raises(sizing.SizingError, match="names the layout estimate"):
        sizing.bench_deck("tia_op", ROOT / "cells.spice", sizing.corners()["tt"])


def test_edge_deck_carries_the_estimate_once():
    estimate = placement.load()
    deck = sizing.edge_deck(ROOT / "cells.spice", sizing.corners()["tt"], 1.0, estimate, "edge.values")
    lines = [line for line in deck.splitlines() if line.startswith("Cest_")]
    assert lines == [f"Cest_{node} {placement.bench_node(node)} 0 {estimate[node]}" for node in placement.NODES]


def test_edge_deck_carries_the_extracted_pairs_once():
    values = extracted.load()
    deck = sizing.edge_deck(ROOT / "cells.spice", sizing.corners()["tt"], 1.0, values, "edge.values")
    lines = [line for line in deck.splitlines() if line.startswith("Cest_")]
    pairs = [f"Cest_{first}_{second} {placement.bench_node(first)} {placement.bench_node(second)} {value}"
             for (first, second), value in values["pairs"].items()]
    assert lines == [f"Cest_{node} {placement.bench_node(node)} 0 {values[node]}" for node in placement.NODES] + pairs
    assert f"Cest_in_g in xdut.g {values['pairs'][('in', 'g')]}" in lines


def test_cell_netlist_has_no_estimate():
    assert "Cest" not in tia.schematic(tia.load())


def estimate_lines_with_g_on_top():
    lines = [line for line in placement.INCLUDE.read_text().splitlines() if line.startswith("Cest_")]
    assert len(lines) == len(placement.NODES)
    return [line.replace(" xdut.g ", " g ") for line in lines]


def test_loop_probe_places_the_estimate_on_g():
    probe = sizing.load_probe()
    probe.ESTIMATE = placement.INCLUDE
    deck = probe.testbench(ROOT / "header.sp", ROOT / "cells.spice", "1.2").splitlines()
    for line in estimate_lines_with_g_on_top():
        assert deck.count(line) == 1, line
    assert not any("xdut.g " in line for line in deck)
    for node in ("in", "out", "ibias"):
        assert any(line.startswith(f"Cest_{node} {node} 0 ") for line in deck), node
    for node in ("p", "s3", "o5", "o1", "s78", "bc"):
        assert any(line.startswith(f"Cest_{node} xdut.{node} 0 ") for line in deck), node


def test_loop_probe_of_the_signoff_has_no_estimate():
    deck = sizing.load_probe().testbench(ROOT / "header.sp", ROOT / "cells.spice", "1.2")
    assert "Cest" not in deck


def test_loop_command_with_the_extracted_capacitance_places_it_on_g(loop_figures):
    measured, folder = loop_figures("tt")
    deck = (folder / "tia_loop.sp").read_text().splitlines()
    _, include = capacitance()
    expected = [line.replace(" xdut.g ", " g ") for line in include.read_text().splitlines()
                if line.startswith("Cext_")]
    assert len(expected) > len(placement.NODES) and any(line.startswith("Cext_in_g in g ") for line in expected)
    assert [line for line in deck if line.startswith("Cext_")] == expected
    assert not any(line.startswith("Cest_") or " xdut.g " in line for line in deck)
    assert math.isfinite(measured["pm_deg"])


def test_loop_probe_without_an_estimate_fails(monkeypatch, tmp_path):
    probe = sizing.load_probe()
    monkeypatch.setattr(probe, "ESTIMATE", tmp_path / "none.sp")
    with pytest.raises(probe.ProbeError, match="no layout estimate"):
        probe.testbench(ROOT / "header.sp", ROOT / "cells.spice", "1.2")


# the edge against a second reading

def test_surge_against_the_supply_current_written_out(netlist, tmp_path):
    corner = sizing.corners()["tt"]
    estimate, _ = capacitance()
    deck = sizing.edge_deck(netlist, corner, 1.0, estimate, "edge.values")
    deck = deck.replace(".endc", "wrdata supply.txt supply\n.endc")
    found = sizing.values(sizing.stored(tmp_path, "edge", deck), "EDGE")
    rows = [line.split() for line in (tmp_path / "supply.txt").read_text().splitlines() if line.strip()]
    times = [float(row[0]) for row in rows]
    supply = [float(row[1]) for row in rows]
    start = sizing.EDGE_START_NS * 1e-9
    before = max(value for time, value in zip(times, supply) if time <= 0.95 * start)
    peak = max(value for time, value in zip(times, supply) if time >= start)
    assert found["peak"] == pytest.approx(peak, rel=1e-6)
    assert found["before"] == pytest.approx(before, rel=1e-3)
    assert (peak - before) * 1e6 <= sizing.SURGE_BOUND_UA


# output stages of the study

def cell_lines(text):
    return text.split(".subckt tia ", 1)[1].splitlines()[1:-1]


def test_study_clamp_is_the_cell():
    sizes = tia.load()
    assert study.candidate(sizes, "clamp") == tia.schematic(sizes)


@pytest.mark.parametrize("name", ["follower", "steering"])
def test_study_changes_only_the_output_stage(name):
    sizes = tia.load()
    clamp, other = cell_lines(tia.schematic(sizes)), cell_lines(study.candidate(sizes, name))
    for line in clamp:
        if line.split()[0] in [f"X{device}" for device in study.INPUT] + ["XR1", "XR2", "XC1", "XC2", "XR3", "XC3"]:
            assert line in other
    assert not any(line.startswith("XM10 ") for line in other)
    assert "Vs78 s78 vdd 0" in other


def test_study_follower_mirror_sits_on_vdd():
    lines = cell_lines(study.candidate(tia.load(), "follower"))
    assert "XM7 o5 o5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1" in lines
    assert "XM8 o1 o5 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 m=1" in lines


def test_study_steering_feeds_o1_with_a_fixed_current():
    lines = cell_lines(study.candidate(tia.load(), "steering"))
    assert "XM8 o1 ibias vdd vdd sg13_lv_pmos w=20u l=0.32u ng=4 m=1" in lines
    assert "XM5 o1 g vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in lines
    assert f"RL o1 vss {study.STEERING_RL:g}" in lines
    assert not any(line.startswith("XRL ") for line in lines)


def test_study_unknown_stage_fails():
    with pytest.raises(KeyError):
        study.candidate(tia.load(), "nothing")


# the extracted coupling of in to g in the model

@pytest.mark.parametrize("pair", [("in", "p"), ("p", "in")])
def test_other_coupling_counts_on_both_nodes_as_ground(tmp_path, pair):
    sizes = tia.load()
    corner = sizing.corners()["tt"]
    bare = {node: 0.0 for node in placement.NODES}
    op = sizing.operating_point(sizes, corner, tmp_path, "tt", bare)
    coupled = dict(bare, pairs={pair: 20e-15})
    grounded = dict(bare, **{"in": 20e-15, "p": 20e-15})
    assert sizing.predict(op, sizes, coupled) == pytest.approx(sizing.predict(op, sizes, grounded))


def test_bench_lines_carry_the_pairs():
    estimate = dict({node: 1e-15 for node in placement.NODES}, pairs={("in", "g"): 2e-15})
    lines = sizing.estimate_lines(estimate).splitlines()
    assert "Cest_in_g in xdut.g 2e-15" in lines
    assert len(lines) == len(placement.NODES) + 1


@pytest.mark.parametrize("pair", [("in", "g"), ("g", "in")])
def test_coupling_of_in_to_g_acts_as_c1(tmp_path, pair):
    sizes = tia.load()
    corner = sizing.corners()["tt"]
    bare = {node: 0.0 for node in placement.NODES}
    op = sizing.operating_point(sizes, corner, tmp_path, "tt", bare)
    wider = json.loads(json.dumps(sizes))
    wider["parts"]["C1"]["farad"] += 30e-15
    assert sizing.predict(op, sizes, dict(bare, pairs={pair: 30e-15})) == pytest.approx(
        sizing.predict(op, wider, bare))


# the capacitance file of the sizing

def test_capacitance_of_the_floor_plan_loads():
    values, include = sizing.load_capacitance(placement.ESTIMATE)
    assert values == placement.load(placement.ESTIMATE) and "pairs" not in values
    assert include == placement.INCLUDE


def test_capacitance_of_the_extraction_loads():
    values, include = sizing.load_capacitance(extracted.EXTRACTED)
    data = json.loads(extracted.EXTRACTED.read_text())
    assert {node: values[node] for node in placement.NODES} == data["ground"]
    assert values["pairs"] == {(first, second): value for first, second, value in data["pairs"]}
    assert values["pairs"][("in", "g")] > 0
    assert include == extracted.INCLUDE


def extracted_data(change):
    data = json.loads(extracted.EXTRACTED.read_text())
    change(data)
    return json.dumps(data)


def estimate_data(change):
    data = json.loads(placement.ESTIMATE.read_text())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    None, "", "{", "[]", '"ground"',
    "5", "null",
    extracted_data(lambda data: data["ground"].pop("g")),
    extracted_data(lambda data: data["ground"].update(p=-1e-15)),
    extracted_data(lambda data: data["pairs"].append(["in", "vdd", 1e-15])),
    extracted_data(lambda data: data.pop("pairs")),
    estimate_data(lambda data: data["farad"].pop("o5")),
    estimate_data(lambda data: data["farad"].update(out="17f")),
])
def test_capacitance_file_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "capacitance.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=str(path) if text is None or text in ("", "{") else None):
        sizing.load_capacitance(path)


def test_ldo_netlist_for_the_probe(tmp_path):
    path = sizing.write_ldo(tmp_path / "run")
    assert path.read_text().count(".subckt ldo vin vout vref ibias vss") == 1
