import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from checkercell import spice

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches/tia_edge.py"
CASES = REPO / "tests/cases/tia_edge"
STANDIN = CASES / "resistive.spice"
WIRING = CASES / "wiring.json"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

spec = importlib.util.spec_from_file_location("tia_edge", SCRIPT)
tia_edge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tia_edge)

# timeline of the deck
START = 5e-9
RISE = 1.5625e-9
QUENCH = 16.5625e-9
END = 116.5625e-9
PEAK = 13e-3
STEP = 10e-12

CIN = 0.5e-12
COUT = 50e-15
IBIAS = 20e-6
LATEST = END - tia_edge.STAY - QUENCH

FIGURES = {"i_rest_ua", "i_peak_ua", "surge_ua", "i_least_ua", "in_peak_v", "in_margin_mv", "in_fall_mv",
           "recover_ns", "sat_mb_mv", "sat_md_mv"}

# the stand-in at rest: no shape on in, no drift, no spikes of the supply, no dips of the drain of MD
DEFAULTS = {
    "cell_rin": 1.0, "cell_vin": 0.8,
    "cell_ta": 40e-9, "cell_da": 0.0, "cell_tb": 50e-9, "cell_db": 0.0,
    "cell_gain": 1.0, "cell_irest": 0.0, "cell_tdrift": START, "cell_idrift": 0.0,
    "cell_rload": 10.0, "cell_cpole": 0.1e-12,
    "cell_isupply": 300e-6, "cell_follow": 0.02,
    "cell_te": 60e-9, "cell_ie": 0.0, "cell_tq": 70e-9, "cell_iq": 0.0,
    "cell_vgate": 0.6, "cell_vdrain": 0.5,
    "cell_t1": 60e-9, "cell_d1": 0.0, "cell_t2": 70e-9, "cell_d2": 0.0, "cell_t3": 80e-9, "cell_d3": 0.0,
}


@dataclass
class EdgeRun:
    returncode: int
    output: str
    figures: dict
    folder: Path

    def figure(self, name):
        assert self.returncode == 0, self.output
        assert name in self.figures, f"{name} not printed\n{self.output}"
        return self.figures[name]


def header(vtia=1.2, tfall=None, **values):
    lines = ["* tt for the stand-in", f".lib {MODELS}/cornerMOSlv.lib mos_tt", ".temp 27",
             ".param vdd=3.3", f".param vtia={vtia}"]
    if tfall is not None:
        lines.append(f".param tfall={tfall}")
    lines += [f".param {name}={value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_script(folder, cell, head, wiring=WIRING, environment=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(cell.read_text() if isinstance(cell, Path) else cell)
    (folder / "header.spice").write_text(head)
    settings = {"SIGNOFF_NETLIST": str(cells), "SIGNOFF_HEADER": str(folder / "header.spice"),
                "SIGNOFF_DIR": str(folder / "run")}
    settings.update(environment or {})
    env = {key: value for key, value in {**os.environ, **settings}.items() if value is not None}
    command = [sys.executable, str(SCRIPT)] + (["--wiring", str(wiring)] if wiring else [])
    done = subprocess.run(command, env=env, capture_output=True, text=True, cwd=REPO)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line)
        if found:
            figures[found[1]] = float(found[2])
    return EdgeRun(done.returncode, done.stdout + done.stderr, figures, folder / "run")


def run_edge(folder, cell=STANDIN, vtia=1.2, tfall=None, **values):
    return run_script(folder, cell, header(vtia, tfall, **{**DEFAULTS, **values}))


def assert_no_figure(run, reason):
    assert run.returncode != 0, run.output
    assert run.figures == {}, run.output
    assert reason in run.output, run.output


# hand values

def source(tfall):
    return [(0, 0), (START, 0), (START + RISE, PEAK), (QUENCH, PEAK), (QUENCH + tfall, 0), (END, 0)]


def first_order(points, tau, t):
    """Response at t of tau y' + y = u, u piecewise linear through points, from rest at u(0)."""
    y = points[0][1]
    for (t0, u0), (t1, u1) in zip(points, points[1:]):
        slope = (u1 - u0) / (t1 - t0)
        span = min(t, t1) - t0
        if span <= 0:
            break
        y = u0 + slope * span - slope * tau + (y - u0 + slope * tau) * math.exp(-span / tau)
    return y


