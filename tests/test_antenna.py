import os
import re
import signal
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from checkercell.checks import antenna

CASES = Path(__file__).resolve().parent / "cases" / "antenna"
FAKE_DECK = CASES / "fake_deck.py"


def fake_run(tmp_path, monkeypatch, report=None, status=0, cell="mirror_cas"):
    gds = tmp_path / f"{cell}.gds"
    gds.write_bytes(b"")
    if report:
        monkeypatch.setenv("ANTENNA_REPORT", str(CASES / report))
    monkeypatch.setenv("ANTENNA_STATUS", str(status))
    return antenna.run_deck(gds, tmp_path / "antenna", deck=FAKE_DECK)


def only_fault(result, text):
    assert not result.passed
    assert result.faults, "expected a fault"
    assert any(text in fault for fault in result.faults), result.faults


# report reading

def test_clean_report_holds_no_violation():
    assert antenna.read_report(CASES / "clean.lyrdb", "mirror_cas") == {}


def test_one_violation_is_counted():
    counts = antenna.read_report(CASES / "one_violation.lyrdb", "mirror_cas")
    assert counts == {"Ant.b_Metal1": 1}


def test_violations_are_counted_by_rule():
    counts = antenna.read_report(CASES / "two_rules.lyrdb", "mirror_cas")
    assert counts == {"Ant.a": 1, "Ant.d_Via2": 2}


@pytest.mark.parametrize("report, text", [
    ("absent.lyrdb", "no report"),
    ("empty.lyrdb", "report is empty"),
    ("garbled.lyrdb", "report does not parse"),
    ("other_cell.lyrdb", "report belongs to cell diffpair_cc, not mirror_cas"),
    ("other_deck.lyrdb", "not written by the antenna deck"),
    ("short_run.lyrdb", "report lacks 15 rules of the deck (Ant.d_Via1, Ant.f_Via1, Ant.d_Via2, ...)"),
    ("unknown_rule.lyrdb", "item 1 is in unknown category Ant.z"),
    ("unknown_cell.lyrdb", "item 1 is in unknown cell mirror_cas_p"),
    ("cell_not_listed.lyrdb", "report lists no cell mirror_cas"),
    ("no_items.lyrdb", "report has no item list"),
    ("wrong_root.lyrdb", "report is a layout-view, not a report database"),
])
def test_unusable_report_is_refused(report, text):
    with pytest.raises(antenna.CheckError, match=re.escape(text)):
        antenna.read_report(CASES / report, "mirror_cas")


def test_report_of_the_right_cell_under_another_name_is_refused():
    with pytest.raises(antenna.CheckError, match="belongs to cell mirror_cas, not diffpair_cc"):
        antenna.read_report(CASES / "clean.lyrdb", "diffpair_cc")


# runs through a stand-in deck

def test_clean_run_passes(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch, "clean.lyrdb")
    assert result.passed, result.faults
    assert antenna.summary(result) == "mirror_cas: 0 violations, pass"


def test_run_with_one_violation_fails(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch, "one_violation.lyrdb", status=1)
    assert not result.passed
    assert result.faults == []
    assert antenna.summary(result) == "mirror_cas: 1 violation, FAIL, violates Ant.b_Metal1 (1)"


def test_run_lists_every_rule_violated(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch, "two_rules.lyrdb", status=1)
    assert not result.passed
    assert antenna.summary(result) == "mirror_cas: 3 violations, FAIL, violates Ant.a (1), Ant.d_Via2 (2)"


def test_run_without_report_fails(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch)
    only_fault(result, "no report")
    assert antenna.summary(result).startswith("mirror_cas: not counted, FAIL (no report), log in ")


@pytest.mark.parametrize("report, text", [
    ("garbled.lyrdb", "report does not parse"),
    ("empty.lyrdb", "report is empty"),
    ("other_cell.lyrdb", "report belongs to cell diffpair_cc"),
])
def test_run_with_unusable_report_fails(tmp_path, monkeypatch, report, text):
    only_fault(fake_run(tmp_path, monkeypatch, report), text)


def test_run_exiting_non_zero_on_clean_report_fails(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch, "clean.lyrdb", status=2)
    only_fault(result, "deck exited with status 2, expected 0")
    assert antenna.summary(result).startswith("mirror_cas: 0 violations, FAIL (deck exited with status 2")


def test_run_exiting_zero_on_violations_fails(tmp_path, monkeypatch):
    result = fake_run(tmp_path, monkeypatch, "one_violation.lyrdb", status=0)
    only_fault(result, "deck exited with status 0, expected 1")


def test_stale_report_of_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, "clean.lyrdb")
    monkeypatch.delenv("ANTENNA_REPORT")
    only_fault(fake_run(tmp_path, monkeypatch), "no report")


def test_missing_layout_fails(tmp_path):
    result = antenna.run_deck(tmp_path / "mirror_cas.gds", tmp_path / "antenna", deck=FAKE_DECK)
    assert result.faults == ["no such file"]
    assert not result.passed


