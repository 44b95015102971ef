import math
import shutil
import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from blocks.tia import plots
from test_bench_tia import INDUCTIVE, impedance, run_tia

SVG = "{http://www.w3.org/2000/svg}"
CORNERS = plots.CORNERS
EDGE = "tia_edge/{corner}_tfall_1n"

# one-pole loop gain of each corner: dc gain and pole
POLES = {"tt": (100.0, 10e6), "ss_hot": (60.0, 5e6), "ff_cold": (200.0, 20e6), "ss_cold": (80.0, 8e6)}


def one_pole(frequency, corner):
    gain, pole = POLES[corner]
    return gain / (1 + 1j * frequency / pole)


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["  ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")


def write_sweep(path, vector, frequency, value):
    write_table(path, ["frequency", vector, vector], [frequency, value.real, value.imag])


def write_runs(tmp_path):
    """Run folders with the data files of every bench at every corner, as the sign-off lays them out."""
    run, edge_run = tmp_path / "frontend", tmp_path / "frontend_own"
    ac = np.geomspace(1e3, 100e9, 801)
    zin = np.geomspace(1e3, 1e9, 601)
    time = np.linspace(0, 217e-9, 400)
    for number, corner in enumerate(CORNERS):
        # with no current into the moved gates the loop gain is -v(g) / v(g_loop)
        gain = one_pole(plots.tia_loop.SWEEP, corner)
        loop = run / "spec/tia_loop" / corner
        write_table(loop / "voltage.txt", plots.tia_loop.VOLTAGE_COLUMNS,
                    [plots.tia_loop.SWEEP, -gain.real, -gain.imag, np.ones_like(gain.real), np.zeros_like(gain.real)])
        write_table(loop / "current.txt", plots.tia_loop.CURRENT_COLUMNS,
                    [plots.tia_loop.SWEEP, np.zeros_like(gain.real), np.zeros_like(gain.real)])

        write_sweep(run / "spec/tia_ac" / corner / "transimpedance.txt", "v(out)", ac,
                    (60 + number) / (1 + 1j * ac / 1e9))
        write_sweep(run / "spec/tia_zin" / corner / "zin.txt", "v(in)", zin, (100 + number) / (1 + 1j * zin / 2e9))
        write_sweep(run / "spec/tia_zin" / corner / "zin_alone.txt", "v(in)", zin, (100 + number) + 0j * zin)

        pulse = np.where((time > 5e-9) & (time < 17e-9), 13e-3, 0.0)
        for case in plots.EDGE_CASES:
            write_table(edge_run / "spec/tia_edge" / f"{corner}_{case}" / "edge.txt",
                        [*plots.tia_edge.FIXED, "v(xdut.g)"],
                        [time, np.full_like(time, 1.2), 0.5 + pulse * 10, 0.1 + pulse * 5,
                         -(300e-6 + pulse / 20 + number * 1e-6), pulse, np.full_like(time, 0.4)])
    return run, edge_run


def polyline(svg, name):
    root = ElementTree.fromstring(svg)
    found = [line for line in root.iter(f"{SVG}polyline") if line.get("id") == name]
    assert len(found) == 1, name
    return [tuple(float(value) for value in point.split(",")) for point in found[0].get("points").split()]


def pixel(axis, value, log=False):
    low, high = (math.log10(axis.low), math.log10(axis.high)) if log else (axis.low, axis.high)
    value = math.log10(value) if log else value
    return axis.start + (value - low) / (high - low) * (axis.end - axis.start)


@pytest.fixture
def runs(tmp_path):
    return write_runs(tmp_path)


def failure(run, edge_run):
    with pytest.raises(plots.PlotError) as caught:
        plots.collect(run, edge_run, run)
    return str(caught.value)


# axes

def test_log_axis_ends_at_1khz_and_100ghz():
    axis = plots.log_axis(plots.tia_loop.SWEEP, 72, 624)
    assert (axis.low, axis.high) == (1e3, 100e9)
    assert axis.position(1e3) == pytest.approx(72, abs=1e-9)
    assert axis.position(100e9) == pytest.approx(624, abs=1e-9)
    assert axis.position(1e7) == pytest.approx(72 + 0.5 * 552)


def test_log_axis_just_past_a_decade_takes_the_next():
    axis = plots.log_axis([0.999e3, 1.001e11], 0, 100)
    assert (axis.low, axis.high) == (100, 1e12)


