#!/usr/bin/env python3
"""Runs a whole-macro pattern bench as two ngspice processes, fast mode and low-energy mode, and sums their figures.

Usage: python3 benches/func.py func|walk, as a signoff command bench, or with --decks FOLDER to only write
the two decks for the configured netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODES = ("fast", "low")
SUMMED = ("errors", "bits_read", "order_errors", "wl_overlap_ns")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Any of these in a log voids the run, as it would a plain deck under signoff.
FAILURE = re.compile(r"(?i)(^\s*error\b|\berror:|timestep too small|doanalyses|failed|aborted)")


def deck(bench, mode, header, netlist, flat):
    """The committed deck with the configured header and netlist in place of its own includes.

    flat says that the netlist holds the extracted column, whose cells' nodes are named xcell3_q.
    """
    text = (ROOT / "benches" / f"{bench}_{mode}.sp").read_text()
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
    failed = False
    totals = dict.fromkeys(SUMMED, 0.0)
    for mode in MODES:
        found, failures = figures(folder / f"{args.bench}_{mode}.log")
        missing = [name for name in SUMMED if name not in found]
        if status[mode] or failures or missing:
            failed = True
            print(f"{mode} mode failed: exit {status[mode]}, missing {' '.join(missing) or 'nothing'}")
            for line in failures[:5]:
                print(f"  {line}")
            continue
        for name in SUMMED:
            totals[name] += found[name]
            print(f"{name}_{mode} = {found[name]:g}")
    if failed:
        return 1
    for name in SUMMED:
        print(f"{name} = {totals[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
