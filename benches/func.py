#!/usr/bin/env python3
"""Runs a whole-macro pattern bench as two ngspice processes, fast mode and low-energy mode, and sums their figures.

Usage: python3 benches/func.py func|walk, as a signoff command bench, or with --decks FOLDER to only write
the two decks for the configured netlist.
"""

import argparse
import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402

MODES = ("fast", "low")
SUMMED = ("errors", "bits_read", "order_errors", "wl_overlap_ns")
BITS = 16
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Any of these in a log voids the run, as it would a plain deck under signoff.
FAILURE = re.compile(r"(?i)(^\s*error\b|\berror:|timestep too small|doanalyses|failed|aborted)")
WINDOW = re.compile(r"^\* window (\d+) (\S+)n (\S+)n$")
WAVES = re.compile(r"^wrdata (\S+) ")
READ = re.compile(r"^meas tran vq_\d+ ")


def deck(bench, mode, header, netlist, flat):
    """The generated deck with the configured header and netlist in place of its own includes.

    flat says that the netlist holds the extracted column, whose cells' nodes are named xcell3_q.
    """
    text = gen_benches.mode_deck(bench, mode)
    title, body = text.split("\n", 1)
    body = "\n".join(line for line in body.split("\n") if not line.startswith(".include ../cells/"))
    body = body.replace("$ROOT", str(ROOT))
    if flat:
        body = re.sub(r"\b(xcol\d+\w*)\.(xcell\d+)\.(qb?)\b", r"\1.\2_\3", body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def extracted(netlist):
    """Whether the netlist holds the extracted column, which is flat, so its cells' nodes are named xcell3_q."""
    return re.search(r"(?m)^\S+\s.*\bxcell0_q\b", netlist.read_text()) is not None


def figures(log):
    found, failures = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        elif FAILURE.search(line):
            failures.append(line.strip())
    return found, failures


def read_windows(text):
    """Each read's window in seconds from the deck's comment lines; there must be one for every read."""
    windows, reads = [], 0
    for line in text.splitlines():
        match = WINDOW.match(line)
        if match:
            if int(match.group(1)) != len(windows):
                raise ValueError(f"read window {match.group(1)} out of order")
            start, stop = float(match.group(2)) * 1e-9, float(match.group(3)) * 1e-9
            if stop <= start:
                raise ValueError(f"read window {match.group(1)} is empty")
            windows.append((start, stop))
        reads += READ.match(line) is not None
    if not windows or len(windows) != reads:
        raise ValueError(f"{len(windows)} read windows for {reads} reads")
    return windows


def waves_file(text):
    """The file that the deck's wrdata writes."""
    names = [match.group(1) for match in map(WAVES.match, text.splitlines()) if match]
    if len(names) != 1:
        raise ValueError(f"{len(names)} wrdata lines in the deck")
    return names[0]


def load_waves(path):
    """Time, supply and the 16 Q columns of a wrdata file written with one time column and vector names."""
    expected = ["time", "v(vdd_array)", *(f"v(q{b})" for b in range(BITS))]
    with open(path) as lines:
        header = next(lines, "").split()
        if header != expected:
            raise ValueError(f"{path}: columns {' '.join(header) or 'none'}")
        columns = [[] for _ in expected]
        for number, line in enumerate(lines, start=2):
            fields = line.split()
            if len(fields) != len(expected):
                raise ValueError(f"{path}, line {number}: {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}, line {number}: not a number") from None
            if columns[0] and values[0] < columns[0][-1]:
                raise ValueError(f"{path}, line {number}: time runs back")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: no waveform")
    return columns[0], columns[1], columns[2:]


def q_glitches(times, supply, outputs, windows):
    """Crossings of half the supply beyond the first, in every window and every output."""
    count = 0
    for number, (start, stop) in enumerate(windows):
        if start < times[0] or stop > times[-1]:
            raise ValueError(f"read window {number} ({start:.4g} to {stop:.4g} s) is not in the waves, "
                             f"which run from {times[0]:.4g} to {times[-1]:.4g} s")
        points = range(bisect.bisect_left(times, start), bisect.bisect_right(times, stop))
        if len(points) < 2:
            raise ValueError(f"read window {number} holds {len(points)} time points")
        for output in outputs:
            levels = [output[k] > supply[k] / 2 for k in points]
            crossings = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
            count += max(0, crossings - 1)
    return count


def mode_figures(folder, bench, mode, status=0):
    """One mode's figures from its log, deck and Q waves; a run that failed or left a figure out raises."""
    try:
        found, failures = figures(folder / f"{bench}_{mode}.log")
        text = (folder / f"{bench}_{mode}.sp").read_text()
    except OSError as problem:
        raise ValueError(f"{mode} mode failed: {problem}") from None
    missing = [name for name in SUMMED if name not in found]
    if status or failures or missing:
        lines = [f"{mode} mode failed: exit {status}, missing {' '.join(missing) or 'nothing'}"]
        lines += [f"  {line}" for line in failures[:5]]
        raise ValueError("\n".join(lines))
    try:
        found["q_glitches"] = q_glitches(*load_waves(folder / waves_file(text)), read_windows(text))
    except (OSError, ValueError) as problem:
        raise ValueError(f"{mode} mode failed: Q transitions not counted: {problem}") from None
    return {name: found[name] for name in (*SUMMED, "q_glitches")}


def summed(folder, bench, status):
    """Each mode's figures with its suffix, then their sums. status maps each mode to its exit code."""
    per_mode, problems = {}, []
    for mode in MODES:
        try:
            per_mode[mode] = mode_figures(folder, bench, mode, status[mode])
        except ValueError as problem:
            problems.append(str(problem))
    if problems:
        raise ValueError("\n".join(problems))
    totals = {f"{name}_{mode}": value for mode in MODES for name, value in per_mode[mode].items()}
    for name in per_mode[MODES[0]]:
        totals[name] = sum(per_mode[mode][name] for mode in MODES)
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("func", "walk"))
    parser.add_argument("--decks", help="write the two decks here and stop")
    args = parser.parse_args()

    folder = Path(args.decks or os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder.mkdir(parents=True, exist_ok=True)
    flat = extracted(netlist)
    for mode in MODES:
        (folder / f"{args.bench}_{mode}.sp").write_text(deck(args.bench, mode, header, netlist, flat))
    if args.decks:
        return 0

    # RUNS
    runs = {}
    for mode in MODES:
        log = (folder / f"{args.bench}_{mode}.log").open("w")
        runs[mode] = subprocess.Popen(["ngspice", "-b", f"{args.bench}_{mode}.sp"], cwd=folder,
                                      stdout=log, stderr=subprocess.STDOUT)
    status = {mode: run.wait() for mode, run in runs.items()}

    # FIGURES
    try:
        totals = summed(folder, args.bench, status)
    except ValueError as problem:
        print(problem)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
