import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches/tia_loop.py"
CASES = REPO / "tests/cases/tia_loop"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"

spec = importlib.util.spec_from_file_location("tia_loop", SCRIPT)
tia_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tia_loop)

FINGERS = [f"X{index}" for index in range(8)]


def case(name):
    return (CASES / f"{name}.spice").read_text()


def cell_lines(text):
    start = text.index(".subckt tia")
    return text[start:text.index(".ends", start)].splitlines()


def device_line(text, name):
    return next(line for line in cell_lines(text) if line.split()[0] == name)


def rewrite_fails(text, width=40.0):
    with pytest.raises(tia_loop.ProbeError) as failure:
        tia_loop.rewrite(text, width)
    return str(failure.value)


# rewriting

def test_schematic_m1_moved():
    text, moved = tia_loop.rewrite(case("schematic"), 40.0)

    assert [device.name for device in moved] == ["XM1"]
    assert sum(device.width_um() for device in moved) == pytest.approx(40.0)
    assert device_line(text, "XM1").split()[1:5] == ["in", "g_loop", "vss", "vss"]
    assert cell_lines(text)[0] == ".subckt tia in out vdd vss ibias g g_loop"


def test_m5_and_other_cells_stay_on_g():
    text, _ = tia_loop.rewrite(case("schematic"), 40.0)

    assert device_line(text, "XM5").split()[1:5] == ["m5d", "g", "vss", "vss"]
    assert device_line(text, "XR1").split()[1:3] == ["g", "vss"]
    assert device_line(text, "C1").split()[1:3] == ["in", "g"]
    mirror = text[text.index(".subckt mirror"):]
    assert "XM1 in g vss vss sg13_lv_nmos" in mirror
    assert text.count("g_loop") == 2


def test_alternating_fingers_all_moved():
    text, moved = tia_loop.rewrite(case("fingers_alternating"), 40.0)

    assert [device.name for device in moved] == FINGERS
    for name in FINGERS:
        assert device_line(text, name).split()[2] == "g_loop"
    assert device_line(text, "X1").split()[1:4] == ["vss", "g_loop", "in"]
    for name in ["X10", "X11"]:
        assert device_line(text, name).split()[2] == "g"


def test_reordered_ports_connected_by_name():
    text, _ = tia_loop.rewrite(case("fingers_alternating"), 40.0)
    assert cell_lines(text)[0] == ".subckt tia in out vdd vss ibias g g_loop"


def test_swapped_fingers_all_moved():
    text, moved = tia_loop.rewrite(case("fingers_swapped"), 40.0)

    assert [device.name for device in moved] == FINGERS
    assert all(device_line(text, name).split()[1:4] == ["vss", "g_loop", "in"] for name in FINGERS)


def test_continuation_lines_parsed_and_moved():
    text, moved = tia_loop.rewrite(case("continuation"), 40.0)

    assert [device.name for device in moved] == ["X0", "X1"]
    assert sum(device.width_um() for device in moved) == pytest.approx(40.0)
    assert device_line(text, "X1").split()[1:6] == ["vss", "g_loop", "in", "vss", "sg13_lv_nmos"]
    assert device_line(text, "X2").split()[2] == "g"
    assert not any(line.startswith("+") for line in cell_lines(text))


# wrong netlists

def test_m1_missing_fails():
    assert "no device of tia has its gate on g" in rewrite_fails(case("m1_missing"))


def test_finger_left_unmoved_fails():
    message = rewrite_fails(case("finger_unmoved"))
    assert "left unbroken: X7" in message
    assert "add up to 35 um" in message


def test_device_left_across_g_and_in_fails():
    message = rewrite_fails(case("device_left"))
    assert "left unbroken: X13" in message
    assert "add up to" not in message


def test_garbled_line_fails():
    assert "not understood: @@@ g_0 Rw3 ??" in rewrite_fails(case("garbled"))


@pytest.mark.parametrize("line", [
    "w=5u l=0.13u",
    "X20 in g vss sg13_lv_nmos w=5u l=0.13u",
    "X20 in g vss vss vss sg13_lv_nmos w=5u",
    "X20 m5d g vss vss sg13_lv_nmos w=5u l",
    ".include other.spice",
    "Q1 in g vss npn",
], ids=["lost_plus", "three_nodes", "five_nodes", "bare_field", "include", "unknown_element"])
def test_unparsed_line_fails(line):
    text = case("schematic").replace("C1 in g 70f", f"C1 in g 70f\n{line}")
    rewrite_fails(text)


def test_unreadable_width_of_m1_fails():
    text = case("schematic").replace("w=40u l=0.13u ng=8", "w=forty l=0.13u ng=8", 1)
    assert "w of XM1 is not a number" in rewrite_fails(text)


@pytest.mark.parametrize("text", [
    "* no tia here\n.subckt other a b\nR1 a b 1k\n.ends\n",
    ".subckt tia in out vdd vss ibias\nXM1 in g vss vss sg13_lv_nmos w=40u l=0.13u\n",
], ids=["no_cell", "no_ends"])
def test_cell_missing_or_open_fails(text):
    rewrite_fails(text)


