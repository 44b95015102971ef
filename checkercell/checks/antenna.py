import argparse
import os
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# seconds one cell may take; a clean cell takes about ten
TIMEOUT = 600

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# the deck writes every one of these categories, empty or not, so a report
# that lacks one is from a run that stopped early or from another deck
RULES = (
    ["Ant.a", "Ant.c"]
    + [f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"]
    + [f"Ant.{kind}_{via}" for via in VIAS for kind in "df"]
    + ["Ant.g", "Ant.h", "Ant.i"]
)


class CheckError(Exception):
    pass


@dataclass
class Result:
    cell: str
    counts: dict | None = None
    faults: list = field(default_factory=list)
    log: Path | None = None

    @property
    def count(self):
        return sum(self.counts.values()) if self.counts else 0

    @property
    def passed(self):
        return not self.faults and self.counts is not None and self.count == 0


def report_path(run_dir, cell):
    # run_drc.py names its report LAYOUT_TOPCELL_antenna.lyrdb
    return Path(run_dir) / f"{cell}_{cell}_antenna.lyrdb"


def category_name(text):
    text = (text or "").strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return text[1:-1]
    return text


def read_report(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError("no report")
    if path.stat().st_size == 0:
        raise CheckError("report is empty")

    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"report does not parse ({error})") from None
    if root.tag != "report-database":
        raise CheckError(f"report is a {root.tag}, not a report database")

    generator = root.findtext("generator") or ""
    if "antenna.drc" not in generator:
        raise CheckError("report was not written by the antenna deck")

    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise CheckError(f"report belongs to cell {top or '(none)'}, not {cell}")

    categories = [category_name(node.findtext("name")) for node in root.findall("categories/category")]
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        shown = ", ".join(missing[:3]) + (", ..." if len(missing) > 3 else "")
        raise CheckError(f"report lacks {plural(len(missing), 'rule')} of the deck ({shown})")

    cells = set()
    for node in root.findall("cells/cell"):
        name = (node.findtext("name") or "").strip()
        variant = (node.findtext("variant") or "").strip()
        cells.add(f"{name}:{variant}" if variant else name)
    if cell not in cells:
        raise CheckError(f"report lists no cell {cell}")

    items = root.find("items")
    if items is None:
        raise CheckError("report has no item list")

    counts = Counter()
    for number, item in enumerate(items, start=1):
        if item.tag != "item":
            raise CheckError(f"entry {number} of the item list is a {item.tag}")
        category = category_name(item.findtext("category"))
        if category not in categories:
            raise CheckError(f"item {number} is in unknown category {category or '(none)'}")
        item_cell = (item.findtext("cell") or "").strip()
        if item_cell not in cells:
            raise CheckError(f"item {number} is in unknown cell {item_cell or '(none)'}")
        counts[category] += 1
    return dict(counts)


def stop(process):
    # run_drc.py starts klayout through a shell, so the whole session goes
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_deck(gds, out_root, deck=DECK, timeout=TIMEOUT):
    gds = Path(gds)
    cell = gds.stem
    run_dir = Path(out_root).resolve() / cell
    result = Result(cell)

    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    if not gds.is_file():
        result.faults.append("no such file")
        return result
    if not Path(deck).is_file():
        result.faults.append(f"no antenna deck at {deck}")
        return result

    command = [
        sys.executable, str(deck),
        f"--path={gds.resolve()}",
        f"--run_dir={run_dir}",
        f"--topcell={cell}",
        "--antenna_only",
        "--density_thr=1",
    ]
    result.log = run_dir / "deck.out"
    with open(result.log, "w") as output:
        process = subprocess.Popen(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop(process)
            result.faults.append(f"deck did not finish in {timeout:g} s")
            return result

    try:
        result.counts = read_report(report_path(run_dir, cell), cell)
    except CheckError as error:
        result.faults.append(str(error))

    # the deck exits with 1 when it finds a violation and with 0 otherwise
    expected = 1 if result.count else 0
    if status != expected:
        result.faults.append(f"deck exited with status {status}, expected {expected}")
    return result


def check(gds, out_root, deck=DECK, timeout=TIMEOUT):
    try:
        return run_deck(gds, out_root, deck, timeout)
    except Exception as error:
        # a crash in the check is a failure, never a pass
        return Result(Path(gds).stem, faults=[f"check stopped: {type(error).__name__}: {error}"])


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def summary(result):
    counted = "not counted" if result.counts is None else plural(result.count, "violation")
    text = f"{result.cell}: {counted}, {'pass' if result.passed else 'FAIL'}"
    if result.faults:
        text += f" ({'; '.join(result.faults)})"
    if result.count:
        rules = ", ".join(f"{rule} ({count})" for rule, count in sorted(result.counts.items()))
        text += f", violates {rules}"
    if result.faults and result.log:
        text += f", log in {result.log}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m checkercell.checks.antenna",
        description="Run the kit's KLayout antenna deck on every cell and fail on any violation.",
    )
    parser.add_argument("files", nargs="+", metavar="CELL.gds")
    parser.add_argument("--out", default="build/antenna", help="run folders go in OUT/CELL")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cells run at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds one cell may take")
    parser.add_argument("--deck", default=str(DECK), help="the kit's run_drc.py")
    args = parser.parse_args(argv)

    cells = [Path(path).stem for path in args.files]
    twins = sorted(name for name, count in Counter(cells).items() if count > 1)
    if twins:
        parser.error(f"two layouts share a cell name ({', '.join(twins)})")

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = pool.map(lambda path: check(path, args.out, args.deck, args.timeout), args.files)
        status = 0
        for result in results:
            print(summary(result), flush=True)
            if not result.passed:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
