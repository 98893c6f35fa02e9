#!/usr/bin/env python3
"""Draws doc/read0_le.png and doc/energy.png from the runs of `make plots`, and doc/failure.png and
doc/model_sweep.png from those of `make model` (with the argument failure or sweep)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import column  # noqa: E402

RUNS = ROOT / "build" / "signoff"

# Budget of the low-energy read at 0.9 V, by supply pin of the macro (pJ).
BUDGET = {"vdd_array": 0.21 + 0.08 + 0.07, "vdd_row": 0.10 + 0.08, "vdd_out": 0.29, "vdd_write": 0.0, "vdd_line": 0.0}


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file, by name. Each point is its index followed by one value a vector."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:")
    names = [lines[start + 1 + k].split()[1] for k in range(count)]
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    if not words or len(words) % (count + 1):
        raise ValueError(f"{path}: {len(words)} values do not make whole points of {count} vectors")
    data = np.array(words, dtype=float).reshape(-1, count + 1)[:, 1:]
    return {name: data[:, n] for n, name in enumerate(names)}


def read_waveforms(raw, output):
    vectors = read_ascii_raw(raw)
    time = vectors["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("v(pg)", "PG"), ("v(rwl)", "RWL"), ("v(xcol.rbl)", "RBL"), ("v(so)", "SO")):
        axis.plot(time, vectors[name], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Low-energy read-0 at 0.9 V, typical, one extracted column")
    axis.legend(loc="right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def energy_breakdown(log, output):
    text = Path(log).read_text()
    measured = {pin: float(re.search(rf"(?m)^e_{pin}_pj\s*=\s*(\S+)", text)[1]) for pin in BUDGET}
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    place = np.arange(len(BUDGET))
    axis.bar(place - 0.2, [BUDGET[pin] for pin in BUDGET], 0.4, label="budget")
    axis.bar(place + 0.2, [measured[pin] for pin in BUDGET], 0.4, label="energy bench")
    axis.set_xticks(place, [pin.replace("vdd_", "") for pin in BUDGET])
    axis.set_ylabel("pJ per read")
    axis.set_title(f"Worst low-energy read, 0.9 V, typical, extracted: {sum(measured.values()):.3f} pJ")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def failure_curves(runs, output):
    """Column failure probability against the RWL pulse width, one panel a mode, one curve a corner. The grey
    line is the model's floor, 16 cells beyond the edge of its grid of sigmas, and the red one the row's limit.
    """
    floor = column.CELLS * norm.cdf(column.SIGMAS[0])
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)
    for axis, (mode, title, pulses) in zip(axes, (("fast", "Fast mode, vdd", (5, 100)),
                                                 ("le", "Low-energy mode, vdd_le", (15, 300)))):
        for corner, style in (("ss_cold", "-"), ("tt", "--")):
            found = sorted((runs / corner).glob(f"spec/model_fail/{corner}*/failure_{mode}.csv"))
            if not found:
                raise FileNotFoundError(f"no failure_{mode}.csv under {runs / corner}")
            data = np.genfromtxt(found[0], delimiter=",", names=True)
            total = np.clip(data["read0"] + data["read1"], 1e-16, 1)
            axis.loglog(data["pulse_s"] * 1e9, total, style, label=corner)
        for pulse in pulses:
            axis.axvline(pulse, color="grey", lw=0.8, ls=":")
        axis.axhline(1e-9, color="red", lw=0.8)
        axis.axhline(floor, color="grey", lw=0.8, ls="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("RWL pulse width (ns)")
        axis.grid(alpha=0.3, which="both")
        axis.set_ylim(1e-16, 3)
    axes[0].set_ylabel("failure probability, one column")
    axes[0].legend(fontsize=8)
    figure.suptitle("Read column model, read-0 and read-1 together, one mismatch sample", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def limiter_sweep(table, points, output, drawn_um):
    """The model's limiter width sweep at ss_cold, each mode, beside the transistor points of the read-path
    sweep at L 0.50 um (open markers: the earlier 0.30/1.00 um detector PMOS). The drawn size is the
    dashed line. Failure under the model's floor is drawn at the floor.
    """
    model = np.genfromtxt(table, delimiter=",", names=True)
    runs = np.genfromtxt(points, delimiter=",", names=True, dtype=None, encoding="utf-8")
    width = model["width"] * 1e6
    floor = column.CELLS * norm.cdf(column.SIGMAS[0])
    small = runs["detector"] == "0.15/0.50"
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2), dpi=90)
    delay, energy, failure = axes
    for mode, style, label in (("fast", "-", "fast, 1.08 V"), ("le", "--", "low energy, 0.855 V")):
        delay.plot(width, model[f"{mode}_delay"] * 1e9, style, color="C0", label=f"model, {label}")
        energy.plot(width, model[f"{mode}_energy"] * 1e15, style, color="C0", label=f"model, {label}")
        failure.semilogy(width, np.maximum(model[f"{mode}_failure"], floor), style, color="C0", label=label)
    for chosen, fill in ((small, "C1"), (~small, "none")):
        delay.plot(runs["width_um"][chosen], runs["le_delay_ns"][chosen], "o", mfc=fill, color="C1")
        delay.plot(runs["width_um"][chosen], runs["fast_delay_ns"][chosen], "s", mfc=fill, color="C1")
    saving = energy.twinx()
    saving.plot(runs["width_um"][small], runs["saving_pct"][small], "o", color="C1")
    saving.plot(runs["width_um"][~small], runs["saving_pct"][~small], "o", mfc="none", color="C1")
    saving.set_ylabel("saving against plain column, tt (%)", color="C1", fontsize=8)
    failed = np.isfinite(runs["failure"])
    failure.semilogy(runs["width_um"][failed], np.maximum(runs["failure"][failed], floor), "o", color="C1",
                     label="transistor points")
    for axis in axes:
        axis.axvline(drawn_um, color="grey", ls="--", lw=0.8)
        axis.set_xlabel("limiter width at L 0.50 um (um)")
        axis.grid(alpha=0.3)
    delay.set_ylabel("RWL to SO (ns), points o LE, s fast")
    energy.set_ylabel("model read-0 energy (fJ)")
    failure.set_ylabel("read-0 failure at the strobe")
    failure.axhline(1e-9, color="red", lw=0.8)
    delay.legend(fontsize=7)
    failure.legend(fontsize=7)
    figure.suptitle("Limiter width, model at ss_cold against the read-path sweep's transistor points", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if sys.argv[1:] == ["failure"]:
        failure_curves(ROOT / "build" / "model", ROOT / "doc" / "failure.png")
        sys.exit(0)
    if sys.argv[1:2] == ["sweep"]:
        limiter_sweep(ROOT / "build" / "model" / "sweep.csv", ROOT / "scripts" / "sweep_figures.csv",
                      ROOT / "doc" / "model_sweep.png", float(sys.argv[2]) if len(sys.argv) > 2 else 2.70)
        sys.exit(0)
    read_waveforms(RUNS / "tusvel.sim.swing" / "spec" / "swing" / "tt_vdd_0.9" / "read0.raw", ROOT / "doc" / "read0_le.png")
    energy_breakdown(RUNS / "tusvel.sim.energy" / "spec" / "energy" / "tt_vdd_0.9" / "run.log", ROOT / "doc" / "energy.png")