@pytest.mark.parametrize("order", [(1.0, 5.0), (5.0, 1.0)])
def test_linear_axis_spans_least_and_greatest(order):
    axis = plots.linear_axis(np.array(order), 200, 0)
    assert axis.low <= 1.0 and axis.high >= 5.0
    assert axis.position(axis.low) == 200 and axis.position(axis.high) == 0


@pytest.mark.parametrize("high", ["tt", "ss_cold"])
def test_axis_spans_the_corners_in_either_order(high):
    frequency = np.geomspace(1e3, 1e9, 7)
    curves = {corner: (frequency, np.full(7, 500.0 if corner == high else 20.0)) for corner in CORNERS}
    figure = plots.Figure([plots.Panel("zin", "|Zin| (ohm)", curves, log=True)], "frequency (Hz)", x_log=True)
    axis = figure.panel("zin").y
    assert (axis.low, axis.high) == (10, 1000)


def test_simplify_keeps_both_ends_and_the_corner():
    points = np.array([[0, 0], [1, 0.01], [2, 0], [3, 5], [4, 0]], dtype=float)
    kept = plots.simplify(points, tolerance=0.2)
    assert kept.tolist() == [[0, 0], [2, 0], [3, 5], [4, 0]]


# hand case

def test_one_pole_loop_gain_polyline_ends(runs):
    run, edge_run = runs
    figure = plots.collect(run, edge_run, run)["loop_gain"]
    svg = figure.svg("test")
    for corner in CORNERS:
        start, stop = one_pole(np.array([1e3, 100e9]), corner)
        for panel, first, last in (("magnitude", 20 * math.log10(abs(start)), 20 * math.log10(abs(stop))),
                                   ("phase", math.degrees(np.angle(start)), math.degrees(np.angle(stop)))):
            axes = figure.panel(panel)
            points = polyline(svg, f"{panel}-{corner}")
            assert points[0] == pytest.approx((axes.x.start, pixel(axes.y, first)), abs=0.006)
            assert points[-1] == pytest.approx((axes.x.end, pixel(axes.y, last)), abs=0.006)
    magnitude = figure.panel("magnitude").y
    assert magnitude.low <= 20 * math.log10(abs(one_pole(100e9, "ss_hot")))
    assert magnitude.high >= 20 * math.log10(200)


def test_transimpedance_polyline_on_log_axes(runs):
    run, edge_run = runs
    figure = plots.collect(run, edge_run, run)["transimpedance"]
    axes = figure.panel("transimpedance")
    points = polyline(figure.svg("test"), "transimpedance-ss_hot")
    assert points[0] == pytest.approx((axes.x.start, pixel(axes.y, abs(61 / (1 + 1j * 1e-6)), log=True)), abs=0.006)
    assert points[-1] == pytest.approx((axes.x.end, pixel(axes.y, abs(61 / (1 + 100j)), log=True)), abs=0.006)


def test_edge_supply_current_in_milliamperes_up_to_60_ns(runs):
    run, edge_run = runs
    figure = plots.collect(run, edge_run, run)["edge_tfall_1n"]
    axes = figure.panel("supply")
    points = polyline(figure.svg("test"), "supply-ff_cold")
    assert points[0] == pytest.approx((axes.x.start, pixel(axes.y, 0.302)), abs=0.006)
    assert axes.x.position(59) < points[-1][0] <= axes.x.end


def test_bench_decks_write_the_sweeps_they_measure(tmp_path):
    ac = run_tia("tia_ac", tmp_path / "ac")
    frequency, value = plots.read_sweep(tmp_path / "ac/transimpedance.txt", "v(out)")
    assert len(frequency) == 801 and (frequency[0], frequency[-1]) == pytest.approx((1e3, 100e9))
    assert abs(value[0]) == pytest.approx(ac.figure("zt_ohm"), rel=1e-6)

    zin = run_tia("tia_zin", tmp_path / "zin", cell=INDUCTIVE, cell_rin=150.0, cell_lin=80e-9)
    frequency, loaded = plots.read_sweep(tmp_path / "zin/zin.txt", "v(in)")
    _, alone = plots.read_sweep(tmp_path / "zin/zin_alone.txt", "v(in)")
    assert len(frequency) == 601 and (frequency[0], frequency[-1]) == pytest.approx((1e3, 1e9))
    assert np.abs(loaded).max() == pytest.approx(zin.figure("zin_max_ohm"), rel=1e-5)
    assert np.abs(alone).max() == pytest.approx(zin.figure("zin_tia_max_ohm"), rel=1e-5)
    assert abs(alone[-1]) == pytest.approx(abs(impedance(1e9, 150, 80e-9, 0)), rel=1e-4)


