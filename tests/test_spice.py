from pathlib import Path

import pytest

from checkercell import spice, tech

CASES = Path(__file__).resolve().parent / "cases" / "spice"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


@pytest.fixture(autouse=True)
def kit_init(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_clean_deck_passes(tmp_path):
    run = spice.run(deck("clean"), tmp_path, "clean")

    assert run.returncode == 0, run.output
    assert run.errors == []
    assert run.check() is run
    assert 400 < float(run.output.split("vd_mv = ")[1].split()[0]) < 800
    assert "threads = 1" in run.output
    assert run.deck == tmp_path / "clean.sp"
    assert run.log.read_text() == run.output


def test_kit_init_copied_with_one_thread(tmp_path):
    spice.run(deck("clean"), tmp_path, "clean")
    init = (tmp_path / ".spiceinit").read_text()
    kit = (tech.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()

    assert init.startswith(kit.rstrip("\n"))
    assert init.endswith("\nset num_threads=1\n")


def test_error_line_fails_with_exit_code_zero(tmp_path):
    run = spice.run(deck("error_line"), tmp_path, "error_line")

    assert run.returncode == 0, run.output
    assert run.failed
    assert any("v(nowhere)" in line for line in run.errors)
    with pytest.raises(spice.SpiceError, match="v\\(nowhere\\)"):
        run.check()


def test_exit_code_fails_without_error_line(tmp_path):
    run = spice.run(deck("exit_code"), tmp_path, "exit_code")

    assert run.returncode == 3, run.output
    assert run.errors == []
    assert "vb_mv = 500" in run.output
    with pytest.raises(spice.SpiceError, match="exit code 3"):
        run.check()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck("clean"), tmp_path / "run", "clean")
    assert not (tmp_path / "run" / "clean.log").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(deck("clean"), tmp_path / "run", "clean")


def test_signoff_init_used_when_set(tmp_path, monkeypatch):
    # the kit's init with one line more, which ngspice echoes when it reads the file
    user = tmp_path / "user"
    user.mkdir()
    kit = (tech.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (user / ".spiceinit").write_text(kit + "\necho read the sign-off init\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(user))
    run = spice.run(deck("clean"), tmp_path / "run", "clean").check()

    assert "read the sign-off init" in run.output
    assert "threads = 1" in run.output


def test_signoff_init_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "user"))
    with pytest.raises(spice.SpiceError, match="no .spiceinit"):
        spice.run(deck("clean"), tmp_path / "run", "clean")


# what the log may hold

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xu1 a b nosuchcell",
    "ERROR: fatal error in ngspice, exit(1)",
    "  error: no such vector v(x)",
    "fatal: out of memory",
    "Warning from checkvalid: an Error in the middle",
    "run simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "foo: no such command available in ngspice",
    "Warning: .bar is not a valid dot line, ignored",
    "  undefined parameter [cell_r]",
    "Unable to open file cells.spice",
    "Warning: no convergence in op",
    "Too few parameters for subcircuit type \"rppd\" (instance: xxr1)",
    "too many parameters for subcircuit type \"tia\"",
    "Could not find include file missing.spice",
])
def test_error_lines_fail(tmp_path, line):
    run = spice.Run(tmp_path / "run.sp", tmp_path / "run.log", 0, f"vb_mv = 500\n{line}\n")
    assert run.errors == [line.strip()]
    with pytest.raises(spice.SpiceError):
        run.check()


@pytest.mark.parametrize("line", [
    "error = 0.25",
    "vos_error_mv = 1.2",
    "Warning: singular matrix:  check node xdut.xr2.b_1",
    "Note: Starting dynamic gmin stepping",
    "ratio_err_pct = 0.1",
])
def test_harmless_lines_pass(tmp_path, line):
    run = spice.Run(tmp_path / "run.sp", tmp_path / "run.log", 0, f"vb_mv = 500\n{line}\n")
    assert run.errors == []
    assert run.check() is run