def test_missing_deck_fails(tmp_path):
    gds = tmp_path / "mirror_cas.gds"
    gds.write_bytes(b"")
    result = antenna.run_deck(gds, tmp_path / "antenna", deck=tmp_path / "nokit" / "run_drc.py")
    only_fault(result, "no antenna deck at")


class Hung(subprocess.Popen):
    # a deck past its time-out without waiting for one: the wait gives up as
    # soon as the stand-in has started its child
    pid_file = None

    def wait(self, timeout=None):
        if timeout is None:
            return super().wait()
        for _ in range(1000):
            if self.pid_file.exists() and self.pid_file.read_text().strip():
                break
            time.sleep(0.01)
        raise subprocess.TimeoutExpired(self.args, timeout)


def running(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def test_run_that_does_not_finish_fails_and_is_stopped(tmp_path, monkeypatch):
    pid_file = tmp_path / "child.pid"
    monkeypatch.setenv("ANTENNA_HANG", str(pid_file))
    monkeypatch.setattr(Hung, "pid_file", pid_file)
    monkeypatch.setattr(antenna.subprocess, "Popen", Hung)
    gds = tmp_path / "mirror_cas.gds"
    gds.write_bytes(b"")

    result = antenna.run_deck(gds, tmp_path / "antenna", deck=FAKE_DECK, timeout=600)
    only_fault(result, "deck did not finish in 600 s")

    child = int(pid_file.read_text())
    try:
        for _ in range(500):
            if not running(child):
                break
            time.sleep(0.01)
        assert not running(child)
    finally:
        if running(child):
            os.kill(child, signal.SIGKILL)


def test_crash_in_the_check_fails(tmp_path, monkeypatch):
    def crash(*args):
        raise RuntimeError("disk full")

    monkeypatch.setattr(antenna, "run_deck", crash)
    result = antenna.check(tmp_path / "mirror_cas.gds", tmp_path)
    assert result.faults == ["check stopped: RuntimeError: disk full"]
    assert not result.passed


# command line

def test_command_prints_a_line_per_cell_and_fails_on_any_fault(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ANTENNA_REPORT", str(CASES / "clean.lyrdb"))
    good = tmp_path / "mirror_cas.gds"
    good.write_bytes(b"")
    other = tmp_path / "diffpair_cc.gds"
    other.write_bytes(b"")
    out = tmp_path / "antenna"

    status = antenna.main([str(good), str(other), "--out", str(out), "--deck", str(FAKE_DECK), "-j", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0] == "mirror_cas: 0 violations, pass"
    assert lines[1].startswith("diffpair_cc: not counted, FAIL (report belongs to cell mirror_cas")
    assert len(lines) == 2

    status = antenna.main([str(good), "--out", str(out), "--deck", str(FAKE_DECK)])
    assert status == 0


def test_command_refuses_two_layouts_of_one_cell(tmp_path):
    with pytest.raises(SystemExit) as stop:
        antenna.main([str(tmp_path / "a" / "mirror_cas.gds"), str(tmp_path / "b" / "mirror_cas.gds")])
    assert stop.value.code == 2


# the kit's own deck

def draw_gate_with_wire(path, wire_length):
    # one nMOS gate of 0.13 um x 0.5 um, its poly contacted to a 0.3 um wide
    # Metal1 wire of the given length
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))

    box(1, 0.0, 0.0, 1.0, 0.5)
    box(5, 0.435, -0.3, 0.565, 1.2)
    box(5, 0.3, 1.0, 0.7, 1.4)
    box(6, 0.42, 1.12, 0.58, 1.28)
    box(8, 0.3, 1.05, 0.3 + wire_length, 1.35)
    layout.write(str(path))
    return path


def deck_categories(result, cell):
    path = antenna.report_path(result.log.parent, cell)
    root = ElementTree.parse(path).getroot()
    return [node.findtext("name") for node in root.findall("categories/category")]


def test_deck_finds_long_wire_on_small_gate(tmp_path):
    # 30 um2 of Metal1 on a 0.065 um2 gate is a ratio of 461, past the kit's 200
    gds = draw_gate_with_wire(tmp_path / "long_wire.gds", 100.0)
    result = antenna.run_deck(gds, tmp_path / "antenna")
    assert result.faults == []
    assert not result.passed
    assert result.counts == {f"Ant.b_{metal}": 1 for metal in antenna.METALS}
    assert deck_categories(result, "long_wire") == antenna.RULES


def test_deck_passes_short_wire_on_small_gate(tmp_path):
    gds = draw_gate_with_wire(tmp_path / "short_wire.gds", 2.0)
    result = antenna.run_deck(gds, tmp_path / "antenna")
    assert result.faults == []
    assert result.passed
    assert antenna.summary(result) == "short_wire: 0 violations, pass"
    assert deck_categories(result, "short_wire") == antenna.RULES