def test_main_writes_every_plot_with_its_command(runs, tmp_path):
    run, edge_run = runs
    out = tmp_path / "plots"
    assert plots.main([str(run), str(edge_run), "--out", str(out)]) == 0
    for name in ("loop_gain", "transimpedance", "zin", "edge_tfall_0.1n", "edge_tfall_1n"):
        text = (out / f"{name}.svg").read_text()
        ElementTree.fromstring(text)
        assert f"generated by python3 -m blocks.tia.plots {run} {edge_run} -o {out} at commit" in text


# failures

def test_missing_run_folder_fails(runs, tmp_path):
    run, edge_run = runs
    assert "no run folder" in failure(tmp_path / "none", edge_run)


@pytest.mark.parametrize("bench", ["tia_loop", "tia_ac", "tia_zin", EDGE])
def test_missing_corner_fails(runs, bench):
    run, edge_run = runs
    if bench == EDGE:
        shutil.rmtree(edge_run / "spec" / EDGE.format(corner="ss_cold"))
    else:
        shutil.rmtree(run / "spec" / bench / "ss_cold")
    assert "ss_cold" in failure(run, edge_run)


def test_missing_bench_fails(runs):
    run, edge_run = runs
    for path in (run / "spec/tia_zin").rglob("*.txt"):
        path.unlink()
    assert "zin.txt" in failure(run, edge_run)


FILES = {
    "loop": "spec/tia_loop/ff_cold/current.txt",
    "ac": "spec/tia_ac/ff_cold/transimpedance.txt",
    "zin": "spec/tia_zin/ff_cold/zin_alone.txt",
    "edge": "spec/" + EDGE.format(corner="ff_cold") + "/edge.txt",
}


def data_file(runs, kind):
    run, edge_run = runs
    return (edge_run if kind == "edge" else run) / FILES[kind]


@pytest.mark.parametrize("kind", FILES)
def test_file_without_rows_fails(runs, kind):
    path = data_file(runs, kind)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert path.name in failure(*runs)


@pytest.mark.parametrize("kind", FILES)
def test_nan_fails(runs, kind):
    path = data_file(runs, kind)
    lines = path.read_text().splitlines()
    fields = lines[7].split()
    fields[1] = "nan"
    lines[7] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert path.name in failure(*runs)


@pytest.mark.parametrize("kind", FILES)
def test_garbled_line_fails(runs, kind):
    path = data_file(runs, kind)
    lines = path.read_text().splitlines()
    lines[3] = lines[3][:20]
    path.write_text("\n".join(lines) + "\n")
    assert path.name in failure(*runs)


def shift_frequency(path, row, factor):
    lines = path.read_text().splitlines()
    fields = lines[row + 1].split()
    fields[0] = f"{float(fields[0]) * factor:.10e}"
    lines[row + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("factor, passes", [(1 + 2e-6, False), (1 + 5e-7, True)])
def test_frequency_differing_between_corners(runs, factor, passes):
    run, edge_run = runs
    shift_frequency(run / "spec/tia_ac/ss_hot/transimpedance.txt", 400, factor)
    if passes:
        plots.collect(run, edge_run, run)
    else:
        message = failure(run, edge_run)
        assert "tia_ac" in message and "ss_hot" in message and "row 401" in message


def test_frequency_differing_between_loop_runs_fails(runs):
    run, edge_run = runs
    shift_frequency(run / "spec/tia_loop/ss_cold/current.txt", 10, 1 + 1e-4)
    message = failure(run, edge_run)
    assert "ss_cold" in message and "current.txt" in message


def test_zin_sweeps_differing_from_each_other_fail(runs):
    run, edge_run = runs
    for corner in CORNERS:
        shift_frequency(run / "spec/tia_zin" / corner / "zin_alone.txt", 20, 1 + 1e-5)
    message = failure(run, edge_run)
    assert "tt alone" in message and "row 21" in message


def test_zin_sweeps_of_different_length_fail(runs):
    run, edge_run = runs
    path = run / "spec/tia_zin/tt/zin.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert "601 frequencies at ss_hot and 600 at tt" in failure(run, edge_run)


def test_failure_writes_no_plot(runs, tmp_path):
    run, edge_run = runs
    (run / FILES["ac"]).write_text("")
    out = tmp_path / "plots"
    assert plots.main([str(run), str(edge_run), "--out", str(out)]) == 1
    assert not out.exists()
