import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import column as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.9
C_RBL = 20e-15
CURRENT = 10e-6              # constant read port current
TRIP = 0.45
GAIN = 40e-6                 # sense stage, A per volt below its trip point
C_SO = 5e-15


def synthetic(**changes):
    """A column whose read port is a constant current, whose limiter pins VFT near ground, and whose sense
    stage a transconductor of GAIN below TRIP that holds its output low above it, so its read has a closed
    form.
    """
    v_rbl = np.linspace(0, VDD, 91)
    v_out = np.linspace(0, VDD, 37)
    v_accel = np.linspace(0, VDD / 2, 10)
    rbl, out = np.meshgrid(v_rbl, v_out, indexing="ij")
    parameters = dict(
        vdd=VDD, c_rbl=C_RBL, c_vft=10e-15, c_so=C_SO, c_det=1e-15,
        v_rbl=v_rbl, v_out=v_out, v_accel=v_accel,
        port=np.full(rbl.shape, CURRENT),
        limit=1e-2 * out,
        keep=np.zeros(rbl.shape),
        sense=GAIN * (np.maximum(TRIP - rbl, 0) - np.maximum(rbl - TRIP, 0) * out / VDD),
        detect=GAIN * (np.maximum(TRIP - rbl, 0) - np.maximum(rbl - TRIP, 0) * out / VDD),
        accel=np.zeros(rbl.shape + (10,)),
        leak=np.full(v_rbl.shape, 1e-12),
    )
    parameters.update(changes)
    return model.Column(**parameters)


# KNOWN ANSWERS

def test_first_stage_is_charge_over_current():
    read = model.read(synthetic())
    assert read.rbl_s == pytest.approx(C_RBL * (VDD - TRIP) / CURRENT, rel=0.01)


def test_second_stage_is_a_ramp_into_a_transconductor():
    # RBL falls on at CURRENT/C_RBL past the trip, so SO rises as a parabola to the latch threshold
    slope = CURRENT / C_RBL
    expected = math.sqrt(2 * (VDD / 2) * C_SO / (GAIN * slope))
    assert model.read(synthetic()).so_s == pytest.approx(expected, rel=0.01)


def test_stronger_port_reads_faster_and_higher_trip_earlier():
    column = synthetic()
    base = model.read(column)
    assert model.read(column, strength=2.0).rbl_s == pytest.approx(base.rbl_s / 2, rel=0.01)
    assert model.read(column, shift=0.1).rbl_s < base.rbl_s


def test_trip_point_of_a_linear_inverter():
    column = synthetic()
    assert model.sense_trip(column) == pytest.approx(TRIP, abs=1e-4)


def test_energy_is_the_charge_restored():
    column = synthetic(supply=np.zeros((91, 37)), supply_det=np.zeros((91, 37)))
    rbl, _, so, det = model.levels(column, 0.5e-9)
    assert rbl == pytest.approx(VDD - CURRENT * 0.5e-9 / C_RBL, abs=1e-3)
    expected = VDD * (C_RBL * (VDD - rbl) + C_SO * so + 1e-15 * det)
    assert model.read_energy(column, 0.5e-9) == pytest.approx(expected, rel=1e-3)


def test_energy_counts_the_crowbar_current():
    # RBL stays above the trip point, so SO stays low and the supply current is all crowbar
    crowbar, detector = 3e-6, 1e-6
    column = synthetic(supply=np.full((91, 37), crowbar), supply_det=np.full((91, 37), detector))
    parts = model.energy_parts(column, 0.5e-9)
    rbl = model.levels(column, 0.5e-9)[0]
    assert parts["crowbar"] == pytest.approx(VDD * (crowbar + detector) * 0.5e-9, rel=1e-3)
    assert parts["total"] == pytest.approx(VDD * (C_RBL * (VDD - rbl) + (crowbar + detector) * 0.5e-9), rel=1e-3)


def test_energy_needs_the_supply_tables():
    with pytest.raises(ValueError, match="supply"):
        model.read_energy(synthetic(), 0.5e-9)


def test_droop_is_charge_over_leakage():
    column = synthetic()
    leakage = 1e-9
    assert model.droop_time(column, leakage, 0.5) == pytest.approx(C_RBL * (VDD - 0.5) / leakage, rel=0.01)


def test_keeper_that_outruns_the_leakage_holds_rbl():
    column = synthetic(keep=np.full((91, 37), 2e-9))
    assert math.isinf(model.droop_time(column, 1e-9, 0.5))