def last_crossing(function, level, low, high):
    """The time in (low, high) after which function stays below level, by bisection on a falling tail."""
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > level else (low, middle)
    return high


def out_deviation(tfall, gain, rload, cpole):
    tau = rload * (cpole + COUT)
    points = [(t, gain * rload * value) for t, value in source(tfall)]
    return lambda t: first_order(points, tau, t)


def device_margins(folder, model, points, w="1u", l="0.13u", ng=1):
    """Polarity times vds, less vdss, of one kit device at each (vg, vd, vs), from operating points."""
    polarity = 1 if "nmos" in model else -1
    lines = ["* margins from operating points", f".lib {MODELS}/cornerMOSlv.lib mos_tt", ".temp 27",
             "Vg g 0 0", "Vd d 0 0", "Vs s 0 0", f"XM d g s s {model} w={w} l={l} ng={ng} m=1", ".control"]
    for vg, vd, vs in points:
        lines += [f"alter vg {vg}", f"alter vd {vd}", f"alter vs {vs}", "op", f"print @n.xm.n{model}[vdss]"]
    lines += [".endc", ".end"]
    run = spice.run("\n".join(lines) + "\n", folder, "margins").check()
    values = [float(value) for value in re.findall(r"\[vdss\] = (\S+)", run.output)]
    assert len(values) == len(points), run.output
    return [polarity * (vd - vs) - vdss for (_, vd, vs), vdss in zip(points, values)]


def read_run(run):
    probes, _ = tia_edge.match(tia_edge.read_cell(STANDIN.read_text()), tia_edge.load_wiring(WIRING))
    return tia_edge.read_waves(run.folder / "edge.txt", tia_edge.probe_vectors(probes))


def test_hand_values():
    # a first-order lag of a ramp trails it by tau
    ramp = [(0, 0), (1e-6, 1e-6)]
    assert first_order(ramp, 1e-9, 100e-9) == pytest.approx(100e-9 - 1e-9, rel=1e-9)
    assert first_order([(0, 1), (1, 1)], 0.5, 1) == pytest.approx(1)
    step = [(0, 0), (1e-15, 1), (1, 1)]
    assert first_order(step, 0.1, 0.1) == pytest.approx(1 - math.exp(-1), rel=1e-6)
    assert last_crossing(lambda t: math.exp(-t), 0.5, 0, 10) == pytest.approx(math.log(2), rel=1e-9)


# the stimulus

def test_stimulus_of_the_deck(tmp_path):
    run = run_edge(tmp_path, tfall="1n")
    waves = read_run(run)
    time, current = waves["time"], waves["@iin[current]"]
    up = (time >= START) & (time <= START + RISE)
    down = (time >= QUENCH) & (time <= QUENCH + 1e-9)
    assert current.max() == pytest.approx(PEAK, rel=1e-9)
    rise = np.interp([0.1 * PEAK, 0.9 * PEAK], current[up], time[up])
    assert rise[1] - rise[0] == pytest.approx(1.25e-9, rel=1e-6)
    assert tia_edge.timeline(time, current) == pytest.approx((START, QUENCH), rel=1e-9)
    assert QUENCH - (START + RISE) == pytest.approx(10e-9)
    fall = np.interp([0.9 * PEAK, 0.1 * PEAK], current[down][::-1], time[down][::-1])
    assert fall[1] - fall[0] == pytest.approx(0.8e-9, rel=1e-6)
    assert time[-1] == pytest.approx(END, rel=1e-9)
    assert np.diff(time).max() <= STEP * (1 + 1e-6)


# figures of the resistive stand-in

