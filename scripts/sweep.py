#!/usr/bin/env python3
"""Read-path sizing sweep against the plain 8T column, on the schematic column with the drawn wiring."""

import argparse
import csv
import hashlib
import io
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "scripts" / "sweep_points.csv"
OUT = ROOT / "build" / "sweep"
PLOT = ROOT / "doc" / "limiter_sweep.png"

# Extracted wiring of the drawn column (signoff/rdcol.toml, pex).
WIRING = {"rbl": "12.0f", "vft": "10.1f", "wbl": "7.7f", "wblb": "9.9f"}

# Limits of the choice, in its order
TARGET = 1e-9                # column failure probability, both modes
BUDGET_FAST_NS = 0.9         # RWL to SO, fast mode, ss_cold, 1.08 V
BUDGET_LE_NS = 3.0           # RWL to SO, low-energy mode, ss_cold, 0.855 V
OVERHEAD_PCT = 100           # delay beyond the plain column, ss_cold
SAVING_PCT = 10              # read-0 energy below the plain column, tt

FAIL_SAMPLES = 2
CHECK_SAMPLES = 30
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CELLS = ["bitcell", "rdpath", "rdcol", "plainpath", "plaincol"]
MODEL_CELLS = ["bitcell", "rdpath", "rdcol", "sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1"]
# Files besides the point's own that each bench's figures rest on
INPUTS = {
    "readpath": ["benches/readpath.sp", "cells/bitcell.sp", "cells/rdcol.sp", "cells/plaincol.sp"],
    "sense": ["benches/sense.sp", "cells/bitcell.sp", "cells/rdcol.sp"],
    "model_fail": ["benches/model.py", "model/column.py", "cells/bitcell.sp", "cells/rdcol.sp"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SIZE = re.compile(r"^(\d+\.\d+)/(\d+\.\d+)$")


# POINTS

def size(text, where):
    match = SIZE.match(text.strip())
    if not match:
        raise ValueError(f"{where}: '{text}' is no size W/L in um")
    return float(match[1]), float(match[2])


@dataclass(frozen=True)
class Point:
    name: str
    rbal: tuple              # W, L (um)
    detector: tuple          # (PMOS, NMOS) sizes, or () with the accelerator gated by SO
    sense_p: tuple
    sense_n: tuple
    stack: int               # sense NMOS in series
    failure: bool            # model_fail runs on this point
    note: str

    @property
    def label(self):
        detector = "none" if not self.detector else "{:.2f}/{:.2f} {:.2f}/{:.2f}".format(*self.detector[0],
                                                                                      *self.detector[1])
        stack = f"x{self.stack}" if self.stack > 1 else ""
        return (f"{self.rbal[0]:.2f}/{self.rbal[1]:.2f}", detector,
                "{:.2f}/{:.2f} {:.2f}/{:.2f}{}".format(*self.sense_p, *self.sense_n, stack))


def read_points(text):
    """Points of the candidate table. A garbled row or a repeated name fails."""
    rows = list(csv.DictReader(io.StringIO(text)))
    wanted = ["point", "rbal", "detector", "sense", "failure", "note"]
    if not rows or list(rows[0]) != wanted:
        raise ValueError(f"the point table needs the columns {', '.join(wanted)}")
    points = []
    for number, row in enumerate(rows, 2):
        where = f"row {number}"
        if None in row.values() or None in row:
            raise ValueError(f"{where}: wrong number of columns")
        name = row["point"].strip()
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise ValueError(f"{where}: bad point name '{name}'")
        if row["detector"].strip() == "none":
            detector = ()
        else:
            parts = row["detector"].split()
            if len(parts) != 2:
                raise ValueError(f"{where}: the detector is 'none' or a PMOS and an NMOS size")
            detector = (size(parts[0], where), size(parts[1], where))
        parts = row["sense"].split()
        if len(parts) != 2:
            raise ValueError(f"{where}: the sense stage is a PMOS and an NMOS size")
        stacked = re.fullmatch(r"(.+)x([23])", parts[1])
        sense_n = size(stacked[1] if stacked else parts[1], where)
        flag = row["failure"].strip()
        if flag not in ("yes", "no"):
            raise ValueError(f"{where}: failure is yes or no, not '{flag}'")
        points.append(Point(name=name, rbal=size(row["rbal"], where), detector=detector,
                            sense_p=size(parts[0], where), sense_n=sense_n,
                            stack=int(stacked[2]) if stacked else 1, failure=flag == "yes",
                            note=row["note"].strip()))
    names = [point.name for point in points]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"repeated points: {' '.join(repeated)}")
    return points


# CELLS

def mos(name, drain, gate, source, bulk, kind, w, l):
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w:.2f}u l={l:.2f}u"


