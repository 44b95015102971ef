import json
import random
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.tia import tia
from checkercell import build, ranges, sweep, tech
from checkercell.checks import rings
from checkercell.cells import cmim, diffpair, hvpass, mirror, mosrow, rppd

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 60


def names(sets):
    return [(primitive, params) for primitive, _, params in sets]


def test_same_seed_draws_same_sets():
    assert names(sweep.draw_sets(7, 5, ["mirror", "rppd"])) == \
        names(sweep.draw_sets(7, 5, ["mirror", "rppd"]))


def test_other_seed_draws_other_sets():
    assert names(sweep.draw_sets(7, 5, ["mirror"])) != names(sweep.draw_sets(8, 5, ["mirror"]))


def test_each_primitive_draws_its_own_stream():
    alone = names(sweep.draw_sets(3, 4, ["diffpair"]))
    together = [s for s in names(sweep.draw_sets(3, 4, ["mirror", "diffpair"])) if s[0] == "diffpair"]
    assert alone == together


def test_sweep_holds_every_primitive():
    assert sweep.PRIMITIVES == {"mirror": mirror, "diffpair": diffpair, "rppd": rppd,
                                "cmim": cmim, "hvpass": hvpass, "mosrow": mosrow}


def test_sweep_fails_when_a_primitive_cannot_be_imported():
    # None in sys.modules makes the next import of that name raise ImportError
    code = ("import runpy, sys; sys.modules['checkercell.cells.hvpass'] = None; "
            "sys.argv = ['sweep', '--seed', '1', '--count', '1']; "
            "runpy.run_module('checkercell.sweep', run_name='__main__')")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "import of checkercell.cells.hvpass halted" in result.stderr
    assert "sweep seed" not in result.stdout


def drawn(module):
    rng = random.Random(2027)
    return [module.draw(rng, f"sweep_{index}") for index in range(DRAWS)]


def ends(entry, sets):
    """Least and greatest drawn value, and the range's ends, by voltage class where it has them."""
    found = []
    split = any(isinstance(getattr(entry, end, None), dict) for end in ("low", "high"))
    for voltage in ("lv", "hv") if split else (None,):
        values = [getattr(params, entry.name) for params in sets
                  if voltage is None or tech.flavour(params.device)[0] == voltage]
        if isinstance(entry, ranges.Size):
            low, high = entry.limits(voltage)
        else:
            low, high = entry.values()[0], entry.values()[-1]
        found.append(((min(values), max(values)), (low, high)))
    return found


@pytest.mark.parametrize("name", list(sweep.PRIMITIVES))
def test_draws_cover_every_switch_and_both_ends(name):
    module = sweep.PRIMITIVES[name]
    sets = drawn(module)
    assert len({repr(params) for params in sets}) == DRAWS
    for entry in module.RANGES.entries:
        if isinstance(entry, ranges.Choice):
            assert {getattr(params, entry.name) for params in sets} == set(entry.options), entry.name
        elif isinstance(entry, (ranges.Size, ranges.Count)):
            for reached, limits in ends(entry, sets):
                assert reached == pytest.approx(limits), entry.name


@pytest.mark.parametrize("name", list(sweep.PRIMITIVES))
def test_draws_lie_on_the_grid(name):
    module = sweep.PRIMITIVES[name]
    for params in drawn(module):
        for entry in module.RANGES.entries:
            if isinstance(entry, ranges.Size):
                value = getattr(params, entry.name)
                assert round(value, 2) == value


@pytest.mark.parametrize("name", list(sweep.PRIMITIVES))
def test_each_primitive_has_a_draw_and_a_range_table(name):
    module = sweep.PRIMITIVES[name]
    assert module.RANGES.primitive == name
    assert callable(module.draw)


def test_tia_sizes_lie_inside_the_ranges():
    parts = tia.load()["parts"]
    resistors = {name: tia.resistor_params(name, part)
                 for name, part in parts.items() if name.startswith("R")}
    capacitors = {name: tia.capacitor_params(name, part)
                  for name, part in parts.items() if name.startswith("C")}
    assert sorted(resistors) == ["R1", "R2", "R3", "RF", "RL"]
    assert sorted(capacitors) == ["C1", "C2", "C3", "CF"]
    assert resistors["R3"].w == 4.0
    for params in list(resistors.values()) + list(capacitors.values()):
        module = rppd if isinstance(params, rppd.RppdParams) else cmim
        module.RANGES.check(params)


def test_tia_resistor_just_past_the_width_range_fails():
    part = dict(tia.load()["parts"]["R3"], w=30.01)
    with pytest.raises(ValueError, match=r"w = 30\.01 um is outside 0\.5 um to 30 um"):
        tia.resistor_params("R3", part)


@pytest.mark.parametrize("argv", [
    ["--seed", "1", "--count", "0"],
    ["--seed", "1", "--count", "-3"],
    ["--seed", "one", "--count", "2"],
    ["--count", "2"],
    ["--seed", "1"],
    ["--seed", "1", "--count", "2", "--primitives", "nokit_array"],
])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as exit_info:
        sweep.main(argv)
    assert exit_info.value.code == 2


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def item(name, status, text=""):
    return {"name": name, "status": status, "text": text}


