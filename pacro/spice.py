"""Batch ngspice runs through spicelib, each in its own folder, and the reading of their results."""

import logging
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from pacro import kit

RUNS = Path("build/runs")

# ngspice reports most failures in its log and still exits 0
FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no \.measure possible", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unable to find", re.IGNORECASE),
    re.compile(r"too many args", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"unknown (command|parameter)", re.IGNORECASE),
    re.compile(r"syntax error", re.IGNORECASE),
]

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")

# spicelib otherwise adds -D ngbehavior=kiltpsa, which the kit's models do not expect
NGspiceSimulator.set_compatibility_mode(None)
logging.getLogger("spicelib").setLevel(logging.ERROR)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    """One ngspice deck: the raw files its control section writes and the figures it prints."""

    name: str
    deck: str
    raws: tuple = ()
    measures: tuple = ()


@dataclass
class Result:
    run: Run
    folder: Path
    log: Path
    measures: dict = field(default_factory=dict)
    plots: dict = field(default_factory=dict)


def save_lines(vectors, per_line=100):
    """save commands for many vectors. ngspice drops a save line with too many arguments."""
    vectors = list(vectors)
    return ["save " + " ".join(vectors[start:start + per_line]) for start in range(0, len(vectors), per_line)]


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def log_failures(text):
    """Lines of an ngspice log or console output that report a failure."""
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in FAILURES)]


def parse_measures(text, names, log):
    """Read `name = number` lines for every name asked for. A missing, repeated or unreadable figure is an
    error. ngspice prints names in lower case, so names match in any case."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in wanted:
            key = match.group(1).lower()
            if key in found:
                raise SimulationError(f"measure {match.group(1)} is printed twice in {log}")
            found[key] = match.group(2)

    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"measure {name} is missing from {log}")
        values[name] = measure_value(name, found[name.lower()], log)
    return values


def measure_value(name, text, log):
    """A printed figure as a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"measure {name} = {text!r} is not a number in {log}") from None
    if not math.isfinite(value):
        raise SimulationError(f"measure {name} = {text} is not finite in {log}")
    return value


def read_raw(path, log=None):
    """Every vector of a one-plot ngspice raw file as numpy arrays, named as ngspice saved them."""
    path = Path(path)
    where = f" (log {log})" if log else ""
    if not path.is_file():
        raise SimulationError(f"raw file {path} was not written{where}")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        if len(raw.plots) != 1:
            raise SimulationError(f"raw file {path} holds {len(raw.plots)} plots, not one{where}")
        vectors = {}
        for name in raw.get_trace_names():
            wave = np.asarray(raw.get_trace(name).get_wave())
            vectors[vector_name(name)] = wave
    except (SpiceReadException, ValueError, IndexError, UnicodeDecodeError, EOFError, AssertionError) as error:
        raise SimulationError(f"raw file {path} cannot be read: {error}{where}") from None
    if not vectors:
        raise SimulationError(f"raw file {path} holds no vectors{where}")
    lengths = {len(wave) for wave in vectors.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise SimulationError(f"raw file {path} has vectors of unequal or zero length{where}")
    return vectors


def vector_name(name):
    """ngspice wraps saved device quantities in i(...) or v(...), so @m[ids] comes back as i(@m[ids])."""
    name = name.lower()
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def run_one(run, root=RUNS):
    folder = kit.prepare_folder(Path(root) / run.name)
    # results of an earlier run in this folder must never be read as this run's
    for old in [*folder.glob("*.raw"), *folder.glob("*.log")]:
        old.unlink()
    deck = folder / "deck.cir"
    deck.write_text(run.deck)
    log = folder / "deck.log"
    console = folder / "deck.exe.log"

    code = NGspiceSimulator.run(deck.resolve(), cwd=folder, exe_log=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    console_text = console.read_text(errors="replace") if console.is_file() else ""
    if not text:
        raise SimulationError(f"ngspice wrote no log for {run.name} (exit {code}, console {console})")
    failures = log_failures(text) + log_failures(console_text)
    if failures:
        raise SimulationError(f"ngspice reported a failure in {log}: {failures[0]}")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {log}")

    result = Result(run=run, folder=folder, log=log)
    result.measures = parse_measures(text, run.measures, log)
    for name in run.raws:
        result.plots[name] = read_raw(folder / name, log)
    return result


def run_all(runs, root=RUNS, workers=None, progress=None):
    """Run every deck, one ngspice thread each, in a pool as wide as the cores. Results keep the order of runs."""
    runs = list(runs)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SimulationError("two runs share one folder name")
    os.environ.update(kit.environment())
    workers = workers or cores()

    done = 0
    results = [None] * len(runs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, run, root): index for index, run in enumerate(runs)}
        try:
            for future in futures:
                index = futures[future]
                results[index] = future.result()
                done += 1
                if progress:
                    progress(done, len(runs), runs[index].name)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def print_progress(done, total, name):
    print(f"  [{done}/{total}] {name}", file=sys.stderr, flush=True)