def sense_lines(point):
    lines = [mos("xsp", "so", "rbl", "vdd", "vdd", "pmos", *point.sense_p)]
    nodes = ["so"] + [f"ns{k}" for k in range(1, point.stack)] + ["vss"]
    for k in range(point.stack):
        lines.append(mos(f"xsn{k if point.stack > 1 else ''}", nodes[k], "rbl", nodes[k + 1], "vss", "nmos",
                         *point.sense_n))
    return lines


def keeper_lines():
    return ["xkeep rbl so nk vdd sg13_lv_pmos w=0.15u l=0.13u", "xkres nk vss vdd vdd sg13_lv_pmos w=0.15u l=2.00u"]


def rdpath_text(point):
    gate = "det" if point.detector else "so"
    lines = [".subckt rdpath rbl vft pg dal so vdd vss", "* PRECHARGE",
             "xpre rbl pg vdd vdd sg13_lv_pmos w=0.80u l=0.13u", "", "* LIMITER",
             mos("xrbal", "vft", "rbl", "vss", "vss", "nmos", *point.rbal), ""]
    if point.detector:
        lines += ["* EARLY DETECT", mos("xdp", "det", "rbl", "vdd", "vdd", "pmos", *point.detector[0]),
                  mos("xdn", "det", "rbl", "vss", "vss", "nmos", *point.detector[1]), ""]
    lines += ["* ACCELERATOR", f"xda1 rbl {gate} nda vss sg13_lv_nmos w=0.30u l=0.13u",
              "xda2 nda dal vft vss sg13_lv_nmos w=0.30u l=0.13u", "", "* SENSE", *sense_lines(point), "",
              "* KEEPER", *keeper_lines(), ".ends"]
    return f"* sweep point {point.name}, written by scripts/sweep.py\n" + "\n".join(lines) + "\n"


def plainpath_text(point):
    lines = [".subckt plainpath rbl pg so vdd vss", "* PRECHARGE", "xpre rbl pg vdd vdd sg13_lv_pmos w=0.80u l=0.13u",
             "", "* SENSE", *sense_lines(point), "", "* KEEPER", *keeper_lines(), ".ends"]
    return f"* sweep point {point.name}, written by scripts/sweep.py\n" + "\n".join(lines) + "\n"


def rdcol_text(schematic):
    """The column's schematic with the drawn column's extracted wiring as kit wire loads."""
    if schematic.count(".ends") != 1:
        raise ValueError("the column's schematic must hold one subcircuit")
    wires = ["", "* WIRING"] + [f"xw{net} {net} vss cparasitic c={value}" for net, value in WIRING.items()]
    return schematic.replace(".ends", "\n".join(wires) + "\n.ends", 1)


def config_text(point, folder, fast_strobe_ns):
    here = folder.relative_to(ROOT)
    model = f"build/venv/bin/python benches/model.py fail --fast-strobe-ns {fast_strobe_ns:g} --jobs 2"
    if not point.detector:
        model += " --accel-gate so"
    return f"""include = "signoff/tusvel.limits.toml"
name = "sweep-{point.name}"

[library]
cells = {CELLS!r}
schematic = "cells/{{cell}}.sp"

[[cell]]
name = "rdpath"
schematic = "{here}/rdpath.sp"

[[cell]]
name = "plainpath"
schematic = "{here}/plainpath.sp"

[[cell]]
name = "rdcol"
schematic = "{here}/rdcol.sp"

[spice]
options = "reltol=1e-4 method=gear"

[[bench]]
name = "readpath"
deck = "benches/readpath.sp"

[[bench]]
name = "sense"
deck = "benches/sense.sp"

[[bench]]
name = "model_fail"
command = "{model}"
cell = {MODEL_CELLS!r}
minutes = 60

[[spec]]
name = "sweep_failure"
figure = "model_fail.failure"
max = {TARGET:g}
corners = ["ss_cold"]
samples = {FAIL_SAMPLES}
reason = "the read-0 is slowest at slow, cold and the low supply"

[[spec]]
name = "read1_hold"
figure = "sense.read1_margin_mv"
min = 0
unit = "mV"
corners = ["ff_hot"]
reason = "read-1 droop is worst with the most leakage, fast and hot"

[[spec]]
name = "sense_margin_mc"
figure = "sense.margin_mv"
min = 0
unit = "mV"
corners = ["ss_cold"]
samples = {CHECK_SAMPLES}
reason = "the clamp sits highest against the trip point at slow, cold and 0.855 V"
""".replace("'", '"')


