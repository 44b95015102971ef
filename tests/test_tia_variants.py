import json
import math

import pytest

from blocks.tia import sizing, tia, variants
from checkercell import magic
from test_tia import GOOD_BENCH


def stub_passives(monkeypatch, realized):
    def resistor(name, target, w, units, typical, run_dir):
        realized.append(name)
        return {"w": w, "l": 1.0, "units": units, "ohm": target, "target_ohm": target}

    def capacitor(name, target, units, typical, run_dir):
        realized.append(name)
        return {"w": 5.0, "l": 5.0, "units": units, "farad": target, "target_farad": target}

    monkeypatch.setattr(sizing, "realize_resistor", resistor)
    monkeypatch.setattr(sizing, "realize_capacitor", capacitor)


# variants

@pytest.mark.parametrize("name", list(variants.VARIANTS))
def test_each_variant_changes_only_its_own_parts(name):
    _, changes = variants.VARIANTS[name]
    tables = variants.changed(changes)
    for kind, table in variants.TABLES.items():
        for part, entry in table.items():
            if part in changes and part != "C1":
                assert tables[kind][part] == changes[part] != entry, part
            else:
                assert tables[kind][part] == changes.get(part, entry), part


def test_every_variant_states_its_idea():
    for name, (idea, _) in variants.VARIANTS.items():
        assert len(idea.split()) >= 4, name


def test_c1_variant_differs_from_the_sized_c1():
    # the sizing steps C1 from its table entry, so the sized value is the one to differ from
    target, _ = variants.VARIANTS["c1_175"][1]["C1"]
    assert abs(target / tia.load()["parts"]["C1"]["farad"] - 1) > 0.05


def test_variant_transistors_are_drawable():
    for name, (_, changes) in variants.VARIANTS.items():
        parts = {part: {"device": device, "w": w, "l": l, "ng": ng}
                 for part, (device, w, l, ng) in variants.changed(changes)["transistor"].items()}
        assert sizing.drawable(parts) == [], name


def test_c1_keeps_its_sized_value_unless_named(monkeypatch, tmp_path):
    realized = []
    stub_passives(monkeypatch, realized)
    committed = tia.load()
    sizes = variants.sizes_of({}, committed, {}, tmp_path)
    assert sizes["parts"]["C1"] == committed["parts"]["C1"] and "C1" not in realized
    sizes = variants.sizes_of({"C1": (175e-15, 2)}, committed, {}, tmp_path)
    assert sizes["parts"]["C1"]["farad"] == 175e-15 and "C1" in realized


def test_m1_width_follows_the_variant(monkeypatch, tmp_path):
    stub_passives(monkeypatch, [])
    sizes = variants.sizes_of({"M1": ("sg13_lv_nmos", 80.0, 0.13, 20)}, tia.load(), {}, tmp_path)
    assert sizes["m1_w_um"] == 80.0


@pytest.mark.parametrize("changes, message", [
    ({"M11": ("sg13_lv_pmos", 1.0, 0.13, 2)}, "no part M11"),
    ({"R4": (100.0, 1.0, 1)}, "no part R4"),
    ({"M2": ("sg13_lv_pmos", 120.0, 0.13)}, "needs an entry like"),
    ({"RL": [470.0, 2.0, 1]}, "needs an entry like"),
    ({"RL": (-470.0, 2.0, 1)}, "positive number"),
    ({"C1": (True, 2)}, "positive number"),
], ids=["unknown transistor", "unknown resistor", "short entry", "list", "negative", "boolean"])
def test_bad_change_fails(changes, message):
    with pytest.raises(variants.VariantError, match=message):
        variants.changed(changes)


# variants that cannot be drawn

UNDRAWABLE = {
    "m5_odd": ("M5 of three fingers, which no row draws", {"M5": ("sg13_lv_nmos", 6.0, 0.13, 3)}),
    "m7_two_units": ("M7 of two units, where its row draws one", {"M7": ("sg13_lv_pmos", 2.0, 0.13, 4)}),
    "m6_nineteen": ("M6 of nineteen units, where its rows draw eighteen", {"M6": ("sg13_lv_pmos", 152.0, 0.32, 38)}),
}
NOT_DRAWN = {
    "m5_odd": ["M5: 3 fingers, not an even count"],
    "m7_two_units": ["M7 has 2 units of 2 fingers, the row cells draw 1"],
    "m6_nineteen": ["M6 has 19 units of 2 fingers, the row cells draw 18"],
}


@pytest.fixture
def undrawable(monkeypatch):
    stub_passives(monkeypatch, [])
    monkeypatch.setattr(variants, "VARIANTS", UNDRAWABLE)

    def never(*arguments):
        raise AssertionError("a variant that cannot be drawn was simulated")
    monkeypatch.setattr(sizing, "operating_point", never)
    monkeypatch.setattr(sizing, "simulate", never)


@pytest.mark.usefixtures("undrawable")
@pytest.mark.parametrize("name", list(UNDRAWABLE))
def test_variant_not_drawable_is_reported(tmp_path, name):
    result = variants.run(name, tmp_path, 1)
    assert result["not_drawable"] == NOT_DRAWN[name]
    assert set(result) == {"sizes", "not_drawable"}
    text = variants.report(name, result)
    assert text.startswith(f"variant {name}: {UNDRAWABLE[name][0]}")
    assert text.endswith("  not drawable: " + NOT_DRAWN[name][0])


