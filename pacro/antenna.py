"""The kit's antenna deck on built layouts, and a reader of the report databases it writes."""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from pacro.kit import KIT, KitError, kit_folder
from pacro.rules import on_files, top_cell

RUN_ROOT = Path("build/antenna")
# the kit's script has no limit by count of any kind, so only a wall-clock limit is left
TIME_LIMIT = 1200.0
OUTPUT = "run_drc.out"
TAIL_LINES = 15


class AntennaError(RuntimeError):
    pass


def script(kit=KIT):
    path = kit_folder(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise AntennaError(f"kit {kit!r} has no DRC runner at {path}")
    return path


# report databases

def unquoted(name):
    # KLayout quotes a category name that holds a dot ('Ant.b_Metal1') where an item refers to it
    name = name.strip()
    if len(name) >= 2 and name[0] == name[-1] == "'":
        return name[1:-1]
    return name


def read_report(path, cell=None):
    """Violation items per rule in one report database, as a Counter.

    Anything but a report database of cell with its categories, cells and items sections, and
    items that each name a declared rule, raises AntennaError.
    """
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such report database")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not XML: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path}: root element is <{root.tag}>, not <report-database>")
    for section in ("top-cell", "categories", "cells", "items"):
        found = len(root.findall(section))
        if found != 1:
            raise AntennaError(f"{path}: {found} <{section}> sections, not one")

    top = (root.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        raise AntennaError(f"{path}: report of top cell {top or '(none)'}, not {cell}")
    declared = {unquoted(name.text) for name in root.find("categories").iter("name") if name.text}
    if not declared:
        raise AntennaError(f"{path}: declares no rule")

    counts = Counter()
    for number, item in enumerate(root.find("items"), 1):
        if item.tag != "item":
            raise AntennaError(f"{path}: <{item.tag}> among the items")
        rule = unquoted(item.findtext("category") or "")
        if not rule:
            raise AntennaError(f"{path}: item {number} names no rule")
        if rule not in declared:
            raise AntennaError(f"{path}: item {number} names rule {rule}, which the report does not declare")
        counts[rule] += 1
    return counts


def read_folder(folder, cell=None):
    """Violation items per rule over every report database in a run folder."""
    folder = Path(folder)
    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        raise AntennaError(f"{folder}: no report database")
    counts = Counter()
    for report in reports:
        counts.update(read_report(report, cell))
    return counts


# one run of the kit's deck

def violations(count):
    return f"{count} violation{'' if count == 1 else 's'}"


@dataclass
class Result:
    cell: str
    counts: Counter
    seconds: float
    exit_code: int = 0

    @property
    def passed(self):
        return not self.counts and self.exit_code == 0

    def line(self):
        text = f"{violations(sum(self.counts.values()))} in {self.seconds:.1f} s"
        if self.counts:
            ranked = sorted(self.counts.items(), key=lambda entry: (-entry[1], entry[0]))
            text += ": " + ", ".join(f"{rule} {count}" for rule, count in ranked)
        if self.counts and self.exit_code == 0:
            text += ", although the kit's script exited with 0"
        return f"{self.cell}  antenna  {text}  {'pass' if self.passed else 'FAIL'}"


def tail(path, count=TAIL_LINES):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join(lines[-count:])


def check(gds, run_root=RUN_ROOT, kit=KIT, limit=TIME_LIMIT, runner=None):
    """Run the kit's antenna deck on the top cell of gds in run_root/CELL and read what it wrote."""
    gds = Path(gds)
    layout, top = top_cell(gds)
    cell = gds.stem
    if top.name != cell:
        raise AntennaError(f"{gds}: top cell is {top.name}, not {cell} as the file is named")
    runner = Path(runner) if runner else script(kit)

    # a fresh folder, so a report left by an earlier run is never read
    folder = Path(run_root) / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # the deck takes its thread count from --density_thr, which defaults to every core
    command = [sys.executable, str(runner), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={folder.resolve()}", "--antenna_only", "--mp=1", "--density_thr=1"]
    started = time.monotonic()
    with open(folder / OUTPUT, "w") as output:
        # klayout runs in a shell below the script, so a time-out stops the whole session
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise AntennaError(f"{cell}: the kit's antenna deck ran past {limit:g} s and was stopped, "
                               f"see {folder}") from None
    seconds = time.monotonic() - started

    try:
        counts = read_folder(folder, cell)
    except AntennaError as error:
        raise AntennaError(f"{cell}: {error} (the kit's script exited with {code})\n{tail(folder / OUTPUT)}") \
            from error

    # the kit's script exits with 1 on violations and on errors alike
    if code != 0 and not (code == 1 and counts):
        raise AntennaError(f"{cell}: the kit's script exited with {code} and its report holds "
                           f"{violations(sum(counts.values()))}\n{tail(folder / OUTPUT)}")
    return Result(cell, counts, seconds, code)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro antenna",
                                     description="run the kit's antenna deck on the top cell of each GDS")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell named like the file")
    parser.add_argument("--run-root", default=str(RUN_ROOT), help="folder of the run folders, one per cell")
    arguments = parser.parse_args(argv)

    cells = set()

    def each(path):
        cell = Path(path).stem
        if cell in cells:
            raise AntennaError(f"{path}: a second file of cell {cell}, which would share its run folder")
        cells.add(cell)
        result = check(path, arguments.run_root)
        return [result.line()], result.passed

    return on_files(arguments.gds, each, "antenna", (AntennaError, KitError))


if __name__ == "__main__":
    sys.exit(main())
