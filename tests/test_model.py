import dataclasses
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


def test_droop_is_charge_over_current():
    column = synthetic()
    current = np.full(column.v_rbl.shape, 1e-9)
    assert model.droop_time(column, current, 0.5) == pytest.approx(C_RBL * (VDD - 0.5) / 1e-9, rel=0.01)


def test_current_into_rbl_holds_it():
    column = synthetic()
    current = np.where(column.v_rbl > 0.7, -1e-9, 1e-9)
    assert math.isinf(model.droop_time(column, current, 0.5))


def test_read1_sums_the_selected_cell_the_others_and_the_path():
    # the 15 cells' sum fails exactly four of its sigmas above its mean, once the selected cell's and the
    # read path's constant currents are taken from the critical current
    column = synthetic()
    mu, sigma = math.log(1e-12), 0.5
    mu_sum, sigma_sum = model.sum_lognormal(model.LEAKERS, mu, sigma)
    selected, path = 3e-12, 40e-12
    critical = math.exp(mu_sum + 4 * sigma_sum) + selected + path
    pulse = C_RBL * (VDD - 0.5) / critical
    levels = column.v_rbl.shape
    spread = model.Spread(margin=(0.1, 0.01), upset=(0.5, 1e-9), leakage=(mu, sigma),
                          selected=(math.log(selected), 1e-6), select=np.full(levels, selected),
                          path=np.full(levels, path), path_sigma=np.zeros(levels))
    assert model.read1_failure(column, spread, pulse) == pytest.approx(norm.sf(4.0), rel=0.02)
    without_path = dataclasses.replace(spread, path=np.zeros(levels))
    assert model.read1_failure(column, without_path, pulse) < 1e-6


def test_upper_bound_of_sigma_is_the_chi_square_one():
    # 47 degrees of freedom: chi-square's 5% point is 32.268
    assert model.upper_sigma(1.0, 47) == pytest.approx(math.sqrt(47 / 32.268), rel=1e-4)
    values = norm.ppf(np.linspace(0.01, 0.99, 48))
    mean, sigma = model.fit(values, "test")
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(np.std(values, ddof=1) * 1.2069, rel=1e-3)


def test_pooled_fit_takes_each_group_about_its_own_mean():
    one = np.array([1.0, -1.0] * 5) + 3.0
    two = np.array([2.0, -2.0] * 5) - 7.0
    mean, sigma = model.fit([one, two], "test")
    pooled = math.sqrt((10 * 1.0 + 10 * 4.0) / 18)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(model.upper_sigma(pooled, 18), rel=1e-9)


# READ-0 STATISTICS

def grid_spread(port, margin_sigma=1e-9, widening=1.0):
    """A spread whose port grid is port(z_a, z_b) times the synthetic port table."""
    base = np.full((91, 37), CURRENT)
    ports = np.array([[port(z_a, z_b) * base for z_b in model.DEVICE] for z_a in model.DEVICE])
    return model.Spread(margin=(0.0, margin_sigma), upset=(0.5, 1e-9), leakage=(0.0, 0.1), selected=(0.0, 0.1),
                        ports=ports, widening=widening)


@pytest.fixture(scope="module")
def flat_delays():
    """One port for every cell, and a read path margin of 20 mV sigma."""
    return model.read0_delays(synthetic(), grid_spread(lambda a, b: 1.0, 0.02), 1e-6)


@pytest.fixture(scope="module")
def falling_delays():
    """A port current of exp(-0.15 (z_a + z_b)), and no spread of the margin."""
    return model.read0_delays(synthetic(), grid_spread(lambda a, b: math.exp(-0.15 * (a + b))), 1e-6)


def test_margin_shift_sets_the_tail(flat_delays):
    # the read path's trip point moves RBL's swing by the shift, so the delay falls linearly with the margin
    # and every column with a margin three sigmas down fails
    nominal = model.read(synthetic()).delay_s
    pulse = nominal + C_RBL * 3 * 0.02 / CURRENT
    assert flat_delays.times[-1, 1, 1] == pytest.approx(nominal - C_RBL * 8 * 0.02 / CURRENT, rel=0.01)
    assert model.read0_failure(flat_delays, pulse) == pytest.approx(norm.cdf(-3.0), rel=0.1)


def test_device_shifts_are_integrated_over_their_spread(falling_delays):
    # a cell is slow beyond z_a + z_b = 5.5, a normal tail of sigma k sqrt(2) with the widening k
    widening = 1.2
    delays = dataclasses.replace(falling_delays, widening=widening, fine=None)
    pulse = model.read(synthetic(), strength=math.exp(-0.15 * 5.5)).delay_s
    cell = norm.sf(5.5 / (widening * math.sqrt(2)))
    assert model.read0_failure(delays, pulse) == pytest.approx(1 - (1 - cell) ** 16, rel=0.03)


