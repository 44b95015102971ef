import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech

TIMEOUT = 600

# batch ngspice carries on past many faults and still exits with 0, so any of these lines fails a run
ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|(?-i:Error)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open|no convergence|^\s*too (few|many) parameters for subcircuit|unknown subckt|could not find",
    re.I)


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    deck: Path
    log: Path
    returncode: int
    output: str

    @property
    def errors(self):
        return [line.strip() for line in self.output.splitlines() if ERROR.search(line)]

    @property
    def failed(self):
        return self.returncode != 0 or bool(self.errors)

    def check(self):
        if self.failed:
            raise SpiceError(f"ngspice failed on {self.deck} (exit code {self.returncode}): "
                             f"{'; '.join(self.errors[:3]) or 'no error line'}; see {self.log}")
        return self


def init_source():
    # ngspice reads a .spiceinit in its working folder ahead of the one in SPICE_USERINIT_DIR, so the
    # latter (the one sign-off writes) is the one copied when it is set
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        path = Path(folder) / ".spiceinit"
    else:
        try:
            path = tech.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
        except tech.KitError as error:
            raise SpiceError(str(error)) from None
    if not path.is_file():
        raise SpiceError(f"no .spiceinit at {path}")
    return path


def write_init(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = init_source().read_text().rstrip("\n")

    # ngspice built with OpenMP runs two threads unless told otherwise
    (folder / ".spiceinit").write_text(f"{text}\nset num_threads=1\n")
    return folder


def run(deck, folder, name="run", timeout=TIMEOUT):
    """Write deck as NAME.sp in folder and run it in batch ngspice there, with the log in NAME.log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    write_init(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"

    environment = dict(os.environ, PDK=tech.KIT, PDK_ROOT=str(tech.pdk_root()), OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}; see {log}") from None
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from None
    return Run(path, log, done.returncode, log.read_text(errors="replace"))