def test_gaussian_tail_at_three_sigma():
    # the delay crosses the pulse exactly three sigmas below the mean strength, at every margin
    delays = np.tile(10e-9 - model.SIGMAS * 1e-9, (model.SIGMAS.size, 1))
    cell = norm.cdf(-3.0)
    expected = 1 - (1 - cell) ** 16
    assert model.read0_failure(delays, 13e-9) == pytest.approx(expected, rel=0.01)


def test_read1_tail_at_a_known_sigma():
    # with no spread of the upset level, the failing leakage sits at a chosen distance from the sum's mean
    column = synthetic()
    mu, sigma = math.log(1e-12), 0.5
    mu_sum, sigma_sum = model.sum_lognormal(model.LEAKERS, mu, sigma)
    pulse = C_RBL * (VDD - 0.5) / math.exp(mu_sum + 4 * sigma_sum)
    spread = model.Spread(strength=(0, 0.1), leakage=(mu, sigma), margin=(0.1, 0.01), upset=(0.5, 1e-9),
                          reference=0.0)
    assert model.read1_failure(column, spread, pulse) == pytest.approx(norm.sf(4.0), rel=0.02)


def test_sum_of_lognormals():
    assert model.sum_lognormal(1, -2.0, 0.3) == pytest.approx((-2.0, 0.3))
    mu, sigma = model.sum_lognormal(15, 0.0, 1e-6)
    assert math.exp(mu) == pytest.approx(15, rel=1e-6)


# WORST CASES

def test_upset_takes_the_higher_trip_either_way():
    assert model.upset_level(0.40, 0.45) == 0.45
    assert model.upset_level(0.45, 0.40) == 0.45


def test_mode_failure_takes_the_worse_pulse_either_way():
    assert model.worst_failure(1e-12, 3e-10) == 3e-10
    assert model.worst_failure(3e-10, 1e-12) == 3e-10


def test_slowest_cells_set_the_failure_either_way_round():
    # a row that is slow only at low strength fails more than one that passes everywhere, in either order
    slow = 10e-9 - model.SIGMAS * 1e-9
    fast = np.full(model.SIGMAS.size, 1e-9)
    one = model.read0_failure(np.array([slow if i % 2 else fast for i in range(model.SIGMAS.size)]), 13e-9)
    two = model.read0_failure(np.array([fast if i % 2 else slow for i in range(model.SIGMAS.size)]), 13e-9)
    assert one > 1e-3 and two > 1e-3
    assert model.read0_failure(np.tile(fast, (model.SIGMAS.size, 1)), 13e-9) < 1e-10


# BAD PARAMETERS

def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "column.json"
    model.save(synthetic(), path)
    data = json.loads(path.read_text())
    del data["c_rbl"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="c_rbl"):
        model.load(path)


@pytest.mark.parametrize("name, value", [
    ("c_rbl", "29f"), ("c_rbl", -1e-15), ("c_so", float("nan")), ("vdd", True),
])
def test_garbled_scalar_fails(name, value):
    with pytest.raises(ValueError, match=name):
        synthetic(**{name: value})


def test_garbled_table_fails():
    port = np.full((91, 37), CURRENT)
    port[5, 5] = np.nan
    with pytest.raises(ValueError, match="port"):
        synthetic(port=port)
    with pytest.raises(ValueError, match="sense"):
        synthetic(sense=np.zeros((90, 37)))


def test_round_trip(tmp_path):
    path = tmp_path / "column.json"
    model.save(synthetic(), path)
    assert model.read(model.load(path)).rbl_s == pytest.approx(model.read(synthetic()).rbl_s)


def test_too_few_values_to_fit():
    with pytest.raises(ValueError):
        model.fit([1.0, 2.0], "strength")
    with pytest.raises(ValueError):
        model.fit([1.0] * 9 + [float("inf")], "strength")


# BENCH FILES

def test_wrdata_columns(tmp_path):
    path = tmp_path / "port.txt"
    path.write_text("0 1e-6 0 2e-6\n0.1 3e-6 0.1 4e-6\n")
    assert bench.read_columns(path, 2, 2).tolist() == [[1e-6, 2e-6], [3e-6, 4e-6]]


