from pathlib import Path

import pytest

from benchrun import assert_no_figure, run_bench

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches/diffpair_abba_dc.sp"
QUAD_BENCH = REPO / "benches/diffpair_dc.sp"
CASES = REPO / "tests/cases/diffpair_abba_dc"


def run_pair(folder, offset):
    params = {"vdd": 1.2, "cell_offset": offset, "cell_vto": 0.2}
    return run_bench(BENCH, CASES / "pair.spice", params, folder)


def test_deck_is_the_quad_deck_with_another_cell():
    # the quad's deck carries the full set of bench tests, so the two must not drift apart
    abba = BENCH.read_text().splitlines()[1:]
    quad = QUAD_BENCH.read_text().splitlines()[1:]
    renamed = [line.replace("diffpair_abba_dc", "diffpair_dc").replace("diffpair_abba_n", "diffpair_cc")
               for line in abba]
    assert renamed == quad
    assert any(line.startswith("Xdut ") and line.endswith(" diffpair_abba_n") for line in abba)


@pytest.mark.parametrize("offset", [1.01e-6, -1.01e-6], ids=["high", "low"])
def test_offset_just_past_own_bar(tmp_path, offset):
    # the own bar is 1 uV, so the figure must resolve 10 nV
    run = run_pair(tmp_path, offset)
    assert run.returncode == 0, run.output
    assert run.figure("vos_mv") == pytest.approx(-offset * 1e3, abs=1e-6)
    assert run.figure("vos_abs_mv") == pytest.approx(1.01e-3, abs=1e-6)


def test_offset_just_inside_own_bar(tmp_path):
    run = run_pair(tmp_path, 0.99e-6)
    assert run.returncode == 0, run.output
    assert run.figure("vos_abs_mv") == pytest.approx(0.99e-3, abs=1e-6)


def test_garbled_cell_prints_nothing(tmp_path):
    assert_no_figure(run_bench(BENCH, CASES / "cut_header.spice", {"vdd": 1.2}, tmp_path))


def test_quad_cell_alone_prints_nothing(tmp_path):
    # a stand-in under the quad's name leaves the deck's cell undefined
    quad = REPO / "tests/cases/diffpair_dc/pair.spice"
    assert_no_figure(run_bench(BENCH, quad, {"vdd": 1.2, "cell_offset": 0, "cell_vto": 0.2}, tmp_path))
