import math
import re
from pathlib import Path

import pytest

from benchrun import assert_no_figure, run_bench

REPO = Path(__file__).resolve().parents[1]
BENCHES = REPO / "benches"
CASES = REPO / "tests/cases/tia_benches"
IDEAL = CASES / "ideal.spice"
INDUCTIVE = CASES / "inductive.spice"

CIN = 0.5e-12
COUT = 50e-15
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
NOISE_BAND = (10e3, 10e9)
EDGE_SLOPE = 13e-3 / 1.5625
THRESHOLD_CURRENT = 1.65e-3

FIGURES = {
    "tia_op": {"itia_ua", "vin_v", "vout_v"},
    "tia_ac": {"bw_ghz", "zt_ohm"},
    "tia_zin": {"zin_max_ohm", "zin_tia_max_ohm", "rin_1khz_ohm"},
    "tia_jitter": {"jitter_ps", "noise_uv", "noise_sum_uv", "slope_v_per_ns", "slope_fit_v_per_ns",
                   "vth_v", "jitter_noload_ps", "noise_noload_uv", "noise_sum_noload_uv",
                   "slope_noload_v_per_ns", "slope_fit_noload_v_per_ns"},
}

STANDIN = {"cell_vin": 0.8, "cell_rin": 50.0, "cell_gain": 1.0, "cell_irest": 0.5e-3,
           "cell_rload": 100.0, "cell_cpole": 0.5e-12, "cell_isupply": 300e-6}


def run_tia(bench, folder, cell=IDEAL, vtia=1.2, **values):
    params = {"vdd": 3.3, "vtia": vtia, **STANDIN, **values}
    return run_bench(BENCHES / f"{bench}.sp", cell, params, folder)


def assert_printed(run, bench):
    assert run.returncode == 0, run.output
    assert FIGURES[bench] <= set(run.figures), run.output


# hand values

def pole_hz(r, c):
    return 1 / (2 * math.pi * r * c)