def write_point(point, fast_strobe_ns):
    """Writes the point's cells and configuration."""
    folder = OUT / point.name
    folder.mkdir(parents=True, exist_ok=True)
    files = {
        "rdpath.sp": rdpath_text(point),
        "plainpath.sp": plainpath_text(point),
        "rdcol.sp": rdcol_text((ROOT / "cells" / "rdcol.sp").read_text()),
        "sweep.toml": config_text(point, folder, fast_strobe_ns),
    }
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# RUNS

@dataclass
class Job:
    point: str
    bench: str
    corner: str
    samples: int = 0
    slots: int = 1           # ngspice runs that the job holds at once

    @property
    def name(self):
        return f"{self.bench}_{self.corner}" + (f"_mc{self.samples}" if self.samples else "")


def jobs_of(point, check):
    jobs = [Job(point.name, "readpath", "tt"), Job(point.name, "readpath", "ss_cold"),
            Job(point.name, "sense", "ss_cold")]
    if point.failure:
        jobs.append(Job(point.name, "model_fail", "ss_cold", FAIL_SAMPLES, 2))
    if check:
        jobs += [Job(point.name, "sense", corner) for corner in CORNERS if corner != "ss_cold"]
        jobs.append(Job(point.name, "sense", "ss_cold", CHECK_SAMPLES, 2))
    return jobs


def command(job):
    folder = OUT / job.point
    return ["signoff", "sim", str(folder.relative_to(ROOT) / "sweep.toml"), job.bench, "--corner", job.corner,
            "--samples", str(job.samples), "-j", str(job.slots), "--out", str(folder.relative_to(ROOT) / job.name)]


def digest(job):
    """Hash of what a job's figures rest on: the point's cells and configuration and the bench's own files."""
    folder = OUT / job.point
    hashed = hashlib.sha256()
    for path in [folder / name for name in ("rdpath.sp", "plainpath.sp", "rdcol.sp", "sweep.toml")] + \
            [ROOT / name for name in INPUTS[job.bench]]:
        hashed.update(path.read_bytes())
    return hashed.hexdigest()


def finished(job):
    folder = OUT / job.point
    stamp = folder / f"{job.name}.sha256"
    return (folder / f"{job.name}.out").exists() and stamp.exists() and stamp.read_text() == digest(job)