@pytest.mark.usefixtures("undrawable")
def test_command_runs_on_past_a_variant_not_drawable(tmp_path, capsys):
    out = tmp_path / "variants.json"
    assert variants.main([*UNDRAWABLE, "--run", str(tmp_path / "run"), "--out", str(out),
                          "--points", "tt"]) == 1
    printed = capsys.readouterr()
    for name in UNDRAWABLE:
        assert f"variant {name}: " in printed.out and NOT_DRAWN[name][0] in printed.out
    assert printed.err == f"variants: not drawable: {', '.join(UNDRAWABLE)}\n"
    written = json.loads(out.read_text())
    assert {name: entry["not_drawable"] for name, entry in written.items()} == NOT_DRAWN


def test_placement_that_crashes_stops_the_run(monkeypatch, tmp_path):
    stub_passives(monkeypatch, [])

    def crash(sizes, folder):
        raise magic.MagicError("magic exited with status 139")
    monkeypatch.setattr(variants.placement, "estimate", crash)
    with pytest.raises(magic.MagicError):
        variants.run("sized", tmp_path, 1)
    assert variants.main(["sized", "--run", str(tmp_path)]) == 1


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="no variant nothing"):
        variants.run("nothing", tmp_path, 1)


def test_command_with_an_unknown_variant_fails(tmp_path, capsys):
    assert variants.main(["nothing", "--run", str(tmp_path)]) == 1
    assert "no variant nothing" in capsys.readouterr().err


def test_command_with_no_jobs_fails(tmp_path):
    with pytest.raises(SystemExit):
        variants.main(["sized", "--jobs", "0", "--run", str(tmp_path)])


# worst corner

@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_picks_the_least_bandwidth_and_the_greatest_current(order):
    figures = {"tt": {"bw_ghz": 1.2, "itia_ua": 480.0}, "ss_hot": {"bw_ghz": 1.1, "itia_ua": 490.0}}
    benched = {corner: figures[corner] for corner in order}
    assert variants.worst(benched, "bw_ghz") == ("ss_hot", 1.1)
    assert variants.worst(benched, "itia_ua") == ("ss_hot", 490.0)


@pytest.mark.parametrize("value", [None, math.nan, "1.1"])
def test_worst_of_a_missing_or_garbled_figure_fails(value):
    benched = {"tt": {"bw_ghz": 1.2}, "ss_hot": {} if value is None else {"bw_ghz": value}}
    with pytest.raises(variants.VariantError, match="ss_hot: no figure bw_ghz"):
        variants.worst(benched, "bw_ghz")


def test_report_names_the_worst_corners_and_the_faults():
    benches = {corner: {key: 1.0 for key in variants.WORST} for corner in ("tt", "ss_hot")}
    benches["ss_hot"]["bw_ghz"] = 0.9
    result = {"sizes": tia.load(), "estimate": {"in": 60e-15}, "benches": benches,
              "headroom": {"tt": {"m6_margin_v": 0.3}, "ss_hot": {"m6_margin_v": 0.2}},
              "faults": ["ss_hot: tia_ac bandwidth 0.900 GHz"]}
    text = variants.report("rl_470", result)
    assert "bw_ghz" in text and "0.9  at ss_hot" in text
    assert "200  at ss_hot" in text
    assert text.endswith("short of the sizing: ss_hot: tia_ac bandwidth 0.900 GHz")
    json.dumps(result)


def operating_points(corners):
    device = {"ids": -20e-6, "vds": -0.5, "vdss": -0.2, "gm": 0.2e-3}
    return {corner: dict({name: dict(device) for name in tia.WIRING}, i={"vdd": 425e-6},
                         v={"in": 0.7, "g": 0.4, "p": 0.3, "o5": 0.6}) for corner in corners}


def test_points_print_every_transistor_at_each_corner():
    text = variants.points({"operating_points": operating_points(["tt", "ss_hot"])}, ["tt", "ss_hot"])
    lines = text.splitlines()
    for device in tia.WIRING:
        row = next(line for line in lines if line.split()[0] == device)
        assert row.split() == [device, "20.0", "300", "0.20", "20.0", "300", "0.20"]
    assert next(line for line in lines if line.startswith("  supply")).split() == ["supply", "425.0", "425.0"]


def test_points_at_a_corner_not_run_fail():
    with pytest.raises(variants.VariantError, match="no corner ff_hot_low_wcs"):
        variants.points({"operating_points": operating_points(["tt"])}, ["tt", "ff_hot_low_wcs"])


def test_command_with_an_unknown_corner_fails(tmp_path, capsys):
    assert variants.main(["sized", "--points", "tt,hot", "--run", str(tmp_path)]) == 1
    assert "no corner hot" in capsys.readouterr().err


def test_variant_benches_take_the_ldo_netlist(monkeypatch, tmp_path):
    # the sizing's bench faults hold the margin on the LDO, so every variant needs the LDO's netlist
    stub_passives(monkeypatch, [])
    seen = []

    def simulate(netlist, sizes, name, corner, run_dir, estimate, include=None, ldo=None):
        seen.append(ldo)
        return dict(GOOD_BENCH)
    monkeypatch.setattr(sizing, "operating_point", lambda *arguments: {"M6": {"vdss": 0.1},
                                                                      "v": {"in": 0.7, "s3": 0.8}})
    monkeypatch.setattr(sizing, "simulate", simulate)
    result = variants.run(next(iter(variants.VARIANTS)), tmp_path, 2)

    assert "benches" in result, result.get("not_drawable")
    assert seen and all(ldo is not None and ".subckt ldo " in ldo.read_text() for ldo in seen)
