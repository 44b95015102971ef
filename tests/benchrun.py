import re
from dataclasses import dataclass
from pathlib import Path

from checkercell import spice

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


@dataclass
class BenchRun:
    returncode: int
    output: str
    figures: dict
    errors: list

    def figure(self, name):
        assert not self.errors, f"simulator errors: {self.errors}\n{self.output}"
        assert name in self.figures, f"{name} not printed\n{self.output}"
        return float(self.figures[name])


def assert_no_figure(run):
    assert run.returncode != 0, run.output
    assert run.figures == {}, run.output


def assemble(bench, params):
    body = Path(bench).read_text().splitlines()[1:]
    lines = [f"* {Path(bench).stem} with a stand-in cell"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines.append(".include cells.spice")
    return "\n".join(lines + body) + "\n"


def run_bench(bench, cell, params, folder, timeout=60):
    """Run a bench deck in batch ngspice with cell (netlist text, or a Path to one) as cells.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = cell.read_text() if isinstance(cell, Path) else cell
    (folder / "cells.spice").write_text(text)
    run = spice.run(assemble(bench, params), folder, "run", timeout=timeout)

    # empty values are kept because a failed op still echoes the figure name
    figures = {}
    for line in run.output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return BenchRun(run.returncode, run.output, figures, run.errors)