def test_good(tmp_path):
    run = run_edge(tmp_path)
    assert run.returncode == 0, run.output
    assert set(run.figures) == FIGURES, run.output

    rest = 300e-6 + IBIAS
    assert run.figure("i_rest_ua") == pytest.approx(rest * 1e6, rel=1e-4)
    assert run.figure("i_peak_ua") == pytest.approx((rest + 0.02 * PEAK) * 1e6, rel=1e-4)
    assert run.figure("surge_ua") == pytest.approx(0.02 * PEAK * 1e6, rel=1e-4)
    # the 0.5 ps pole of in rings by a few uA and uV under the trapezoidal rule after the quench
    assert run.figure("i_least_ua") == pytest.approx(rest * 1e6, abs=0.5)
    assert run.figure("in_peak_v") == pytest.approx(0.8 + 1.0 * PEAK, abs=1e-6)
    assert run.figure("in_margin_mv") == pytest.approx((1.2 - 0.813) * 1e3, abs=1e-3)
    assert run.figure("in_fall_mv") == pytest.approx(0, abs=0.01)

    # out leaves the band last, 0.1 ns fall and a 1.5 ps pole
    deviation = out_deviation(0.1e-9, 1.0, 10.0, 0.1e-12)
    expected = last_crossing(deviation, tia_edge.BAND, QUENCH, QUENCH + 1e-9) - QUENCH
    assert expected == pytest.approx(0.0938e-9, rel=1e-3)
    assert run.figure("recover_ns") == pytest.approx(expected * 1e9, abs=STEP * 1e9)


def test_row_fall_time_overrides_the_default(tmp_path):
    run = run_edge(tmp_path, tfall="1n")
    deviation = out_deviation(1e-9, 1.0, 10.0, 0.1e-12)
    expected = last_crossing(deviation, tia_edge.BAND, QUENCH, QUENCH + 2e-9) - QUENCH
    assert expected == pytest.approx(0.925e-9, rel=1e-3)
    assert run.figure("recover_ns") == pytest.approx(expected * 1e9, abs=STEP * 1e9)


def test_out_sets_the_recovery(tmp_path):
    # 10 ns pole: out does not reach its full swing in the hold, and takes about 40 ns to return
    rload, cpole = 100.0, 100e-12 - COUT
    run = run_edge(tmp_path, cell_rload=rload, cell_cpole=cpole, cell_gain=0.5)
    deviation = out_deviation(0.1e-9, 0.5, rload, cpole)
    expected = last_crossing(deviation, tia_edge.BAND, QUENCH, QUENCH + LATEST) - QUENCH
    assert 35e-9 < expected < 45e-9
    assert run.figure("recover_ns") == pytest.approx(expected * 1e9, abs=STEP * 1e9)


def test_in_sets_the_recovery(tmp_path):
    # a 50 mV bump of in, up in 1 ns and down in 1 ns, is back within 10 mV 1.8 ns after it starts
    run = run_edge(tmp_path, cell_ta=QUENCH + 10e-9, cell_tb=QUENCH + 30e-9, cell_db=0.05)
    assert run.figure("recover_ns") == pytest.approx(31.8, abs=STEP * 1e9)


@pytest.mark.parametrize("late", [-1e-9, 1e-9], ids=["inside", "past"])
def test_recovery_against_the_simulated_time(tmp_path, late):
    assert LATEST == pytest.approx(50e-9)
    run = run_edge(tmp_path, cell_tb=QUENCH + LATEST - 1.8e-9 + late, cell_db=0.05)
    if late < 0:
        assert run.figure("recover_ns") == pytest.approx(49, abs=STEP * 1e9)
    else:
        assert_no_figure(run, "do not stay within 10 mV")


def test_still_outside_at_the_end(tmp_path):
    run = run_edge(tmp_path, cell_tb=END - 1.5e-9, cell_db=0.05)
    assert_no_figure(run, "do not stay within 10 mV")


# supply current, peak at the quench or at the edge

@pytest.mark.parametrize("spikes", [(100e-6, 300e-6), (300e-6, 100e-6)], ids=["quench", "edge"])
def test_supply_peak(tmp_path, spikes):
    # spikes at the top of the edge and at the start of the quench, on the 260 uA that follow the input
    run = run_edge(tmp_path, tfall="1n", cell_te=START + RISE, cell_ie=spikes[0], cell_tq=QUENCH, cell_iq=spikes[1])
    assert run.figure("i_rest_ua") == pytest.approx(320, abs=0.01)
    assert run.figure("i_peak_ua") == pytest.approx(320 + 260 + 300, abs=0.5)
    assert run.figure("surge_ua") == pytest.approx(560, abs=0.5)


@pytest.mark.parametrize("dips", [(-100e-6, -50e-6), (-50e-6, -100e-6)], ids=["first", "second"])
def test_supply_least(tmp_path, dips):
    run = run_edge(tmp_path, cell_te=QUENCH + 20e-9, cell_ie=dips[0], cell_tq=QUENCH + 30e-9, cell_iq=dips[1])
    assert run.figure("i_least_ua") == pytest.approx(220, abs=0.5)