def test_floor_of_the_grid(flat_delays):
    # reads that always latch leave only what the grid cannot resolve: shifts above it for either device of
    # each of 16 cells, and margins below it
    widening = 1.5
    delays = dataclasses.replace(flat_delays, widening=widening, fine=None)
    edge = norm.sf(model.DEVICE[-1] / widening)
    expected = 16 * 2 * edge + norm.cdf(model.MARGINS[0])
    assert model.failure_floor(delays) == pytest.approx(expected, rel=0.01)
    assert model.read0_failure(delays, 1e-6) == pytest.approx(model.failure_floor(delays), rel=1e-6)


def test_likeliest_failure_lies_on_the_failing_edge(flat_delays):
    # with one port for every cell, the likeliest failure has unshifted devices and the margin three sigmas down
    pulse = model.read(synthetic()).delay_s + C_RBL * 3 * 0.02 / CURRENT
    z_m, z_a, z_b, _, _ = model.likeliest_failure(flat_delays, pulse)
    assert (z_a, z_b) == (0.0, 0.0)
    assert z_m == pytest.approx(-3.0, abs=0.02)


# WORST CASES

def test_upset_takes_the_higher_trip_either_way():
    assert model.upset_level(0.40, 0.45) == 0.45
    assert model.upset_level(0.45, 0.40) == 0.45


def test_mode_failure_takes_the_worse_pulse_either_way():
    assert model.worst_failure(1e-12, 3e-10) == 3e-10
    assert model.worst_failure(3e-10, 1e-12) == 3e-10


def test_slowest_cells_set_the_failure_either_way_round():
    # a margin row that is slow only at large shifts fails more than one that passes everywhere, in either order
    shifts = np.add.outer(model.DEVICE, model.DEVICE)
    slow = 10e-9 + shifts * 1e-9
    fast = np.full(slow.shape, 1e-9)
    rows = lambda odd, even: np.array([odd if i % 2 else even for i in range(model.MARGINS.size)])
    one = model.read0_failure(model.Delays(rows(slow, fast), 1.0), 13e-9)
    two = model.read0_failure(model.Delays(rows(fast, slow), 1.0), 13e-9)
    assert one > 1e-3 and two > 1e-3
    assert model.read0_failure(model.Delays(rows(fast, fast), 1.0), 13e-9) < 1e-10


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


def test_trip_point_of_a_free_transfer_curve():
    rbl = np.linspace(0, VDD, 91)
    assert bench.crossing(rbl, np.clip(2 * (0.6 - rbl), 0, VDD)) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        bench.crossing(rbl, rbl + 0.05)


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
    monkeypatch.setattr(model, "MARGINS", np.linspace(-20.0, 8.0, 8))
    monkeypatch.setattr(model, "DEVICE", np.linspace(-2.0, 14.0, 5))
    v_rbl = np.linspace(0, VDD, 91)
    port = np.repeat((CURRENT * np.clip(v_rbl / 0.2, 0, 1))[:, None], 37, axis=1)
    share = np.zeros((4, 4))
    share[0, 0] = 8e-15
    matrix = np.diag([C_RBL, 10e-15, C_SO, 1e-15])
    column = banded(matrix, share, port=port, supply=np.zeros((91, 37)), supply_det=np.zeros((91, 37)))
    table = np.repeat((np.clip(v_rbl / 0.2, 0, 1))[:, None], 37, axis=1)
    ports = np.array([[CURRENT * math.exp(-0.05 * (a + b)) * table for b in model.DEVICE] for a in model.DEVICE])
    spread = model.Spread(margin=(0.1, 0.005), upset=(0.5, 0.01), leakage=(math.log(1e-12), 0.1),
                          selected=(math.log(1e-12), 0.1), ports=ports)
    deadline = 1.2 * model.read(column).delay_s
    rows = model.sweep_limiter({"le": column}, [1.35e-6, 2.7e-6, 5.4e-6], {"le": spread}, {"le": deadline},
                               {"le": 5e-9})
    delays = [row["le_delay"] for row in rows]
    energies = [row["le_energy"] for row in rows]
    failures = [row["le_failure"] for row in rows]
    assert delays[0] < delays[1] < delays[2]
    assert energies[0] < energies[1] < energies[2]
    assert failures[0] <= failures[1] <= failures[2] and failures[0] < failures[2]