def test_extra_port_fails():
    text = case("schematic").replace(".subckt tia in out vdd vss ibias", ".subckt tia in out vdd vss ibias body")
    assert "ports" in rewrite_fails(text)


def test_gate_piece_wired_to_nothing_fails():
    text = case("schematic").replace("XM1 in g vss", "XM1 in__label0xt1 g__label2xt0 vss")
    assert "the gates of M1 on g__label2xt0 are wired to no other piece of g" in rewrite_fails(text)


@pytest.mark.parametrize("name", ["fingers_alternating", "pieces"])
@pytest.mark.parametrize("ratio, passes", [(1.0102, False), (1.0098, True), (0.9898, False), (0.9902, True)],
                         ids=["wide_past", "wide_inside", "narrow_past", "narrow_inside"])
def test_width_check_limits(name, ratio, passes):
    # the netlist holds 40 um, so the sizes table says 40 / ratio
    if passes:
        tia_loop.rewrite(case(name), 40.0 / ratio)
    else:
        assert "add up to 40 um" in rewrite_fails(case(name), 40.0 / ratio)


def test_whole_nets_change_only_at_the_gates_of_m1():
    for name in ["schematic", "fingers_alternating", "fingers_swapped", "kit_loop"]:
        before = [line for line in cell_lines(case(name))[1:] if line.strip() and not line.startswith("*")]
        split = tia_loop.break_loop(case(name), 40.0)
        after = cell_lines(split.cells)[1:]
        moved = {device.name for device in split.moved}

        assert split.driven == [] and split.rewired == []
        assert len(after) == len(before)
        for old, new in zip(before, after):
            fields = old.split()
            if fields[0] in moved:
                fields[2] = "g_loop"
            assert new.split() == fields


# netlists extracted with resistance, whose nets come in pieces

PIECES_DRIVEN = ["g__label2xn0", "g__label2xt0", "g__label2xt1"]


def element(text, name):
    return next(line.split() for line in cell_lines(text) if line.split()[0] == name)


def test_pieces_m1_moved_with_its_wiring():
    split = tia_loop.break_loop(case("pieces"), 40.0)
    text = split.cells

    assert [device.name for device in split.moved] == ["X0", "X1"]
    assert split.driven == PIECES_DRIVEN
    assert element(text, "X0")[1:5] == ["in__label1xt0", "g_loop__label2xt0", "vss__label0xt0", "vss__label0xt1"]
    assert element(text, "X1")[1:5] == ["vss__label0xt2", "g_loop__label2xt1", "in__label1xt1", "vss__label0xt1"]
    assert element(text, "Rw0") == ["Rw0", "g_loop", "g_loop__label2xn0", "6.2"]
    assert element(text, "Rw1") == ["Rw1", "g_loop__label2xn0", "g_loop__label2xt0", "52.2"]
    assert element(text, "Rw2") == ["Rw2", "g_loop__label2xt0", "g_loop__label2xt1", "42.4"]
    assert cell_lines(text)[0] == ".subckt tia in out vdd vss ibias g g_loop"


def test_pieces_trunk_under_c1_and_r1_stays():
    split = tia_loop.break_loop(case("pieces"), 40.0)

    for name in ["X2", "X3", "X5", "X6", "Rw3", "Rw4", "Rw5", "Rw7", "Rw8", "Cw2", "Cw3"]:
        assert element(split.cells, name) == element(case("pieces"), name)
    assert element(split.cells, "Rw6") == ["Rw6", "g_loop", "g_loop__label2xn0", "23.9"]
    assert split.rewired == [("Rw6", "g__label2xn1")]


def test_pieces_every_element_kept_once():
    before = [line.split() for line in cell_lines(case("pieces"))[1:]]
    after = [line.split() for line in cell_lines(tia_loop.rewrite(case("pieces"), 40.0)[0])[1:]]

    assert [fields[0] for fields in after] == [fields[0] for fields in before]
    for old, new in zip(before, after):
        assert len(new) == len(old)
        for was, now in zip(old, new):
            assert now == was or (tia_loop.is_piece("g", was) and now in ("g_loop", "g_loop" + was[1:]))
    loads = {fields[0]: fields for fields in after if fields[0].startswith("Cw")}
    assert loads["Cw0"][1:] == ["g_loop__label2xt0", "in__label1xt0", "2.1e-15"]
    assert loads["Cw1"][1:] == ["g_loop__label2xn0", "vss", "1.3e-15"]
    assert loads["Cw4"][1:] == ["g_loop__label2xt1", "vss__label0xt2", "8.8e-16"]


def test_pieces_in_both_orders():
    straight = tia_loop.break_loop(case("pieces"), 40.0)
    swapped = tia_loop.break_loop(case("pieces_swapped"), 40.0)

    assert sorted(device.name for device in swapped.moved) == ["X0", "X1"]
    assert swapped.driven == straight.driven
    assert swapped.rewired == straight.rewired

    def elements(text):
        return {line.split()[0]: sorted(line.split()[1:]) for line in cell_lines(text)[1:]}
    assert elements(swapped.cells) == elements(straight.cells)


