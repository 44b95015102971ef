from pathlib import Path

import pytest

from blocks.tia import figures


def write(root, bench, corner, text, name="run.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_by_bench_and_corner(tmp_path):
    write(tmp_path, "tia_ac", "tt", "Doing analysis\nbw_ghz = 0.728809\nzt_ohm = 62.7578\nNote: done\n")
    write(tmp_path, "tia_ac", "ss_hot", "bw_ghz = 0.6474\n")
    write(tmp_path, "tia_loop", "tt", "pm_deg = 61.2\nfc_ghz = 0.31\n", "command.log")
    table = figures.collect(tmp_path, ["tia_ac", "tia_loop"])
    assert table["tia_ac"]["tt"] == {"bw_ghz": 0.728809, "zt_ohm": 62.7578}
    assert table["tia_ac"]["ss_hot"] == {"bw_ghz": 0.6474}
    assert table["tia_loop"]["tt"]["pm_deg"] == 61.2


@pytest.mark.parametrize("text", ["bw_ghz = 0.7e\n", "bw_ghz = nan\n", "bw_ghz = inf\n", "bw_ghz = -\n"])
def test_garbled_figure_fails(tmp_path, text):
    write(tmp_path, "tia_ac", "tt", text)
    with pytest.raises(figures.FiguresError):
        figures.collect(tmp_path, ["tia_ac"])


def test_missing_bench_fails(tmp_path):
    write(tmp_path, "tia_ac", "tt", "bw_ghz = 1\n")
    with pytest.raises(figures.FiguresError, match="no run of tia_zin"):
        figures.collect(tmp_path, ["tia_ac", "tia_zin"])


def test_corner_without_log_fails(tmp_path):
    write(tmp_path, "tia_ac", "tt", "bw_ghz = 1\n")
    (tmp_path / "spec" / "tia_ac" / "ss_hot").mkdir()
    with pytest.raises(figures.FiguresError, match="no log of tia_ac at ss_hot"):
        figures.collect(tmp_path, ["tia_ac"])


def test_log_without_figures_fails(tmp_path):
    write(tmp_path, "tia_ac", "tt", "Error: no simulations run\n")
    with pytest.raises(figures.FiguresError, match="printed no figure"):
        figures.collect(tmp_path, ["tia_ac"])


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert figures.main([str(tmp_path / "none"), "tia_ac"]) == 1
    assert "no run of tia_ac" in capsys.readouterr().err