def test_supply_before_the_edge_ignored(tmp_path):
    run = run_edge(tmp_path, cell_te=2e-9, cell_ie=-200e-6, cell_tq=QUENCH + 30e-9, cell_iq=-50e-6)
    assert run.figure("i_least_ua") == pytest.approx(270, abs=0.5)
    assert run.figure("i_rest_ua") == pytest.approx(320, abs=0.01)


# in: peak, margin to the supply, fall after the quench

# 0.5 pF on in takes 25 uA, or 25 uV across 1 ohm, while the shape moves by 50 mV/ns
LOADED = 1.0 * CIN * 0.05e9


@pytest.mark.parametrize("bumps", [(0.03, 0.05), (0.05, 0.03)], ids=["second", "first"])
def test_in_peak_after_the_quench(tmp_path, bumps):
    run = run_edge(tmp_path, cell_ta=QUENCH + 20e-9, cell_da=bumps[0], cell_tb=QUENCH + 30e-9, cell_db=bumps[1])
    assert LOADED == pytest.approx(25e-6)
    assert run.figure("in_peak_v") == pytest.approx(0.85 - LOADED, abs=1e-6)
    assert run.figure("in_margin_mv") == pytest.approx((0.35 + LOADED) * 1e3, abs=1e-3)


def test_in_peak_in_the_hold(tmp_path):
    run = run_edge(tmp_path, cell_ta=QUENCH + 20e-9, cell_da=0.005)
    assert run.figure("in_peak_v") == pytest.approx(0.813, abs=1e-6)


@pytest.mark.parametrize("dips", [(-0.03, -0.05), (-0.05, -0.03)], ids=["second", "first"])
def test_in_fall_after_the_quench(tmp_path, dips):
    run = run_edge(tmp_path, cell_ta=QUENCH + 20e-9, cell_da=dips[0], cell_tb=QUENCH + 30e-9, cell_db=dips[1])
    assert run.figure("in_fall_mv") == pytest.approx((0.05 - LOADED) * 1e3, abs=1e-3)


def test_in_fall_ignores_the_hold(tmp_path):
    # a dip of 200 mV in the hold leaves in 187 mV below rest, before the quench
    run = run_edge(tmp_path, cell_ta=10e-9, cell_da=-0.2, cell_tb=QUENCH + 20e-9, cell_db=-0.03)
    assert run.figure("in_fall_mv") == pytest.approx((0.03 - 1.0 * CIN * 0.03e9) * 1e3, abs=1e-3)


@pytest.mark.parametrize("margin", [2e-3, -2e-3], ids=["inside", "past"])
def test_in_against_the_supply(tmp_path, margin):
    rin = (1.2 - margin - 0.8) / PEAK
    run = run_edge(tmp_path, cell_rin=rin)
    if margin > 0:
        assert run.figure("in_peak_v") == pytest.approx(1.198, abs=1e-6)
        assert run.figure("in_margin_mv") == pytest.approx(2, abs=1e-3)
    else:
        assert_no_figure(run, "above the supply")


# working point and rest before the edge

@pytest.mark.parametrize("vin, prints", [(0.19, False), (0.21, True), (1.16, False), (1.14, True)],
                         ids=["low_past", "low_inside", "high_past", "high_inside"])
def test_working_point(tmp_path, vin, prints):
    run = run_edge(tmp_path, cell_vin=vin)
    if prints:
        assert run.figure("in_peak_v") == pytest.approx(vin + PEAK, abs=1e-6)
    else:
        assert_no_figure(run, "input off its working point")


def test_working_point_follows_vtia(tmp_path):
    # 1.10 V lies inside the window at 1.2 V and outside it at 1.14 V
    assert run_edge(tmp_path / "tt", cell_vin=1.10).returncode == 0
    assert_no_figure(run_edge(tmp_path / "ss", vtia=1.14, cell_vin=1.10), "input off its working point")


@pytest.mark.parametrize("moved, prints", [(0.9e-3, True), (1.1e-3, False)], ids=["inside", "past"])
def test_in_settled(tmp_path, moved, prints):
    run = run_edge(tmp_path, cell_ta=1e-9, cell_da=moved)
    if prints:
        assert run.returncode == 0, run.output
    else:
        assert_no_figure(run, "in is not settled")