def test_pieces_finger_unmoved_fails():
    message = rewrite_fails(case("pieces_finger_unmoved"))
    assert "the moved devices (X0) add up to 20 um" in message
    assert "left unbroken" not in message


def test_pieces_finger_off_vss_fails():
    text = case("pieces").replace("X1 vss__label0xt2 g__label2xt1", "X1 n7__label5xt0 g__label2xt1")
    message = rewrite_fails(text)
    assert "left unbroken: X1" in message
    assert "add up to 20 um" in message


def test_pieces_device_left_across_g_and_in_fails():
    message = rewrite_fails(case("pieces_device_left"))
    assert "left unbroken: X7" in message
    assert "add up to" not in message


def test_pieces_garbled_line_fails():
    assert "not understood: Rw2 g__label2xt0" in rewrite_fails(case("pieces_garbled"))


def test_pieces_without_plain_g_fail():
    text = case("pieces").replace(" g ", " g__label2xn9 ")
    assert "none named g" in rewrite_fails(text)


def test_pieces_cut_off_by_the_split_fail():
    # without Rw3 the trunk under C1 and R1 reaches g only across Rw6 and the trunk of M1
    text = case("pieces").replace("Rw3 g g__label2xn1 6.04\n", "")
    message = rewrite_fails(text)
    assert "the pieces g__label2xn1 g__label2xt4 g__label2xt5 of g reach the plain g piece only" in message
    assert "wired to the gate wiring of M1 alone" not in message


def test_plain_g_on_the_gate_wiring_alone_fails():
    text = case("pieces")
    for line in ["Rw3 g g__label2xn1 6.04", "Rw7 g g__label2xt2 46.6", "Rw8 g g__label2xt3 90.1"]:
        text = text.replace(line + "\n", "")
    assert "the plain g piece is wired to the gate wiring of M1 alone" in rewrite_fails(text)


def test_gate_piece_shared_with_another_device():
    # M5 on the gate piece of the second finger, which is wired to g, keeps that piece on the driving side
    text = case("pieces").replace("X3 m5d__label4xt0 g__label2xt3", "X3 m5d__label4xt0 g__label2xt1")
    text = text.replace("Rw8 g g__label2xt3 90.1", "Rw8 g g__label2xt1 90.1")
    split = tia_loop.break_loop(text, 40.0)

    assert split.driven == ["g__label2xn0", "g__label2xt0"]
    assert element(split.cells, "X1")[2] == "g_loop"
    assert element(split.cells, "X3")[2] == "g__label2xt1"
    assert element(split.cells, "Rw2") == ["Rw2", "g_loop__label2xt0", "g_loop", "42.4"]
    assert element(split.cells, "Cw4")[1] == "g__label2xt1"
    assert sorted(split.rewired) == [("Rw2", "g__label2xt1"), ("Rw6", "g__label2xn1"), ("X1", "g__label2xt1")]


def test_capacitor_between_pieces_of_g_joins_like_a_wire():
    text = case("pieces").replace("Cw4 ", "Cw5 g__label2xt0 g__label2xn1 1e-16\nCw4 ")
    split = tia_loop.break_loop(text, 40.0)

    assert element(split.cells, "Cw5") == ["Cw5", "g_loop__label2xt0", "g_loop", "1e-16"]
    assert ("Cw5", "g__label2xn1") in split.rewired


def test_resistor_to_another_net_holds_its_piece():
    # a resistor from the trunk of M1 to vss keeps the trunk on the driving side
    text = case("pieces").replace("Cw4 ", "R9 g__label2xn0 vss 10k\nCw4 ")
    split = tia_loop.break_loop(text, 40.0)

    assert split.driven == ["g__label2xt0", "g__label2xt1"]
    assert element(split.cells, "Rw1") == ["Rw1", "g_loop", "g_loop__label2xt0", "52.2"]
    assert element(split.cells, "R9") == ["R9", "g__label2xn0", "vss", "10k"]


def test_loop_piece_name_taken_fails():
    text = case("pieces").replace("Cw4 ", "Cw5 g_loop__label2xt9 vss 1e-16\nCw4 ")
    assert "already has a node g_loop__label2xt9" in rewrite_fails(text)


# margins of a given loop gain

def synthetic(magnitude_db, phase_deg):
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


DECADES = np.linspace(3, 11, 801)
FREQUENCY = 10 ** DECADES


def three_crossings():
    # |T| crosses unity at 1, 2 and 4 GHz
    return np.clip(-50 * (DECADES - 9) * (DECADES - math.log10(2e9)) * (DECADES - math.log10(4e9)), -40, 60)


@pytest.mark.parametrize("dip_at, fc_ghz", [(9.0, 1.0), (math.log10(4e9), 4.0)], ids=["first", "last"])
def test_least_phase_margin_of_three_crossings(dip_at, fc_ghz):
    phase = -30 - 90 * np.exp(-((DECADES - dip_at) / 0.4) ** 2)
    figures = tia_loop.margins(FREQUENCY, synthetic(three_crossings(), phase))

    assert figures["pm_deg"] == pytest.approx(60, abs=0.1)
    assert figures["fc_ghz"] == pytest.approx(fc_ghz, rel=0.005)
    assert figures["gm_db"] is None


