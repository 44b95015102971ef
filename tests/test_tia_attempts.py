import json
import math
import tomllib
from pathlib import Path

import pytest

from blocks.tia import attempts, tia

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tia_attempts"
LOOP_CASES = ROOT / "tests" / "cases" / "tia_loop"
SIZES = ROOT / "blocks" / "tia" / "sizes.json"

SPEC = attempts.read_limits(attempts.LIMITS)
LIMITS = attempts.rows(SPEC)
TT = attempts.corners(SPEC)["tt"]


def row(name):
    return next(entry for entry in LIMITS if entry.name == name)


# overrides

def test_every_attempt_applies_to_the_sizes_file():
    base = tia.load(SIZES)
    for name, attempt in attempts.ATTEMPTS.items():
        sizes, passives = attempts.apply(base, attempt.overrides)
        assert sizes["m1_w_um"] == sizes["parts"]["M1"]["w"], name
        for part, change in attempt.overrides.items():
            if part in tia.WIRING:
                assert all(sizes["parts"][part][key] == value for key, value in change.items()), name
            else:
                assert part in passives, name


def test_override_leaves_the_sizes_file_alone():
    base = tia.load(SIZES)
    before = json.dumps(base, sort_keys=True)
    sizes, _ = attempts.apply(base, {"M1": {"w": 135.0, "ng": 27}})
    assert json.dumps(base, sort_keys=True) == before
    assert sizes["m1_w_um"] == 135.0
    assert sizes["parts"]["M2"] == base["parts"]["M2"]


def test_passive_override_keeps_the_unit_layout():
    base = tia.load(SIZES)
    _, passives = attempts.apply(base, {"R1": {"ohm": 12e3}, "C1": {"farad": 80e-15}})
    assert passives["R1"] == (12e3, base["parts"]["R1"]["w"], base["parts"]["R1"]["units"])
    assert passives["C1"] == (80e-15, None, base["parts"]["C1"]["units"])


@pytest.mark.parametrize("overrides, message", [
    ({"M11": {"w": 1.0}}, "no part M11"),
    ({"C4": {"farad": 1e-13}}, "no part C4"),
    ({"M1": {"nf": 2}}, "M1 has no size nf"),
    ({"R1": {"farad": 1e-13}}, "R1 has no size farad"),
    ({"M1": {"ng": 2.5}}, "whole number"),
    ({"C1": {"units": 0}}, "positive"),
    ({"M2": {"w": -10.0}}, "positive"),
    ({"M2": {"w": True}}, "positive"),
    ({"M2": {}}, "not a set of sizes"),
], ids=["unknown transistor", "unknown capacitor", "unknown size", "size of another kind",
        "fractional fingers", "no units", "negative width", "boolean", "empty"])