def test_verdicts_name_each_failing_check(tmp_path):
    path = report(tmp_path, {
        "drc": {"items": [item("a", "pass"), item("b", "pass")]},
        "lvs": {"items": [item("a", "fail", "nets differ"), item("b", "pass")]},
    })
    faults = sweep.verdicts(path, ["a", "b"])
    assert faults == {"a": ["lvs: a: nets differ"], "b": []}


def test_verdicts_name_each_failing_rule(tmp_path):
    path = report(tmp_path, {
        "drc": {"items": [item("a/LU.a", "fail", "18 of LU.a"), item("a/M1.b", "fail", "2 of M1.b"),
                          item("ab", "pass")]},
        "lvs": {"items": [item("a", "pass"), item("ab", "pass")]},
    })
    faults = sweep.verdicts(path, ["a", "ab"])
    assert faults == {"a": ["drc: a/LU.a: 18 of LU.a", "drc: a/M1.b: 2 of M1.b"], "ab": []}


def test_rule_of_a_longer_name_is_not_taken_for_the_shorter(tmp_path):
    path = report(tmp_path, {
        "drc": {"items": [item("ab/LU.a", "fail", "1 of LU.a")]},
        "lvs": {"items": [item("a", "pass"), item("ab", "pass")]},
    })
    faults = sweep.verdicts(path, ["a", "ab"])
    assert faults == {"a": ["drc: no result"], "ab": ["drc: ab/LU.a: 1 of LU.a"]}


def test_cell_missing_from_a_check_fails(tmp_path):
    path = report(tmp_path, {
        "drc": {"items": [item("a", "pass")]},
        "lvs": {"items": []},
    })
    assert sweep.verdicts(path, ["a"]) == {"a": ["lvs: no result"]}


def test_missing_report_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.verdicts(tmp_path / "absent.json", ["a"])


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": ')
    with pytest.raises(sweep.SweepError):
        sweep.verdicts(path, ["a"])


def test_report_without_lvs_fails(tmp_path):
    path = report(tmp_path, {"drc": {"items": [item("a", "pass")]}})
    with pytest.raises(sweep.SweepError):
        sweep.verdicts(path, ["a"])


def test_summary_counts_clean_sets():
    sets = sweep.draw_sets(5, 3, ["rppd"])
    cells = [params.name for _, _, params in sets]
    faults = {cells[0]: [], cells[1]: ["drc: M1.b"], cells[2]: []}
    lines = sweep.summary(sets, faults, {})
    assert lines[0] == "rppd: 2 of 3 clean"
    assert lines[1].startswith(f"  {cells[1]} ")
    assert lines[2] == "    drc: M1.b"


def test_summary_counts_build_failures():
    sets = sweep.draw_sets(5, 2, ["mirror"])
    cells = [params.name for _, _, params in sets]
    lines = sweep.summary(sets, {cells[0]: []}, {cells[1]: "build: magic failed"})
    assert lines[0] == "mirror: 1 of 2 clean"
    assert lines[-1] == "    build: magic failed"


def test_config_lists_the_cells():
    text = sweep.config_text(["sweep_mirror_0", "sweep_rppd_1"])
    assert 'cells = ["sweep_mirror_0", "sweep_rppd_1"]' in text
    assert 'include = "signoff/primitives.limits.toml"' in text


# cells without their ring

def test_cell_with_its_ring_is_drawn_as_it_is():
    assert sweep.drawing(mirror, mirror.MirrorParams()) is None
    assert sweep.drawing(rppd, rppd.RppdParams()) is None


def test_cell_without_its_ring_sits_in_one_drawn_around_it(tmp_path):
    params = mirror.MirrorParams(name="bare_mirror", guard=False)
    cell = sweep.drawing(mirror, params)(params, tmp_path)
    assert cell.name == "bare_mirror"
    assert list(cell.script.children) == ["bare_mirror_bare"]
    assert sorted(cell.nets()) == sorted(net for net, _ in mirror.PORTS)
    assert any(line == "paint psc" for line in cell.script.lines)


WRAPPED = {
    "bare_abba": (diffpair, diffpair.DiffpairParams(name="bare_abba", style="abba", guard=False)),
    "bare_hvp_mirror": (mirror, mirror.MirrorParams(name="bare_hvp_mirror", device="sg13_hv_pmos", guard=False)),
    "bare_prow": (mosrow, mosrow.MosrowParams(name="bare_prow", device="sg13_lv_pmos", guard=False)),
}


@pytest.fixture(scope="module")
def wrapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("wrapped")
    for module, params in WRAPPED.values():
        build.build_cell(module, params, out, sweep.drawing(module, params))
    return out


@pytest.mark.parametrize("name", list(WRAPPED))
def test_wrapped_cell_passes_the_ring_check(wrapped, name):
    module, params = WRAPPED[name]
    assert rings.check(wrapped / "gds" / f"{name}.gds", module.mos_count(params)) == []


def test_wrapped_cells_are_drc_and_lvs_clean(wrapped):
    config = wrapped / "wrapped.toml"
    config.write_text(sweep.config_text(list(WRAPPED), str(wrapped)))
    report = wrapped / "signoff"
    result = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "--out", str(report), "-j", "2"],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert sweep.verdicts(report / "report.json", list(WRAPPED)) == {name: [] for name in WRAPPED}, result.stdout