@pytest.mark.parametrize("bump, gm_db", [(0, 30), (25, 15)], ids=["first", "second"])
def test_least_gain_margin_of_two_phase_crossings(bump, gm_db):
    # the phase passes -180 degrees at 100 MHz and 1 GHz, where |T| is -30 dB and -40 + bump dB
    magnitude = 20 - 10 * (DECADES - 3) + bump * np.exp(-((DECADES - 9) / 0.3) ** 2)
    width = 0.5 / math.sqrt(math.log(200 / 170))
    phase = -10 - 200 * np.exp(-((DECADES - 8.5) / width) ** 2)
    figures = tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))

    assert figures["gm_db"] == pytest.approx(gm_db, abs=0.05)
    assert figures["fc_ghz"] == pytest.approx(1e-4, rel=0.005)


def test_gain_below_unity_fails():
    gain = 0.9 / (1 + 1j * FREQUENCY / 1e6)
    with pytest.raises(tia_loop.ProbeError, match="never crosses unity"):
        tia_loop.margins(FREQUENCY, gain)


def test_positive_feedback_fails():
    gain = -10 / (1 + 1j * FREQUENCY / 1e8)
    with pytest.raises(tia_loop.ProbeError, match="not a negative feedback"):
        tia_loop.margins(FREQUENCY, gain)


@pytest.mark.parametrize("start, passes", [(89.9, True), (90.1, False), (-89.9, True), (-90.1, False)],
                         ids=["lead_inside", "lead_past", "lag_inside", "lag_past"])
def test_start_phase_limit(start, passes):
    # |T| crosses unity at 100 kHz, where the phase has fallen 20 degrees from its start
    magnitude = 20 - 10 * (DECADES - 3)
    phase = start - 10 * (DECADES - 3)
    if passes:
        figures = tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))
        assert figures["pm_deg"] == pytest.approx(160 + start, abs=0.01)
        assert figures["fc_ghz"] == pytest.approx(1e-4, rel=1e-3)
    else:
        with pytest.raises(tia_loop.ProbeError, match="not a negative feedback"):
            tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))


@pytest.mark.parametrize("peak_db, passes", [(0.01, True), (-0.01, False)], ids=["above", "below"])
def test_unity_limit(peak_db, passes):
    magnitude = peak_db - 10 * (DECADES - 7) ** 2
    phase = -30 - 5 * (DECADES - 3)
    if passes:
        figures = tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))
        # the upper of the two crossings, where the phase lies lower
        assert figures["fc_ghz"] == pytest.approx(10 ** (7 + math.sqrt(0.001)) / 1e9, rel=1e-3)
    else:
        with pytest.raises(tia_loop.ProbeError, match="never crosses unity"):
            tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))


@pytest.mark.parametrize("least_deg, gm_db", [(-180.1, 30.0), (-179.9, None)], ids=["past", "inside"])
def test_gain_margin_limit(least_deg, gm_db):
    # the phase dips to its least at 100 MHz, where |T| is -30 dB
    magnitude = 20 - 10 * (DECADES - 3)
    phase = -10 + (least_deg + 10) * np.exp(-((DECADES - 8) / 0.5) ** 2)
    figures = tia_loop.margins(FREQUENCY, synthetic(magnitude, phase))
    if gm_db is None:
        assert figures["gm_db"] is None
    else:
        assert figures["gm_db"] == pytest.approx(gm_db, abs=0.2)


# loop gain from the two runs

# a two-pole loop with its crossover near 95 MHz, and 1 mA into the moved gates for each ampere injected
POLES = (1e5, 3e8)
INTO_GATES = 1e-3
SWEEP = tia_loop.SWEEP
MIDDLE = 400


def two_poles(frequency):
    return 1e3 / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))


def two_poles_by_hand():
    a, b, c = 1 / (POLES[0] * POLES[1]) ** 2, 1 / POLES[0] ** 2 + 1 / POLES[1] ** 2, 1 - 1e6
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / POLES[0]) + math.atan(crossover / POLES[1])), crossover / 1e9


def probe_runs(frequency=SWEEP):
    """Columns of the voltage and current runs that give two_poles, with v(g_loop) held at 1."""
    gain = two_poles(frequency)
    g = -(gain * (1 + INTO_GATES) + INTO_GATES) / (1 - INTO_GATES * (1 + gain))
    ones, zeros = np.ones(len(frequency)), np.zeros(len(frequency))
    voltage = np.column_stack([frequency, g.real, g.imag, ones, zeros])
    current = np.column_stack([frequency, -INTO_GATES * ones, zeros])
    return voltage, current


def test_loop_gain_of_two_runs():
    frequency, gain = tia_loop.loop_gain(*probe_runs())
    assert np.allclose(gain, two_poles(SWEEP), rtol=1e-9)