def test_bad_override_fails(overrides, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.apply(tia.load(SIZES), overrides)


def test_run_of_unknown_attempt_fails(tmp_path, capsys):
    assert attempts.main(["no_such_attempt", "--run", str(tmp_path)]) == 1
    assert "no attempt no_such_attempt" in capsys.readouterr().err


# bench output

def test_figures_read():
    output = "note: something\nbw_ghz = 1.205\nzt_ohm = 42.1\n"
    assert attempts.figures_of(output, "tia_ac", "here") == {"bw_ghz": 1.205, "zt_ohm": 42.1}


@pytest.mark.parametrize("output, message", [
    ("bw_ghz = 1.205\n", "printed no zt_ohm"),
    ("", "printed no bw_ghz"),
    ("bw_ghz = 1.2GHz\nzt_ohm = 42\n", "printed bw_ghz"),
    ("bw_ghz = nan\nzt_ohm = 42\n", "printed bw_ghz"),
    ("bw_ghz = \nzt_ohm = 42\n", "printed no bw_ghz"),
], ids=["one missing", "nothing", "garbled", "not finite", "empty value"])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.figures_of(output, "tia_ac", "here")


@pytest.fixture
def no_layout_estimate(monkeypatch):
    # the stand-in cells have none of the inner nodes that the layout estimate names
    monkeypatch.setattr(attempts, "ESTIMATE_ROOT", ROOT / "tests" / "cases" / "no_estimate")


@pytest.mark.parametrize("bench", ["tia_op", "tia_ac", "tia_ac_g", "tia_zin"])
def test_bench_decks_include_the_layout_estimate_once(bench):
    body = attempts.deck_body(bench)
    include = f".include {ROOT}/blocks/tia/estimate.sp"
    assert [line for line in body.splitlines() if "estimate" in line] == [include]
    assert "Cest" not in body and "$ROOT" not in body


@pytest.mark.parametrize("bench", ["tia_op", "tia_ac_g"])
def test_bench_deck_of_a_bench_with_the_estimate_fails(tmp_path, monkeypatch, bench):
    source = "tia_ac" if bench == "tia_ac_g" else bench
    text = (ROOT / "benches" / f"{source}.sp").read_text()
    (tmp_path / f"{source}.sp").write_text(
        text.replace("\nXdut ", "\n.include $ROOT/blocks/tia/estimate.sp\nXdut ", 1))
    monkeypatch.setattr(attempts, "BENCHES", tmp_path)
    with pytest.raises(attempts.AttemptError, match="names the layout estimate"):
        attempts.deck_body(bench)


def test_loop_of_an_attempt_carries_the_estimate_with_g_on_top(tmp_path):
    attempts.run_bench("tia_loop", attempts.generate(SIZES, tmp_path / "netlist"), SIZES, "tt", TT, tmp_path / "loop")
    deck = (tmp_path / "loop" / "tia_loop.sp").read_text().splitlines()
    expected = [line.replace(" xdut.g ", " g ")
                for line in (ROOT / "blocks" / "tia" / "estimate.sp").read_text().splitlines()
                if line.startswith("Cest_")]
    assert len(expected) == len(attempts.placement.NODES)
    assert [line for line in deck if line.startswith("Cest_")] == expected


@pytest.mark.usefixtures("no_layout_estimate")
def test_bench_on_a_stand_in(tmp_path):
    figures = attempts.run_bench("tia_op", CASES / "standin.spice", SIZES, "tt", TT, tmp_path / "op")
    assert figures["itia_ua"] == pytest.approx(320, rel=1e-6)
    figures = attempts.run_bench("tia_zin", CASES / "standin.spice", SIZES, "tt", TT, tmp_path / "zin")
    assert figures["rin_1khz_ohm"] == pytest.approx(50, rel=1e-4)


@pytest.mark.usefixtures("no_layout_estimate")
def test_gate_bench_on_a_stand_in(tmp_path):
    at_out = attempts.run_bench("tia_ac", CASES / "standin.spice", SIZES, "tt", TT, tmp_path / "out")
    at_g = attempts.run_bench("tia_ac_g", CASES / "standin.spice", SIZES, "tt", TT, tmp_path / "g")
    assert at_g["bw_g_ghz"] == pytest.approx(at_out["bw_ghz"], rel=1e-6)


def test_gate_bench_of_a_changed_deck_fails(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "tia_ac.sp").read_text()
    (tmp_path / "tia_ac.sp").write_text(text.replace("v(out)", "v(o)"))
    monkeypatch.setattr(attempts, "BENCHES", tmp_path)
    with pytest.raises(attempts.AttemptError, match="no longer holds v.out."):
        attempts.deck_body("tia_ac_g")


@pytest.mark.usefixtures("no_layout_estimate")
def test_bench_that_prints_no_figure_fails(tmp_path):
    with pytest.raises(attempts.AttemptError, match="no transimpedance"):
        attempts.run_bench("tia_ac", CASES / "dead.spice", SIZES, "tt", TT, tmp_path)


def test_loop_bench_that_fails_fails(tmp_path):
    with pytest.raises(attempts.AttemptError, match="tia_loop failed"):
        attempts.run_bench("tia_loop", LOOP_CASES / "m1_missing.spice", SIZES, "tt", TT, tmp_path)


# hand estimate

def operating_point(**set_values):
    keys = ("gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "css")
    op = {name: {key: 0.0 for key in keys} for name in tia.WIRING}
    for text, value in set_values.items():
        name, key = text.split("_", 1)
        op[name][key] = value
    return op


def test_estimate_of_a_diode_through_c1():
    sizes = tia.load(SIZES)
    c1 = sizes["parts"]["C1"]["farad"]
    op = operating_point(M1_gm=5e-3, M1_gds=0.3e-3, M1_cgg=60e-15, M1_cgdol=20e-15, M1_cdd=10e-15,
                         M2_gm=0.2e-3, M2_css=10e-15, M3_cgg=30e-15, M6_cjd=40e-15)
    found = attempts.estimate(op, sizes)
    c_1, c_g, c_in, g_in = c1 + 20e-15, 90e-15, 0.5e-12 + 50e-15 + 10e-15, 0.5e-3
    k = c_1 / (c_1 + c_g)
    t_mid = 5e-3 * k / g_in
    pole = (5e-3 * k + g_in) / (2 * math.pi * (c_in + k * c_g))
    shelf = t_mid / (1 + t_mid)
    assert found["k"] == pytest.approx(k)
    assert found["c_in_ff"] == pytest.approx(c_in * 1e15)
    assert found["t_mid"] == pytest.approx(t_mid)
    assert found["ceiling_ghz"] == pytest.approx(5e-3 / (2 * math.pi * (c_in + c_g)) / 1e9)
    assert found["bw_hand_ghz"] == pytest.approx(pole * math.sqrt(2 * shelf ** 2 - 1) / 1e9)
    assert found["bw_hand_ghz"] < found["ceiling_ghz"]


def test_estimate_with_a_weak_shelf_gives_no_bandwidth():
    op = operating_point(M1_gm=1e-3, M2_gm=2e-3, M1_cgg=500e-15)
    assert attempts.estimate(op, tia.load(SIZES))["bw_hand_ghz"] is None


def test_estimate_takes_the_layout_estimate_of_in_and_g():
    op = operating_point(M1_gm=4e-3, M2_gm=3e-3, M1_cgg=10e-15)
    sizes = tia.load(SIZES)
    bare = attempts.estimate(op, sizes)
    placed = attempts.estimate(op, sizes, {"in": 60e-15, "g": 20e-15, "p": 1e-12})
    assert placed["c_in_ff"] == pytest.approx(bare["c_in_ff"] + 60)
    assert placed["c_g_ff"] == pytest.approx(bare["c_g_ff"] + 20)


def test_hand_estimate_reads_the_operating_point_with_the_layout_estimate(monkeypatch, tmp_path):
    seen = []

    def point(sizes, corner, folder, name, layout):
        seen.append((name, corner["vtia"], layout["in"]))
        return operating_point(M1_gm=4e-3, M2_gm=3e-3)

    monkeypatch.setattr(attempts.sizing, "operating_point", point)
    found = attempts.hand(tia.load(SIZES), {"tt": TT}, tmp_path)
    layout = attempts.placement.load()
    assert seen == [("tt", TT["params"]["vtia"], layout["in"])]
    assert found["tt"]["c_in_ff"] == pytest.approx((0.5e-12 + layout["in"]) * 1e15)


def test_estimate_without_m1_fails():
    with pytest.raises(attempts.AttemptError, match="sinks current from in"):
        attempts.estimate(operating_point(M2_gm=1e-3), tia.load(SIZES))


# worst corner

@pytest.mark.parametrize("values, bound, expected", [
    ({"tt": 1.2, "ss_hot": 0.9}, "min", ("ss_hot", 0.9)),
    ({"tt": 0.9, "ss_hot": 1.2}, "min", ("tt", 0.9)),
    ({"tt": 210.0, "ss_hot": 320.0}, "max", ("ss_hot", 320.0)),
    ({"tt": 320.0, "ss_hot": 210.0}, "max", ("tt", 320.0)),
])
def test_worst_corner(values, bound, expected):
    assert attempts.worst(values, bound) == expected


@pytest.mark.parametrize("name, value, met", [
    ("tia_bw", 1.0, True), ("tia_bw", 0.999, False),
    ("tia_loop_pm", 60.0, True), ("tia_loop_pm", 59.99, False),
    ("tia_zin", 300.0, True), ("tia_zin", 300.01, False),
    ("tia_zin_alone", 300.0, True), ("tia_zin_alone", 300.01, False),
    ("tia_rin_lf", 5.0, True), ("tia_rin_lf", 4.99, False),
    ("tia_current", 500.0, True), ("tia_current", 500.01, False),
])
def test_limits_just_past(name, value, met):
    assert row(name).met(value) is met


def results_of(bandwidths, impedances):
    """Results at tt and ss_hot: bandwidths and impedances as {variant: (tt, ss_hot)}."""
    good = {"tia_op": {"itia_ua": 400.0}, "tia_zin": {"zin_tia_max_ohm": 200.0, "rin_1khz_ohm": 20.0},
            "tia_loop": {"pm_deg": 65.0, "fc_ghz": 0.9}}
    results = {}
    for variant in attempts.VARIANTS:
        results[variant] = {}
        for index, corner in enumerate(("tt", "ss_hot")):
            figures = json.loads(json.dumps(good))
            figures["tia_ac"] = {"bw_ghz": bandwidths[variant][index], "zt_ohm": 40.0}
            figures["tia_ac_g"] = {"bw_g_ghz": 2.0}
            figures["tia_zin"]["zin_max_ohm"] = impedances[variant][index]
            results[variant][corner] = figures
    return results


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_table_picks_the_worst_corner_with_and_without(order):
    bandwidths = {"with": (1.2, 1.05), "without": (0.8, 1.3)}
    impedances = {"with": (250.0, 180.0), "without": (200.0, 340.0)}
    expected = {"with": ("ss_hot", 1.05, "tt", 250.0), "without": ("tt", 0.8, "ss_hot", 340.0)}
    if order == "worst last":
        bandwidths = {key: pair[::-1] for key, pair in bandwidths.items()}
        impedances = {key: pair[::-1] for key, pair in impedances.items()}
        swap = {"tt": "ss_hot", "ss_hot": "tt"}
        expected = {key: (swap[a], b, swap[c], d) for key, (a, b, c, d) in expected.items()}
    results = results_of(bandwidths, impedances)

    verdict = attempts.judge(results, LIMITS)
    for variant, (bw_corner, bw, zin_corner, zin) in expected.items():
        assert verdict["tia_bw"][variant] == (bw_corner, bw, variant == "with")
        assert verdict["tia_zin"][variant] == (zin_corner, zin, variant == "with")

    text = attempts.table("case", attempts.Attempt("a case"), tia.load(SIZES), results, LIMITS, ["tt", "ss_hot"])
    lines = text.splitlines()
    bw_with = next(line for line in lines if line.strip().startswith("bw_ghz"))
    bw_without = lines[lines.index(bw_with) + 1]
    assert bw_with.endswith(f"1.05 at {expected['with'][0]}")
    assert bw_without.endswith(f"0.8 at {expected['without'][0]}  fails")
    assert "with C1, every row of the TIA holds at every corner" in text
    assert (f"C1 works as in the paper: without it tia_bw fails (0.8 at {expected['without'][0]}), "
            f"tia_zin fails (340 at {expected['without'][2]})") in text


def test_table_names_a_miss_with_c1():
    results = results_of({"with": (1.2, 0.97), "without": (1.5, 1.4)},
                         {"with": (250.0, 180.0), "without": (200.0, 240.0)})
    estimate = {"gm1_ms": 4.0, "c_in_ff": 600.0, "c_g_ff": 180.0, "k": 0.5, "t_mid": 0.9, "ceiling_ghz": 0.8}
    estimates = {"tt": {**estimate, "bw_hand_ghz": 0.75}, "ss_hot": {**estimate, "bw_hand_ghz": None}}
    text = attempts.table("case", attempts.Attempt("a case"), tia.load(SIZES), results, LIMITS, ["tt", "ss_hot"],
                          estimates)
    hand = next(line for line in text.splitlines() if line.strip().startswith("bw_hand_ghz"))
    assert hand.split()[1:] == ["0.75", "none"]
    assert "with C1, missed: tia_bw (0.97 at ss_hot)" in text
    assert "C1 does not work as in the paper" in text


# specification

def test_rows_read_from_the_specification():
    assert [entry.name for entry in LIMITS] == list(attempts.ROWS)
    assert (row("tia_bw").bench, row("tia_bw").figure, row("tia_bw").bound) == ("tia_ac", "bw_ghz", "min")
    assert row("tia_current").limit == 500


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "tia_bw"\nfigure = "tia_ac.bw_ghz"\nmin = 1.0\n', "tia_loop_pm 0 times"),
    ('[[spec]]\nname = "tia_bw"\nfigure = "tia_ac.bw_ghz"\nmin = 1.0\nmax = 9.0\n', "exactly one of min and max"),
    ('[[spec]]\nname = "tia_bw"\nfigure = "tia_ac.bw_hz"\nmin = 1.0\n', "no bench here prints"),
], ids=["row missing", "two bounds", "unknown figure"])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.rows(attempts.read_limits(path))