def run_jobs(jobs, slots):
    """Runs the jobs that have not finished on their present inputs, holding at most `slots` ngspice runs at
    once.
    """
    waiting = [job for job in jobs if not finished(job)]
    running = []
    while waiting or running:
        for job, process, part, stamp in list(running):
            if process.poll() is not None:
                running.remove((job, process, part, stamp))
                part.rename(part.with_suffix(".out"))
                (OUT / job.point / f"{job.name}.sha256").write_text(stamp)
                print(f"  {job.point} {job.name}: exit {process.returncode}", flush=True)
        used = sum(job.slots for job, _, _, _ in running)
        for job in list(waiting):
            if used + job.slots <= slots:
                waiting.remove(job)
                part = OUT / job.point / f"{job.name}.part"
                (OUT / job.point / f"{job.name}.out").unlink(missing_ok=True)
                with part.open("w") as log:
                    process = subprocess.Popen(command(job), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
                running.append((job, process, part, digest(job)))
                used += job.slots
        time.sleep(2)


# FIGURES

def figures(log):
    """Figures printed as 'name = number' in an ngspice log, and the measures that found nothing."""
    found, failed = {}, []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
        elif line.strip().startswith("meas ") and line.strip().endswith("failed!"):
            failed.append(line.split()[2])
    return found, failed


def run_logs(folder, bench, count, sampled=False):
    """The logs of a bench's runs, run.log of a deck or command.log of a command, of its mismatch samples alone
    where `sampled`, since a run with samples also holds the nominal run of any row without.
    """
    runs = "*_sample_*" if sampled else "*"
    logs = sorted(folder.glob(f"spec/{bench}/{runs}/run.log")) + sorted(folder.glob(f"spec/{bench}/{runs}/command.log"))
    if len(logs) != count:
        raise ValueError(f"{folder}: {len(logs)} run logs of {bench}, expected {count}")
    return logs


def sense_margins(details):
    """Trip point less clamp in each mode (mV) from the sense bench's details.log."""
    found, _ = figures(details)
    margins = {}
    for mode in ("fast", "le"):
        if f"trip_{mode}" in found and f"clamp_{mode}" in found:
            margins[mode] = 1e3 * (found[f"trip_{mode}"] - found[f"clamp_{mode}"])
    return margins


def worst_failure(samples):
    """The worst sample's failure probability of each mode. A sample without both modes fails."""
    worst = {}
    for figures_of_sample in samples:
        for mode in ("fast", "le"):
            value = figures_of_sample.get(f"{mode}_failure")
            if value is None or not math.isfinite(value) or value < 0:
                raise ValueError(f"a model_fail sample printed no {mode}_failure")
            worst[mode] = max(worst.get(mode, 0.0), value)
    if not worst:
        raise ValueError("no model_fail sample")
    return worst


def results(point):
    """The point's figures from its finished runs; a figure that a run did not give is left out."""
    folder = OUT / point.name
    row, failed = {"point": point.name}, []
    for corner in ("tt", "ss_cold"):
        if finished(Job(point.name, "readpath", corner)):
            found, missing = figures(run_logs(folder / f"readpath_{corner}", "readpath", 1)[0])
            row.update({f"{name}@{corner}": value for name, value in found.items()})
            failed += [f"{name}@{corner}" for name in missing]
    if finished(Job(point.name, "sense", "ss_cold")):
        log = run_logs(folder / "sense_ss_cold", "sense", 1)[0]
        row.update({f"margin_{mode}_mv": value for mode, value in sense_margins(log.with_name("details.log")).items()})
        failed += [f"{name}@ss_cold" for name in figures(log)[1]]
    if failed:
        row["failed"] = " ".join(failed)
    if point.failure and finished(Job(point.name, "model_fail", "ss_cold", FAIL_SAMPLES, 2)):
        logs = run_logs(folder / f"model_fail_ss_cold_mc{FAIL_SAMPLES}", "model_fail", FAIL_SAMPLES, True)
        try:
            worst = worst_failure(figures(log)[0] for log in logs)
            row.update({f"failure_{mode}": value for mode, value in worst.items()})
        except ValueError as error:
            row["failure_error"] = str(error)
    return row


# CHOICE

def meets(row):
    """Whether a point meets each limit of the choice, in its order: failure, stage budgets, delay row and
    energy row. A figure not measured is not met.
    """
    failure = [row.get("failure_fast"), row.get("failure_le")]
    fast, le = row.get("delay_fast_ns@ss_cold"), row.get("delay_le_ns@ss_cold")
    overhead, saving = row.get("overhead_le_pct@ss_cold"), row.get("saving_pct@tt")
    return (all(value is not None and value < TARGET for value in failure),
            fast is not None and le is not None and fast <= BUDGET_FAST_NS and le <= BUDGET_LE_NS,
            overhead is not None and overhead <= OVERHEAD_PCT,
            saving is not None and saving >= SAVING_PCT)


def rank(row):
    """Sort key, best last. Each limit in the choice's order counts first by whether it is met and then by how
    far it is missed, before the next limit is looked at. Last come the saving and the overhead.
    """
    inf = math.inf
    failure = max(row.get("failure_fast", inf), row.get("failure_le", inf))
    fast, le = row.get("delay_fast_ns@ss_cold", inf), row.get("delay_le_ns@ss_cold", inf)
    overhead, saving = row.get("overhead_le_pct@ss_cold", inf), row.get("saving_pct@tt", -inf)
    excess = [
        max(0.0, math.log10(failure / TARGET)) if failure > 0 else 0.0,
        max(0.0, fast / BUDGET_FAST_NS - 1, le / BUDGET_LE_NS - 1),
        max(0.0, overhead - OVERHEAD_PCT),
        max(0.0, SAVING_PCT - saving),
    ]
    key = []
    for met, missed in zip(meets(row), excess):
        key += [met, -missed]
    return (*key, saving, -overhead)


def choose(rows):
    """The best point and the runner-up."""
    if not rows:
        raise ValueError("no points to choose from")
    ordered = sorted(rows, key=rank, reverse=True)
    return ordered[0], (ordered[1] if len(ordered) > 1 else None)


# TABLE

COLUMNS = [
    ("point", "point", "{}"),
    ("saving %", "saving_pct@tt", "{:.1f}"),
    ("5 MHz %", "saving_5mhz_pct@tt", "{:.1f}"),
    ("E fJ", "e_col_fj@tt", "{:.1f}"),
    ("plain fJ", "e_plain_fj@tt", "{:.1f}"),
    ("le ns", "delay_le_ns@ss_cold", "{:.2f}"),
    ("plain ns", "delay_plain_le_ns@ss_cold", "{:.2f}"),
    ("overhead %", "overhead_le_pct@ss_cold", "{:.0f}"),
    ("fast ns", "delay_fast_ns@ss_cold", "{:.2f}"),
    ("margin fast mV", "margin_fast_mv", "{:.0f}"),
    ("margin le mV", "margin_le_mv", "{:.0f}"),
    ("fail fast", "failure_fast", "{:.1e}"),
    ("fail le", "failure_le", "{:.1e}"),
]


def table(points, rows):
    by_name = {point.name: point for point in points}
    head = ["RBAL", "detector", "sense"] + [title for title, _, _ in COLUMNS] + ["met"]
    lines = []
    for row in rows:
        cells = list(by_name[row["point"]].label)
        for _, key, form in COLUMNS:
            cells.append(form.format(row[key]) if key in row else "-")
        cells.append("".join("x" if ok else "." for ok in meets(row)))
        lines.append(cells)
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *lines)]
    return "\n".join("  ".join(str(cell).rjust(width) for cell, width in zip(cells, widths))
                     for cells in [head] + lines)