@pytest.mark.parametrize("short", ["voltage", "current"])
def test_runs_of_different_length_fail(short):
    voltage, current = probe_runs()
    if short == "voltage":
        voltage = voltage[:-1]
    else:
        current = current[:-1]
    with pytest.raises(tia_loop.ProbeError, match="different frequencies"):
        tia_loop.loop_gain(voltage, current)


@pytest.mark.parametrize("shift, passes", [(2e-9, False), (-2e-9, False), (0.5e-9, True)],
                         ids=["up_past", "down_past", "inside"])
def test_runs_differing_in_one_frequency(shift, passes):
    voltage, current = probe_runs()
    current[MIDDLE, 0] *= 1 + shift
    if passes:
        tia_loop.loop_gain(voltage, current)
    else:
        with pytest.raises(tia_loop.ProbeError, match="different frequencies"):
            tia_loop.loop_gain(voltage, current)


def test_undefined_loop_gain_fails():
    # no voltage at g_loop and no current into the gates leave the ratio undefined
    voltage, current = probe_runs()
    voltage[MIDDLE, 3] = 0
    current[MIDDLE, 1] = 0
    with pytest.raises(tia_loop.ProbeError, match="undefined"):
        tia_loop.loop_gain(voltage, current)


def test_zero_loop_gain_fails():
    voltage, current = probe_runs()
    voltage[MIDDLE, 1:3] = 0
    current[MIDDLE, 1] = 0
    with pytest.raises(tia_loop.ProbeError, match="zero or not finite"):
        tia_loop.loop_gain(voltage, current)


# data files

def write_runs(folder, voltage, current):
    folder.mkdir(parents=True, exist_ok=True)
    for name, columns, data in [("voltage.txt", tia_loop.VOLTAGE_COLUMNS, voltage),
                                ("current.txt", tia_loop.CURRENT_COLUMNS, current)]:
        lines = [" " + " ".join(f"{column:<17}" for column in columns)]
        lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in data]
        (folder / name).write_text("\n".join(lines) + "\n")


def edit_lines(path, edit):
    path.write_text("".join(line + "\n" for line in edit(path.read_text().splitlines())))


def at_middle(change):
    return lambda lines: lines[:MIDDLE] + [change(lines[MIDDLE])] + lines[MIDDLE + 1:]


def with_field(index, text):
    def change(line):
        fields = line.split()
        fields[index] = text
        return " " + " ".join(fields)
    return at_middle(change)


def shifted(shift):
    return at_middle(lambda line: f" {float(line.split()[0]) * (1 + shift):.10e} {' '.join(line.split()[1:])}")


def last_field_dropped(line):
    return " ".join(line.split()[:-1])


# the file each fault edits, the edit, which takes the lines of the file and returns them changed,
# and what the probe must say
DATA_FAULTS = {
    "voltage_missing": ("voltage.txt", None, "no ac result"),
    "current_missing": ("current.txt", None, "no ac result"),
    "voltage_empty": ("voltage.txt", lambda lines: [], "is empty"),
    "current_heading_only": ("current.txt", lambda lines: lines[:1], "holds 0 rows"),
    "last_row_short": ("voltage.txt", lambda lines: lines[:-1], "holds 800 rows"),
    "last_row_short_in_both": ("both", lambda lines: lines[:-1], "holds 800 rows"),
    "first_row_short": ("current.txt", lambda lines: lines[:1] + lines[2:], "holds 800 rows"),
    "row_extra": ("voltage.txt", lambda lines: lines + lines[-1:], "holds 802 rows"),
    "column_short": ("voltage.txt", lambda lines: [last_field_dropped(line) for line in lines], "has the columns"),
    "column_short_under_heading": ("current.txt", lambda lines: lines[:1] + [last_field_dropped(line)
                                                                         for line in lines[1:]],
                                   "holds 2 values"),
    "row_ragged": ("voltage.txt", at_middle(last_field_dropped), "holds 4 values"),
    "nan": ("voltage.txt", with_field(2, "nan"), "not finite"),
    "minus_nan": ("current.txt", with_field(1, "-nan"), "not finite"),
    "inf": ("voltage.txt", with_field(3, "inf"), "not finite"),
    "minus_inf": ("current.txt", with_field(2, "-inf"), "not finite"),
    "garbled_number": ("voltage.txt", with_field(1, "-9.41e-0l"), "not a row of numbers"),
    "garbled_line": ("current.txt", at_middle(lambda line: "Error: no such vector"), "not a row of numbers"),
    "blank_line": ("current.txt", at_middle(lambda line: ""), "holds 0 values"),
    "heading_swapped": ("voltage.txt", lambda lines: [" frequency v(g_loop) v(g_loop) v(g) v(g)"] + lines[1:],
                        "has the columns"),
    "frequency_one_value": ("current.txt", shifted(1e-7), "different frequencies"),
    "frequency_off_sweep_in_both": ("both", shifted(2e-6), "where the sweep has"),
}


def faulty_runs(folder, fault):
    write_runs(folder, *probe_runs())
    name, edit, _ = DATA_FAULTS[fault]
    for path in [folder / "voltage.txt", folder / "current.txt"] if name == "both" else [folder / name]:
        if edit is None:
            path.unlink()
        else:
            edit_lines(path, edit)