@pytest.mark.parametrize("moved, prints", [(0.9e-3, True), (1.1e-3, False)], ids=["inside", "past"])
def test_out_settled(tmp_path, moved, prints):
    run = run_edge(tmp_path, cell_idrift=moved / 10.0)
    if prints:
        assert run.returncode == 0, run.output
    else:
        assert_no_figure(run, "out is not settled")


# saturation margins

def test_bias_diode_margin_is_its_operating_point(tmp_path):
    # the diode carries the 20 uA reference alone, so its margin stays that of its operating point
    run = run_edge(tmp_path / "edge")
    gate = read_run(run)["v(ibias)"][0]
    expected = device_margins(tmp_path, "sg13_lv_pmos", [(gate, gate, 1.2)], w="8u", l="0.32u", ng=2)[0]
    assert 0.1 < expected < 0.6
    assert run.figure("sat_mb_mv") == pytest.approx(expected * 1e3, abs=0.01)


@pytest.mark.parametrize("dips", [(0.1, 0.2), (0.2, 0.1)], ids=["second", "first"])
def test_least_margin_in_the_edge(tmp_path, dips):
    run = run_edge(tmp_path, cell_t1=8e-9, cell_d1=dips[0], cell_t2=12e-9, cell_d2=dips[1],
                   cell_t3=QUENCH + 10e-9, cell_d3=0.35)
    expected = device_margins(tmp_path, "sg13_lv_nmos", [(0.6, 0.3, 0)])[0]
    assert run.figure("sat_md_mv") == pytest.approx(expected * 1e3, abs=0.01)


def test_margin_outside_the_edge_ignored(tmp_path):
    run = run_edge(tmp_path, cell_t1=1e-9, cell_d1=0.35, cell_t2=10e-9, cell_d2=0.1,
                   cell_t3=QUENCH + 10e-9, cell_d3=0.4)
    expected = device_margins(tmp_path, "sg13_lv_nmos", [(0.6, 0.4, 0)])[0]
    assert run.figure("sat_md_mv") == pytest.approx(expected * 1e3, abs=0.01)


def test_reversed_device_reads_negative(tmp_path):
    # the drain 0.1 V below the source: the model swaps the terminals, the bench keeps the table's
    run = run_edge(tmp_path / "edge", cell_t1=8e-9, cell_t2=10e-9, cell_d2=0.6, cell_t3=12e-9)
    expected = device_margins(tmp_path, "sg13_lv_nmos", [(0.6, -0.1, 0)])[0]
    assert expected < -0.1

    # at 0.6 V/ns on the drain the model's vdss trails its operating point by about 34 uV
    assert run.figure("sat_md_mv") == pytest.approx(expected * 1e3, abs=0.05)


def test_swapped_finger_reads_in_the_tables_sense(tmp_path):
    cell = STANDIN.read_text().replace(
        "XMD drain gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XMD1 drain gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
        "XMD2 vss gate drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1")
    assert "XMD2" in cell
    dips = {"cell_t1": 8e-9, "cell_t2": 10e-9, "cell_d2": 0.2, "cell_t3": 12e-9}
    run = run_script(tmp_path / "edge", cell, header(**{**DEFAULTS, **dips}))
    assert "MD is XMD1 XMD2" in run.output
    expected = device_margins(tmp_path, "sg13_lv_nmos", [(0.6, 0.3, 0)], w="0.5u")[0]
    assert run.figure("sat_md_mv") == pytest.approx(expected * 1e3, abs=0.01)


# missing and garbled cells

@pytest.mark.parametrize("name, reason", [
    ("cut_element.spice", "the simulation failed"),
    ("cut_header.spice", "tia has the ports in out vdd vss"),
    ("other_name.spice", "defines .subckt tia 0 times"),
    ("cut_device.spice", "a MOS device needs"),
])
def test_garbled_cell_prints_nothing(tmp_path, name, reason):
    assert_no_figure(run_edge(tmp_path, cell=CASES / name), reason)


def test_empty_cell_prints_nothing(tmp_path):
    assert_no_figure(run_edge(tmp_path, cell=""), "defines .subckt tia 0 times")


def test_missing_netlist_prints_nothing(tmp_path):
    run = run_script(tmp_path, STANDIN, header(**DEFAULTS),
                     environment={"SIGNOFF_NETLIST": str(tmp_path / "nowhere.spice")})
    assert_no_figure(run, "cannot read the netlist")


