import argparse
import copy
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from checkercell import netlist

from . import placement, sizing, tia

# Output stages compared around the sized input stage. The chosen stage is the netlist of
# blocks/tia/tia.py; the others change only the devices after g, at the same RL, R3 and C3.
INPUT = ("MB", "M6", "M9", "M1", "M2", "M3", "M4")

# the first sizing's stage: the mirror on vdd, no clamp
FOLLOWER = {
    "M5": ("o5", "g", "vss", "vss", "sg13_lv_nmos", 5.0, 0.13, 2),
    "M7": ("o5", "o5", "vdd", "vdd", "sg13_lv_pmos", 1.5, 0.13, 2),
    "M8": ("o1", "o5", "vdd", "vdd", "sg13_lv_pmos", 2.8, 0.13, 2),
}

# A fixed total current: M8 feeds I0 into o1, where M5 takes its share and RL the rest, so vdd
# always gives I0 and out falls with the input until M5 takes all of I0. I0 is 2.5 times the
# reference. M5 is sized so that its share at 1.65 mA stays below I0, and RL (an ideal
# 1.5 kohm in this study) keeps o1 high enough at rest for M5 to stay saturated.
STEERING = {
    "M5": ("o1", "g", "vss", "vss", "sg13_lv_nmos", 2.0, 0.13, 2),
    "M8": ("o1", "ibias", "vdd", "vdd", "sg13_lv_pmos", 20.0, 0.32, 4),
}
STEERING_RL = 1500.0

CANDIDATES = ("clamp", "follower", "steering")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")


def candidate(sizes, name):
    """The TIA netlist with the output stage of a candidate."""
    text = tia.schematic(sizes)
    if name == "clamp":
        return text
    stage = {"follower": FOLLOWER, "steering": STEERING}[name]
    kept = [line for line in text.split(".subckt tia ", 1)[1].splitlines()[1:-1]
            if not line.startswith(("XM5 ", "XM7 ", "XM8 ", "XM10 "))
            and not (name == "steering" and line.startswith("XRL "))]
    devices = [netlist.mos(device, d, g, s, b, kind, w, l, ng)
               for device, (d, g, s, b, kind, w, l, ng) in stage.items()]

    # s78 is vdd without the clamp, and the layout estimate still names it
    devices.append("Vs78 s78 vdd 0")
    if name == "steering":
        devices += [f"RL o1 vss {STEERING_RL:g}", "Vo5 o5 vss 0"]
    head = text.split(".subckt tia ", 1)[0]
    return head + netlist.subckt("tia", [port for port, _ in tia.PORTS], kept + devices)


def figures(sizes, name, corner_name, corner, run_dir, estimate):
    folder = Path(run_dir) / name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    cells = (folder / "tia.spice").resolve()
    cells.write_text(candidate(sizes, name))
    found = {}
    out = sizing.ngspice(sizing.bench_deck("tia_op", cells, corner), folder, "tia_op")
    found["itia_ua"] = float(dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)["itia_ua"])

    # magnitude of the transimpedance, since the steering stage inverts and tia_ac takes the sign
    deck = sizing.bench_deck("tia_ac", cells, corner).split(".control")[0] + """.control
ac dec 100 1k 100g
let zt = abs(v(out))
let relative = zt / zt[0]
meas ac bw when relative = 0.70710678 fall=1
let zt0 = zt[0]
echo "STUDY zt = $&zt0" > ac.values
echo "STUDY bw = $&bw" >> ac.values
.endc
.end
"""
    ac = sizing.values(sizing.stored(folder, "ac", deck), "STUDY")
    found["zt_ohm"], found["bw_ghz"] = ac["zt"], ac["bw"] / 1e9
    store = f"edge_{sizing.BOUNDED_QUENCH_NS}.values"
    edge = sizing.values(sizing.stored(folder, f"edge_{sizing.BOUNDED_QUENCH_NS}", sizing.edge_deck(
        cells, corner, sizing.BOUNDED_QUENCH_NS, estimate, store)), "EDGE")
    found["surge_ua"] = (edge["peak"] - edge["before"]) * 1e6
    found["swing_mv"] = abs(edge["swing"]) * 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tia.study")
    parser.add_argument("--run", default=str(sizing.ROOT / "build" / "tia" / "study"))
    args = parser.parse_args(argv)
    sizes = tia.load()
    estimate = placement.load()
    corners = sizing.corners()
    jobs = [(name, corner) for name in CANDIDATES for corner in CORNERS]
    with ThreadPoolExecutor(sizing.JOBS) as pool:
        results = list(pool.map(lambda job: figures(copy.deepcopy(sizes), job[0], job[1], corners[job[1]],
                                                    args.run, estimate), jobs))
    table = {}
    for (name, corner), found in zip(jobs, results):
        table.setdefault(name, {})[corner] = found
    keys = ("itia_ua", "zt_ohm", "bw_ghz", "surge_ua", "swing_mv")
    for name, rows in table.items():
        print(name)
        for corner, found in rows.items():
            print(f"  {corner:8s} " + "  ".join(f"{key} {found[key]:8.3f}" for key in keys))
    print(json.dumps(table, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