def test_data_files_read_back(tmp_path):
    write_runs(tmp_path, *probe_runs())
    figures = tia_loop.read_margins(tmp_path)
    margin, crossover_ghz = two_poles_by_hand()

    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["fc_ghz"] == pytest.approx(crossover_ghz, rel=1e-3)
    assert figures["gm_db"] is None


@pytest.mark.parametrize("fault", sorted(DATA_FAULTS))
def test_faulty_data_file_fails(tmp_path, fault):
    faulty_runs(tmp_path, fault)
    with pytest.raises(tia_loop.ProbeError, match=re.escape(DATA_FAULTS[fault][2])):
        tia_loop.read_margins(tmp_path)


def test_files_differing_in_one_frequency_fail(tmp_path):
    faulty_runs(tmp_path, "frequency_one_value")
    with pytest.raises(tia_loop.ProbeError, match="different frequencies"):
        tia_loop.read_margins(tmp_path)


@pytest.mark.parametrize("shift, passes", [(2e-6, False), (-2e-6, False), (0.5e-6, True)],
                         ids=["up_past", "down_past", "inside"])
def test_sweep_frequency_limit(tmp_path, shift, passes):
    write_runs(tmp_path, *probe_runs())
    for name in ["voltage.txt", "current.txt"]:
        edit_lines(tmp_path / name, shifted(shift))
    if passes:
        tia_loop.read_margins(tmp_path)
    else:
        with pytest.raises(tia_loop.ProbeError, match="where the sweep has"):
            tia_loop.read_margins(tmp_path)


# probe on a linear stand-in

STANDIN = {"loop_gm1": 20e-3, "loop_rin": 1e3, "loop_gm2": 1e-3, "loop_r1": 1.5e3, "loop_cg": 100e-15, "loop_cgate": 50e-15}


def standin_header(folder, values):
    path = folder / "header.spice"
    lines = [".temp 27", ".param vtia=1.2"] + [f".param {name}={value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_margin(values):
    # two real poles, at in with the bench's 0.5 pF and at g with the gate load of g_loop added
    gain = values["loop_gm1"] * values["loop_rin"] * values["loop_gm2"] * values["loop_r1"]
    first = 1 / (values["loop_rin"] * 0.5e-12)
    second = 1 / (values["loop_r1"] * (values["loop_cg"] + values["loop_cgate"]))
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover / (2 * math.pi) / 1e9


@pytest.mark.parametrize("gm2", [1e-3, 0.3e-3], ids=["23deg", "42deg"])
def test_standin_margin_matches_hand(tmp_path, gm2):
    values = STANDIN | {"loop_gm2": gm2}
    figures = tia_loop.measure(case("standin"), standin_header(tmp_path, values), tmp_path / "run")
    margin, crossover_ghz = hand_margin(values)

    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["fc_ghz"] == pytest.approx(crossover_ghz, rel=0.02)
    assert "Vdd vdd 0 {vtia}" in (tmp_path / "run/tia_loop.sp").read_text()


def test_standin_below_unity_fails(tmp_path):
    values = STANDIN | {"loop_gm2": 0.03e-3}
    with pytest.raises(tia_loop.ProbeError, match="never crosses unity"):
        tia_loop.measure(case("standin"), standin_header(tmp_path, values), tmp_path / "run", "1.2")


def test_failed_simulation_fails(tmp_path):
    values = {name: value for name, value in STANDIN.items() if name != "loop_cg"}
    with pytest.raises(tia_loop.ProbeError, match="simulation failed"):
        tia_loop.measure(case("standin"), standin_header(tmp_path, values), tmp_path / "run", "1.2")


# the layout estimate of the sizing

def test_deck_carries_no_layout_estimate(tmp_path):
    deck = tia_loop.testbench(tmp_path / "header.spice", tmp_path / "cells.spice", "1.2")
    assert tia_loop.ESTIMATE is None
    assert "Cest" not in deck and "estimate" not in deck.lower()
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']


def test_sizing_estimate_moves_g_to_the_top_level(tmp_path, monkeypatch):
    estimate = tmp_path / "estimate.sp"
    estimate.write_text("* estimate\nCest_in in 0 1f\nCest_g xdut.g 0 2f\nCest_p xdut.p 0 3f\n")
    monkeypatch.setattr(tia_loop, "ESTIMATE", estimate)
    deck = tia_loop.testbench(tmp_path / "header.spice", tmp_path / "cells.spice", "1.2").splitlines()
    assert {"Cest_in in 0 1f", "Cest_g g 0 2f", "Cest_p xdut.p 0 3f"} <= set(deck)
    assert not any("xdut.g " in line for line in deck)


def test_sizing_estimate_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tia_loop, "ESTIMATE", tmp_path / "none.sp")
    with pytest.raises(tia_loop.ProbeError, match="no layout estimate"):
        tia_loop.testbench(tmp_path / "header.spice", tmp_path / "cells.spice", "1.2")


# the command as sign-off runs it