def write_csv(rows, path):
    keys = sorted({key for row in rows for key in row} - {"point"})
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, ["point"] + keys)
        writer.writeheader()
        writer.writerows(rows)


# PLOT

def plot(points, rows, chosen, path):
    """Saving and overhead against the limiter's width, a line for each limiter length and detector with the
    present sense stage, the chosen point starred.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    present = points[0]
    by_name = {row["point"]: row for row in rows}
    series = {}
    for point in points:
        if point.name in by_name and (point.sense_p, point.sense_n, point.stack) == \
                (present.sense_p, present.sense_n, present.stack):
            series.setdefault((point.rbal[1], point.label[1]), []).append(point)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=90, sharex=True)
    for (length, detector), members in sorted(series.items(), key=lambda item: (-item[0][0], item[0][1])):
        members.sort(key=lambda point: point.rbal[0])
        style = "o-" if detector == present.label[1] else ("s--" if detector == "none" else "^:")
        label = f"L {length:.2f}, " + ("no detector" if detector == "none" else f"detector {detector}")
        for axis, key in ((top, "saving_pct@tt"), (bottom, "overhead_le_pct@ss_cold")):
            shown = [(point.rbal[0], by_name[point.name][key]) for point in members if key in by_name[point.name]]
            if shown:
                line, = axis.plot(*zip(*shown), style, markersize=4, label=label)
        unread = [(point.rbal[0], by_name[point.name]["saving_pct@tt"]) for point in members
                  if "saving_pct@tt" in by_name[point.name] and "overhead_le_pct@ss_cold" not in by_name[point.name]]
        if unread:
            top.plot(*zip(*unread), "o", markersize=6, markerfacecolor="white", color=line.get_color())
    mark = next(point for point in points if point.name == chosen["point"])
    for axis, key in ((top, "saving_pct@tt"), (bottom, "overhead_le_pct@ss_cold")):
        if key in by_name.get(present.name, {}):
            axis.plot([present.rbal[0]], [by_name[present.name][key]], "kx", markersize=9, label="size before the sweep")
        if key in chosen:
            axis.plot([mark.rbal[0]], [chosen[key]], "k*", markersize=13,
                      label=f"chosen, {mark.label[0]} um, detector {mark.label[1]}")
        axis.grid(alpha=0.3)
    top.axhline(SAVING_PCT, color="gray", linestyle="--", linewidth=0.8)
    bottom.axhline(OVERHEAD_PCT, color="gray", linestyle="--", linewidth=0.8)
    top.plot([], [], "o", markerfacecolor="white", color="gray", label="no read-0 at ss_cold, 0.855 V")
    top.set_ylabel("read-0 energy saving (%)\ntt, 0.9 V, 100 MHz")
    bottom.set_ylabel("RWL-to-SO overhead (%)\nss_cold, 0.855 V")
    bottom.set_xlabel("limiter width (um)")
    top.set_title("Read column against the plain 8T column (schematic, drawn wiring)", fontsize=9)
    bottom.legend(*top.get_legend_handles_labels(), fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


# CHECKS

def checks(folder):
    """Worst figures of the rows that the chosen point must keep: sense_margin over the five corners,
    sense_margin_mc over its samples at ss_cold and read1_hold at ff_hot. A missing run fails.
    """
    margins = []
    for corner in CORNERS:
        found, _ = figures(run_logs(folder / f"sense_{corner}", "sense", 1)[0])
        if "margin_mv" not in found:
            raise ValueError(f"{folder.name}: sense gave no margin_mv at {corner}")
        margins.append((found["margin_mv"], corner))
        if corner == "ff_hot":
            if "read1_margin_mv" not in found:
                raise ValueError(f"{folder.name}: sense gave no read1_margin_mv at ff_hot")
            read1 = found["read1_margin_mv"]
    logs = run_logs(folder / f"sense_ss_cold_mc{CHECK_SAMPLES}", "sense", CHECK_SAMPLES, True)
    samples = [figures(log)[0].get("margin_mv") for log in logs]
    lost = [log.parent.name for log, value in zip(logs, samples) if value is None]
    if lost:
        raise ValueError(f"{folder.name}: no margin_mv from {' '.join(lost)}")
    worst, corner = min(margins)
    return {"sense_margin_mv": worst, "sense_margin_corner": corner, "sense_margin_mc_mv": min(samples),
            "read1_hold_mv": read1}


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", default=str(POINTS), help="table of candidate points")
    parser.add_argument("--only", nargs="*", help="run these points alone")
    parser.add_argument("--check-best", action="store_true",
                        help="then run sense at every corner and its 30 samples on the chosen point and the runner-up")
    parser.add_argument("--fast-strobe-ns", type=float, default=2.1, help="fast-mode read-0 deadline after RWL")
    parser.add_argument("--slots", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", action="store_true", help="print the table of finished runs and stop")
    parser.add_argument("--plot", action="store_true", help="also draw doc/limiter_sweep.png")
    parser.add_argument("--mark", help="star this point in the plot in place of the chosen one")
    args = parser.parse_args()

    try:
        points = read_points(Path(args.points).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"sweep: {error}")
    names = args.only or [point.name for point in points]
    unknown = [name for name in names if name not in {point.name for point in points}]
    if unknown:
        sys.exit(f"sweep: unknown points {' '.join(unknown)}")
    by_name = {point.name: point for point in points}

    if not args.table:
        jobs = []
        for name in names:
            write_point(by_name[name], args.fast_strobe_ns)
            jobs += jobs_of(by_name[name], False)
        run_jobs(jobs, args.slots)

    rows = [results(point) for point in points if (OUT / point.name).exists()]
    if not rows:
        sys.exit("sweep: no point has been run")
    write_csv(rows, OUT / "sweep.csv")
    chosen, runner_up = choose(rows)
    best = [row["point"] for row in (chosen, runner_up) if row]
    if args.check_best and not args.table:
        run_jobs([job for name in best for job in jobs_of(by_name[name], True)], args.slots)

    text = table(points, rows)
    text += "".join(f"\n{row['point']}: no figure from {row['failed']}" for row in rows if "failed" in row)
    text += f"\n\nmet: failure, stage budgets, overhead at most {OVERHEAD_PCT}%, saving at least {SAVING_PCT}%"
    text += f"\nchosen: {chosen['point']}" + (f", runner-up: {runner_up['point']}" if runner_up else "")
    recommended = None
    for name in best:
        if not finished(Job(name, "sense", "ss_cold", CHECK_SAMPLES, 2)):
            continue
        try:
            found = checks(OUT / name)
        except ValueError as error:
            text += f"\n{name}: checks failed: {error}"
            continue
        text += (f"\n{name}: sense_margin {found['sense_margin_mv']:.1f} mV ({found['sense_margin_corner']}), "
                 f"sense_margin_mc {found['sense_margin_mc_mv']:.1f} mV (worst of {CHECK_SAMPLES}, ss_cold), "
                 f"read1_hold {found['read1_hold_mv']:.1f} mV (ff_hot)")
        if recommended is None and min(found["sense_margin_mv"], found["sense_margin_mc_mv"],
                                       found["read1_hold_mv"]) >= 0:
            recommended = name
    if recommended:
        text += f"\nrecommended: {recommended}, the first of the two whose checks are all met"
    (OUT / "table.txt").write_text(text + "\n")
    print(text)
    if args.plot:
        starred = args.mark or recommended or chosen["point"]
        marked = [row for row in rows if row["point"] == starred]
        if not marked:
            sys.exit(f"sweep: no finished run of point {starred} to mark")
        plot(points, rows, marked[0], PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