@pytest.mark.parametrize("setting", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_unset_setting_prints_nothing(tmp_path, setting):
    run = run_script(tmp_path, STANDIN, header(**DEFAULTS), environment={setting: None})
    assert_no_figure(run, f"{setting} is not set")


def test_missing_header_prints_nothing(tmp_path):
    run = run_script(tmp_path, STANDIN, header(**DEFAULTS),
                     environment={"SIGNOFF_HEADER": str(tmp_path / "nowhere.spice")})
    assert_no_figure(run, "no header at")


def test_transistor_missing_from_the_cell(tmp_path):
    wiring = tmp_path / "wiring.json"
    wiring.write_text('{"MB": ["ibias", "ibias", "vdd", "vdd"], "MX": ["x", "gate", "vss", "vss"]}')
    run = run_script(tmp_path / "edge", STANDIN, header(**DEFAULTS), wiring=wiring)
    assert_no_figure(run, "no device of tia takes the place of MX")


@pytest.mark.parametrize("text", ["", "{", '{"MB": ["ibias", "ibias", "vdd"]}', "[]"],
                         ids=["empty", "cut", "three_nets", "list"])
def test_garbled_wiring(tmp_path, text):
    wiring = tmp_path / "wiring.json"
    wiring.write_text(text)
    assert_no_figure(run_script(tmp_path / "edge", STANDIN, header(**DEFAULTS), wiring=wiring), "wiring table")


# finding the transistors

def tia_wiring():
    from blocks.tia.tia import WIRING
    return dict(WIRING)


def tia_schematic():
    from blocks.tia import tia
    return tia.schematic(tia.load())


def test_schematic_transistors_by_name():
    wiring = tia_wiring()
    probes, left = tia_edge.match(tia_edge.read_cell(tia_schematic()), wiring)
    assert [probe.transistor for probe in probes] == list(wiring)
    assert [probe.device.name for probe in probes] == [f"X{name}" for name in wiring]
    assert left == []
    assert all((probe.drain, probe.source) == (wiring[probe.transistor][0], wiring[probe.transistor][2])
               for probe in probes)


def test_extracted_transistors_by_nets():
    probes, left = tia_edge.match(tia_edge.read_cell((CASES / "extracted.spice").read_text()), tia_wiring())
    found = {}
    for probe in probes:
        found.setdefault(probe.transistor, []).append(probe)
    assert {name: [probe.device.name for probe in group] for name, group in found.items()} == {
        "MB": ["X0", "X1"], "M6": ["X2"], "M9": ["X3"], "M1": ["X4", "X5"], "M2": ["X6"], "M3": ["X7"],
        "M4": ["X8"], "M5": ["X9"], "M7": ["X10"], "M8": ["X11"], "M10": ["X13"]}
    assert [device.name for device in left] == ["X12"]

    # fingers listed source first still read from the table's drain
    assert [(probe.drain, probe.source) for probe in found["MB"]] == [("ibias", "vdd"), ("ibias", "vdd")]
    assert [(probe.drain, probe.source) for probe in found["M1"]] == [("in", "vss"), ("in", "vss")]
    assert (found["M6"][0].drain, found["M6"][0].source) == ("in__1", "vdd")

    vectors = tia_edge.probe_vectors(probes)
    assert "v(xdut.in__1)" in vectors
    assert "@n.xdut.x5.nsg13_lv_nmos[vdss]" in vectors
    assert "v(in)" not in vectors and "v(vdd)" not in vectors
    assert not any("vss" in vector for vector in vectors)


def test_transistor_in_a_subcell_fails():
    with pytest.raises(tia_edge.EdgeError, match="no device of tia takes the place of M1"):
        tia_edge.match(tia_edge.read_cell((CASES / "nested.spice").read_text()), tia_wiring())


def test_same_nets_twice_fails():
    wiring = {"MA": ["d", "g", "s", "s"], "MB": ["s", "g", "d", "d"]}
    with pytest.raises(tia_edge.EdgeError, match="MA and MB have the same gate, drain and source nets"):
        tia_edge.match([], wiring)


def test_empty_wiring_fails():
    with pytest.raises(tia_edge.EdgeError, match="names no transistor"):
        tia_edge.match([], {})


def test_subckt_inside_tia_fails():
    text = ".subckt tia in out vdd vss ibias\n.subckt inner a b\n.ends inner\n.ends tia\n"
    with pytest.raises(tia_edge.EdgeError, match="a .subckt opens inside tia"):
        tia_edge.read_cell(text)


def test_tia_without_ends_fails():
    with pytest.raises(tia_edge.EdgeError, match="has no .ends"):
        tia_edge.read_cell(".subckt tia in out vdd vss ibias\nR1 in out 1\n")


# the deck as the script writes it

def test_header_last_and_includes_resolved(tmp_path):
    template = "* title\n.param tfall=0.1n\n.include tests/cases/tia_edge/wiring.json\n.include edge_probes.ctl\n" \
               "R1 a 0 1\n.end\n"
    deck = tia_edge.testbench(template, tmp_path / "cells.spice", tmp_path / "header.spice").splitlines()
    assert deck[0] == "* title"
    assert deck[1] == f'.include "{tmp_path / "cells.spice"}"'
    assert deck[-2:] == [f'.include "{tmp_path / "header.spice"}"', ".end"]
    assert f'.include "{REPO / "tests/cases/tia_edge/wiring.json"}"' in deck
    assert ".include edge_probes.ctl" in deck
    assert "R1 a 0 1" in deck


def test_deck_carries_no_layout_estimate(tmp_path):
    # the extracted netlist brings its own wiring, so an estimate in the deck would count it twice
    deck = tia_edge.testbench(tia_edge.DECK.read_text(), tmp_path / "cells.spice", tmp_path / "header.spice")
    includes = [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [f'"{tmp_path / "cells.spice"}"', "edge_probes.ctl", f'"{tmp_path / "header.spice"}"']
    assert "estimate" not in deck.lower() and "$ROOT" not in deck
    assert not re.search(r"^C\S* xdut\.", deck, re.M | re.I)


@pytest.mark.parametrize("template, reason", [("R1 a 0 1\n.end\n", "no title line"),
                                              ("* title\nR1 a 0 1\n", "no .end")])
def test_deck_without_title_or_end_fails(tmp_path, template, reason):
    with pytest.raises(tia_edge.EdgeError, match=reason):
        tia_edge.testbench(template, tmp_path / "cells.spice", tmp_path / "header.spice")


# the real tia at tt

def tt_header():
    lines = ["* tt", f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ",
             ".temp 27", ".param vdd=3.3", ".param vtia=1.2"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def real_tia(tmp_path_factory):
    folder = tmp_path_factory.mktemp("real_tia")
    cell = tia_schematic()
    run = run_script(folder, cell, tt_header(), wiring=None)
    return run, cell, folder


def test_real_tia_prints_every_transistor(real_tia):
    run, _, _ = real_tia
    names = {f"sat_{name.lower()}_mv" for name in tia_wiring()}
    assert names <= set(run.figures), run.output
    assert run.figure("surge_ua") > 0


def test_real_tia_surge_against_a_plain_transient(real_tia):
    run, cell, folder = real_tia
    (folder / "plain").mkdir()
    (folder / "plain/cells.spice").write_text(cell)
    (folder / "plain/header.spice").write_text(tt_header())
    body = (CASES / "plain_surge.sp").read_text().splitlines()
    deck = "\n".join([body[0], ".include header.spice", ".include cells.spice", *body[1:]]) + "\n"
    plain = spice.run(deck, folder / "plain", "plain").check()
    values = dict(re.findall(r"^(\w+_ua) = (\S+)$", plain.output, re.M))
    assert run.figure("i_rest_ua") == pytest.approx(float(values["rest_ua"]), rel=1e-6)
    assert run.figure("surge_ua") == pytest.approx(float(values["surge_ua"]), rel=1e-4)
    assert 200 < run.figure("surge_ua") < 5000


def test_real_tia_rest_margins_match_the_operating_point(real_tia):
    run, cell, folder = real_tia
    wiring = tia_wiring()
    probes, _ = tia_edge.match(tia_edge.read_cell(cell), wiring)
    waves = tia_edge.read_waves(run.folder / "edge.txt", tia_edge.probe_vectors(probes))
    rest = np.flatnonzero(waves["time"] <= START)[-1]
    assert waves["time"][rest] == pytest.approx(START, rel=1e-9)

    # operating point of the same netlist, with the deck's sources and no input
    (folder / "op").mkdir()
    (folder / "op/cells.spice").write_text(cell)
    (folder / "op/header.spice").write_text(tt_header())
    lines = ["* operating point of the tia at rest", ".include header.spice", ".include cells.spice",
             "Vtia vdd 0 {vtia}", "Ibias ibias 0 20u", "Vsub sub! 0 0", "Cin in 0 0.5p", "Cout out 0 50f",
             "Xdut in out vdd 0 ibias tia", ".control", "op"]
    vectors = ["v(in)", "v(vdd)"] + tia_edge.probe_vectors(probes)
    lines += [f"print {vector}" for vector in vectors] + [".endc", ".end"]
    op = spice.run("\n".join(lines) + "\n", folder / "op", "op").check()
    printed = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", op.output, re.M)}
    assert set(vectors) <= set(printed), op.output

    at_rest = {name: wave[rest:rest + 1] for name, wave in waves.items()}
    from_op = {**at_rest, **{name: np.array([printed[name]]) for name in vectors}}
    for probe in probes:
        margins = [tia_edge.saturation(data, [probe], np.array([True]))[probe.transistor]
                   for data in (at_rest, from_op)]
        assert margins[0] == pytest.approx(margins[1], abs=1e-5), probe.transistor


# reading the transient

def test_timeline_from_the_input():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    assert tia_edge.timeline(time, np.array([0, 0, 1, 2, 2, 1, 0.0])) == (1, 4)


@pytest.mark.parametrize("current, reason", [
    ([0, 0, 0, 0, 0.0], "never rises"),
    ([1, 2, 2, 1, 0.0], "does not start before the edge"),
    ([0, 1, 2, 2, 2.0], "end after the quench"),
], ids=["flat", "no_lead", "no_quench"])
def test_timeline_fails(current, reason):
    with pytest.raises(tia_edge.EdgeError, match=reason):
        tia_edge.timeline(np.arange(5.0), np.array(current))


def test_reentry_interpolates_and_stops_at_the_end():
    time = np.array([0.0, 1.0, 2.0])
    deviation = np.array([0.05, 0.03, 0.0])
    assert tia_edge.reentry(time, deviation, 1) == pytest.approx(1 + 0.02 / 0.03)
    assert tia_edge.reentry(time, deviation, 2) == 2.0


def write_waves(path, heading, rows):
    path.write_text("\n".join([heading] + [" ".join(str(value) for value in row) for row in rows]) + "\n")


HEADING = " ".join(tia_edge.FIXED + ["v(xdut.g)"])
ROW = [1.2, 0.7, 0.01, -4e-4, 0, 0.4]


def test_read_waves(tmp_path):
    write_waves(tmp_path / "edge.txt", HEADING.upper(), [[0] + ROW, [1e-9] + ROW])
    waves = tia_edge.read_waves(tmp_path / "edge.txt", ["v(xdut.g)"])
    assert list(waves) == tia_edge.FIXED + ["v(xdut.g)"]
    assert waves["v(xdut.g)"].tolist() == [0.4, 0.4]


@pytest.mark.parametrize("heading, rows, reason", [
    (HEADING.replace("v(xdut.g)", "v(xdut.p)"), [[0] + ROW, [1e-9] + ROW], "does not have the columns"),
    (HEADING, [[0] + ROW, [1e-9] + ROW[:-1]], "holds 6 values, not 7"),
    (HEADING, [[0] + ROW, ["1e-9x"] + ROW], "is not a row of numbers"),
    (HEADING, [[0] + ROW, [1e-9] + ROW[:-1] + ["nan"]], "not finite"),
    (HEADING, [[0] + ROW], "fewer than two rows"),
    (HEADING, [[1e-9] + ROW, [1e-9] + ROW], "does not rise"),
], ids=["columns", "short", "text", "nan", "one_row", "time"])
def test_read_waves_fails(tmp_path, heading, rows, reason):
    write_waves(tmp_path / "edge.txt", heading, rows)
    with pytest.raises(tia_edge.EdgeError, match=reason):
        tia_edge.read_waves(tmp_path / "edge.txt", ["v(xdut.g)"])


def test_read_waves_without_file(tmp_path):
    with pytest.raises(tia_edge.EdgeError, match="no transient result"):
        tia_edge.read_waves(tmp_path / "edge.txt", [])