def run_command(tmp_path, netlist, *arguments, vtia="1.14", tools=None, path=None):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {MODELS}/osdi/psp103.osdi\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vtia=1.2\n.param vdd=3.3\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), SIGNOFF_VTIA=vtia,
                       SIGNOFF_CORNER="tt", SIGNOFF_SEED="")
    if tools is not None:
        environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=REPO, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)


def printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_command_on_kit_netlist(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"m1_w_um": 40.0}))
    done = run_command(tmp_path, CASES / "kit_loop.spice", "--sizes", str(sizes))

    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert set(figures) <= {"pm_deg", "fc_ghz", "gm_db"}
    assert 0 < figures["pm_deg"] < 180
    assert 0.01 < figures["fc_ghz"] < 100
    assert all(" = " in line or line.startswith("note: ") for line in done.stdout.splitlines())
    cells = (tmp_path / "run/loop_cells.spice").read_text()
    assert "XM1 in g_loop vss vss" in cells
    assert "XM5 out g vss vss" in cells
    deck = (tmp_path / "run/tia_loop.sp").read_text()
    assert "Vdd vdd 0 1.14" in deck
    assert "Cest" not in deck


def whole_nets(text):
    joined = re.sub(r"\b(g|in)__\w+", r"\1", text)
    return "".join(line + "\n" for line in joined.splitlines()
                   if not (line.startswith("Rw") and line.split()[1] == line.split()[2]))


def test_command_on_pieces_matches_whole_nets(tmp_path):
    # the pieces are joined by 1 mohm, so the probe must give the figures of the same netlist with whole nets
    pieces = CASES / "kit_loop_pieces.spice"
    whole = tmp_path / "whole.spice"
    whole.write_text(whole_nets(pieces.read_text()))
    unloaded = tmp_path / "unloaded.spice"
    unloaded.write_text(pieces.read_text().replace("Cw0 g__label2xt1 vss 30f\n", ""))
    runs = {}
    for name, netlist in [("pieces", pieces), ("whole", whole), ("unloaded", unloaded)]:
        (tmp_path / name).mkdir()
        runs[name] = run_command(tmp_path / name, netlist, "--m1-width", "40")
        assert runs[name].returncode == 0, runs[name].stderr
    figures = {name: printed(done.stdout) for name, done in runs.items()}

    assert "3 pieces of g moved with them: g__label2xn0 g__label2xt0 g__label2xt1" in runs["pieces"].stderr
    assert "in place of another piece of g: Rw7 (from g__label2xn1)" in runs["pieces"].stderr
    assert "g_loop__label2xt1 vss 30f" in (tmp_path / "pieces/run/loop_cells.spice").read_text()
    assert figures["pieces"]["pm_deg"] == pytest.approx(figures["whole"]["pm_deg"], abs=0.01)
    assert figures["pieces"]["fc_ghz"] == pytest.approx(figures["whole"]["fc_ghz"], rel=1e-3)
    # the 30 fF on the driven side moves the margin, so a load lost on either side would show
    assert abs(figures["unloaded"]["pm_deg"] - figures["whole"]["pm_deg"]) > 1


def test_command_with_m1_missing_prints_nothing(tmp_path):
    done = run_command(tmp_path, CASES / "m1_missing.spice", "--m1-width", "40")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "no device of tia" in done.stderr
    assert not (tmp_path / "run/tia_loop.sp").exists()


@pytest.mark.parametrize("content", ['{"m1_w": 40}', '{"m1_w_um": -40}', "not json"], ids=["no_key", "negative", "garbled"])
def test_sizes_without_width_fail(tmp_path, content):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(content)
    done = run_command(tmp_path, CASES / "schematic.spice", "--sizes", str(sizes))

    assert done.returncode != 0
    assert done.stdout == ""


# the command on given data files, with a stand-in for ngspice that copies them into the run folder

