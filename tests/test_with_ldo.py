import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import run_bench

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ROOT / "benches" / "with_ldo.py"
DECK = ROOT / "benches" / "tia_ac_ldo.sp"
CASES = ROOT / "tests" / "cases" / "tia_benches"
TIA = CASES / "ideal.spice"
LDO = CASES / "ldo.spice"

PARAMS = {"vdd": 3.3, "cell_vin": 0.8, "cell_rin": 50.0, "cell_gain": 1.0, "cell_irest": 0.5e-3,
          "cell_rload": 100.0, "cell_cpole": 0.5e-12, "cell_isupply": 300e-6, "ldo_gain": 2.0,
          "ldo_rout": 10.0}

sys.path.insert(0, str(ROOT / "benches"))
import with_ldo  # noqa: E402


def header(folder, **values):
    path = folder / "header.spice"
    path.write_text("* stand-in corner\n" + "".join(f".param {name}={value}\n"
                                                   for name, value in dict(PARAMS, **values).items()))
    return path


def command(folder, ldo=LDO, deck=DECK, netlist=TIA, unset=(), **values):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header(folder, **values)),
               SIGNOFF_DIR=str(folder / "run"))
    for name in unset:
        env.pop(name)
    result = subprocess.run([sys.executable, str(COMMAND), str(deck), "--ldo", str(ldo)], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    return result, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def test_good_run_prints_the_deck_figures(tmp_path):
    result, figures = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vdd_v", "bw_ghz", "zt_ohm"}
    assert float(figures["vdd_v"]) == pytest.approx(1.2 - 320e-6 * 10.0, abs=1e-5)


def test_figures_against_the_deck_run_directly(tmp_path):
    result, figures = command(tmp_path, cell_rload=150.0)
    assert result.returncode == 0, result.stderr
    direct = run_bench(DECK, TIA.read_text() + LDO.read_text(), dict(PARAMS, cell_rload=150.0), tmp_path / "direct")
    for name in ("vdd_v", "bw_ghz", "zt_ohm"):
        assert float(figures[name]) == pytest.approx(direct.figure(name), rel=1e-5)


def test_failed_deck_prints_nothing(tmp_path):
    # the ldo at 0.84 V leaves the input within 50 mV of the supply, and the deck quits
    result, figures = command(tmp_path, ldo_gain=1.4)
    assert result.returncode == 1
    assert figures == {}
    assert "the simulation failed" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("* no ldo\n.subckt other a b\n.ends other\n", "defines .subckt ldo 0 times"),
    (LDO.read_text() * 2, "defines .subckt ldo 2 times"),
    ("* swapped\n.subckt ldo vout vin vref ibias vss\n.ends ldo\n", "ports vout vin vref ibias vss"),
    ("* short\n.subckt ldo vin vout vref\n.ends ldo\n", "ports vin vout vref,"),
    ("\x00\xff\xfe garbled", "ldo"),
], ids=["none", "twice", "swapped", "short", "garbled"])
def test_unusable_ldo_netlist_fails(tmp_path, text, message):
    ldo = tmp_path / "ldo.spice"
    ldo.write_text(text)
    result, figures = command(tmp_path, ldo=ldo)
    assert result.returncode == 1
    assert figures == {}
    assert message in result.stderr


def test_ports_on_a_continuation_line_are_read(tmp_path):
    ldo = tmp_path / "ldo.spice"
    ldo.write_text(LDO.read_text().replace("vin vout vref ibias vss", "vin vout\n+ vref ibias vss"))
    result, _ = command(tmp_path, ldo=ldo)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("missing", ["ldo", "netlist", "deck"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"ldo": LDO, "netlist": TIA, "deck": DECK, missing: tmp_path / "absent.spice"}
    result, figures = command(tmp_path, **paths)
    assert result.returncode == 1
    assert figures == {}


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_unset_setting_fails(tmp_path, name):
    result, figures = command(tmp_path, unset=(name,))
    assert result.returncode == 1
    assert f"{name} is not set" in result.stderr


@pytest.mark.parametrize("text, message", [
    (".include x\n.end\n", "no title line"),
    ("* title\nV1 a 0 1\n", "no .end line"),
], ids=["untitled", "unended"])
def test_deck_without_title_or_end_fails(text, message):
    with pytest.raises(with_ldo.DeckError, match=message):
        with_ldo.testbench(text, "header.spice", ["cells.spice"])


def test_deck_includes_header_then_cells_after_the_title():
    text = with_ldo.testbench("* title\nV1 a 0 1\n.end\n", "/h.spice", ["/tia.spice", "/ldo.spice"])
    assert text.splitlines() == ["* title", '.include "/h.spice"', '.include "/tia.spice"',
                                 '.include "/ldo.spice"', "V1 a 0 1", ".end"]


@pytest.mark.parametrize("output, message", [
    ("nothing here\n", "printed no figure"),
    ("bw_ghz = 1.0\nzt_ohm = ohm\n", "not a number"),
    ("bw_ghz = nan\n", "not finite"),
], ids=["none", "word", "nan"])
def test_unreadable_figures_fail(output, message):
    with pytest.raises(with_ldo.DeckError, match=message):
        with_ldo.figures(output)
