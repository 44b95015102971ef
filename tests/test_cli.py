import subprocess
import sys
from pathlib import Path

import pytest

from checkercell.cells import mirror, mosrow
from checkercell.checks import rings

ROOT = Path(__file__).resolve().parents[1]


def run(*argv):
    return subprocess.run([sys.executable, "-m", "checkercell", *argv], cwd=ROOT, capture_output=True, text=True)


def views(out, name):
    return [out / "mag" / name / f"{name}.mag", out / "gds" / f"{name}.gds",
            out / "spice" / f"{name}.spice", out / "xschem" / f"{name}.sym"]


def test_good_build_writes_every_view(tmp_path):
    result = run("mirror", "--device", "sg13_lv_nmos", "--w", "2", "--l", "1", "--nf", "4",
                 "--name", "my_mirror", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(path) for path in views(tmp_path, "my_mirror")]
    assert all(path.is_file() for path in views(tmp_path, "my_mirror"))
    params = mirror.MirrorParams(name="my_mirror", w=2.0, l=1.0, nf=4)
    assert (tmp_path / "spice" / "my_mirror.spice").read_text() == mirror.schematic(params)
    assert rings.check(tmp_path / "gds" / "my_mirror.gds", mirror.mos_count(params)) == []


def test_devices_given_as_text(tmp_path):
    result = run("mosrow", "--device", "sg13_lv_pmos", "--devices", "M2:3:g,p,in,in", "--nf", "4",
                 "--guard", "true", "--name", "own_well", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "XM2 g p in in sg13_lv_pmos w=24u l=0.5u ng=12 m=1" in (tmp_path / "spice" / "own_well.spice").read_text()


BAD = [
    (["mirror", "--w", "10.01"], "mirror: w = 10.01 um is outside 0.5 um to 10 um, in steps of 0.01 um"),
    (["mirror", "--w", "0.49"], "mirror: w = 0.49 um is outside 0.5 um to 10 um, in steps of 0.01 um"),
    (["mirror", "--w", "2.005"], "mirror: w = 2.005 um is outside 0.5 um to 10 um, in steps of 0.01 um"),
    (["mirror", "--w", "two"], "mirror: w = 'two' is not a number of um in 0.5 um to 10 um"),
    (["mirror", "--nf", "3"], "mirror: nf = 3 is outside 2 to 8, even only"),
    (["mirror", "--nf", "2.5"], "mirror: nf = '2.5' is not a whole number in 2 to 8, even only"),
    (["mirror", "--guard", "yes"], "mirror: guard = 'yes' is not one of true, false"),
    (["mirror", "--device", "nokit_nmos"], "mirror: device = 'nokit_nmos' is not one of sg13_lv_nmos"),
    (["mosrow", "--device", "sg13_hv_nmos", "--l", "0.44"], "mosrow: l = 0.44 um is outside 0.45 um to 5 um"),
    (["mosrow", "--devices", "MA:2:da,ga"], "mosrow: devices: 'MA:2:da,ga' is not a list of devices"),
    (["mosrow", "--order", "AB"], "mosrow: order = 'AB' places MA (letter A) 1 times, not units = 2"),
    (["mirror", "--width", "2"], "unrecognized arguments: --width 2"),
    (["mirror", "--n", "2"], "unrecognized arguments: --n 2"),
    (["nokit_cell"], "unknown primitive nokit_cell; known: ring, mirror, diffpair, rppd, cmim, hvpass, mosrow"),
]


@pytest.mark.parametrize("argv, message", BAD, ids=[" ".join(argv) for argv, _ in BAD])
def test_bad_value_exits_2_with_its_range_and_writes_nothing(tmp_path, argv, message):
    result = run(*argv, "--name", "bad", "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("argv", [["mirror"], ["mirror", "--name", "1st"], ["mirror", "--name", "a-b"], []])
def test_missing_or_bad_name_exits_2(tmp_path, argv):
    result = run(*argv, "--out", str(tmp_path / "out")) if argv else run()
    assert result.returncode == 2
    assert not (tmp_path / "out").exists()


def test_help_lists_every_primitive():
    result = run("--help")
    assert result.returncode == 0
    assert result.stdout.startswith("usage: python3 -m checkercell PRIMITIVE --PARAM VALUE ... --name NAME")
    for name in ("ring", "mirror", "diffpair", "rppd", "cmim", "hvpass", "mosrow"):
        assert f"\n  {name} " in result.stdout


def test_help_of_a_primitive_gives_each_range_and_default():
    result = run("mosrow", "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    assert "--w VALUE finger width; 0.5 um to 10 um, in steps of 0.01 um (default 2 um)" in text
    assert "(default MA:2:da,ga,s,vss MB:2:db,gb,s,vss)" in text
    assert "(default true)" in text
    assert len(mosrow.RANGES.entries) == sum(f"--{entry.name} VALUE" in text for entry in mosrow.RANGES.entries)