def standin_ngspice(tmp_path, data, last="exit 0"):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {data}/*.txt . 2>/dev/null\n{last}\n")
    script.chmod(0o755)
    return tools


def test_command_on_given_data_prints_margin(tmp_path):
    write_runs(tmp_path / "data", *probe_runs())
    done = run_command(tmp_path, CASES / "schematic.spice", "--m1-width", "40",
                       tools=standin_ngspice(tmp_path, tmp_path / "data"))

    assert done.returncode == 0, done.stderr
    margin, crossover_ghz = two_poles_by_hand()
    assert printed(done.stdout)["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert printed(done.stdout)["fc_ghz"] == pytest.approx(crossover_ghz, rel=1e-3)


@pytest.mark.parametrize("fault", sorted(DATA_FAULTS))
def test_command_on_faulty_data_prints_nothing(tmp_path, fault):
    faulty_runs(tmp_path / "data", fault)
    done = run_command(tmp_path, CASES / "schematic.spice", "--m1-width", "40",
                       tools=standin_ngspice(tmp_path, tmp_path / "data"))

    assert done.returncode != 0, done.stdout
    assert done.stdout == ""
    assert done.stderr.startswith("tia_loop: "), done.stderr
    assert DATA_FAULTS[fault][2] in done.stderr


@pytest.mark.parametrize("last, reason", [("exit 1", "exit code 1"), ("echo 'Error: no such vector'", "no such vector")],
                         ids=["exit_code", "error_line"])
def test_command_on_failed_run_prints_nothing(tmp_path, last, reason):
    # the data files are sound, so only the run itself can fail the probe
    write_runs(tmp_path / "data", *probe_runs())
    done = run_command(tmp_path, CASES / "schematic.spice", "--m1-width", "40",
                       tools=standin_ngspice(tmp_path, tmp_path / "data", last))

    assert done.returncode != 0, done.stdout
    assert done.stdout == ""
    assert "the simulation failed" in done.stderr
    assert reason in done.stderr


def test_command_without_ngspice_prints_nothing(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    done = run_command(tmp_path, CASES / "schematic.spice", "--m1-width", "40", path=tools)

    assert done.returncode != 0, done.stdout
    assert done.stdout == ""
    assert "ngspice is not on PATH" in done.stderr


def test_script_takes_the_package_from_its_checkout(tmp_path):
    # an installed copy that cannot be imported stands earlier on the path, and the folder is not the root
    installed = tmp_path / "site" / "checkercell"
    installed.mkdir(parents=True)
    (installed / "__init__.py").write_text('raise ImportError("the installed copy was imported")\n')
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "site"))
    done = subprocess.run([sys.executable, str(SCRIPT), "--help"], cwd=tmp_path, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)

    assert done.returncode == 0, done.stderr
    assert "Phase margin of the TIA main loop" in done.stdout


# the tia supplied by an ldo netlist

def ldo_standin(folder, volts, ports="vin vout vref ibias vss"):
    path = folder / "ldo.spice"
    path.write_text(f"* ldo stand-in\n.subckt ldo {ports}\nVreg vout vss {volts}\nRin vin vss 1meg\n"
                    f"Rref vref vss 1meg\nRbias ibias vss 10k\n.ends ldo\n")
    return path


def test_ldo_wired_by_port_names(tmp_path):
    ldo = ldo_standin(tmp_path, 1.2, ports="vss vout ibias vin vref")
    deck = tia_loop.testbench(tmp_path / "header.spice", tmp_path / "cells.spice", "1.14", ldo).splitlines()

    assert "Xldo vss vdd ldo_ibias ldo_vin ldo_vref ldo" in deck
    assert "Vin ldo_vin 0 {vdd}" in deck
    assert f'.include "{ldo}"' in deck
    assert not any(line.startswith("Vdd ") for line in deck)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the LDO netlist"),
    ("* no ldo\n.subckt other a b\n.ends\n", "defines .subckt ldo 0 times"),
    (".subckt ldo vin vout vref ibias vss extra\nR1 vin vout 1\n.ends\n", "ldo has ports"),
    (".subckt ldo vin vout vref vss\nR1 vin vout 1\n.ends\n", "ldo has ports"),
    (".subckt ldo vin vout vref ibias vss\nR1 vin vout 1\n", "has no .ends"),
], ids=["missing", "no_cell", "extra_port", "port_missing", "open"])
def test_faulty_ldo_netlist_fails(tmp_path, text, message):
    ldo = tmp_path / "ldo.spice"
    if text is not None:
        ldo.write_text(text)
    with pytest.raises(tia_loop.ProbeError, match=message):
        tia_loop.testbench(tmp_path / "header.spice", tmp_path / "cells.spice", "1.14", ldo)


def test_command_on_ldo_matches_the_same_fixed_supply(tmp_path):
    # M1's current follows the supply through R6, so a supply that missed the tia would show
    netlist = CASES / "kit_loop_supply.spice"
    runs = {}
    for name, volts, arguments in [("fixed_low", "1.14", []), ("fixed_high", "1.6", []),
                                   ("ldo_low", "2", ["--ldo", "1.14"]), ("ldo_high", "2", ["--ldo", "1.6"])]:
        folder = tmp_path / name
        folder.mkdir()
        if arguments:
            arguments = ["--ldo", str(ldo_standin(folder, arguments[1]))]
        done = run_command(folder, netlist, "--m1-width", "40", *arguments, vtia=volts)
        assert done.returncode == 0, done.stderr
        runs[name] = printed(done.stdout)

    assert runs["ldo_low"]["pm_deg"] == pytest.approx(runs["fixed_low"]["pm_deg"], abs=0.01)
    assert runs["ldo_high"]["pm_deg"] == pytest.approx(runs["fixed_high"]["pm_deg"], abs=0.01)
    assert runs["ldo_low"]["fc_ghz"] == pytest.approx(runs["fixed_low"]["fc_ghz"], rel=1e-3)
    assert abs(runs["fixed_high"]["pm_deg"] - runs["fixed_low"]["pm_deg"]) > 1


def test_command_with_ldo_missing_prints_nothing(tmp_path):
    done = run_command(tmp_path, CASES / "kit_loop.spice", "--m1-width", "40", "--ldo", str(tmp_path / "none.spice"))

    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read the LDO netlist" in done.stderr
