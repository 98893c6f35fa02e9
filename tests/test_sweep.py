import math

import pytest

import sweep

HEAD = "point,rbal,detector,sense,failure,note\n"
PRESENT = "present,1.80/0.50,0.30/1.00 0.15/0.13,2.00/0.35 0.30/0.13,yes,present size\n"


def row(name, **figures):
    base = {"point": name, "failure_fast": 1e-12, "failure_le": 1e-12, "delay_fast_ns@ss_cold": 0.8,
            "delay_le_ns@ss_cold": 2.5, "overhead_le_pct@ss_cold": 60.0, "saving_pct@tt": 12.0}
    base.update(figures)
    return {key: value for key, value in base.items() if value is not None}


# POINT TABLE

def test_points_are_read():
    points = sweep.read_points(HEAD + PRESENT + "small,0.60/0.25,none,1.00/0.35 0.30/0.13x2,no,stack\n")
    present, small = points
    assert present.rbal == (1.80, 0.50)
    assert present.detector == ((0.30, 1.00), (0.15, 0.13))
    assert present.sense_p == (2.00, 0.35) and present.sense_n == (0.30, 0.13) and present.stack == 1
    assert present.failure
    assert small.detector == () and small.stack == 2 and not small.failure


@pytest.mark.parametrize("text", [
    "",
    "point,rbal,detector,sense\n" + "present,1.80/0.50,none,2.00/0.35 0.30/0.13\n",
    HEAD + "present,1.80,none,2.00/0.35 0.30/0.13,yes,x\n",
    HEAD + "present,1.80/0.50,none,2.00/0.35,yes,x\n",
    HEAD + "present,1.80/0.50,0.30/1.00,2.00/0.35 0.30/0.13,yes,x\n",
    HEAD + "present,1.80/0.50,none,2.00/0.35 0.30/0.13,maybe,x\n",
    HEAD + "present,1.80/0.50,none,2.00/0.35 0.30/0.13,yes\n",
    HEAD + PRESENT + PRESENT,
])
def test_garbled_point_table_fails(text):
    with pytest.raises(ValueError):
        sweep.read_points(text)


# CELLS

def test_stacked_sense_stage_is_a_series_chain():
    point = sweep.read_points(HEAD + "s,0.60/0.25,none,1.00/0.35 0.30/0.13x2,no,x\n")[0]
    lines = sweep.sense_lines(point)
    assert lines[0] == "xsp so rbl vdd vdd sg13_lv_pmos w=1.00u l=0.35u"
    assert lines[1] == "xsn0 so rbl ns1 vss sg13_lv_nmos w=0.30u l=0.13u"
    assert lines[2] == "xsn1 ns1 rbl vss vss sg13_lv_nmos w=0.30u l=0.13u"
    text = sweep.rdpath_text(point)
    assert "xdp" not in text and "xda1 rbl so nda vss" in text
    assert "xrbal vft rbl vss vss sg13_lv_nmos w=0.60u l=0.25u" in text
    assert sweep.sense_lines(point)[1] in sweep.plainpath_text(point)


def test_drawn_point_gives_the_product_read_path():
    point = next(point for point in sweep.read_points(sweep.POINTS.read_text()) if point.name == "w270l050_ds")
    drawn = (sweep.ROOT / "cells" / "rdpath.sp").read_text()
    devices = lambda text: sorted(line.split()[0:1] + line.split()[-2:] for line in text.splitlines()
                                  if line.startswith("x"))
    assert devices(sweep.rdpath_text(point)) == devices(drawn)


def test_column_gets_the_drawn_wiring():
    text = sweep.rdcol_text(".subckt rdcol rbl vft wbl wblb vss\nxread rbl vft rdpath\n.ends\n")
    assert "xwrbl rbl vss cparasitic c=12.0f" in text
    assert "xwvft vft vss cparasitic c=10.1f" in text
    assert text.index("cparasitic") < text.index(".ends")
    with pytest.raises(ValueError):
        sweep.rdcol_text("xread rbl vft rdpath\n")


# FIGURES

def test_figures_and_failed_measures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("e_col_fj = 3.24e+01\nsaving_pct = -1.85e+01\n meas tran delay_col failed!\n"
                   "delay_col = 1.0e-09 targ= 2e-09 trig= 1e-09\n")
    found, failed = sweep.figures(log)
    assert found == {"e_col_fj": 32.4, "saving_pct": -18.5}
    assert failed == ["delay_col"]


def test_sense_margin_of_each_mode(tmp_path):
    details = tmp_path / "details.log"
    details.write_text("clamp_fast = 3.0e-01\nclamp_le = 2.0e-01\ntrip_fast = 5.5e-01\ntrip_le = 4.8e-01\n")
    assert sweep.sense_margins(details) == pytest.approx({"fast": 250.0, "le": 280.0})
    details.write_text("clamp_fast = 3.0e-01\ntrip_le = 4.8e-01\n")
    assert sweep.sense_margins(details) == {}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_failure_takes_each_modes_worst_sample(order):
    samples = [{"fast_failure": 1e-12, "le_failure": 3e-10}, {"fast_failure": 2e-11, "le_failure": 1e-14}][::order]
    assert sweep.worst_failure(samples) == {"fast": 2e-11, "le": 3e-10}


@pytest.mark.parametrize("samples", [[], [{"fast_failure": 1e-12}], [{"fast_failure": 1e-12, "le_failure": math.nan}]])
def test_missing_failure_fails(samples):
    with pytest.raises(ValueError):
        sweep.worst_failure(samples)


# CHOICE