def test_garbled_or_missing_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(attempts.AttemptError, match="cannot read"):
        attempts.read_limits(path)
    with pytest.raises(attempts.AttemptError, match="cannot read"):
        attempts.read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("corner, message", [
    ('name = "x"\nprocess = "ss"\ntemp = 85\nvdd = 3.0\nres = "worst"\nparams = {vtia = 1.14}\n', "res = 'worst'"),
    ('name = "x"\nprocess = "ss"\ntemp = 85\nvdd = 3.0\n', "no vtia"),
    ('name = "x"\nprocess = "ss"\nvdd = 3.0\nparams = {vtia = 1.14}\n', "no temp"),
], ids=["unknown resistor corner", "no vtia", "no temperature"])
def test_bad_corner_fails(corner, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.corners(tomllib.loads("[[corner]]\n" + corner))


def test_corners_of_the_specification():
    found = attempts.corners(SPEC)
    assert list(found) == ["tt", "ss_hot", "ff_cold", "ss_cold"]
    assert (found["ss_hot"]["res"], found["ss_hot"]["cap"]) == ("res_wcs", "cap_wcs")
    header = attempts.header("ss_hot", found["ss_hot"])
    assert "mos_ss" in header and ".temp 85" in header and ".param vtia=1.14" in header


# netlists with and without C1

def test_netlists_of_an_attempt(tmp_path):
    sizes, path, netlists = attempts.prepare("sized", attempts.ATTEMPTS["sized"], tia.load(SIZES), TT, tmp_path)
    with_c1 = netlists["with"].read_text()
    without = netlists["without"].read_text()
    assert with_c1 == tia.schematic(tia.load(SIZES))
    assert "XC1 in in g tia_c1" in with_c1
    assert "tia_c1" not in without
    assert json.loads(path.read_text())["generated"].startswith("attempt sized")


def test_netlist_differing_by_more_than_c1_fails():
    clean = tia.schematic(tia.load(SIZES))
    start = clean.index(".subckt tia_c1 ")
    end = clean.index(".ends tia_c1\n") + len(".ends tia_c1\n")
    patched = (clean[:start] + clean[end:]).replace("XC1 in in g tia_c1\n", "")
    attempts.without_c1(clean, patched)
    with pytest.raises(attempts.AttemptError, match="by more than C1"):
        attempts.without_c1(clean, patched.replace("XC2 ", "XC2b "))
    with pytest.raises(attempts.AttemptError, match="by more than C1"):
        attempts.without_c1(clean, clean)
    with pytest.raises(attempts.AttemptError, match="no C1"):
        attempts.without_c1(patched, patched)


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(attempts.AttemptError, match="does not apply"):
        attempts.generate(SIZES, tmp_path, CASES / "stale.patch")