def hand_bw(f1, f2):
    """-3 dB frequency of two real poles, from (1 + f^2/f1^2)(1 + f^2/f2^2) = 2."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    return math.sqrt(2 / (b + math.sqrt(b * b + 4 * a)))


def output_pole_for_bw(target, f1):
    return target / math.sqrt(2 / (1 + (target / f1) ** 2) - 1)


def input_poles(rin, rload, cpole):
    return pole_hz(rin, CIN), pole_hz(rload, cpole + COUT)


def impedance(f, rin, lin, cin):
    tia = rin + 2j * math.pi * f * lin
    if cin == 0:
        return tia
    return 1 / (1 / tia + 2j * math.pi * f * cin)


def largest_impedance(rin, lin, cin, start=1e3, stop=1e9, per_decade=20000):
    decades = math.log10(stop / start)
    points = int(decades * per_decade) + 1
    return max(abs(impedance(start * 10 ** (k / per_decade), rin, lin, cin)) for k in range(points))


def hand_noise(rload, ctotal):
    fp = pole_hz(rload, ctotal)
    low, high = NOISE_BAND
    band = fp * (math.atan(high / fp) - math.atan(low / fp))
    return math.sqrt(4 * BOLTZMANN * KELVIN * rload * band)


def test_hand_values():
    assert hand_bw(1e9, 1e15) == pytest.approx(1e9, rel=1e-6)
    assert hand_bw(1e9, 1e9) == pytest.approx(0.6436e9, rel=1e-4)
    assert hand_bw(6.3662e9, output_pole_for_bw(0.99e9, 6.3662e9)) == pytest.approx(0.99e9, rel=1e-9)
    # a pole far above the band leaves the white density times the band width
    white = math.sqrt(4 * BOLTZMANN * KELVIN * 100 * (NOISE_BAND[1] - NOISE_BAND[0]))
    assert hand_noise(100, 1e-18) == pytest.approx(white, rel=1e-4)


# tia_op

def test_op_good(tmp_path):
    run = run_tia("tia_op", tmp_path)
    assert_printed(run, "tia_op")
    assert run.figure("itia_ua") == pytest.approx(320, rel=1e-6)
    assert run.figure("vin_v") == pytest.approx(0.8, rel=1e-6)
    assert run.figure("vout_v") == pytest.approx(0.05, rel=1e-6)


def test_op_reference_counted_once(tmp_path):
    # 480 uA in the cell plus the 20 uA reference is exactly the limit, never 520 uA
    run = run_tia("tia_op", tmp_path, cell_isupply=480e-6)
    assert run.figure("itia_ua") == pytest.approx(500, rel=1e-6)


def test_op_current_past_limit(tmp_path):
    run = run_tia("tia_op", tmp_path, cell_isupply=481e-6)
    assert run.figure("itia_ua") == pytest.approx(501, rel=1e-6)
    assert run.figure("itia_ua") > 500


# tia_ac

def test_ac_good(tmp_path):
    run = run_tia("tia_ac", tmp_path)
    assert_printed(run, "tia_ac")
    expected = hand_bw(*input_poles(50, 100, 0.5e-12))
    assert expected == pytest.approx(2.4826e9, rel=1e-4)
    assert run.figure("bw_ghz") == pytest.approx(expected / 1e9, rel=0.01)
    assert run.figure("zt_ohm") == pytest.approx(100, rel=1e-4)


def test_ac_single_pole_is_minus_3db(tmp_path):
    # the -6 dB point of this pole would read sqrt(3) times higher
    rload, cpole = 200, 0.75e-12
    run = run_tia("tia_ac", tmp_path, cell_rin=0.01, cell_rload=rload, cell_cpole=cpole)
    expected = pole_hz(rload, cpole + COUT)
    assert run.figure("bw_ghz") == pytest.approx(expected / 1e9, rel=0.01)
    assert run.figure("bw_ghz") < 1.2 * expected / 1e9


def test_ac_unit_source_reads_ohm(tmp_path):
    run = run_tia("tia_ac", tmp_path, cell_gain=2.0, cell_rload=60.0, cell_cpole=0.2e-12)
    assert run.figure("zt_ohm") == pytest.approx(120, rel=1e-4)


def test_ac_bandwidth_past_limit(tmp_path):
    rin, rload = 20.0, 150.0
    fin = pole_hz(rin, CIN)
    cpole = 1 / (2 * math.pi * rload * output_pole_for_bw(0.99e9, fin)) - COUT
    run = run_tia("tia_ac", tmp_path, cell_rin=rin, cell_rload=rload, cell_cpole=cpole)
    assert run.figure("bw_ghz") == pytest.approx(0.99, rel=2e-3)
    assert run.figure("bw_ghz") < 1.0


def test_ac_no_corner_below_100ghz(tmp_path):
    run = run_tia("tia_ac", tmp_path, cell_rin=1.0, cell_gain=10.0, cell_rload=10.0, cell_cpole=0)
    assert_no_figure(run)
    assert "no -3 dB point below 100 GHz" in run.output


@pytest.mark.parametrize("gain", [0.0, -1.0], ids=["dead", "reversed"])
def test_ac_without_transimpedance(tmp_path, gain):
    run = run_tia("tia_ac", tmp_path, cell_gain=gain)
    assert_no_figure(run)
    assert "no transimpedance at 1 kHz" in run.output


# tia_ac_ldo

LDO = CASES / "ldo.spice"
LDO_STANDIN = {"ldo_gain": 2.0, "ldo_rout": 10.0}


def run_on_ldo(folder, **values):
    params = {"vdd": 3.3, **STANDIN, **LDO_STANDIN, **values}
    return run_bench(BENCHES / "tia_ac_ldo.sp", IDEAL.read_text() + LDO.read_text(), params, folder)


def test_ac_on_ldo_good(tmp_path):
    run = run_on_ldo(tmp_path)
    assert run.returncode == 0, run.output
    # the stand-in draws its 300 uA and the 20 uA reference from the ldo's output
    assert run.figure("vdd_v") == pytest.approx(1.2 - 320e-6 * 10.0, abs=1e-5)
    assert run.figure("bw_ghz") == pytest.approx(hand_bw(*input_poles(50, 100, 0.5e-12)) / 1e9, rel=0.01)
    assert run.figure("zt_ohm") == pytest.approx(100, rel=1e-4)


def test_ac_on_ldo_against_tia_ac(tmp_path):
    on_ldo = run_on_ldo(tmp_path / "ldo", cell_rload=150.0, cell_cpole=0.3e-12)
    alone = run_tia("tia_ac", tmp_path / "alone", cell_rload=150.0, cell_cpole=0.3e-12)
    assert on_ldo.figure("bw_ghz") == pytest.approx(alone.figure("bw_ghz"), rel=1e-4)


def test_ac_on_ldo_bandwidth_past_limit(tmp_path):
    rin, rload = 20.0, 150.0
    cpole = 1 / (2 * math.pi * rload * output_pole_for_bw(0.99e9, pole_hz(rin, CIN))) - COUT
    run = run_on_ldo(tmp_path, cell_rin=rin, cell_rload=rload, cell_cpole=cpole)
    assert run.figure("bw_ghz") == pytest.approx(0.99, rel=2e-3)
    assert run.figure("bw_ghz") < 1.0


def test_ac_on_ldo_input_too_close_to_the_supply(tmp_path):
    # 0.84 V from the ldo leaves the input, held at 0.8 V, within 50 mV of it
    run = run_on_ldo(tmp_path, ldo_gain=1.4)
    assert_no_figure(run)
    assert "input off its working point" in run.output


# tia_zin

def test_zin_good(tmp_path):
    run = run_tia("tia_zin", tmp_path)
    assert_printed(run, "tia_zin")
    assert run.figure("zin_max_ohm") == pytest.approx(largest_impedance(50, 0, CIN), rel=0.01)
    assert run.figure("zin_tia_max_ohm") == pytest.approx(50, rel=1e-4)
    assert run.figure("rin_1khz_ohm") == pytest.approx(50, rel=1e-4)


def test_zin_peak_and_capacitor_removed(tmp_path):
    # resonance near 800 MHz with the 0.5 pF, a rise to 1 GHz without it
    run = run_tia("tia_zin", tmp_path, cell=INDUCTIVE, cell_rin=150.0, cell_lin=80e-9)
    with_cin = largest_impedance(150, 80e-9, CIN)
    alone = abs(impedance(1e9, 150, 80e-9, 0))
    assert with_cin == pytest.approx(1139.5, rel=1e-3)
    assert alone == pytest.approx(524.6, rel=1e-3)
    assert run.figure("zin_max_ohm") == pytest.approx(with_cin, rel=0.01)
    assert run.figure("zin_tia_max_ohm") == pytest.approx(alone, rel=0.01)
    assert run.figure("rin_1khz_ohm") == pytest.approx(150, rel=1e-4)


def test_zin_past_limit(tmp_path):
    run = run_tia("tia_zin", tmp_path, cell_rin=301.0)
    assert run.figure("zin_max_ohm") == pytest.approx(301, rel=1e-3)
    assert run.figure("zin_tia_max_ohm") == pytest.approx(301, rel=1e-4)
    assert run.figure("zin_max_ohm") > 300


def test_rin_past_limit(tmp_path):
    run = run_tia("tia_zin", tmp_path, cell_rin=4.9)
    assert run.figure("rin_1khz_ohm") == pytest.approx(4.9, rel=1e-4)
    assert run.figure("rin_1khz_ohm") < 5


def test_rin_negative_keeps_sign(tmp_path):
    run = run_tia("tia_zin", tmp_path, cell_rin=-20.0)
    assert run.figure("rin_1khz_ohm") == pytest.approx(-20, rel=1e-4)
    assert run.figure("zin_max_ohm") == pytest.approx(20, rel=1e-3)
    assert run.figure("zin_tia_max_ohm") == pytest.approx(20, rel=1e-4)


# tia_jitter

JITTER = {"cell_rin": 5.0, "cell_rload": 100.0, "cell_cpole": 0.1e-12}


def test_jitter_good(tmp_path):
    run = run_tia("tia_jitter", tmp_path, **JITTER)
    assert_printed(run, "tia_jitter")
    assert "TEMP = 27.000000" in run.output

    slope = 100 * EDGE_SLOPE
    noise = hand_noise(100, 0.1e-12 + COUT)
    noise_alone = hand_noise(100, 0.1e-12)
    assert slope == pytest.approx(0.832, rel=1e-9)
    assert noise == pytest.approx(115.29e-6, rel=1e-3)
    assert noise_alone == pytest.approx(121.65e-6, rel=1e-3)

    assert run.figure("vth_v") == pytest.approx(0.05 + 100 * THRESHOLD_CURRENT, rel=1e-4)
    assert run.figure("noise_uv") == pytest.approx(noise * 1e6, rel=0.05)
    assert run.figure("noise_noload_uv") == pytest.approx(noise_alone * 1e6, rel=0.05)
    assert run.figure("slope_v_per_ns") == pytest.approx(slope, rel=0.05)
    assert run.figure("slope_noload_v_per_ns") == pytest.approx(slope, rel=0.05)
    assert run.figure("jitter_ps") == pytest.approx(noise / slope * 1e3, rel=0.05)
    assert run.figure("jitter_noload_ps") == pytest.approx(noise_alone / slope * 1e3, rel=0.05)


def test_jitter_noise_sums_agree(tmp_path):
    run = run_tia("tia_jitter", tmp_path, **JITTER)
    for total, summed in (("noise_uv", "noise_sum_uv"), ("noise_noload_uv", "noise_sum_noload_uv")):
        assert run.figure(summed) == pytest.approx(run.figure(total), rel=0.02)
    for difference, fit in (("slope_v_per_ns", "slope_fit_v_per_ns"),
                            ("slope_noload_v_per_ns", "slope_fit_noload_v_per_ns")):
        assert run.figure(fit) == pytest.approx(run.figure(difference), rel=0.01)
    jitter = run.figure("noise_uv") * 1e-6 / run.figure("slope_v_per_ns") * 1e3
    assert run.figure("jitter_ps") == pytest.approx(jitter, rel=1e-4)


def test_jitter_slope_follows_transimpedance(tmp_path):
    run = run_tia("tia_jitter", tmp_path, cell_rin=5.0, cell_gain=2.0, cell_rload=60.0, cell_cpole=0.1e-12)
    assert run.figure("slope_v_per_ns") == pytest.approx(120 * EDGE_SLOPE, rel=0.05)
    assert run.figure("vth_v") == pytest.approx(0.03 + 120 * THRESHOLD_CURRENT, rel=1e-4)


def test_jitter_out_never_reaches_threshold(tmp_path):
    # 100 us at out, so the edge moves it by microvolts in 11 ns
    run = run_tia("tia_jitter", tmp_path, cell_rin=5.0, cell_cpole=1e-6)
    assert_no_figure(run)
    assert "out never reaches" in run.output


def test_jitter_dead_output(tmp_path):
    run = run_tia("tia_jitter", tmp_path, cell_gain=0.0)
    assert_no_figure(run)
    assert "does not raise out" in run.output


# working point of the input

@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("vin", [0.19, 1.16], ids=["low", "high"])
def test_input_off_point_prints_nothing(tmp_path, bench, vin):
    run = run_tia(bench, tmp_path, cell_vin=vin, **JITTER)
    assert_no_figure(run)
    assert "input off its working point" in run.output


@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("vin", [0.21, 1.14], ids=["low", "high"])
def test_input_inside_window_prints(tmp_path, bench, vin):
    assert_printed(run_tia(bench, tmp_path, cell_vin=vin, **JITTER), bench)


def test_window_follows_vtia(tmp_path):
    # 1.10 V lies inside the window at 1.2 V and outside it at 1.14 V
    assert_printed(run_tia("tia_op", tmp_path / "tt", cell_vin=1.10), "tia_op")
    assert_no_figure(run_tia("tia_op", tmp_path / "ss", vtia=1.14, cell_vin=1.10))


# no layout estimate in the decks

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_deck_carries_no_layout_estimate(bench):
    # the extracted netlist brings its own wiring, so an estimate in the deck would count it twice
    text = (BENCHES / f"{bench}.sp").read_text()
    assert not [line for line in text.splitlines() if line.strip().lower().startswith(".include")]
    assert "estimate" not in text.lower() and "$ROOT" not in text
    assert not re.search(r"^C\S* xdut\.", text, re.M | re.I)


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_figures_do_not_follow_root(tmp_path, monkeypatch, bench):
    # the sign-off sets ROOT to the checkout, which must not bring the layout estimate back
    monkeypatch.setenv("ROOT", str(REPO))
    at_checkout = run_tia(bench, tmp_path / "checkout", **JITTER)
    monkeypatch.setenv("ROOT", str(tmp_path / "empty"))
    elsewhere = run_tia(bench, tmp_path / "elsewhere", **JITTER)
    assert_printed(at_checkout, bench)
    assert at_checkout.figures == elsewhere.figures


# missing and garbled stand-ins

@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("name", ["cut_element.spice", "cut_header.spice", "other_name.spice"])
def test_garbled_cell_prints_nothing(tmp_path, bench, name):
    assert_no_figure(run_bench(BENCHES / f"{bench}.sp", CASES / name, {"vdd": 3.3, "vtia": 1.2}, tmp_path))


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_cell_prints_nothing(tmp_path, bench):
    assert_no_figure(run_bench(BENCHES / f"{bench}.sp", "", {"vdd": 3.3, "vtia": 1.2}, tmp_path))