def test_short_or_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "port.txt"
    path.write_text("0 1e-6 0 2e-6\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, 2, 2)
    path.write_text("0 1e-6 0 2e-6\n0.1 x 0.1 4e-6\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, 2, 2)


# READ PATH WITHOUT A DETECTOR

def write_tables(folder, copies, accel_copies, value):
    """wrdata files of the tables deck, each copy's current a known constant: value(file, copy)."""
    points = (bench.RBL_STEPS + 1) * (bench.OUT_STEPS + 1)
    names = ["port", "limit", "sense", "keep", "detect"] + [f"accel{n}" for n in range(bench.ACCEL_LEVELS)] \
        + [f"idle{n}" for n in range(bench.ACCEL_LEVELS)]
    for name in names:
        count = accel_copies if name.startswith(("accel", "idle")) else copies
        data = np.zeros((points, 2 * count))
        data[:, 1::2] = [value(name, k) for k in range(count)]
        np.savetxt(folder / f"{name}.txt", data)
    leak = np.zeros((bench.RBL_STEPS + 1, 2 * copies))
    leak[:, 1::2] = [value("leak", k) for k in range(copies)]
    np.savetxt(folder / "leak.txt", leak)


@pytest.mark.parametrize("gate", ["det", "so"])
def test_accelerator_and_detector_tables_by_gate(tmp_path, monkeypatch, gate):
    monkeypatch.setattr(bench, "GATE", gate)
    currents = {"sense": 2e-6, "detect": 5e-6, "accel0": 7e-6, "idle0": 3e-6}
    write_tables(tmp_path, 2, 2, lambda name, k: currents.get(name, 1e-6) * (k + 1))
    own, accel = bench.tables(tmp_path, 2, 2)
    # the copies' tables carry the model's signs: current out of SO and the detector output is negative
    assert own[1]["sense"][0, 0] == pytest.approx(-4e-6)
    if gate == "det":
        assert own[1]["detect"][0, 0] == pytest.approx(-10e-6)
        assert accel[0, 0, 0] == pytest.approx(7e-6 * 1.5)
    else:
        assert own[1]["detect"][0, 0] == pytest.approx(-4e-6)
        assert accel[0, 0, 0] == pytest.approx((7e-6 - 3e-6) * 1.5)


def test_decks_without_a_detector(monkeypatch):
    monkeypatch.setattr(bench, "GATE", "so")
    tables = bench.tables_deck("h", "n", 0.9, 2, "tables")
    accel = bench.tables_deck("h", "n", 0.9, 2, "accel")
    assert "xread0.det" not in tables and "detect.txt" not in tables
    assert "vso" in accel.split("wrdata accel0.txt")[0].splitlines()[-1]
    assert "wrdata idle9.txt" in accel and "alter vdal dc=0" in accel
    assert "let c_det = c_so" in bench.capacitance_deck("h", "n", 0.9, 0.45, False)
    monkeypatch.setattr(bench, "GATE", "det")
    assert "xread0.det" in bench.tables_deck("h", "n", 0.9, 2, "tables")
    assert "idle" not in bench.tables_deck("h", "n", 0.9, 2, "accel")


# CAPACITANCE SPLIT AND MATRIX

def banded(matrix, share=None, **changes):
    """The synthetic column with one capacitance matrix in two bands, and a limiter share."""
    share = np.zeros((4, 4)) if share is None else share
    return synthetic(bands=[0.3, 0.7], matrix=[matrix, matrix], limiter_share=[share, share], **changes)


def test_rbl_split_adds_up_to_the_total():
    parts = {"wiring": 12e-15, "cells": 6e-15, "limiter": 11e-15, "sense_p": 2e-15}
    split = model.split_rbl(parts, 35e-15)
    assert sum(split.values()) == pytest.approx(35e-15)
    assert split["rest"] == pytest.approx(4e-15)
    assert {name: split[name] for name in parts} == parts


def test_without_coupling_the_matrix_is_the_four_capacitances():
    column = synthetic()
    plain = model.read(column)
    diagonal = np.diag([C_RBL, 10e-15, C_SO, 1e-15])
    assert model.read(banded(diagonal)).rbl_s == pytest.approx(plain.rbl_s, rel=1e-3)
    assert model.read(banded(diagonal)).so_s == pytest.approx(plain.so_s, rel=1e-3)


def test_coupling_moves_a_held_node_by_its_charge_share():
    # SO draws no current, so RBL's fall pulls it down by C_c over C_so, and RBL sees C_rbl less the share
    coupling = 2e-15
    matrix = np.diag([C_RBL, 10e-15, C_SO, 1e-15])
    matrix[0, 2] = matrix[2, 0] = -coupling
    column = banded(matrix, sense=np.zeros((91, 37)))
    pulse = 0.5e-9
    rbl, _, so, _ = model.levels(column, pulse)
    effective = C_RBL - coupling**2 / C_SO
    assert VDD - rbl == pytest.approx(CURRENT * pulse / effective, rel=1e-3)
    assert so == pytest.approx(-(coupling / C_SO) * (VDD - rbl), rel=1e-3)


def test_band_follows_rbl():
    low, high = np.diag([30e-15, 1, 1, 1]), np.diag([10e-15, 1, 1, 1])
    column = synthetic(bands=[0.7, 0.3], matrix=[high, low])
    assert model.matrix_at(column, 0.9)[0, 0] == pytest.approx(10e-15)
    assert model.matrix_at(column, 0.5)[0, 0] == pytest.approx(20e-15)
    assert model.matrix_at(column, 0.1)[0, 0] == pytest.approx(30e-15)


def test_gate_capacitance_scales_with_area():
    assert model.gate_scale(10e-15, 5.4e-6, 0.5e-6, 2.7e-6, 0.5e-6) == pytest.approx(20e-15)
    assert model.gate_scale(10e-15, 2.7e-6, 1.0e-6, 2.7e-6, 0.5e-6) == pytest.approx(20e-15)
    assert model.gate_scale(10e-15, 0.9e-6, 0.25e-6, 2.7e-6, 0.5e-6) == pytest.approx(10e-15 / 6)


def test_limiter_resized():
    share = np.zeros((4, 4))
    share[0, 0], share[0, 1], share[1, 0], share[1, 1] = 9e-15, -3e-15, -3e-15, 2e-15
    matrix = np.diag([C_RBL, 10e-15, C_SO, 1e-15]) + share
    column = banded(matrix, share, limiter_width=2.7e-6, limiter_length=0.5e-6, parts={"limiter": 9e-15})
    wide = model.resize_limiter(column, 5.4e-6)
    assert wide.matrix[0, 0, 0] == pytest.approx(matrix[0, 0] + 9e-15)
    assert wide.matrix[1, 0, 1] == pytest.approx(matrix[0, 1] - 3e-15)
    assert wide.matrix[1, 1, 1] == pytest.approx(matrix[1, 1] + 2e-15)
    assert wide.matrix[0, 2, 2] == pytest.approx(C_SO)
    assert wide.parts["limiter"] == pytest.approx(18e-15)
    assert np.allclose(wide.limit, 2 * column.limit)
    assert model.resize_limiter(wide, 2.7e-6).matrix == pytest.approx(column.matrix)


def test_new_fields_round_trip(tmp_path):
    share = np.zeros((4, 4))
    share[0, 0] = 9e-15
    column = banded(np.diag([C_RBL, 10e-15, C_SO, 1e-15]) + share, share, parts={"wiring": 12e-15},
                    supply=np.full((91, 37), 1e-6), supply_det=np.zeros((91, 37)))
    path = tmp_path / "column.json"
    model.save(column, path)
    again = model.load(path)
    assert again.matrix == pytest.approx(column.matrix)
    assert again.limiter_share == pytest.approx(column.limiter_share)
    assert again.parts == column.parts and again.limiter_width == column.limiter_width
    assert model.read_energy(again, 1e-9) == pytest.approx(model.read_energy(column, 1e-9))


def test_garbled_matrix_fails():
    with pytest.raises(ValueError, match="matrix"):
        synthetic(bands=[0.3, 0.7], matrix=[np.eye(4) * 1e-15])
    with pytest.raises(ValueError, match="matrix"):
        synthetic(bands=[0.5], matrix=[np.diag([1e-15, 1e-15, 0, 1e-15])])


def test_sweep_trends_on_a_synthetic_column(monkeypatch):
    # a port current that dies out near ground, and a limiter whose gate is all of its share: a wider
    # limiter loads RBL, so the read is slower, costs more and fails more often at a deadline near its delay.
    # A coarse grid of sigmas keeps the test short.
    monkeypatch.setattr(model, "SIGMAS", np.linspace(-8.0, 8.0, 9))
    v_rbl = np.linspace(0, VDD, 91)
    port = np.repeat((CURRENT * np.clip(v_rbl / 0.2, 0, 1))[:, None], 37, axis=1)
    share = np.zeros((4, 4))
    share[0, 0] = 8e-15
    matrix = np.diag([C_RBL, 10e-15, C_SO, 1e-15])
    column = banded(matrix, share, port=port, supply=np.zeros((91, 37)), supply_det=np.zeros((91, 37)))
    spread = model.Spread(strength=(0.0, 0.05), leakage=(math.log(1e-12), 0.1), margin=(0.1, 0.005),
                          upset=(0.5, 0.01), reference=0.0)
    deadline = 1.2 * model.read(column).delay_s
    rows = model.sweep_limiter({"le": column}, [1.35e-6, 2.7e-6, 5.4e-6], {"le": spread}, {"le": deadline},
                               {"le": 5e-9})
    delays = [row["le_delay"] for row in rows]
    energies = [row["le_energy"] for row in rows]
    failures = [row["le_failure"] for row in rows]
    assert delays[0] < delays[1] < delays[2]
    assert energies[0] < energies[1] < energies[2]
    assert failures[0] <= failures[1] <= failures[2] and failures[0] < failures[2]