def test_meets_in_order():
    assert sweep.meets(row("a")) == (True, True, True, True)
    assert sweep.meets(row("a", failure_le=2e-9)) == (False, True, True, True)
    assert sweep.meets(row("a", failure_fast=None)) == (False, True, True, True)
    assert sweep.meets(row("a", **{"delay_fast_ns@ss_cold": 0.95})) == (True, False, True, True)
    assert sweep.meets(row("a", **{"delay_le_ns@ss_cold": 3.1})) == (True, False, True, True)
    assert sweep.meets(row("a", **{"overhead_le_pct@ss_cold": 101.0})) == (True, True, False, True)
    assert sweep.meets(row("a", **{"saving_pct@tt": 9.9})) == (True, True, True, False)
    assert sweep.meets(row("a", **{"saving_pct@tt": None})) == (True, True, True, False)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("better, worse", [
    # failure first, even against a far better delay and energy
    (row("b", **{"overhead_le_pct@ss_cold": 150.0, "saving_pct@tt": -20.0}), row("w", failure_le=5e-9)),
    # then the delay row, against a better energy
    (row("b", **{"saving_pct@tt": -5.0}), row("w", **{"overhead_le_pct@ss_cold": 120.0, "saving_pct@tt": 20.0})),
    # then the energy row
    (row("b", **{"saving_pct@tt": 11.0, "overhead_le_pct@ss_cold": 99.0}), row("w", **{"saving_pct@tt": 9.0})),
    # a missed row: the smaller miss
    (row("b", **{"overhead_le_pct@ss_cold": 110.0}), row("w", **{"overhead_le_pct@ss_cold": 140.0})),
    # every row met: the larger saving
    (row("b", **{"saving_pct@tt": 15.0}), row("w", **{"saving_pct@tt": 12.0})),
    # no failure figure is no met failure
    (row("b", **{"overhead_le_pct@ss_cold": 300.0}), row("w", failure_fast=None)),
    # a missed failure outweighs a met energy row, however both miss the delay row
    (row("b", **{"overhead_le_pct@ss_cold": 110.0, "saving_pct@tt": -20.0}),
     row("w", failure_le=0.07, **{"overhead_le_pct@ss_cold": 500.0, "saving_pct@tt": 12.0})),
    # with both missing the stage budgets, the nearer one wins before the energy row is looked at
    (row("b", **{"delay_le_ns@ss_cold": 4.0, "overhead_le_pct@ss_cold": 110.0, "saving_pct@tt": -20.0}),
     row("w", **{"delay_le_ns@ss_cold": 12.0, "overhead_le_pct@ss_cold": 500.0, "saving_pct@tt": 12.0})),
])
def test_choice_order(better, worse, order):
    chosen, runner_up = sweep.choose([better, worse][::order])
    assert chosen["point"] == "b" and runner_up["point"] == "w"


def test_no_points_fails():
    with pytest.raises(ValueError):
        sweep.choose([])


# CHECKS OF THE CHOSEN POINT

def write_checks(folder, margins, samples, read1=300.0):
    for corner, margin in margins.items():
        run = folder / f"sense_{corner}" / "spec" / "sense" / corner
        run.mkdir(parents=True)
        lines = [f"margin_mv = {margin}"] + ([f"read1_margin_mv = {read1}"] if corner == "ff_hot" else [])
        (run / "run.log").write_text("\n".join(lines) + "\n")
    for number, margin in enumerate(samples, 1):
        run = folder / f"sense_ss_cold_mc{sweep.CHECK_SAMPLES}" / "spec" / "sense" / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"margin_mv = {margin}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_checks_take_the_worst_corner_and_sample(tmp_path, order):
    corners = dict(zip(sweep.CORNERS[::order], [180.0, 150.0, 400.0, 260.0, 310.0]))
    samples = [170.0 + k for k in range(sweep.CHECK_SAMPLES)][::order]
    write_checks(tmp_path, corners, samples)
    found = sweep.checks(tmp_path)
    assert found["sense_margin_mv"] == 150.0
    assert found["sense_margin_corner"] == sweep.CORNERS[::order][1]
    assert found["sense_margin_mc_mv"] == 170.0
    assert found["read1_hold_mv"] == 300.0


def test_checks_with_a_missing_run_fail(tmp_path):
    corners = {corner: 100.0 for corner in sweep.CORNERS[:-1]}
    write_checks(tmp_path, corners, [100.0] * sweep.CHECK_SAMPLES)
    with pytest.raises(ValueError):
        sweep.checks(tmp_path)


def test_checks_leave_the_nominal_run_out_of_the_samples(tmp_path):
    write_checks(tmp_path, {corner: 100.0 for corner in sweep.CORNERS}, [100.0] * sweep.CHECK_SAMPLES)
    nominal = tmp_path / f"sense_ss_cold_mc{sweep.CHECK_SAMPLES}" / "spec" / "sense" / "ss_cold"
    nominal.mkdir()
    (nominal / "run.log").write_text("margin_mv = 50.0\n")
    assert sweep.checks(tmp_path)["sense_margin_mc_mv"] == 100.0


def test_checks_with_a_sample_without_margin_fail(tmp_path):
    write_checks(tmp_path, {corner: 100.0 for corner in sweep.CORNERS}, [100.0] * sweep.CHECK_SAMPLES)
    log = tmp_path / f"sense_ss_cold_mc{sweep.CHECK_SAMPLES}" / "spec" / "sense" / "ss_cold_sample_7" / "run.log"
    log.write_text("Error: Transient op failed, timestep too small\n")
    with pytest.raises(ValueError, match="ss_cold_sample_7"):
        sweep.checks(tmp_path)


def test_checks_with_too_few_samples_fail(tmp_path):
    write_checks(tmp_path, {corner: 100.0 for corner in sweep.CORNERS}, [100.0] * (sweep.CHECK_SAMPLES - 1))
    with pytest.raises(ValueError):
        sweep.checks(tmp_path)
